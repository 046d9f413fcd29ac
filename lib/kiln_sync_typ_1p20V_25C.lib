/* written by kiln_sync.characterise from ngspice runs on extracted netlists */
library (kiln_sync_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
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
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 1.263");
    index_2 ("0.0186, 1.263");
  }
  lu_table_template (mpw_CONSTRAINT_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 1.263");
  }
  cell (ks_sync2r_1) {
    area : 90.72;
    cell_leakage_power : 534.16;
    leakage_power () {
      value : 463.603;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 563.761;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 543.538;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 444.966;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 594.87;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 574.647;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 497.571;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 544.937;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 520.96;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 507.185;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 533.098;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 509.12;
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
            "0.08628, 0.21094, 0.40194, 0.6009, 0.93191", \
            "0.1474, 0.27142, 0.46304, 0.66169, 0.993", \
            "0.248324, 0.38684, 0.5794, 0.7784, 1.1095", \
            "0.31465, 0.4758, 0.6683, 0.86761, 1.1981", \
            "0.38087, 0.5831, 0.7773, 0.9756, 1.3066" \
          );
        }
        rise_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.02759, 0.17509, 0.4469, 0.73844, 1.22", \
            "0.0288, 0.17486, 0.4486, 0.73783, 1.2209", \
            "0.046413, 0.18112, 0.4498, 0.7388, 1.2218", \
            "0.06345, 0.1926, 0.4522, 0.73905, 1.2181", \
            "0.08925, 0.2215, 0.4575, 0.7426, 1.2249" \
          );
        }
        cell_fall (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.11064, 0.20666, 0.33253, 0.46036, 0.67279", \
            "0.18134, 0.27741, 0.40338, 0.53141, 0.74476", \
            "0.30742, 0.40375, 0.52834, 0.65591, 0.86912", \
            "0.3995, 0.49872, 0.6241, 0.7514, 0.9638", \
            "0.5115, 0.6162, 0.7425, 0.8701, 1.0831" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.02597, 0.11512, 0.27335, 0.44516, 0.73378", \
            "0.02581, 0.11539, 0.27348, 0.44516, 0.73379", \
            "0.02763, 0.11489, 0.2718, 0.44354, 0.73397", \
            "0.0315, 0.11665, 0.2724, 0.4428, 0.7295", \
            "0.038, 0.1198, 0.2742, 0.4443, 0.732" \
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
            "0.21289, 0.33312, 0.45835, 0.58475, 0.7947", \
            "0.28091, 0.40074, 0.52629, 0.6535, 0.8645", \
            "0.47561, 0.5982, 0.7235, 0.8517, 1.0641", \
            "0.6591, 0.794, 0.9191, 1.0468, 1.2598", \
            "0.9233, 1.0729, 1.1976, 1.3251, 1.5381" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0453, 0.12298, 0.27326, 0.44494, 0.7334", \
            "0.04531, 0.12275, 0.27346, 0.445, 0.7328", \
            "0.05388, 0.1233, 0.2732, 0.4446, 0.734", \
            "0.0729, 0.1266, 0.2734, 0.4436, 0.733", \
            "0.1003, 0.1315, 0.2743, 0.4447, 0.7328" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0243225, 0.0244839, 0.0243855, 0.0243819, 0.0238728", \
            "0.0344505, 0.0232675, 0.0233186, 0.0232341, 0.0227996", \
            "0.0354459, 0.0242098, 0.0240587, 0.0240897, 0.0236612", \
            "0.0388172, 0.027227, 0.0272243, 0.0376473, 0.0262642", \
            "0.0467654, 0.0343897, 0.0341249, 0.0341362, 0.0339235" \
          );
        }
        fall_power (POWER_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0351584, 0.0356573, 0.0358806, 0.0359708, 0.0360753", \
            "0.0356497, 0.0360419, 0.0362646, 0.0363672, 0.0365179", \
            "0.0382723, 0.0385302, 0.0386945, 0.0387841, 0.0388778", \
            "0.0347357, 0.0420755, 0.0422032, 0.0422842, 0.0423624", \
            "0.0419579, 0.0494662, 0.049579, 0.0496411, 0.0497095" \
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
            "0.0503949, 0.0505196, 0.0508852, 0.0511842, 0.0515011", \
            "0.0499772, 0.0500084, 0.0503898, 0.0508761, 0.051521", \
            "0.0504763, 0.0500851, 0.0502323, 0.0506056, 0.0515318", \
            "0.0526462, 0.0516968, 0.0516677, 0.051768, 0.0523324", \
            "0.0579914, 0.0563195, 0.0560872, 0.0560548, 0.0561509" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00800343;
      rise_capacitance : 0.00776319;
      fall_capacitance : 0.00824367;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.0186, 1.263");
          values ( \
            "0.149347, 0.518498" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.0186, 1.263");
          values ( \
            "0.29734, 0.623499" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0163318, 0.0159097, 0.016931, 0.0191295, 0.0243754" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0391317, 0.0390563, 0.040531, 0.0429929, 0.0486447" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.00171779;
      rise_capacitance : 0.0017178;
      fall_capacitance : 0.00171777;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.197859, -0.0640087", \
            "0.44386, 0.181696" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.136199, -0.00576197", \
            "0.448132, 0.300361" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "-0.0752153, 0.133786", \
            "-0.312832, -0.109815" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "-0.10666, 0.0257332", \
            "-0.413236, -0.278549" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.013878, 0.013736, 0.0140164, 0.0145967, 0.0159731" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0144504, 0.0140208, 0.0141531, 0.0147436, 0.0161703" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0122797;
      rise_capacitance : 0.0126512;
      fall_capacitance : 0.0119083;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "-0.0395355, -0.347474", \
            "0.276542, -0.0713212" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.0834465, 0.367502", \
            "-0.0743672, 0.195903" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.0186, 1.263");
          values ( \
            "0.199723, 0.93954" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0010154, -0.00118495, -0.000960485, -0.000291312, 0.00147684" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00691855, 0.00692126, 0.00692095, 0.00691842, 0.00691872" \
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
}
