/* Written by ucal lib scale from build/lib/fresh/NAND2xp5_ASAP7_75t_R.tt.lib times build/ratios/NAND2xp5_ASAP7_75t_R.tt_eol.ratio.lib. Do not edit. */
library (ucal_scaled_tt_eol_NAND2xp5_ASAP7_75t_R) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_7x8_0p36ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 25.249;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "!A & !B";
      value : 21.908;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 32.88;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 36.472;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 9.7359;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.48257;
      rise_capacitance : 0.48854;
      fall_capacitance : 0.4766;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.51478;
      rise_capacitance : 0.51495;
      fall_capacitance : 0.51461;
    }
    pin (Y) {
      direction : output;
      function : "!A | !B";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_7x8_0p36ff) {
          values ( \
            "9.053, 11.733, 17.002, 27.398, 48.142, 89.485, 172.24, 337.51", \
            "10.752, 13.442, 18.742, 29.16, 49.937, 91.329, 174.07, 338.89", \
            "14.265, 16.972, 22.27, 32.719, 53.53, 94.892, 177.55, 342.98", \
            "20.811, 24.304, 29.99, 40.283, 60.764, 102.18, 184.9, 349.92", \
            "31.02, 35.752, 43.247, 55.33, 75.293, 116.82, 199.55, 364.84", \
            "45.791, 52.861, 64.25, 81.18, 106.32, 147.65, 228.76, 394.09", \
            "69.621, 79.934, 97.03, 121.06, 156.36, 207.72, 287.52, 453.12" \
          );
        }
        rise_transition (delay_7x8_0p36ff) {
          values ( \
            "11.427, 16.974, 27.974, 50.084, 94.297, 182.24, 358.92, 712.07", \
            "11.545, 16.868, 27.83, 49.929, 94.159, 182.56, 358.99, 711.72", \
            "12.771, 17.733, 28.313, 49.836, 94.34, 182.88, 359.57, 712.32", \
            "17.46, 21.701, 30.91, 51.251, 93.993, 182.33, 359.89, 712.04", \
            "25.164, 30.291, 38.511, 57.221, 97.437, 182.94, 359.26, 713.26", \
            "37.963, 45.163, 56.707, 75.9, 110.22, 190.32, 360.09, 712.15", \
            "57.402, 67.889, 84.38, 108.45, 143.47, 216.57, 374.28, 715.31" \
          );
        }
        cell_fall (delay_7x8_0p36ff) {
          values ( \
            "7.2241, 9.4353, 13.806, 22.513, 39.872, 74.485, 143.75, 282.46", \
            "8.4019, 10.632, 15.02, 23.764, 41.123, 75.79, 145.03, 283.62", \
            "10.44, 12.904, 17.329, 26.102, 43.479, 78.112, 147.5, 286.3", \
            "13.371, 16.415, 21.618, 30.657, 48.152, 82.853, 152.2, 290.91", \
            "17.341, 21.537, 28.248, 39.009, 57.285, 92.193, 161.55, 300.23", \
            "20.827, 27.15, 36.966, 51.276, 73.564, 110.23, 179.94, 319.03", \
            "23.262, 32.725, 47.518, 67.999, 98.174, 142.77, 216.62, 355.65" \
          );
        }
        fall_transition (delay_7x8_0p36ff) {
          values ( \
            "8.4431, 12.927, 21.903, 39.844, 75.718, 147.53, 291.11, 578.42", \
            "8.6628, 13.024, 21.896, 39.823, 75.692, 147.45, 291.11, 578.15", \
            "9.7531, 13.906, 22.51, 40.081, 75.793, 147.57, 291.14, 578.49", \
            "12.605, 16.786, 24.772, 41.588, 76.37, 147.45, 291.22, 578.3", \
            "17.849, 22.468, 31.042, 46.746, 79.857, 149.11, 291.05, 578.52", \
            "27.499, 33.14, 42.89, 59.946, 91.032, 156.82, 294.78, 578.71", \
            "44.34, 51.639, 63.963, 84.06, 117.82, 180.13, 310.33, 586.17" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_7x8_0p36ff) {
          values ( \
            "8.1554, 10.946, 16.336, 26.788, 47.557, 88.856, 171.64, 337.08", \
            "9.8074, 12.584, 17.997, 28.509, 49.321, 90.735, 173.54, 338.92", \
            "13.203, 16.053, 21.402, 31.973, 52.878, 94.287, 177.15, 342.42", \
            "19.089, 22.971, 29.039, 39.474, 60.073, 101.56, 184.48, 349.79", \
            "28.262, 33.617, 41.789, 54.327, 74.462, 116.1, 199.01, 364.54", \
            "41.399, 49.369, 61.807, 79.507, 105.24, 146.81, 228.16, 393.69", \
            "62.706, 74.313, 92.988, 118.25, 154.75, 206.81, 286.68, 452.36" \
          );
        }
        rise_transition (delay_7x8_0p36ff) {
          values ( \
            "9.7967, 15.355, 26.373, 48.485, 92.543, 180.92, 357.31, 711.34", \
            "9.9055, 15.204, 26.209, 48.292, 92.652, 180.97, 357.8, 711.14", \
            "11.292, 16.152, 26.658, 48.211, 92.56, 180.81, 357.66, 711.05", \
            "16.435, 20.506, 29.195, 49.594, 92.419, 180.68, 358.14, 711.79", \
            "24.004, 29.203, 37.173, 55.49, 95.787, 181.39, 357.7, 711.6", \
            "36.079, 43.691, 55.408, 74.8, 108.86, 188.81, 358.54, 708.82", \
            "54.735, 65.705, 82.889, 107.53, 142.43, 214.42, 372.56, 713.98" \
          );
        }
        cell_fall (delay_7x8_0p36ff) {
          values ( \
            "6.9661, 9.2321, 13.637, 22.385, 39.734, 74.422, 143.8, 282.53", \
            "8.2789, 10.56, 14.999, 23.791, 41.202, 75.937, 145.27, 283.77", \
            "10.83, 13.358, 17.791, 26.601, 44.026, 78.811, 148.15, 286.63", \
            "14.089, 17.718, 23.346, 32.257, 49.744, 84.532, 153.94, 292.6", \
            "18.23, 23.443, 31.516, 43.272, 61.29, 96.039, 165.46, 304.31", \
            "22.099, 29.604, 41.488, 58.383, 82.943, 119.08, 188.6, 327.49", \
            "25.11, 35.92, 53.465, 77.737, 113.55, 162.47, 235.38, 373.83" \
          );
        }
        fall_transition (delay_7x8_0p36ff) {
          values ( \
            "8.4411, 12.935, 21.883, 39.836, 75.772, 147.49, 291.22, 578.5", \
            "8.8255, 13.098, 21.9, 39.844, 75.719, 147.54, 291.19, 578.38", \
            "10.782, 14.617, 22.869, 40.125, 75.785, 147.52, 291.22, 578.38", \
            "15.313, 19.259, 26.504, 42.491, 76.568, 147.5, 291.02, 578.27", \
            "21.794, 26.993, 35.684, 50.274, 81.918, 149.46, 291.08, 578.53", \
            "32.434, 39.458, 50.298, 68.284, 97.95, 161.1, 295.65, 578.61", \
            "49.573, 59.225, 74.551, 97.165, 132.94, 194.35, 319.03, 589.56" \
          );
        }
      }
    }
  }
}
