/* Written by ucal char from ngspice runs of the kit's netlists. Do not edit. */
library (ucal_aged_tt_eol_INVx1_ASAP7_75t_R) {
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
      capacitance : 0.60528;
      rise_capacitance : 0.60549;
      fall_capacitance : 0.60507;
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
            "7.8677, 11.436, 18.41, 32.265, 59.834, 114.91, 225.15, 445.65", \
            "9.5498, 13.141, 20.164, 34.032, 61.647, 116.78, 227.05, 447.47", \
            "13.077, 16.654, 23.704, 37.613, 65.256, 120.42, 230.57, 450.96", \
            "19.182, 23.75, 30.9, 44.811, 72.498, 127.73, 237.94, 458.28", \
            "28.303, 35.201, 44.932, 59.369, 87.061, 142.29, 252.53, 473.17", \
            "41.836, 52.298, 67.032, 87.217, 116.3, 171.49, 281.77, 502.26", \
            "62.191, 77.757, 100.09, 130.56, 171.73, 230.05, 340.58, 561.02" \
          );
        }
        rise_transition (delay_7x8_0p72ff) {
          values ( \
            "10.208, 17.628, 32.325, 61.744, 120.61, 238.42, 473.68, 945.1", \
            "10.411, 17.643, 32.334, 61.758, 120.52, 238.4, 474.01, 944.74", \
            "11.858, 18.483, 32.473, 61.801, 120.67, 238.48, 473.83, 944.16", \
            "16.291, 21.889, 34.718, 62.52, 120.69, 238.51, 473.92, 944.3", \
            "24.776, 31.21, 42.238, 67.561, 122.51, 238.39, 473.9, 945.03", \
            "37.702, 46.959, 60.717, 82.983, 132.94, 242.68, 474.26, 945.28", \
            "57.125, 71.434, 91.421, 119.52, 164.18, 263.97, 482.14, 945.72" \
          );
        }
        cell_fall (delay_7x8_0p72ff) {
          values ( \
            "6.0382, 8.562, 13.53, 23.39, 43.044, 82.386, 160.95, 318.31", \
            "7.535, 10.068, 15.068, 24.94, 44.583, 83.946, 162.6, 319.75", \
            "10.251, 13.13, 18.131, 28.039, 47.71, 87.076, 165.65, 323.04", \
            "13.98, 18.172, 24.296, 34.251, 54.006, 93.305, 172.01, 329.23", \
            "18.814, 25.038, 33.937, 46.544, 66.475, 105.9, 184.46, 341.81", \
            "24.508, 33.808, 47.086, 65.523, 91.072, 130.97, 209.54, 366.82", \
            "30.103, 43.767, 63.595, 91.043, 128.51, 180.18, 259.82, 417.29" \
          );
        }
        fall_transition (delay_7x8_0p72ff) {
          values ( \
            "6.9104, 11.897, 21.879, 41.857, 81.764, 161.55, 321.2, 640.2", \
            "7.469, 12.17, 21.875, 41.845, 81.719, 161.66, 320.97, 640.68", \
            "9.4816, 13.672, 22.844, 42.012, 81.755, 161.64, 321.34, 640.23", \
            "13.877, 18.056, 26.192, 44.181, 82.587, 161.56, 321.25, 640.23", \
            "20.801, 26.434, 35.376, 51.36, 86.887, 163.26, 321.23, 640.85", \
            "32.044, 39.775, 51.602, 69.683, 101.62, 172.14, 324.51, 640.55", \
            "49.604, 61.321, 77.523, 101.75, 138.19, 202.57, 343.63, 648.29" \
          );
        }
      }
    }
  }
}
