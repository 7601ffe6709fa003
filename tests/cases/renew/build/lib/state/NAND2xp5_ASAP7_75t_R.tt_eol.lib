/* Written by ucal char from ngspice runs of the kit's netlists. Do not edit. */
library (ucal_state_tt_eol_NAND2xp5_ASAP7_75t_R) {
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
      capacitance : 0.47602;
      rise_capacitance : 0.4823;
      fall_capacitance : 0.46973;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.50872;
      rise_capacitance : 0.50844;
      fall_capacitance : 0.509;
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
            "9.053, 11.735, 17.002, 27.392, 48.142, 89.511, 172.24, 337.51", \
            "10.736, 13.439, 18.731, 29.183, 49.909, 91.305, 174.07, 339.27", \
            "14.265, 16.964, 22.27, 32.749, 53.53, 94.934, 177.55, 342.98", \
            "20.885, 24.103, 29.466, 39.957, 60.787, 102.16, 184.99, 350.51", \
            "31.02, 35.806, 43.247, 54.507, 75.293, 116.77, 199.55, 364.84", \
            "46.319, 53.518, 64.677, 81.057, 104.55, 146.01, 228.76, 394.47", \
            "69.621, 80.285, 97.03, 121.7, 156.36, 204.55, 287.52, 453.12" \
          );
        }
        rise_transition (delay_7x8_0p36ff) {
          values ( \
            "11.427, 16.964, 27.974, 50.133, 94.297, 182.63, 358.92, 712.07", \
            "11.466, 16.968, 28.003, 50.127, 94.327, 182.66, 359.12, 712.86", \
            "12.771, 17.739, 28.313, 50.133, 94.34, 182.79, 359.57, 712.32", \
            "16.74, 21.085, 30.742, 51.176, 94.505, 182.71, 359.41, 712.58", \
            "25.164, 30.023, 38.511, 57.005, 97.437, 183.16, 359.26, 713.26", \
            "38.001, 45.147, 56.129, 73.172, 109.78, 189.72, 360.23, 712", \
            "57.402, 68.165, 84.38, 108.16, 143.47, 215.21, 374.28, 715.31" \
          );
        }
        cell_fall (delay_7x8_0p36ff) {
          values ( \
            "7.2241, 9.4306, 13.806, 22.494, 39.872, 74.515, 143.75, 282.46", \
            "8.4088, 10.632, 15.026, 23.749, 41.071, 75.815, 145.17, 283.83", \
            "10.44, 12.897, 17.329, 26.074, 43.479, 78.115, 147.5, 286.3", \
            "13.414, 16.447, 21.642, 30.649, 48.109, 82.847, 152.23, 290.98", \
            "17.341, 21.555, 28.248, 39.021, 57.285, 92.073, 161.55, 300.23", \
            "21.311, 27.66, 37.287, 51.601, 73.681, 110.42, 180.1, 318.96", \
            "23.262, 32.994, 47.518, 68.395, 98.174, 142.92, 216.62, 355.65" \
          );
        }
        fall_transition (delay_7x8_0p36ff) {
          values ( \
            "8.4431, 12.92, 21.903, 39.848, 75.718, 147.54, 291.11, 578.42", \
            "8.6458, 13.023, 21.892, 39.817, 75.763, 147.59, 291.09, 578.46", \
            "9.7531, 13.915, 22.51, 40.075, 75.793, 147.56, 291.14, 578.49", \
            "12.6, 16.769, 24.753, 41.542, 76.457, 147.51, 291.12, 578.35", \
            "17.849, 22.508, 31.042, 46.89, 79.857, 149.26, 291.05, 578.52", \
            "27.465, 33.185, 42.696, 59.553, 91.071, 156.99, 294.94, 578.37", \
            "44.34, 51.851, 63.963, 83.939, 117.82, 179.64, 310.33, 586.17" \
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
            "8.1554, 10.971, 16.337, 26.804, 47.557, 88.952, 171.64, 337.08", \
            "9.7492, 12.57, 17.987, 28.53, 49.278, 90.756, 173.4, 338.76", \
            "13.203, 15.975, 21.402, 31.965, 52.878, 94.375, 177.15, 342.42", \
            "19.223, 22.857, 28.449, 39.045, 60.024, 101.58, 184.44, 349.76", \
            "28.262, 33.711, 41.789, 53.473, 74.462, 116.08, 199.01, 364.54", \
            "41.901, 50.074, 62.216, 79.464, 103.49, 145.21, 228.17, 393.62", \
            "62.706, 74.756, 92.988, 119.05, 154.75, 203.59, 286.68, 452.36" \
          );
        }
        rise_transition (delay_7x8_0p36ff) {
          values ( \
            "9.7967, 15.295, 26.373, 48.463, 92.543, 180.98, 357.31, 711.34", \
            "9.8632, 15.339, 26.396, 48.439, 92.683, 181.04, 357.52, 711.14", \
            "11.292, 16.108, 26.658, 48.517, 92.56, 180.99, 357.66, 711.05", \
            "15.7, 19.779, 29.197, 49.603, 92.671, 180.95, 357.91, 710.69", \
            "24.004, 29.073, 37.173, 55.515, 95.787, 181.55, 357.7, 711.6", \
            "36.335, 43.817, 55.061, 72.092, 108.19, 188.07, 358.58, 711.62", \
            "54.735, 66.074, 82.889, 107.21, 142.43, 213.37, 372.56, 713.98" \
          );
        }
        cell_fall (delay_7x8_0p36ff) {
          values ( \
            "6.9661, 9.2232, 13.637, 22.363, 39.734, 74.364, 143.8, 282.53", \
            "8.2913, 10.56, 15.005, 23.768, 41.136, 75.852, 145.23, 283.86", \
            "10.83, 13.359, 17.791, 26.587, 44.026, 78.717, 148.15, 286.63", \
            "14.17, 17.806, 23.404, 32.298, 49.718, 84.474, 153.93, 292.68", \
            "18.23, 23.531, 31.516, 43.324, 61.29, 96.135, 165.46, 304.31", \
            "22.492, 30.151, 41.904, 58.876, 83.113, 119.23, 188.86, 327.4", \
            "25.11, 36.354, 53.465, 78.397, 113.55, 162.74, 235.38, 373.83" \
          );
        }
        fall_transition (delay_7x8_0p36ff) {
          values ( \
            "8.4411, 12.909, 21.884, 39.835, 75.772, 147.56, 291.22, 578.5", \
            "8.8199, 13.099, 21.892, 39.834, 75.786, 147.46, 291.13, 578.38", \
            "10.782, 14.58, 22.869, 40.145, 75.785, 147.44, 291.22, 578.38", \
            "15.21, 19.17, 26.411, 42.429, 76.78, 147.47, 291.05, 578.27", \
            "21.794, 26.9, 35.683, 50.208, 81.918, 149.97, 291.08, 578.53", \
            "32.467, 39.39, 50.384, 68.015, 97.944, 160.81, 296, 577.95", \
            "49.573, 59.468, 74.551, 97.452, 132.94, 194.01, 319.03, 589.56" \
          );
        }
      }
    }
  }
}
