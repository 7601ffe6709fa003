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
      capacitance : 0.90178;
      rise_capacitance : 0.90243;
      fall_capacitance : 0.90113;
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
            "16.895, 19.623, 24.537, 33.689, 51.577, 87.215, 158.41, 301.07", \
            "17.853, 20.574, 25.486, 34.673, 52.584, 88.185, 159.55, 301.84", \
            "19.842, 22.545, 27.453, 36.615, 54.479, 90.16, 161.23, 304.12", \
            "23.43, 26.086, 30.939, 40.049, 57.878, 93.59, 164.83, 307.43", \
            "28.19, 30.886, 35.747, 44.809, 62.597, 98.036, 169.41, 311.97", \
            "33.986, 36.802, 41.761, 50.866, 68.492, 103.82, 174.98, 317.41", \
            "40.034, 43.108, 48.347, 57.723, 75.485, 110.97, 182.06, 324.09" \
          );
        }
        rise_transition (delay_7x8_5p76ff) {
          values ( \
            "11.443, 16.317, 26.332, 46.874, 89.381, 175.04, 347.62, 692.89", \
            "11.447, 16.329, 26.318, 47.01, 89.186, 175.22, 347.11, 692.33", \
            "11.514, 16.315, 26.372, 47.03, 89.402, 175.08, 347.71, 692.39", \
            "12.459, 17.144, 26.867, 47.228, 89.293, 175.14, 347.02, 692.55", \
            "14.57, 18.97, 28.316, 48.095, 89.961, 175.33, 347.65, 692.55", \
            "18.407, 22.415, 31.361, 50.302, 91.177, 175.52, 347.75, 691.91", \
            "25.045, 28.626, 37.008, 55.26, 94.549, 178.7, 348.88, 693.21" \
          );
        }
        cell_fall (delay_7x8_5p76ff) {
          values ( \
            "17.701, 20.369, 24.942, 33.083, 48.373, 78.49, 138.97, 259.69", \
            "18.745, 21.408, 25.982, 34.134, 49.426, 79.545, 140, 260.48", \
            "21.007, 23.651, 28.222, 36.363, 51.659, 81.814, 142.21, 262.53", \
            "25.465, 28.051, 32.581, 40.688, 55.951, 86.108, 146.4, 267.12", \
            "32.33, 35.041, 39.683, 47.907, 63.132, 93.136, 153.59, 273.8", \
            "42.771, 45.632, 50.498, 58.979, 74.326, 104.23, 164.44, 285.08", \
            "58.684, 61.807, 67.106, 76.087, 91.962, 122.06, 181.95, 302.09" \
          );
        }
        fall_transition (delay_7x8_5p76ff) {
          values ( \
            "11.419, 15.223, 23.14, 39.444, 72.9, 141.25, 279.31, 556.57", \
            "11.442, 15.217, 23.162, 39.443, 72.909, 141.24, 279.26, 556.02", \
            "11.492, 15.265, 23.199, 39.477, 72.918, 141.3, 279.2, 556.24", \
            "12.507, 16.114, 23.818, 39.83, 73.075, 141.34, 279.49, 556.42", \
            "14.923, 18.364, 25.768, 41.247, 73.961, 141.6, 279.52, 556.51", \
            "19.021, 22.322, 29.212, 44.102, 75.933, 142.54, 279.55, 556.19", \
            "25.98, 28.954, 35.456, 49.686, 80.376, 145.51, 280.82, 556.22" \
          );
        }
      }
    }
  }
}
