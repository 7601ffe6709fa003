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
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("0.36, 0.72, 1.44");
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.08748;
    pin (A) {
      direction : input;
      capacitance : 0.52;
    }
    pin (B) {
      direction : input;
      capacitance : 0.55;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x3) {
          values ( \
            "10, 12, 16", \
            "11, 13, 17" \
          );
        }
        rise_transition (delay_2x3) {
          values ( \
            "8, 11, 17", \
            "9, 12, 18" \
          );
        }
        cell_fall (delay_2x3) {
          values ( \
            "9, 11, 15", \
            "10, 12, 16" \
          );
        }
        fall_transition (delay_2x3) {
          values ( \
            "7, 10, 16", \
            "8, 11, 17" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ( \
            "11, 13, 17", \
            "12, 14, 18" \
          );
        }
        rise_transition (delay_2x3) {
          values ( \
            "9, 12, 18", \
            "10, 13, 19" \
          );
        }
        cell_fall (delay_2x3) {
          values ( \
            "10, 12, 16", \
            "11, 13, 17" \
          );
        }
        fall_transition (delay_2x3) {
          values ( \
            "8, 11, 17", \
            "9, 12, 18" \
          );
        }
      }
    }
  }
}
