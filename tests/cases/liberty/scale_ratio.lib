/* Ratios for scale_fresh.lib, one per table entry and leakage state */
library (ucal_case_ratio) {
  define (ucal_ratio_library, library, boolean);
  ucal_ratio_library : true;
  delay_model : table_lookup;
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  nom_voltage : 0.7;
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, 80");
    index_2 ("0.36, 1.44, 5.76, 23.04");
  }
  cell (AOI21xp5_CASE) {
    cell_leakage_power : 1.0741;
    leakage_power () {
      when : "!A1 & !A2 & !B";
      value : 1.012;
    }
    leakage_power () {
      when : "A1 & A2 & !B";
      value : 1.137;
    }
    leakage_power () {
      when : "!A1 & A2 & B";
      value : 1.0893;
    }
    pin (Y) {
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B & A2";
        cell_rise (delay_3x4) {
          values ( \
            "0.93, 0.9345, 0.9368, 0.9413", \
            "0.9436, 0.9459, 0.9504, 0.9527", \
            "0.955, 0.9595, 0.9618, 0.9641" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "0.9686, 0.9709, 0.9754, 0.9777", \
            "0.98, 0.9845, 0.9868, 0.9891", \
            "0.9936, 0.9959, 0.9982, 1.0027" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "1.005, 1.0095, 1.0118, 1.0141", \
            "1.0186, 1.0209, 1.0232, 1.0277", \
            "1.03, 1.0323, 1.0368, 1.0391" \
          );
        }
        fall_transition (delay_3x4) {
          values ( \
            "1.0436, 1.0459, 1.0482, 1.0527", \
            "1.055, 1.0573, 1.0618, 1.0641", \
            "1.0664, 1.0709, 1.0732, 1.0777" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1 & !B";
        cell_rise (delay_3x4) {
          values ( \
            "1.08, 1.0823, 1.0868, 1.0891", \
            "1.0914, 1.0959, 1.0982, 1.1005", \
            "1.105, 1.1073, 1.1118, 1.1141" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "1.1164, 1.1209, 1.1232, 1.1255", \
            "1.13, 1.1323, 1.1346, 1.1391", \
            "1.1414, 1.1459, 1.1482, 1.1505" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "1.155, 1.1573, 1.1596, 1.1641", \
            "1.1664, 1.1687, 1.1732, 1.1755", \
            "1.18, 1.1823, 1.1846, 1.1891" \
          );
        }
        fall_transition (delay_3x4) {
          values ( \
            "1.1914, 1.1937, 1.1982, 1.2005", \
            "1.2028, 1.2073, 1.2096, 1.2141", \
            "1.2164, 1.2187, 1.2232, 1.2255" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1 & !A2";
        cell_rise (delay_3x4) {
          values ( \
            "1.2278, 1.2323, 1.2346, 1.2369", \
            "1.2414, 1.2437, 1.2482, 1.2505", \
            "1.2528, 1.2573, 1.2596, 1.2619" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("5.0, 20, 80.0");
          index_2 ("0.360, 1.44, 5.76, 23.040");
          values ( \
            "1.2664, 1.2687, 1.271, 1.2755", \
            "1.2778, 1.2823, 1.2846, 1.2869", \
            "1.2914, 1.2937, 1.296, 1.3005" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "1.3028, 1.3051, 1.3096, 1.3119", \
            "1.3164, 1.3187, 1.321, 1.3255", \
            "1.3278, 1.3301, 1.3346, 1.3369" \
          );
        }
        fall_transition (delay_3x4) {
          values ( \
            "1.3392, 1.3437, 1.346, 1.3505", \
            "1.3528, 1.3551, 1.3596, 1.3619", \
            "1.3642, 1.3687, 1.371, 1.3733" \
          );
        }
      }
    }
  }
  cell (INVx1_CASE) {
    cell_leakage_power : 1.0507;
    leakage_power () {
      when : "!A";
      value : 1.204;
    }
    leakage_power () {
      when : "A";
      value : 0.9312;
    }
    pin (Y) {
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          values ( \
            "1.3778, 1.3801, 1.3846, 1.3869", \
            "1.3892, 1.3937, 1.396, 1.3983", \
            "1.4028, 1.4051, 1.4074, 1.4119" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "1.4142, 1.4187, 1.421, 1.4233", \
            "1.4278, 1.4301, 1.4324, 1.4369", \
            "1.4392, 1.4415, 1.446, 1.4483" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "-2, 1.4551, 1.4574, 1.4619", \
            "1.4642, 1.4665, 1.471, 1.4733", \
            "1.4756, 1.4801, 1.4824, 1.4869" \
          );
        }
        fall_transition (delay_3x4) {
          values ( \
            "1.4892, 1.4915, 1.496, 1.4983", \
            "1.5006, 1.5051, 1.5074, 1.5097", \
            "1.5142, 1.5165, 1.521, 1.5233" \
          );
        }
      }
    }
  }
}
