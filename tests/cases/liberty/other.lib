library (ucal_other) {
  delay_model : table_lookup;
  capacitive_load_unit (1.0, ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VSS, 0.0);
  voltage_map (VDD, 0.70);
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_voltage : 0.70;
  nom_temperature : 25.0;
  nom_process : 1.0;
  operating_conditions (PVT_0P7V_25C) {
    voltage : 0.70;
    temperature : 25;
    process : 1;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("4, 16, 64");
    index_2 ("0.5, 8.0");
  }
  lu_table_template (slew_3) {
    variable_1 : input_net_transition;
    index_1 ("4, 16, 64");
  }
  cell (INVxp33_UCAL) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.3;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x2) {
          values ("5, 9", "7, 11", "13, 19");
        }
      }
    }
  }
}
