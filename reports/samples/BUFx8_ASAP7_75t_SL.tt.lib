/* Written by ucal char from ngspice runs of the kit's netlists. Do not edit. */
library (ucal_fresh_tt_BUFx8_ASAP7_75t_SL) {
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
  lu_table_template (delay_7x8_5p76ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64, 737.28");
  }
  cell (BUFx8_ASAP7_75t_SL) {
    area : 0.17496;
    cell_leakage_power : 32287;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "!A";
      value : 36118;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 28456;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.90113;
      rise_capacitance : 0.90112;
      fall_capacitance : 0.90114;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 368.64;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x8_5p76ff) {
          values ( \
            "16.892, 19.602, 24.494, 33.631, 51.492, 87.066, 158.15, 300.29", \
            "17.858, 20.564, 25.457, 34.594, 52.449, 88.024, 159.1, 301.25", \
            "19.866, 22.556, 27.431, 36.559, 54.406, 89.979, 161.06, 303.2", \
            "23.46, 26.121, 30.941, 40.009, 57.811, 93.349, 164.42, 306.56", \
            "28.218, 30.905, 35.741, 44.768, 62.491, 97.964, 168.98, 311.09", \
            "34.017, 36.821, 41.757, 50.812, 68.418, 103.79, 174.68, 316.72", \
            "40.071, 43.125, 48.341, 57.66, 75.387, 110.76, 181.61, 323.5" \
          );
        }
        rise_transition (delay_7x8_5p76ff) {
          values ( \
            "11.39, 16.223, 26.238, 46.954, 89.363, 175.21, 347.64, 692.77", \
            "11.394, 16.229, 26.241, 46.955, 89.363, 175.21, 347.65, 692.78", \
            "11.443, 16.286, 26.286, 46.979, 89.372, 175.21, 347.64, 692.77", \
            "12.373, 17.021, 26.786, 47.256, 89.477, 175.23, 347.64, 692.77", \
            "14.452, 18.839, 28.22, 48.179, 89.965, 175.41, 347.67, 692.76", \
            "18.28, 22.291, 31.153, 50.324, 91.274, 176.01, 347.88, 692.82", \
            "24.944, 28.482, 36.761, 55.072, 94.777, 178.19, 349.01, 693.26" \
          );
        }
        cell_fall (delay_7x8_5p76ff) {
          values ( \
            "17.713, 20.361, 24.905, 32.984, 48.251, 78.361, 138.44, 258.54", \
            "18.764, 21.411, 25.956, 34.043, 49.301, 79.405, 139.49, 259.59", \
            "21.018, 23.654, 28.192, 36.28, 51.551, 81.645, 141.72, 261.82", \
            "25.483, 28.09, 32.592, 40.649, 55.895, 85.962, 145.97, 266.07", \
            "32.385, 35.103, 39.738, 47.886, 63.117, 93.131, 153.07, 273.11", \
            "42.887, 45.767, 50.626, 58.999, 74.312, 104.27, 164.13, 283.99", \
            "58.873, 62.016, 67.299, 76.212, 91.988, 122.08, 181.91, 301.58" \
          );
        }
        fall_transition (delay_7x8_5p76ff) {
          values ( \
            "11.348, 15.121, 23.031, 39.328, 72.849, 141.18, 279.1, 555.77", \
            "11.354, 15.129, 23.037, 39.331, 72.846, 141.17, 279.11, 555.77", \
            "11.41, 15.186, 23.08, 39.355, 72.862, 141.18, 279.11, 555.76", \
            "12.385, 15.977, 23.633, 39.668, 73, 141.22, 279.12, 555.78", \
            "14.824, 18.176, 25.479, 40.995, 73.784, 141.56, 279.19, 555.77", \
            "18.877, 21.962, 28.821, 43.675, 75.571, 142.48, 279.53, 555.82", \
            "25.791, 28.648, 34.992, 49.09, 79.746, 145.18, 280.85, 556.27" \
          );
        }
      }
    }
  }
}
