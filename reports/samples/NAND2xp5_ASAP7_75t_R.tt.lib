/* Written by ucal char from ngspice runs of the kit's netlists. Do not edit. */
library (ucal_fresh_tt_NAND2xp5_ASAP7_75t_R) {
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
    cell_leakage_power : 35.87;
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
      value : 21.767;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 32.81;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 36.401;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 52.5;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.48283;
      rise_capacitance : 0.48874;
      fall_capacitance : 0.47692;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.51526;
      rise_capacitance : 0.51526;
      fall_capacitance : 0.51527;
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
            "7.7635, 10.03, 14.473, 23.276, 40.81, 75.821, 145.81, 285.77", \
            "9.2805, 11.561, 16.032, 24.852, 42.401, 77.427, 147.43, 287.39", \
            "12.422, 14.712, 19.194, 28.043, 45.607, 80.652, 150.66, 290.63", \
            "17.385, 20.551, 25.598, 34.468, 52.064, 87.119, 157.15, 297.14", \
            "24.39, 28.99, 36.262, 47.23, 65.01, 100.09, 170.13, 310.13", \
            "34.093, 40.739, 51.342, 67.254, 90.296, 126.08, 196.16, 336.16", \
            "47.746, 57.078, 72.251, 95.409, 128.95, 176.32, 248.23, 388.29" \
          );
        }
        rise_transition (delay_7x8_0p36ff) {
          values ( \
            "9.8715, 14.654, 24.234, 43.401, 81.729, 158.37, 311.62, 618.07", \
            "10.186, 14.782, 24.238, 43.401, 81.729, 158.37, 311.62, 618.08", \
            "11.898, 16.102, 24.987, 43.54, 81.727, 158.37, 311.62, 618.08", \
            "16.584, 20.307, 28.312, 45.621, 82.285, 158.36, 311.62, 618.08", \
            "24.235, 29.299, 37.385, 52.968, 87.012, 159.82, 311.62, 618.07", \
            "35.636, 42.924, 54.293, 71.579, 102.39, 169.89, 314.91, 618.09", \
            "52.386, 62.958, 79.462, 103.93, 139.75, 201.26, 335.62, 625.05" \
          );
        }
        cell_fall (delay_7x8_0p36ff) {
          values ( \
            "7.2147, 9.4301, 13.792, 22.466, 39.781, 74.382, 143.57, 281.93", \
            "8.381, 10.615, 15.007, 23.699, 41.02, 75.633, 144.82, 283.19", \
            "10.4, 12.851, 17.27, 25.998, 43.345, 77.991, 147.2, 285.57", \
            "13.421, 16.424, 21.556, 30.522, 47.913, 82.579, 151.88, 290.27", \
            "17.549, 21.695, 28.29, 38.927, 57.016, 91.732, 161.02, 299.59", \
            "22.407, 28.499, 37.858, 51.903, 73.67, 110.01, 179.36, 317.87", \
            "27.553, 36.402, 50.018, 70.04, 99.107, 143.18, 216.03, 354.63" \
          );
        }
        fall_transition (delay_7x8_0p36ff) {
          values ( \
            "8.4144, 12.887, 21.84, 39.748, 75.57, 147.21, 290.5, 577.04", \
            "8.6502, 13.002, 21.847, 39.75, 75.57, 147.21, 290.49, 577.06", \
            "9.7204, 13.867, 22.436, 39.948, 75.567, 147.21, 290.5, 577.07", \
            "12.554, 16.709, 24.604, 41.405, 76.187, 147.21, 290.49, 577.06", \
            "17.711, 22.341, 30.734, 46.415, 79.495, 148.67, 290.55, 577.07", \
            "27.21, 32.721, 42.264, 59.082, 90.257, 155.77, 293.67, 577.2", \
            "43.794, 50.825, 62.588, 82.196, 115.93, 178.02, 308.4, 583.68" \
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
            "7.0154, 9.3751, 13.901, 22.758, 40.319, 75.343, 145.34, 285.3", \
            "8.4587, 10.818, 15.386, 24.289, 41.891, 76.944, 146.95, 286.93", \
            "11.423, 13.884, 18.447, 27.398, 45.047, 80.142, 150.18, 290.17", \
            "15.724, 19.291, 24.742, 33.713, 51.415, 86.558, 156.64, 296.66", \
            "21.725, 26.92, 34.791, 46.273, 64.246, 99.444, 169.57, 309.63", \
            "29.969, 37.459, 48.942, 65.632, 89.278, 125.31, 195.5, 335.6", \
            "41.484, 51.995, 68.426, 92.747, 127.22, 175.26, 247.45, 387.63" \
          );
        }
        rise_transition (delay_7x8_0p36ff) {
          values ( \
            "8.4623, 13.249, 22.824, 41.972, 80.273, 156.88, 310.09, 616.49", \
            "8.7797, 13.327, 22.824, 41.974, 80.276, 156.88, 310.08, 616.51", \
            "10.706, 14.751, 23.524, 42.061, 80.276, 156.88, 310.09, 616.51", \
            "15.634, 19.232, 26.986, 44.136, 80.773, 156.88, 310.08, 616.5", \
            "22.944, 28.224, 36.416, 51.637, 85.509, 158.26, 310.08, 616.51", \
            "33.826, 41.474, 53.145, 70.608, 101.04, 168.32, 313.31, 616.51", \
            "50.053, 61.085, 78.011, 102.8, 138.78, 199.89, 334.04, 623.42" \
          );
        }
        cell_fall (delay_7x8_0p36ff) {
          values ( \
            "6.9317, 9.2029, 13.613, 22.306, 39.64, 74.245, 143.44, 281.8", \
            "8.2466, 10.539, 14.989, 23.727, 41.055, 75.674, 144.88, 283.25", \
            "10.798, 13.339, 17.806, 26.585, 43.965, 78.562, 147.75, 286.13", \
            "14.261, 17.87, 23.453, 32.37, 49.789, 84.445, 153.58, 291.9", \
            "18.81, 23.933, 31.825, 43.53, 61.511, 96.198, 165.41, 303.61", \
            "24.504, 31.736, 42.962, 59.603, 83.649, 119.8, 189.02, 327.33", \
            "31.224, 41.329, 57.143, 80.818, 115.08, 163.87, 236.38, 374.68" \
          );
        }
        fall_transition (delay_7x8_0p36ff) {
          values ( \
            "8.414, 12.887, 21.84, 39.75, 75.569, 147.21, 290.49, 577.06", \
            "8.8023, 13.025, 21.842, 39.75, 75.57, 147.21, 290.49, 577.06", \
            "10.76, 14.541, 22.703, 39.922, 75.569, 147.21, 290.49, 577.06", \
            "15.029, 18.941, 26.247, 42.203, 76.252, 147.21, 290.49, 577.05", \
            "21.145, 26.349, 35.081, 49.778, 81.306, 148.95, 290.5, 577.06", \
            "31.187, 38.047, 49.093, 66.9, 96.89, 159.56, 294.38, 577.05", \
            "47.303, 56.762, 71.618, 94.587, 130.64, 191.13, 316.13, 585.22" \
          );
        }
      }
    }
  }
}
