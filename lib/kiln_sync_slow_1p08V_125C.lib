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
            "0.1301, 0.32, 0.62032, 0.9314, 1.4493", \
            "0.195236, 0.38374, 0.68431, 0.9958, 1.5134", \
            "0.341307, 0.5388, 0.8389, 1.151, 1.6692", \
            "0.45005, 0.6681, 0.9699, 1.2809, 1.79929", \
            "0.57496, 0.83914, 1.1396, 1.4514, 1.9699" \
          );
        }
        rise_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0427, 0.27153, 0.69525, 1.1426, 1.882", \
            "0.041798, 0.27088, 0.69517, 1.1395, 1.8823", \
            "0.059864, 0.2756, 0.6956, 1.1398, 1.8816", \
            "0.08317, 0.2832, 0.6993, 1.1407, 1.88421", \
            "0.11804, 0.30732, 0.7045, 1.1452, 1.8862" \
          );
        }
        cell_fall (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.17438, 0.32149, 0.52918, 0.74233, 1.09721", \
            "0.2487, 0.39601, 0.60373, 0.81693, 1.17231", \
            "0.42443, 0.57115, 0.77875, 0.99193, 1.3476", \
            "0.5651, 0.715, 0.9213, 1.1331, 1.488", \
            "0.7425, 0.8984, 1.1059, 1.3184, 1.6718" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.03968, 0.18657, 0.45042, 0.73551, 1.21302", \
            "0.03975, 0.18674, 0.45087, 0.73439, 1.21337", \
            "0.04081, 0.186, 0.45068, 0.73537, 1.213", \
            "0.0446, 0.187, 0.447, 0.732, 1.2125", \
            "0.0522, 0.1906, 0.4495, 0.7323, 1.2076" \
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
            "0.33948, 0.52959, 0.738, 0.9507, 1.3024", \
            "0.40903, 0.59889, 0.8073, 1.02, 1.3726", \
            "0.6273, 0.8162, 1.0246, 1.2379, 1.5925", \
            "0.8767, 1.0779, 1.2856, 1.499, 1.8544", \
            "1.2379, 1.469, 1.6763, 1.8894, 2.2435" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.06922, 0.20505, 0.4526, 0.7355, 1.2137", \
            "0.06919, 0.20479, 0.4524, 0.7357, 1.2134", \
            "0.0704, 0.2043, 0.4522, 0.7358, 1.2127", \
            "0.0891, 0.2075, 0.452, 0.7356, 1.2117", \
            "0.1248, 0.2187, 0.4537, 0.7341, 1.2107" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0287024, 0.0289648, 0.028928, 0.0288743, 0.0291038", \
            "0.0280665, 0.0282537, 0.0282289, 0.0281795, 0.0284431", \
            "0.0280086, 0.0280262, 0.027957, 0.02799, 0.028232", \
            "0.0290493, 0.0289023, 0.0287297, 0.0287618, 0.0290202", \
            "0.0319466, 0.0314692, 0.0314066, 0.0312654, 0.0312899" \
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
            "0.0437213, 0.0439962, 0.0442568, 0.0444326, 0.0446376", \
            "0.0431437, 0.0433572, 0.0436148, 0.04384, 0.0441447", \
            "0.0427704, 0.0428337, 0.043039, 0.0432782, 0.0437318", \
            "0.0431354, 0.0429245, 0.0430559, 0.043215, 0.0436169", \
            "0.0448151, 0.0441584, 0.0441596, 0.0442186, 0.0444054" \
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
            "0.138075, 0.329843, 0.629842, 0.94109, 1.45851", \
            "0.202743, 0.393504, 0.693604, 1.0052, 1.5231", \
            "0.3528, 0.55418, 0.85442, 1.16622, 1.68359", \
            "0.46612, 0.68974, 0.99199, 1.30268, 1.82118", \
            "0.59781, 0.86875, 1.17074, 1.48261, 2.0013" \
          );
        }
        rise_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.044244, 0.271336, 0.694965, 1.14221, 1.88303", \
            "0.043482, 0.270844, 0.694936, 1.14248, 1.88199", \
            "0.0611, 0.27536, 0.6931, 1.14233, 1.8827", \
            "0.08422, 0.28544, 0.69874, 1.14448, 1.88266", \
            "0.11901, 0.31217, 0.7034, 1.14454, 1.88665" \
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
            "0.0489, 0.18495, 0.447, 0.73299, 1.20925", \
            "0.04898, 0.18492, 0.44712, 0.73307, 1.20996", \
            "0.06332, 0.1863, 0.44706, 0.73291, 1.2114", \
            "0.09006, 0.19654, 0.4485, 0.7332, 1.2119", \
            "0.1309, 0.2124, 0.4529, 0.7351, 1.2093" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0207765, 0.0210146, 0.0209893, 0.020907, 0.0211179", \
            "0.0201892, 0.0203543, 0.0203919, 0.0202983, 0.0205123", \
            "0.0202852, 0.0202803, 0.0203154, 0.0202475, 0.0204698", \
            "0.0214051, 0.0212642, 0.0211357, 0.0210757, 0.0213661", \
            "0.0243588, 0.023885, 0.0239144, 0.0236599, 0.0236976" \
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
            "0.0385994, 0.0389619, 0.0390835, 0.0391422, 0.0392245", \
            "0.0378535, 0.0381806, 0.038309, 0.0383785, 0.0384945", \
            "0.0377764, 0.0379049, 0.0380441, 0.0381143, 0.0382168", \
            "0.0386083, 0.0384748, 0.0385858, 0.0386517, 0.0387219", \
            "0.0413259, 0.0407692, 0.0407945, 0.0408405, 0.0408915" \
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
