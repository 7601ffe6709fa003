library (ucal_check_garbled) {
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
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x2) {
          values ( \
            "4.5, 7.25", \
            "5.5, 8.5", \
            "7.75, 11" \
          );
        }
        rise_transition (delay_3x2) {
          values ( \
            "6, 11.5", \
            "7, 12", \
            "9.5, 13.25" \
          );
        }
        cell_fall (delay_3x2) {
          values ( \
            "3.5, 5.75", \
            "4.25, 6.5", \
            "6, 9" \
          );
        }
        fall_transition (delay_3x2) {
          values ( \
            "4, 7.5", \
            "5, 8", \
            "7.5, 10.25" \
          );
        }
      }
    }
  }
}
