library (ucal_check_square) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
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
  operating_conditions (typical_0p7v) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : typical_0p7v;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20");
    index_2 ("0.5, 1");
  }
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.5, 1, 2, 4, 8, 16, 32");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_7x7) {
          values ( \
            "4, 4.5, 5, 5.5, 6, 6.5, 7", \
            "6, 6.5, 7, 7.5, 8, 8.5, 9", \
            "8, 8.5, 9, 9.5, 10, 10.5, 11", \
            "10, 10.5, 11, 11.5, 12, 12.5, 13", \
            "12, 12.5, 13, 13.5, 14, 14.5, 15", \
            "14, 14.5, 15, 15.5, 16, 16.5, 17", \
            "16, 16.5, 17, 17.5, 18, 18.5, 19" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320, 640");
          values ( \
            "6, 6.5, 7, 7.5, 8, 8.5, 9", \
            "8, 8.5, 9, 9.5, 10, 10.5, 11", \
            "10, 10.5, 11, 11.5, 12, 12.5, 13", \
            "12, 12.5, 13, 13.5, 14, 14.5, 15", \
            "14, 14.5, 15, 15.5, 16, 16.5, 17", \
            "16, 16.5, 17, 17.5, 18, 18.5, 19", \
            "18, 18.5, 19, 19.5, 20, 20.5, 21", \
            "20, 20.5, 21, 21.5, 22, 22.5, 23" \
          );
        }
        cell_fall (delay_3x2) {
          index_2 ("0.5, 1, 2");
          values ( \
            "3, 3.5, 4", \
            "5, 5.5, 6", \
            "7, 7.5, 8" \
          );
        }
        fall_transition (delay_7x7) {
          index_2 ("0.5, 1, 2, 4, 8, 16, 32, 64");
          values ( \
            "4, 4.5, 5, 5.5, 6, 6.5, 7, 7.5", \
            "6, 6.5, 7, 7.5, 8, 8.5, 9, 9.5", \
            "8, 8.5, 9, 9.5, 10, 10.5, 11, 11.5", \
            "10, 10.5, 11, 11.5, 12, 12.5, 13, 13.5", \
            "12, 12.5, 13, 13.5, 14, 14.5, 15, 15.5", \
            "14, 14.5, 15, 15.5, 16, 16.5, 17, 17.5", \
            "16, 16.5, 17, 17.5, 18, 18.5, 19, 19.5" \
          );
        }
      }
    }
  }
}
