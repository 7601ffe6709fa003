/* Written by ucal char from ngspice runs of the kit's netlists. Do not edit. */
library (ucal_fresh_tt_INVx1_ASAP7_75t_R) {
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
  lu_table_template (delay_7x8_0p72ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 37.101;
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
      value : 35.405;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 38.796;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.61494;
      rise_capacitance : 0.61552;
      fall_capacitance : 0.61435;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x8_0p72ff) {
          values ( \
            "6.7716, 9.8042, 15.712, 27.451, 50.846, 97.579, 190.96, 377.72", \
            "8.2677, 11.303, 17.271, 29.041, 52.459, 99.173, 192.69, 379.67", \
            "11.281, 14.442, 20.428, 32.226, 55.662, 102.44, 195.93, 382.86", \
            "15.651, 20.173, 26.804, 38.611, 62.116, 108.94, 202.46, 389.42", \
            "21.634, 28.281, 37.871, 51.532, 75.066, 121.89, 215.42, 402.15", \
            "29.61, 39.317, 53.414, 73.211, 100.94, 147.85, 241.47, 428.43", \
            "40.116, 53.943, 74.387, 103.53, 143.85, 199.73, 293.59, 480.22" \
          );
        }
        rise_transition (delay_7x8_0p72ff) {
          values ( \
            "8.9233, 15.344, 28.125, 53.615, 104.72, 207.04, 411.97, 820.98", \
            "9.3571, 15.436, 28.076, 53.639, 104.76, 207.26, 411.98, 821.13", \
            "11.362, 16.828, 28.717, 53.754, 104.92, 207.19, 411.78, 821.58", \
            "16.349, 21.181, 31.996, 55.457, 105.16, 207.24, 411.68, 821.43", \
            "24.119, 30.829, 41.037, 62.122, 108.95, 208.02, 412.03, 821.63", \
            "35.619, 45.32, 59.669, 80.736, 122.77, 215.86, 413.75, 821.02", \
            "52.679, 66.919, 87.616, 117.13, 159.86, 243.78, 429.17, 825.32" \
          );
        }
        cell_fall (delay_7x8_0p72ff) {
          values ( \
            "6.0238, 8.5633, 13.543, 23.401, 43.07, 82.374, 161.05, 318.35", \
            "7.5014, 10.043, 15.04, 24.93, 44.622, 83.983, 162.61, 319.8", \
            "10.212, 13.102, 18.116, 28.025, 47.756, 87.032, 165.77, 323.02", \
            "14.015, 18.171, 24.274, 34.238, 53.992, 93.354, 171.9, 329.36", \
            "19.246, 25.207, 34.032, 46.576, 66.512, 105.83, 184.6, 341.57", \
            "26.119, 34.787, 47.586, 65.742, 91.189, 131.1, 209.74, 366.99", \
            "35.045, 47.353, 65.828, 92.265, 129.05, 180.39, 259.72, 417.36" \
          );
        }
        fall_transition (delay_7x8_0p72ff) {
          values ( \
            "6.9083, 11.896, 21.886, 41.852, 81.769, 161.6, 321.32, 640.38", \
            "7.4942, 12.164, 21.881, 41.832, 81.783, 161.66, 321.09, 640.57", \
            "9.5242, 13.69, 22.748, 42.008, 81.76, 161.59, 321.23, 640.08", \
            "13.87, 18.105, 26.228, 44.052, 82.224, 161.69, 321.24, 640.18", \
            "20.466, 26.263, 35.281, 51.337, 86.822, 162.81, 321.41, 640.54", \
            "30.928, 39.04, 50.925, 69.376, 101.38, 172.14, 324.3, 640.68", \
            "47.639, 58.866, 75.792, 100.06, 137.64, 202.09, 343.33, 646.36" \
          );
        }
      }
    }
  }
}
