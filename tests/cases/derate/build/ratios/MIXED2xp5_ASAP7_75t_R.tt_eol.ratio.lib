/* Derate case: the ratios of the made-up cell, aged over fresh. */
library (ucal_ratio_tt_eol_MIXED2xp5_ASAP7_75t_R) {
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
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_3x4_0p36ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, 80");
    index_2 ("0.36, 0.72, 1.44, 2.88");
  }
  cell (MIXED2xp5_ASAP7_75t_R) {
    area : 0.08748;
    cell_leakage_power : 1.07;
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
      value : 1.06;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 1.07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 1.08;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 1.07;
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      function : "(A & !B) | (!A & B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_3x4_0p36ff) {
          values ( \
            "0.5, 1.11, 1.12, 1.13", \
            "1.14, 1.15, 1.16, 1.17", \
            "1.18, 1.19, 1.2, 1.21" \
          );
        }
        rise_transition (delay_3x4_0p36ff) {
          values ( \
            "1.04, 1.04, 1.04, 1.04", \
            "1.04, 1.04, 1.04, 1.04", \
            "1.04, 1.04, 1.04, 1.04" \
          );
        }
        cell_fall (delay_3x4_0p36ff) {
          values ( \
            "1.05, 1.06, 1.07, 1.08", \
            "1.05, 1.06, 1.07, 1.08", \
            "0.92, 1.06, 1.07, 1.08" \
          );
        }
        fall_transition (delay_3x4_0p36ff) {
          values ( \
            "1.04, 1.04, 1.04, 1.04", \
            "1.04, 1.04, 1.04, 1.04", \
            "1.04, 1.04, 1.04, 1.04" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_3x4_0p36ff) {
          values ( \
            "1.0123, 1.1, 1.1, 1.1", \
            "1.1, 1.1, 1.1, 1.1", \
            "1.1, 1.1, 1.1, 1.2" \
          );
        }
        rise_transition (delay_3x4_0p36ff) {
          values ( \
            "1.04, 1.04, 1.04, 1.04", \
            "1.04, 1.04, 1.04, 1.04", \
            "1.04, 1.04, 1.04, 1.04" \
          );
        }
        cell_fall (delay_3x4_0p36ff) {
          values ( \
            "1.2, 1.2, 1.2, 1.2", \
            "1.2, 1.2, 1.35, 1.2", \
            "1.2, 1.2, 1.2, 1.2" \
          );
        }
        fall_transition (delay_3x4_0p36ff) {
          values ( \
            "1.04, 1.04, 1.04, 1.04", \
            "1.04, 1.04, 1.04, 1.04", \
            "1.04, 1.04, 1.04, 1.04" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_0p36ff) {
          values ( \
            "1, 1, 1, 1", \
            "1, 1, 1, 1", \
            "1, 1, 1, 1.3" \
          );
        }
        rise_transition (delay_3x4_0p36ff) {
          values ( \
            "1.04, 1.04, 1.04, 1.04", \
            "1.04, 1.04, 1.04, 1.04", \
            "1.04, 1.04, 1.04, 1.04" \
          );
        }
        cell_fall (delay_3x4_0p36ff) {
          values ( \
            "1.9, 0.95, 1, 1", \
            "1, 1, 1, 1", \
            "1, 1, 1, 1" \
          );
        }
        fall_transition (delay_3x4_0p36ff) {
          values ( \
            "1.04, 1.04, 1.04, 1.04", \
            "1.04, 1.04, 1.04, 1.04", \
            "1.04, 1.04, 1.04, 1.04" \
          );
        }
      }
    }
  }
}
