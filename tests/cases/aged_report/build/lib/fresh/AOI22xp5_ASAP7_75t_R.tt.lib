/* A hand-made fresh library of one AOI22xp5 arc on a 2 x 3 grid, for the aged report's tests. */
library (small_fresh_tt_AOI22xp5_ASAP7_75t_R) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("160, 320");
    index_2 ("0.36, 0.72, 1.44");
  }
  cell (AOI22xp5_ASAP7_75t_R) {
    area : 0.08748;
    cell_leakage_power : 50;
    leakage_power () {
      when : "A1 & A2 & !B2 & !B1";
      value : 42;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & !A2 & !B2 & !B1";
      value : 58;
      related_pg_pin : VDD;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "(!A1 | !A2) & (!B1 | !B2)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2 & !B2 & !B1";
        cell_rise (delay_2x3) {
          values ("20, 30, 40", "25, 35, 45");
        }
        rise_transition (delay_2x3) {
          values ("10, 20, 40", "12, 24, 48");
        }
        cell_fall (delay_2x3) {
          values ("1.9, 30, 40", "20, 50, 60");
        }
        fall_transition (delay_2x3) {
          values ("10, 20, 40", "12, 24, 48");
        }
      }
    }
  }
}
