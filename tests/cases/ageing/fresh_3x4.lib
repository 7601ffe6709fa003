/* A fresh per-cell file cut to a 3 x 4 grid whose entries all differ, for the fit's tests. */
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
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40");
    index_2 ("1, 2, 4, 8");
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
        cell_rise (delay_3x4) {
          values ( \
            "15.1, 17.2, 21.4, 29.8", \
            "18.3, 20.5, 24.9, 33.7", \
            "24.6, 27, 31.8, 41.4" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "25.1, 27.2, 31.4, 39.8", \
            "28.3, 30.5, 34.9, 43.7", \
            "34.6, 37, 41.8, 51.4" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "13.1, 15.2, 19.4, 27.8", \
            "16.3, 18.5, 22.9, 31.7", \
            "22.6, 25, 29.8, 39.4" \
          );
        }
        fall_transition (delay_3x4) {
          values ( \
            "20.1, 22.2, 26.4, 34.8", \
            "23.3, 25.5, 29.9, 38.7", \
            "29.6, 32, 36.8, 46.4" \
          );
        }
      }
    }
  }
}
