/* Written by ucal lib scale from build/lib/fresh/INVx1_ASAP7_75t_R.tt.lib times build/ratios/INVx1_ASAP7_75t_R.tt_eol.ratio.lib. Do not edit. */
library (ucal_scaled_tt_eol_INVx1_ASAP7_75t_R) {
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
  lu_table_template (delay_7x8_0p72ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 21.117;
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
      value : 35.511;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 6.7229;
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
        cell_rise (delay_7x8_0p72ff) {
          values ( \
            "7.8677, 11.434, 18.41, 32.246, 59.834, 114.97, 225.15, 445.65", \
            "9.597, 13.153, 20.162, 34.031, 61.649, 116.75, 227.03, 447.66", \
            "13.077, 16.731, 23.704, 37.608, 65.256, 120.38, 230.57, 450.96", \
            "19.071, 23.966, 31.342, 45.101, 72.51, 127.69, 237.92, 458.49", \
            "28.303, 35.08, 44.932, 60.238, 87.061, 142.26, 252.53, 473.17", \
            "41.414, 51.611, 66.688, 87.824, 118.23, 172.85, 281.88, 502.71", \
            "62.191, 77.227, 100.09, 129.96, 171.73, 233.98, 340.58, 561.02" \
          );
        }
        rise_transition (delay_7x8_0p72ff) {
          values ( \
            "10.208, 17.6, 32.325, 61.713, 120.61, 238.21, 473.68, 945.1", \
            "10.379, 17.468, 32.128, 61.623, 120.61, 238.43, 473.8, 944.74", \
            "11.858, 18.411, 32.473, 61.508, 120.67, 238.37, 473.83, 944.16", \
            "16.899, 22.516, 34.9, 62.4, 120.18, 237.92, 473.67, 944.29", \
            "24.776, 31.667, 42.238, 67.444, 122.51, 237.69, 473.9, 945.03", \
            "37.539, 47.29, 61.738, 85.61, 133.25, 242.48, 472.65, 943.42", \
            "57.125, 71.152, 91.421, 121.11, 164.18, 264.32, 482.14, 945.72" \
          );
        }
        cell_fall (delay_7x8_0p72ff) {
          values ( \
            "6.0382, 8.5687, 13.53, 23.384, 43.044, 82.325, 160.95, 318.31", \
            "7.5241, 10.057, 15.036, 24.917, 44.589, 83.926, 162.51, 319.78", \
            "10.251, 13.133, 18.131, 28.019, 47.71, 86.961, 165.65, 323.04", \
            "13.897, 18.085, 24.252, 34.209, 53.949, 93.283, 171.77, 329.45", \
            "18.814, 24.887, 33.937, 46.5, 66.475, 105.76, 184.46, 341.81", \
            "24.183, 33.227, 46.778, 65.135, 90.984, 130.94, 209.68, 367.12", \
            "30.103, 43.314, 63.595, 90.596, 128.51, 180.06, 259.82, 417.29" \
          );
        }
        fall_transition (delay_7x8_0p72ff) {
          values ( \
            "6.9104, 11.895, 21.879, 41.845, 81.764, 161.56, 321.2, 640.2", \
            "7.4814, 12.165, 21.908, 41.848, 81.778, 161.64, 321.04, 640.5", \
            "9.4816, 13.694, 22.844, 42.071, 81.755, 161.62, 321.34, 640.23", \
            "13.953, 18.192, 26.324, 44.122, 82.243, 161.71, 321.25, 640.38", \
            "20.801, 26.518, 35.376, 51.422, 86.887, 162.79, 321.23, 640.85", \
            "31.806, 39.839, 51.565, 69.878, 101.61, 172.28, 324.28, 641.53", \
            "49.604, 60.753, 77.523, 101.4, 138.19, 202.55, 343.63, 648.29" \
          );
        }
      }
    }
  }
}
