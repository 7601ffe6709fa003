/* Library for the scale tests, with 3 x 4 tables whose entries all differ */
library (ucal_case_fresh) {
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
    area : 0.08748;
    cell_leakage_power : 26.02;
    leakage_power () {
      when : "!A1 & !A2 & !B";
      value : 12.345;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A1 & A2 & !B";
      value : 40.11;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A1 & A2 & B";
      value : 25.6;
      related_pg_pin : VDD;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.52;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.52;
    }
    pin (B) {
      direction : input;
      capacitance : 0.51;
    }
    pin (Y) {
      direction : output;
      function : "!((A1 & A2) | B)";
      max_capacitance : 23.04;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2 & !B";
        cell_rise (delay_3x4) {
          values ( \
            "7.238, 10.812, 25.078, 82.112", \
            "13.428, 17.532, 32.328, 89.892", \
            "38.068, 42.702, 58.028, 116.12" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "8.938, 12.512, 26.778, 83.812", \
            "15.128, 19.232, 34.028, 91.592", \
            "39.768, 44.402, 59.728, 117.82" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "10.638, 14.212, 28.478, 85.512", \
            "16.828, 20.932, 35.728, 93.292", \
            "41.468, 46.102, 61.428, 119.52" \
          );
        }
        fall_transition (delay_3x4) {
          values ( \
            "12.338, 15.912, 30.178, 87.212", \
            "18.528, 22.632, 37.428, 94.992", \
            "43.168, 47.802, 63.128, 121.22" \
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
            "10.338, 13.912, 28.178, 85.212", \
            "16.528, 20.632, 35.428, 92.992", \
            "41.168, 45.802, 61.128, 119.22" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "12.038, 15.612, 29.878, 86.912", \
            "18.228, 22.332, 37.128, 94.692", \
            "42.868, 47.502, 62.828, 120.92" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("5, 20, 80");
          index_2 ("0.36, 1.44, 5.76, 23.04");
          values ( \
            "13.738, 17.312, 31.578, 88.612", \
            "19.928, 24.032, 38.828, 96.392", \
            "44.568, 49.202, 64.528, 122.62" \
          );
        }
        fall_transition (delay_3x4) {
          values ( \
            "15.438, 19.012, 33.278, 90.312", \
            "21.628, 25.732, 40.528, 98.092", \
            "46.268, 50.902, 66.228, 124.32" \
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
            "13.438, 17.012, 31.278, 88.312", \
            "19.628, 23.732, 38.528, 96.092", \
            "44.268, 48.902, 64.228, 122.32" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "15.138, 18.712, 32.978, 90.012", \
            "21.328, 25.432, 40.228, 97.792", \
            "45.968, 50.602, 65.928, 124.02" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "16.838, 20.412, 34.678, 91.712", \
            "23.028, 27.132, 41.928, 99.492", \
            "47.668, 52.302, 67.628, 125.72" \
          );
        }
        fall_transition (delay_3x4) {
          values ( \
            "18.538, 22.112, 36.378, 93.412", \
            "24.728, 28.832, 43.628, 101.19", \
            "49.368, 54.002, 69.328, 127.42" \
          );
        }
      }
    }
  }
  cell (INVx1_CASE) {
    area : 0.08748;
    cell_leakage_power : 12.81;
    leakage_power () {
      when : "!A";
      value : 8.125;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 17.5;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.51;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 23.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          values ( \
            "16.538, 20.112, 34.378, 91.412", \
            "22.728, 26.832, 41.628, 99.192", \
            "47.368, 52.002, 67.328, 125.42" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "18.238, 21.812, 36.078, 93.112", \
            "24.428, 28.532, 43.328, 100.89", \
            "49.068, 53.702, 69.028, 127.12" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.0054, 23.512, 37.778, 94.812", \
            "26.128, 30.232, 45.028, 102.59", \
            "50.768, 55.402, 70.728, 128.82" \
          );
        }
        fall_transition (delay_3x4) {
          values ( \
            "21.638, 25.212, 39.478, 96.512", \
            "27.828, 31.932, 46.728, 104.29", \
            "52.468, 57.102, 72.428, 130.52" \
          );
        }
      }
    }
  }
}
