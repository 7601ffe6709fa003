/* Ratio tables of INVx1_ASAP7_75t_R under stress eol, written by ucal fit from ngspice runs. Do not edit. */
library (ucal_ratio_tt_eol_INVx1_ASAP7_75t_R) {
  define (ucal_ratio_library, library, boolean);
  ucal_ratio_library : true;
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
    cell_leakage_power : 0.5691751;
    leakage_power () {
      when : "!A";
      value : 1.002994;
    }
    leakage_power () {
      when : "A";
      value : 0.1732894;
    }
    pin (Y) {
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x8_0p72ff) {
          values ( \
            "1.16186, 1.166263, 1.171724, 1.174661, 1.176761, 1.178209, 1.179059, 1.179842", \
            "1.160783, 1.163657, 1.167381, 1.171842, 1.17518, 1.1772, 1.178218, 1.179068", \
            "1.159188, 1.158516, 1.160381, 1.167014, 1.172363, 1.175142, 1.17678, 1.177874", \
            "1.218522, 1.188007, 1.169297, 1.168088, 1.167339, 1.172115, 1.175154, 1.177374", \
            "1.308249, 1.240423, 1.186447, 1.168937, 1.159795, 1.167097, 1.172277, 1.176593", \
            "1.398657, 1.312695, 1.248517, 1.199602, 1.171297, 1.169061, 1.167332, 1.17337", \
            "1.550289, 1.431639, 1.345503, 1.255268, 1.193826, 1.171493, 1.160063, 1.168251" \
          );
        }
        rise_transition (delay_7x8_0p72ff) {
          values ( \
            "1.14392, 1.147048, 1.149349, 1.151045, 1.151775, 1.150534, 1.149797, 1.151187", \
            "1.109179, 1.131629, 1.144332, 1.148839, 1.151262, 1.1504, 1.150063, 1.150535", \
            "1.043682, 1.094061, 1.130792, 1.144253, 1.150121, 1.150502, 1.150677, 1.149206", \
            "1.033635, 1.063015, 1.090772, 1.125203, 1.142843, 1.148026, 1.150573, 1.149564", \
            "1.027244, 1.027197, 1.02927, 1.085666, 1.124486, 1.14261, 1.150162, 1.150188", \
            "1.05391, 1.043465, 1.034676, 1.060365, 1.085386, 1.123336, 1.142367, 1.149082", \
            "1.084406, 1.063249, 1.043427, 1.033958, 1.027041, 1.08425, 1.123425, 1.145885" \
          );
        }
        cell_fall (delay_7x8_0p72ff) {
          values ( \
            "1.002398, 1.00063, 0.9990608, 0.999262, 0.9993877, 0.9994022, 0.9994101, 0.9998809", \
            "1.00302, 1.001384, 0.9997595, 0.9994642, 0.999264, 0.9993271, 0.9993613, 0.9999405", \
            "1.003827, 1.00236, 1.000805, 0.9998026, 0.9990414, 0.9991836, 0.9992665, 1.000058", \
            "0.991574, 0.9952664, 0.9990993, 0.9991556, 0.9992034, 0.9992408, 0.9992635, 1.000276", \
            "0.9775314, 0.98731, 0.9972153, 0.9983753, 0.9994366, 0.9993337, 0.99926, 1.000688", \
            "0.9258888, 0.9551659, 0.9830304, 0.9907718, 0.9977518, 0.99881, 0.9997235, 1.000362", \
            "0.8589736, 0.9147007, 0.9660783, 0.9819141, 0.9958148, 0.9981873, 1.000382, 0.9998282" \
          );
        }
        fall_transition (delay_7x8_0p72ff) {
          values ( \
            "1.000308, 0.999919, 0.9996733, 0.9998441, 0.9999354, 0.9997216, 0.9996128, 0.9997217", \
            "0.9982965, 1.000048, 1.001247, 1.000394, 0.9999381, 0.9998841, 0.9998564, 0.9998946", \
            "0.9955316, 1.000269, 1.004227, 1.001489, 0.9999434, 1.000209, 1.000344, 1.00024", \
            "1.006, 1.004827, 1.00365, 1.00159, 1.000228, 1.000107, 1.000045, 1.00032", \
            "1.016358, 1.009703, 1.00269, 1.001657, 1.000754, 0.9999035, 0.9994462, 1.000479", \
            "1.028397, 1.020463, 1.01257, 1.007236, 1.002227, 1.000837, 0.9999412, 1.001324", \
            "1.041251, 1.032056, 1.022834, 1.013351, 1.00397, 1.002295, 1.00087, 1.002988" \
          );
        }
      }
    }
  }
}
