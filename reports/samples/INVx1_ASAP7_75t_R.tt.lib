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
      capacitance : 0.61499;
      rise_capacitance : 0.61494;
      fall_capacitance : 0.61504;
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
            "6.7514, 9.7695, 15.679, 27.396, 50.757, 97.436, 190.77, 377.43", \
            "8.2688, 11.296, 17.235, 28.975, 52.357, 99.05, 192.39, 379.06", \
            "11.279, 14.438, 20.388, 32.161, 55.565, 102.28, 195.63, 382.31", \
            "15.659, 20.165, 26.777, 38.572, 62.01, 108.75, 202.12, 388.81", \
            "21.663, 28.294, 37.852, 51.447, 74.937, 121.71, 215.1, 401.81", \
            "29.638, 39.336, 53.424, 73.173, 100.78, 147.67, 241.11, 427.82", \
            "40.187, 53.977, 74.488, 103.6, 143.79, 199.44, 293.13, 479.9" \
          );
        }
        rise_transition (delay_7x8_0p72ff) {
          values ( \
            "8.8585, 15.245, 28.021, 53.573, 104.68, 206.9, 411.33, 820.19", \
            "9.3132, 15.379, 28.02, 53.573, 104.68, 206.9, 411.33, 820.18", \
            "11.282, 16.762, 28.635, 53.596, 104.68, 206.9, 411.33, 820.19", \
            "16.228, 21.09, 31.791, 55.226, 104.85, 206.9, 411.33, 820.2", \
            "23.849, 30.519, 40.751, 61.922, 108.46, 207.36, 411.33, 820.2", \
            "35.269, 44.923, 59.042, 80.068, 122.21, 214.94, 412.39, 820.18", \
            "52.268, 66.379, 86.905, 116.04, 158.69, 242.82, 427.94, 822.47" \
          );
        }
        cell_fall (delay_7x8_0p72ff) {
          values ( \
            "6.0247, 8.5523, 13.507, 23.345, 42.984, 82.236, 160.73, 317.72", \
            "7.5131, 10.061, 15.046, 24.903, 44.538, 83.797, 162.3, 319.29", \
            "10.249, 13.135, 18.143, 28.034, 47.695, 86.92, 165.42, 322.42", \
            "14.095, 18.254, 24.358, 34.312, 54.009, 93.274, 171.68, 328.68", \
            "19.352, 25.395, 34.187, 46.737, 66.649, 105.96, 184.44, 341.23", \
            "26.32, 35.077, 47.877, 66.005, 91.482, 131.32, 209.86, 366.76", \
            "35.301, 47.835, 66.357, 92.77, 129.62, 180.96, 260.68, 417.65" \
          );
        }
        fall_transition (delay_7x8_0p72ff) {
          values ( \
            "6.8906, 11.863, 21.81, 41.706, 81.499, 161.08, 320.26, 638.6", \
            "7.4369, 12.082, 21.81, 41.708, 81.5, 161.09, 320.26, 638.61", \
            "9.4197, 13.561, 22.63, 41.832, 81.5, 161.08, 320.25, 638.59", \
            "13.636, 17.856, 25.949, 43.798, 81.913, 161.08, 320.25, 638.6", \
            "20.208, 25.846, 34.749, 50.8, 86.19, 162.09, 320.26, 638.61", \
            "30.609, 38.424, 50.246, 68.399, 100.55, 171, 322.47, 638.61", \
            "47.074, 58.264, 74.767, 99.056, 135.74, 200.09, 340.61, 643.22" \
          );
        }
      }
    }
  }
}
