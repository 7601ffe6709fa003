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
            "7.7577, 10.034, 14.496, 23.309, 40.885, 75.921, 146.06, 286.56", \
            "9.2701, 11.556, 16.047, 24.881, 42.49, 77.6, 147.78, 287.72", \
            "12.411, 14.712, 19.197, 28.061, 45.702, 80.832, 151.03, 291.36", \
            "17.348, 20.535, 25.609, 34.488, 52.141, 87.295, 157.49, 297.55", \
            "24.338, 28.965, 36.252, 47.263, 65.081, 100.28, 170.37, 310.95", \
            "34.026, 40.707, 51.318, 67.243, 90.369, 126.21, 196.32, 336.74", \
            "47.69, 57.045, 72.225, 95.385, 128.95, 176.46, 248.58, 388.83" \
          );
        }
        rise_transition (delay_7x8_0p36ff) {
          values ( \
            "9.8897, 14.739, 24.344, 43.565, 81.999, 158.48, 312.23, 619.22", \
            "10.278, 14.865, 24.355, 43.5, 81.821, 158.69, 312.06, 618.96", \
            "12.043, 16.193, 25.149, 43.587, 81.923, 158.8, 312.17, 619.74", \
            "16.759, 20.437, 28.52, 45.79, 82.388, 158.79, 312.49, 619.08", \
            "24.516, 29.579, 37.671, 53.334, 87.455, 160.49, 311.88, 619.54", \
            "36.027, 43.2, 54.69, 72.051, 102.71, 170.64, 316.08, 619.93", \
            "52.89, 63.424, 80.008, 104.68, 140.89, 202.43, 337.02, 626.11" \
          );
        }
        cell_fall (delay_7x8_0p36ff) {
          values ( \
            "7.2168, 9.4345, 13.818, 22.526, 39.888, 74.531, 143.86, 282.6", \
            "8.3823, 10.619, 15.02, 23.764, 41.123, 75.825, 145.13, 283.68", \
            "10.396, 12.867, 17.305, 26.075, 43.446, 78.123, 147.6, 286.19", \
            "13.388, 16.425, 21.613, 30.642, 48.117, 82.861, 152.29, 290.8", \
            "17.48, 21.641, 28.281, 39.018, 57.245, 92.193, 161.63, 300.11", \
            "22.29, 28.378, 37.723, 51.85, 73.772, 110.39, 180, 319", \
            "27.373, 36.2, 49.722, 69.703, 98.878, 143.25, 216.64, 355.8" \
          );
        }
        fall_transition (delay_7x8_0p36ff) {
          values ( \
            "8.4367, 12.92, 21.896, 39.843, 75.729, 147.56, 291.18, 578.5", \
            "8.6696, 13.027, 21.891, 39.819, 75.691, 147.46, 291.14, 578.16", \
            "9.7862, 13.928, 22.511, 40.073, 75.768, 147.54, 291.11, 578.34", \
            "12.647, 16.811, 24.762, 41.586, 76.385, 147.47, 291.24, 578.06", \
            "17.908, 22.497, 31.012, 46.757, 79.951, 149.21, 291.16, 578.1", \
            "27.465, 33.007, 42.559, 59.633, 90.757, 156.63, 294.77, 578.39", \
            "44.119, 51.181, 63.03, 83.1, 116.81, 179.37, 310.08, 586.05" \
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
            "7.0297, 9.3988, 13.947, 22.819, 40.43, 75.449, 145.67, 285.68", \
            "8.4606, 10.83, 15.428, 24.348, 41.977, 77.114, 147.36, 287.49", \
            "11.414, 13.884, 18.473, 27.428, 45.102, 80.239, 150.56, 290.94", \
            "15.705, 19.288, 24.759, 33.774, 51.534, 86.72, 157.05, 297.44", \
            "21.687, 26.907, 34.808, 46.318, 64.396, 99.687, 169.89, 310.44", \
            "29.923, 37.434, 48.953, 65.648, 89.372, 125.42, 195.74, 336.31", \
            "41.428, 51.927, 68.387, 92.687, 127.27, 175.48, 247.65, 388.41" \
          );
        }
        rise_transition (delay_7x8_0p36ff) {
          values ( \
            "8.5042, 13.358, 22.965, 42.15, 80.352, 157.16, 310.42, 618.34", \
            "8.8848, 13.442, 22.965, 42.092, 80.541, 157.26, 310.88, 617.89", \
            "10.815, 14.861, 23.74, 42.282, 80.61, 157.18, 310.67, 617.3", \
            "15.876, 19.429, 27.082, 44.434, 81.165, 157.49, 311.09, 618.27", \
            "23.28, 28.552, 36.668, 51.866, 85.925, 159.09, 310.53, 618.54", \
            "34.199, 41.855, 53.659, 71.16, 101.44, 169.33, 314.94, 617.59", \
            "50.544, 61.498, 78.651, 103.86, 139.89, 200.57, 336.1, 626.41" \
          );
        }
        cell_fall (delay_7x8_0p36ff) {
          values ( \
            "6.9223, 9.2004, 13.63, 22.373, 39.714, 74.378, 143.71, 282.55", \
            "8.2256, 10.52, 14.985, 23.772, 41.173, 75.89, 145.19, 283.83", \
            "10.758, 13.301, 17.764, 26.567, 43.979, 78.758, 148.08, 286.79", \
            "14.18, 17.785, 23.364, 32.258, 49.711, 84.504, 153.92, 292.69", \
            "18.649, 23.758, 31.623, 43.342, 61.285, 96.062, 165.54, 304.26", \
            "24.299, 31.459, 42.653, 59.27, 83.272, 119.33, 188.7, 327.53", \
            "30.872, 40.855, 56.746, 80.257, 114.55, 163.18, 235.51, 374.05" \
          );
        }
        fall_transition (delay_7x8_0p36ff) {
          values ( \
            "8.4188, 12.922, 21.889, 39.838, 75.766, 147.47, 291.18, 578.51", \
            "8.8375, 13.102, 21.889, 39.833, 75.709, 147.53, 291.17, 578.43", \
            "10.862, 14.656, 22.825, 40.089, 75.766, 147.51, 291.23, 578.49", \
            "15.256, 19.201, 26.442, 42.448, 76.563, 147.51, 291.06, 578.35", \
            "21.463, 26.74, 35.586, 50.217, 81.942, 149.5, 291.16, 578.53", \
            "31.603, 38.657, 49.557, 67.685, 97.637, 160.81, 295.41, 578.13", \
            "47.743, 57.329, 72.522, 95.483, 131.95, 193.4, 318.14, 588.1" \
          );
        }
      }
    }
  }
}
