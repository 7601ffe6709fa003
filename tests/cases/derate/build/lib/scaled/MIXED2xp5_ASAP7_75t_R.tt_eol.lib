/* Stands in for the scaled file of the case cell; ucal derate reads only that it is there. */
/* Derate case: a made-up two-input cell with a positive, a negative and a non-unate arc. */
library (ucal_fresh_tt_MIXED2xp5_ASAP7_75t_R) {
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
    cell_leakage_power : 30.5;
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
      value : 25.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 31.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 33.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 32.3;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "(A & !B) | (!A & B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 2.88;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_3x4_0p36ff) {
          values ( \
            "2.5, 12, 16, 24", \
            "14, 16, 20, 28", \
            "22, 24, 28, 36" \
          );
        }
        rise_transition (delay_3x4_0p36ff) {
          values ( \
            "6, 10, 18, 34", \
            "12, 15, 22, 37", \
            "30, 32, 38, 50" \
          );
        }
        cell_fall (delay_3x4_0p36ff) {
          values ( \
            "8, 10, 14, 22", \
            "12, 14, 18, 26", \
            "20, 22, 26, 34" \
          );
        }
        fall_transition (delay_3x4_0p36ff) {
          values ( \
            "5, 9, 16, 30", \
            "11, 14, 20, 33", \
            "28, 30, 35, 46" \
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
            "3.125, 11, 15, 23", \
            "13, 15, 19, 27", \
            "21, 23, 27, 35" \
          );
        }
        rise_transition (delay_3x4_0p36ff) {
          values ( \
            "6, 10, 18, 34", \
            "12, 15, 22, 37", \
            "30, 32, 38, 50" \
          );
        }
        cell_fall (delay_3x4_0p36ff) {
          values ( \
            "7, 9, 13, 21", \
            "11, 13, 17, 25", \
            "19, 21, 25, 33" \
          );
        }
        fall_transition (delay_3x4_0p36ff) {
          values ( \
            "5, 9, 16, 30", \
            "11, 14, 20, 33", \
            "28, 30, 35, 46" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x4_0p36ff) {
          values ( \
            "9, 11, 15, 23", \
            "13, 15, 19, 27", \
            "21, 23, 27, 35" \
          );
        }
        rise_transition (delay_3x4_0p36ff) {
          values ( \
            "6, 10, 18, 34", \
            "12, 15, 22, 37", \
            "30, 32, 38, 50" \
          );
        }
        cell_fall (delay_3x4_0p36ff) {
          values ( \
            "1.5, 10, 14, 22", \
            "12, 14, 18, 26", \
            "20, 22, 26, 34" \
          );
        }
        fall_transition (delay_3x4_0p36ff) {
          values ( \
            "5, 9, 16, 30", \
            "11, 14, 20, 33", \
            "28, 30, 35, 46" \
          );
        }
      }
    }
  }
}
