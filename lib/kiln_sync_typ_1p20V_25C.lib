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
    area : 92.5344;
    cell_leakage_power : 563.46;
    leakage_power () {
      value : 492.836;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 599.477;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 579.254;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 474.199;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 630.586;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 610.363;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 522.363;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 568.965;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 544.988;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 531.976;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 557.127;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 533.149;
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
            "0.08068, 0.20153, 0.39328, 0.59136, 0.92269", \
            "0.142041, 0.26196, 0.4535, 0.65279, 0.98337", \
            "0.2395, 0.37179, 0.5643, 0.763, 1.0943", \
            "0.30272, 0.45535, 0.6472, 0.846, 1.1769", \
            "0.36467, 0.55465, 0.7466, 0.9445, 1.2753" \
          );
        }
        rise_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.02642, 0.17474, 0.4498, 0.73636, 1.22183", \
            "0.027914, 0.17479, 0.44817, 0.73957, 1.22099", \
            "0.0458, 0.18006, 0.4511, 0.7391, 1.2221", \
            "0.06293, 0.18889, 0.4542, 0.7389, 1.2198", \
            "0.0883, 0.21553, 0.4563, 0.743, 1.2236" \
          );
        }
        cell_fall (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.10967, 0.20114, 0.3265, 0.45432, 0.66649", \
            "0.18056, 0.2723, 0.39772, 0.52568, 0.73869", \
            "0.3071, 0.39948, 0.5238, 0.65136, 0.86446", \
            "0.39928, 0.4944, 0.6195, 0.7468, 0.9587", \
            "0.511, 0.611, 0.7369, 0.8646, 1.0768" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.02505, 0.1147, 0.27331, 0.44473, 0.73349", \
            "0.02501, 0.1149, 0.27349, 0.44549, 0.73366", \
            "0.02676, 0.11452, 0.27202, 0.44364, 0.73421", \
            "0.03019, 0.11627, 0.2727, 0.4432, 0.7305", \
            "0.0366, 0.1192, 0.274, 0.4446, 0.7333" \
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
            "0.21088, 0.32839, 0.4538, 0.58043, 0.7901", \
            "0.27877, 0.39593, 0.52163, 0.649, 0.8594", \
            "0.47261, 0.5934, 0.7189, 0.8468, 1.0594", \
            "0.6542, 0.7891, 0.9143, 1.0419, 1.2546", \
            "0.9162, 1.0679, 1.1925, 1.3198, 1.5327" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.04375, 0.12503, 0.27467, 0.44548, 0.7337", \
            "0.0437, 0.12487, 0.27446, 0.4455, 0.7347", \
            "0.05242, 0.1256, 0.2745, 0.4457, 0.7344", \
            "0.0711, 0.1305, 0.2743, 0.4443, 0.7339", \
            "0.0988, 0.1369, 0.2756, 0.4462, 0.7339" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0224645, 0.0227879, 0.0228607, 0.0228431, 0.0354399", \
            "0.0344036, 0.0217759, 0.021866, 0.0219586, 0.0345325", \
            "0.0231118, 0.0229171, 0.0228079, 0.0228562, 0.0226809", \
            "0.0391005, 0.0384993, 0.0259439, 0.025604, 0.025294", \
            "0.0470107, 0.0456799, 0.0327723, 0.0327951, 0.032723" \
          );
        }
        fall_power (POWER_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0354895, 0.0358151, 0.0359482, 0.0360093, 0.036093", \
            "0.0359901, 0.0363002, 0.0364248, 0.0364798, 0.0365911", \
            "0.0386281, 0.0388698, 0.0389915, 0.0390488, 0.0391001", \
            "0.0422564, 0.0424296, 0.0425424, 0.0425951, 0.0426524", \
            "0.0400942, 0.0498219, 0.0499262, 0.0499805, 0.0500253" \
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
            "0.0542912, 0.0545109, 0.0548985, 0.0552103, 0.0555325", \
            "0.0536095, 0.0537, 0.0540956, 0.0545911, 0.0552525", \
            "0.0538967, 0.0535331, 0.0536975, 0.0540709, 0.0550023", \
            "0.0559501, 0.055019, 0.0550011, 0.0551103, 0.0556748", \
            "0.061336, 0.0596495, 0.0594221, 0.0594006, 0.0594979" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00753889;
      rise_capacitance : 0.00734944;
      fall_capacitance : 0.00772833;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.0186, 1.263");
          values ( \
            "0.150852, 0.535831" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.0186, 1.263");
          values ( \
            "0.280952, 0.619833" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0146039, 0.0143137, 0.0154095, 0.0176249, 0.0228887" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.038336, 0.0382656, 0.0397727, 0.042261, 0.0479195" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.00172028;
      rise_capacitance : 0.00172077;
      fall_capacitance : 0.00171978;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.22919, -0.0346338", \
            "0.474973, 0.21126" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.138147, -0.00505588", \
            "0.449469, 0.299781" \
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
            "-0.0958148, 0.116238", \
            "-0.338177, -0.129189" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "-0.104356, 0.0216239", \
            "-0.410222, -0.281478" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0137564, 0.0136777, 0.0139901, 0.0145675, 0.0159325" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0158121, 0.015503, 0.0157062, 0.0163033, 0.0177172" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0125255;
      rise_capacitance : 0.0130382;
      fall_capacitance : 0.0120129;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "-0.0122092, -0.332734", \
            "0.341643, -0.0340017" \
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
            "0.067434, 0.360258", \
            "-0.119641, 0.150034" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.0186, 1.263");
          values ( \
            "0.203326, 0.929416" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00134005, -0.0015807, -0.00138782, -0.000760129, 0.000954931" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00736562, 0.0073742, 0.00737337, 0.00737202, 0.00737161" \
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
