/* Hand-written library for the Liberty reader tests */
library (ucal_small) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1.000;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  default_max_transition : 1e-3;
  define (drive_class, cell, string);
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("4, 16, 64");
    index_2 ("0.5, 8");
  }
  power_lut_template (power_3x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("4, 16, 64");
    index_2 ("0.5, 8");
  }
  cell (NAND2xp5_UCAL) {
    area : 0.08748;
    drive_class : "weak";
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 16.6529;
      when : "(A & !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3.25;
      related_pg_pin : VDD
    }
    pin (A) {
      direction : input;
      capacitance : 0.4711;
      related_power_pin : VDD;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5020;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      max_capacitance : 8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_3x2) {
          values ( \
            "7.1, 12.34", \
            "9.000, 15.5", \
            "17.25, 26" \
          );
        }
        cell_fall (delay_3x2) { /* indexes written out */
          index_1 ("4, 16, 64");
          index_2 ("0.5, 8");
          values ("6.5, 11", "8.25, 14", "15, 24.125");
        }
        rise_power (power_3x2) {
          values ("0.11, 0.12", \
                  "0.13, 0.14", \
                  "0.15, 0.16");
        }
      }
    }
  }
  cell (DFFHQNx1_UCAL) {
    area : 0.2916;
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }
}
