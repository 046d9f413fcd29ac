/* written by kiln_sync.characterise from ngspice runs on extracted netlists */
library (kiln_sync_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sg13g2_stdcell_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sg13g2_stdcell_slow_1p08V_125C;
  lu_table_template (TIMING_DELAY_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (ks_sync2r_1) {
    area : 92.5344;
    cell_leakage_power : 2988.2;
    leakage_power () {
      value : 2142.6;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3038.14;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 3037.7;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 2156.67;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3422.76;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 3422.32;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 2578.68;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2936.78;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 3035.17;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 2784.53;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3029.76;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 3128.16;
      when : "CLK&D&RESET_B&Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.1301, 0.3201, 0.6204, 0.9321, 1.4497", \
            "0.195236, 0.3838, 0.6844, 0.9958, 1.5141", \
            "0.341307, 0.5389, 0.839, 1.151, 1.6692", \
            "0.45005, 0.6682, 0.9699, 1.281, 1.7997", \
            "0.57496, 0.8393, 1.1396, 1.4517, 1.9699" \
          );
        }
        rise_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0427, 0.27153, 0.69525, 1.1426, 1.88352", \
            "0.0418, 0.27088, 0.6955, 1.14229, 1.88304", \
            "0.06, 0.2757, 0.6956, 1.1418, 1.8837", \
            "0.084, 0.2836, 0.6993, 1.1431, 1.88421", \
            "0.11804, 0.3086, 0.7048, 1.1452, 1.887" \
          );
        }
        cell_fall (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.17438, 0.32149, 0.5293, 0.7427, 1.09721", \
            "0.2487, 0.39601, 0.604, 0.8173, 1.17231", \
            "0.42443, 0.57115, 0.7789, 0.9929, 1.3479", \
            "0.5651, 0.7152, 0.9219, 1.1335, 1.4885", \
            "0.7425, 0.8995, 1.1075, 1.3195, 1.6735" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0398, 0.1874, 0.4516, 0.7361, 1.2142", \
            "0.0398, 0.1878, 0.4518, 0.7361, 1.2149", \
            "0.0409, 0.1871, 0.4519, 0.7354, 1.2134", \
            "0.045, 0.1883, 0.4478, 0.7331, 1.2128", \
            "0.0522, 0.192, 0.452, 0.7323, 1.2076" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.33948, 0.5296, 0.738, 0.9507, 1.3025", \
            "0.40903, 0.5989, 0.8073, 1.0204, 1.3733", \
            "0.6273, 0.8163, 1.0246, 1.238, 1.5925", \
            "0.8767, 1.0778, 1.2857, 1.4993, 1.8537", \
            "1.2379, 1.469, 1.6763, 1.8892, 2.2435" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0772, 0.22151, 0.4651, 0.7448, 1.2191", \
            "0.0772, 0.2215, 0.4652, 0.7446, 1.2193", \
            "0.079, 0.2213, 0.4652, 0.745, 1.2199", \
            "0.096, 0.2282, 0.4667, 0.7456, 1.2198", \
            "0.128, 0.2409, 0.4703, 0.7463, 1.2188" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0287024, 0.0290622, 0.0289885, 0.0289645, 0.0291876", \
            "0.0280665, 0.0283662, 0.0283424, 0.0283209, 0.0285547", \
            "0.0280086, 0.0281485, 0.028118, 0.0281165, 0.0283542", \
            "0.0290493, 0.0290367, 0.0288972, 0.0288712, 0.0291543", \
            "0.0319466, 0.0316015, 0.0315547, 0.0313951, 0.0314196" \
          );
        }
        fall_power (POWER_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0285004, 0.028773, 0.0288873, 0.0289316, 0.0289847", \
            "0.0286666, 0.0289304, 0.029042, 0.0290891, 0.0291476", \
            "0.0298217, 0.0300511, 0.0301581, 0.0302056, 0.0302546", \
            "0.0313932, 0.0315836, 0.0316876, 0.0317396, 0.0317836", \
            "0.0345448, 0.0346701, 0.0347701, 0.0348157, 0.0348578" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (POWER_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0437213, 0.0439841, 0.0442462, 0.0444195, 0.044626", \
            "0.0431437, 0.0433524, 0.0436047, 0.0438298, 0.0441364", \
            "0.0427704, 0.0428295, 0.0430329, 0.0432676, 0.0437241", \
            "0.0431354, 0.0429226, 0.0430498, 0.0432109, 0.0436101", \
            "0.0448151, 0.0441567, 0.0441568, 0.0442147, 0.0444027" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00744082;
      rise_capacitance : 0.00719174;
      fall_capacitance : 0.0076899;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.250742, 0.8607, 2.1051, 4.1791" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.452724, 0.8607, 2.1051, 4.1791" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0093179, 0.00903248, 0.00927506, 0.0100456, 0.0119952" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0370356, 0.0368415, 0.0371547, 0.0379576, 0.0399409" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0191915, 0.0188161, 0.0192105, 0.020125, 0.0222614" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0310462, 0.0308192, 0.0312728, 0.0321185, 0.0341726" \
          );
        }
      }
      internal_power () {
        when : "D&!RESET_B&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0162741, 0.0160124, 0.0163336, 0.0171341, 0.0190964" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0241945, 0.0238684, 0.0241871, 0.0249902, 0.0269303" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0199908, 0.0196358, 0.0197304, 0.0204249, 0.0223286" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0287037, 0.0283779, 0.0285662, 0.029289, 0.0310983" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0118057, 0.0115292, 0.0117716, 0.0125336, 0.0144849" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0374395, 0.0371809, 0.0375109, 0.0383107, 0.0403655" \
          );
        }
      }
      internal_power () {
        when : "!D&!RESET_B&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.011825, 0.011546, 0.011782, 0.0125448, 0.0144996" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0194344, 0.0191357, 0.0193703, 0.020076, 0.021889" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0147342, 0.0144287, 0.0146839, 0.015468, 0.0174444" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0296423, 0.0293706, 0.029677, 0.030457, 0.0323994" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.00168025;
      rise_capacitance : 0.00167996;
      fall_capacitance : 0.00168053;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.392264, 0.192918, 0.0329115, -0.132585", \
            "0.58201, 0.382665, 0.22447, 0.0589737", \
            "0.745551, 0.547042, 0.387492, 0.221995", \
            "0.924312, 0.725802, 0.566252, 0.400756" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.230959, 0.119594, 0.0467399, -0.0235966", \
            "0.446964, 0.332934, 0.260606, 0.188964", \
            "0.649906, 0.531658, 0.459331, 0.385739", \
            "0.872284, 0.748326, 0.673625, 0.600749" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.155085, -0.0073086, 0.118729, 0.247777", \
            "-0.344029, -0.197795, -0.0717571, 0.0572906", \
            "-0.507064, -0.359991, -0.235798, -0.106751", \
            "-0.679172, -0.536024, -0.411831, -0.28491" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.167406, -0.0684223, -0.000184405, 0.0656805", \
            "-0.385019, -0.282168, -0.212843, -0.146137", \
            "-0.584728, -0.478563, -0.409238, -0.341434", \
            "-0.798537, -0.691162, -0.621836, -0.555037" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00411237, 0.0039041, 0.00385854, 0.00401046, 0.00444984" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00594677, 0.0057181, 0.00569169, 0.00587771, 0.00638646" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0113461, 0.0112308, 0.0112754, 0.0114394, 0.0118644" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0125486, 0.0124364, 0.0123167, 0.0124483, 0.0128803" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0069506, 0.0066874, 0.00664241, 0.00679079, 0.00721377" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00922524, 0.00908446, 0.00903886, 0.00918253, 0.00961469" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0074697, 0.00727411, 0.00725878, 0.00741354, 0.00784266" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00924021, 0.00907965, 0.00901575, 0.00916953, 0.00962715" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0125426;
      rise_capacitance : 0.0126996;
      fall_capacitance : 0.0123856;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.00779214, -0.232649, -0.439724, -0.643502", \
            "0.15873, -0.0649849, -0.257409, -0.459038", \
            "0.387409, 0.139609, -0.057131, -0.25514", \
            "0.847267, 0.45659, 0.215975, 0.00110716" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.112966, 0.324702, 0.507504, 0.691339", \
            "-0.0363617, 0.172374, 0.357176, 0.550011", \
            "-0.163358, 0.0393783, 0.21218, 0.396015", \
            "-0.288688, -0.0929517, 0.0748503, 0.248685" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.329878, 0.8607, 2.1051, 4.1791" \
          );
        }
      }
      internal_power () {
        when : "CLK&D&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0043087, -0.0043216, -0.00431841, -0.00432343, -0.00435951" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.023233, 0.0228637, 0.0225577, 0.0225848, 0.0230898" \
          );
        }
      }
      internal_power () {
        when : "CLK&!D&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00438795, -0.00439382, -0.004394, -0.00439357, -0.00441988" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0231199, 0.0227436, 0.0224321, 0.0224566, 0.0229604" \
          );
        }
      }
      internal_power () {
        when : "!CLK&D&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000912785, -0.00104909, -0.00104665, -0.000893636, -0.000386453" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0288129, 0.028156, 0.0280897, 0.0285331, 0.0302712" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!D&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00581097, -0.00582184, -0.0058168, -0.0058138, -0.00581457" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0249328, 0.0244832, 0.0243514, 0.0245281, 0.0256199" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0038551, -0.00389659, -0.00389397, -0.00385611, -0.0037451" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0250247, 0.0245616, 0.0243577, 0.0245257, 0.0254853" \
          );
        }
      }
    }
    ff (IQ1,IQN1) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "IQ1";
    }
  }
  cell (ks_rstsync2_1) {
    area : 79.8336;
    cell_leakage_power : 2777.59;
    leakage_power () {
      value : 1883.67;
      when : "!CLK&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3149.76;
      when : "!CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 3215.97;
      when : "!CLK&RESET_B&Q";
    }
    leakage_power () {
      value : 2474.91;
      when : "CLK&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2738.4;
      when : "CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 2869.85;
      when : "CLK&RESET_B&Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ2";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.138075, 0.33003, 0.63033, 0.9412, 1.4599", \
            "0.202743, 0.3938, 0.6941, 1.006, 1.5241", \
            "0.3528, 0.5544, 0.855, 1.16622, 1.6846", \
            "0.46612, 0.69, 0.9923, 1.3035, 1.8222", \
            "0.59781, 0.8691, 1.1714, 1.4832, 2.0021" \
          );
        }
        rise_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.04426, 0.27188, 0.694965, 1.14221, 1.8831", \
            "0.043482, 0.27157, 0.694936, 1.14248, 1.88199", \
            "0.0611, 0.2763, 0.6953, 1.14233, 1.8835", \
            "0.08422, 0.2856, 0.699, 1.14448, 1.88266", \
            "0.11901, 0.3131, 0.7057, 1.145, 1.88665" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.17433, 0.33135, 0.53668, 0.74933, 1.10252", \
            "0.24632, 0.4032, 0.60857, 0.82138, 1.17522", \
            "0.44672, 0.61107, 0.81626, 1.0292, 1.3842", \
            "0.62647, 0.816, 1.02131, 1.234, 1.5885", \
            "0.8689, 1.0939, 1.2993, 1.5118, 1.8662" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0489, 0.18898, 0.4472, 0.73299, 1.20925", \
            "0.04898, 0.18877, 0.4472, 0.73307, 1.20996", \
            "0.06332, 0.1917, 0.44706, 0.73291, 1.2114", \
            "0.09006, 0.2071, 0.4485, 0.7332, 1.2119", \
            "0.1309, 0.2344, 0.4529, 0.7351, 1.2093" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0207765, 0.0210254, 0.0210126, 0.0209412, 0.0211587", \
            "0.0201892, 0.0203886, 0.0204194, 0.0203474, 0.0205455", \
            "0.0202852, 0.0202965, 0.0203154, 0.0202817, 0.0204917", \
            "0.0214051, 0.0212709, 0.0211357, 0.0210965, 0.0213661", \
            "0.0243588, 0.023885, 0.0239144, 0.0236755, 0.0236976" \
          );
        }
        fall_power (scalar) {
          values ("0");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (POWER_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0410716, 0.0413684, 0.0415527, 0.0417014, 0.0418416", \
            "0.0404146, 0.0406699, 0.0408878, 0.0410752, 0.0413232", \
            "0.0400865, 0.0401343, 0.0403309, 0.0405542, 0.0409692", \
            "0.0406574, 0.0404624, 0.0406054, 0.0407641, 0.0411472", \
            "0.0427803, 0.0422254, 0.0422729, 0.0423413, 0.0425308" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00666346;
      rise_capacitance : 0.00666966;
      fall_capacitance : 0.00665727;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.234401, 0.8607, 2.1051, 4.1791" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.442395, 0.8607, 2.1051, 4.1791" \
          );
        }
      }
      internal_power () {
        when : "RESET_B&Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0117853, 0.0114286, 0.0116156, 0.0123651, 0.0143189" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0198775, 0.0195429, 0.0197397, 0.0204551, 0.0222705" \
          );
        }
      }
      internal_power () {
        when : "RESET_B&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0200996, 0.0197422, 0.0200191, 0.0208881, 0.023004" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0300129, 0.029704, 0.0300384, 0.0308614, 0.0329259" \
          );
        }
      }
      internal_power () {
        when : "!RESET_B&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0168107, 0.0164612, 0.0165932, 0.0172903, 0.0191716" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.022801, 0.0224823, 0.0225858, 0.0232122, 0.024961" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0162319, 0.0158773, 0.016076, 0.0168479, 0.0188315" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0242305, 0.0239097, 0.0241213, 0.0248429, 0.0267191" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0124319;
      rise_capacitance : 0.0126192;
      fall_capacitance : 0.0122446;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0137809, -0.211973, -0.414039, -0.615679", \
            "0.178708, -0.0457207, -0.233009, -0.427508", \
            "0.427827, 0.185664, -0.00618977, -0.200689", \
            "0.864009, 0.514136, 0.289416, 0.0794545" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.126973, 0.329709, 0.505761, 0.685971", \
            "-0.0373552, 0.166381, 0.347433, 0.539643", \
            "-0.198101, 0.00163477, 0.171687, 0.355897", \
            "-0.366556, -0.17182, -0.00576823, 0.169442" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.256063, 0.8607, 2.1051, 4.1791" \
          );
        }
      }
      internal_power () {
        when : "CLK&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00427781, -0.0042808, -0.00427017, -0.00427957, -0.00430948" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0208151, 0.0204544, 0.0202742, 0.0203996, 0.0210232" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000914774, -0.00116946, -0.00127229, -0.0011563, -0.000677723" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0291847, 0.0285713, 0.0284748, 0.0289535, 0.0307324" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00259629, -0.00272513, -0.00277123, -0.00271793, -0.0024936" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0249999, 0.0245129, 0.0243745, 0.0246765, 0.0258778" \
          );
        }
      }
    }
    ff (IQ1,IQN1) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "1";
    }
    ff (IQ2,IQN2) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "IQ1";
    }
  }
}
