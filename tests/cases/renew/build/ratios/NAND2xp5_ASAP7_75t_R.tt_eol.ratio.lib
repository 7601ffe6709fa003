/* Ratio tables of NAND2xp5_ASAP7_75t_R under stress eol, written by ucal fit from ngspice runs. Do not edit. */
library (ucal_ratio_tt_eol_NAND2xp5_ASAP7_75t_R) {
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
  lu_table_template (delay_7x8_0p36ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    cell_leakage_power : 0.7039014;
    leakage_power () {
      when : "!A & !B";
      value : 1.006489;
    }
    leakage_power () {
      when : "!A & B";
      value : 1.00213;
    }
    leakage_power () {
      when : "A & !B";
      value : 1.001944;
    }
    leakage_power () {
      when : "A & B";
      value : 0.1854454;
    }
    pin (Y) {
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_7x8_0p36ff) {
          values ( \
            "1.166964, 1.169305, 1.172869, 1.175445, 1.177486, 1.178655, 1.179228, 1.1778", \
            "1.159805, 1.163202, 1.167947, 1.171979, 1.175264, 1.176922, 1.177924, 1.177854", \
            "1.149362, 1.153634, 1.160094, 1.166001, 1.17128, 1.173943, 1.175626, 1.177152", \
            "1.199634, 1.183541, 1.171055, 1.168018, 1.165372, 1.170517, 1.174046, 1.176012", \
            "1.274563, 1.234302, 1.192955, 1.170693, 1.156917, 1.164894, 1.171287, 1.173298", \
            "1.345769, 1.298573, 1.251992, 1.207257, 1.176457, 1.169898, 1.165221, 1.170322", \
            "1.459862, 1.401243, 1.343442, 1.26917, 1.212595, 1.177136, 1.156667, 1.165338" \
          );
        }
        rise_transition (delay_7x8_0p36ff) {
          values ( \
            "1.155412, 1.151609, 1.149102, 1.149646, 1.149983, 1.149934, 1.14953, 1.149952", \
            "1.123305, 1.134753, 1.142666, 1.147794, 1.150791, 1.150402, 1.150375, 1.14987", \
            "1.060453, 1.095113, 1.125826, 1.143358, 1.151567, 1.151629, 1.151847, 1.149392", \
            "1.041845, 1.06185, 1.083784, 1.11927, 1.140858, 1.148215, 1.151669, 1.150164", \
            "1.026423, 1.024064, 1.022292, 1.072881, 1.114133, 1.139872, 1.151921, 1.151277", \
            "1.053732, 1.045438, 1.036884, 1.053422, 1.073146, 1.115317, 1.139229, 1.148751", \
            "1.085306, 1.070403, 1.054645, 1.036045, 1.01828, 1.069837, 1.110559, 1.14247" \
          );
        }
        cell_fall (delay_7x8_0p36ff) {
          values ( \
            "1.001007, 1.000088, 0.9991279, 0.9994019, 0.9995909, 0.9993786, 0.9992611, 0.9995078", \
            "1.002344, 1.001227, 0.9999871, 0.999996, 1.000002, 0.9995425, 0.9992816, 0.9998038", \
            "1.004272, 1.00291, 1.001359, 1.001022, 1.000758, 0.9998536, 0.9993211, 1.000389", \
            "0.9987476, 0.9994136, 1.000215, 1.000484, 1.000732, 0.9999067, 0.9993849, 1.000394", \
            "0.9920412, 0.995204, 0.9988285, 0.9997742, 1.000696, 0.9999966, 0.9995013, 1.000406", \
            "0.934362, 0.9567418, 0.9799432, 0.9889329, 0.9971768, 0.9985617, 0.999668, 1.000099", \
            "0.8498166, 0.904001, 0.9556826, 0.9755554, 0.9928753, 0.9966793, 0.9999165, 0.9995821" \
          );
        }
        fall_transition (delay_7x8_0p36ff) {
          values ( \
            "1.000756, 1.000519, 1.000337, 1.000032, 0.9998559, 0.9998016, 0.9997733, 0.9998541", \
            "0.9992171, 0.9997726, 1.000214, 1.000088, 1.000015, 0.9999289, 0.9998844, 0.99999", \
            "0.996615, 0.9983981, 0.9999698, 1.000198, 1.000332, 1.000184, 1.000106, 1.000262", \
            "0.9966909, 0.9985326, 1.000392, 1.000039, 0.9998099, 0.9998958, 0.9999414, 1.000416", \
            "0.9966886, 0.9986939, 1.000982, 0.9997652, 0.9988263, 0.9993278, 0.9996112, 1.000724", \
            "1.001243, 1.004036, 1.007786, 1.005244, 1.003035, 1.001192, 1.000031, 1.000549", \
            "1.005009, 1.008957, 1.014806, 1.011555, 1.008682, 1.004241, 1.000819, 1.000198" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_7x8_0p36ff) {
          values ( \
            "1.160128, 1.164588, 1.171327, 1.173926, 1.176291, 1.177698, 1.178256, 1.179937", \
            "1.159183, 1.161989, 1.166545, 1.170891, 1.174945, 1.176632, 1.177627, 1.17889", \
            "1.156742, 1.156234, 1.158575, 1.165705, 1.172412, 1.175079, 1.176623, 1.176938", \
            "1.215488, 1.190938, 1.172864, 1.168763, 1.165706, 1.171102, 1.174688, 1.176011", \
            "1.30316, 1.249382, 1.200561, 1.172924, 1.156318, 1.16469, 1.171404, 1.174276", \
            "1.383512, 1.318836, 1.262584, 1.211116, 1.177567, 1.170529, 1.16565, 1.170629", \
            "1.513619, 1.431099, 1.359727, 1.275757, 1.215887, 1.17853, 1.157616, 1.164641" \
          );
        }
        rise_transition (delay_7x8_0p36ff) {
          values ( \
            "1.151979, 1.149535, 1.148381, 1.150306, 1.151721, 1.151164, 1.15105, 1.150406", \
            "1.11488, 1.131074, 1.141272, 1.147291, 1.150367, 1.150797, 1.150931, 1.15092", \
            "1.044118, 1.086851, 1.122906, 1.140214, 1.148244, 1.15033, 1.151244, 1.151874", \
            "1.035237, 1.055454, 1.078038, 1.116132, 1.138654, 1.14722, 1.15124, 1.151262", \
            "1.031099, 1.022796, 1.013763, 1.069865, 1.114769, 1.140167, 1.151916, 1.150448", \
            "1.054965, 1.04387, 1.032594, 1.05115, 1.073162, 1.115052, 1.138446, 1.147719", \
            "1.082924, 1.068405, 1.053879, 1.035358, 1.018168, 1.069037, 1.108472, 1.139803" \
          );
        }
        cell_fall (delay_7x8_0p36ff) {
          values ( \
            "1.00633, 1.003446, 1.00055, 1.000519, 1.0005, 1.000596, 1.00065, 0.999942", \
            "1.006483, 1.003822, 1.000932, 1.000797, 1.000702, 1.000623, 1.000578, 0.9997774", \
            "1.006726, 1.004301, 1.001515, 1.001266, 1.00107, 1.000673, 1.000439, 0.9994536", \
            "0.9935578, 0.9962437, 0.9992417, 0.9999741, 1.000662, 1.000326, 1.000109, 0.9996976", \
            "0.9775446, 0.9867482, 0.9966173, 0.9983905, 1.000076, 0.9997554, 0.9995179, 1.000157", \
            "0.9094612, 0.9410332, 0.9726841, 0.9850423, 0.996044, 0.997887, 0.999483, 0.9998763", \
            "0.8133432, 0.8791963, 0.9421744, 0.9685995, 0.9912911, 0.9956524, 0.9994348, 0.9994191" \
          );
        }
        fall_transition (delay_7x8_0p36ff) {
          values ( \
            "1.002645, 1.001007, 0.9997487, 0.9999594, 1.000081, 1.000109, 1.000124, 0.9999779", \
            "0.9986467, 0.9996722, 1.000504, 1.000272, 1.000138, 1.000091, 1.000067, 0.9999203", \
            "0.9925962, 0.9973451, 1.001933, 1.000892, 1.000251, 1.000055, 0.9999533, 0.9998052", \
            "1.003719, 1.003045, 1.002341, 1.00101, 1.000062, 0.9999413, 0.9998781, 0.999868", \
            "1.015424, 1.009469, 1.00274, 1.001137, 0.9997103, 0.9997175, 0.999728, 0.9999936", \
            "1.026283, 1.020717, 1.014959, 1.008843, 1.003206, 1.001804, 1.000826, 1.000837", \
            "1.038325, 1.033075, 1.027978, 1.017611, 1.007477, 1.004936, 1.0028, 1.002481" \
          );
        }
      }
    }
  }
}
