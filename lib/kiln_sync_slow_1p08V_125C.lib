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
    cell_leakage_power : 2857.39;
    leakage_power () {
      value : 2027.25;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2874.88;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 2874.42;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 2041.25;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3259.49;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 3259.03;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 2468.93;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2829.31;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 2927.7;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 2674.78;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2922.31;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 3020.69;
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
            "0.13973, 0.33572, 0.63537, 0.9457, 1.4646", \
            "0.203713, 0.39869, 0.6988, 1.01, 1.5281", \
            "0.353454, 0.5591, 0.8594, 1.1703, 1.6889", \
            "0.46645, 0.6954, 0.9974, 1.3084, 1.82699", \
            "0.5976, 0.8771, 1.18, 1.4919, 2.0112" \
          );
        }
        rise_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0446, 0.27207, 0.69412, 1.1409, 1.8792", \
            "0.043758, 0.27185, 0.69403, 1.138, 1.8813", \
            "0.06148, 0.2762, 0.6944, 1.1409, 1.882", \
            "0.08456, 0.2859, 0.6972, 1.1431, 1.88034", \
            "0.1195, 0.3139, 0.704, 1.1441, 1.8847" \
          );
        }
        cell_fall (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.17627, 0.33082, 0.53923, 0.75243, 1.10737", \
            "0.25069, 0.4052, 0.61374, 0.82713, 1.18216", \
            "0.42561, 0.57876, 0.78695, 1.00035, 1.3563", \
            "0.5659, 0.7224, 0.9291, 1.1409, 1.4964", \
            "0.7435, 0.9063, 1.1143, 1.3266, 1.6806" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0413, 0.18733, 0.44992, 0.73458, 1.21218", \
            "0.04138, 0.18761, 0.44967, 0.73519, 1.21274", \
            "0.04213, 0.18668, 0.44962, 0.73464, 1.2117", \
            "0.0466, 0.1877, 0.4465, 0.732, 1.2104", \
            "0.055, 0.1914, 0.4492, 0.7323, 1.2048" \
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
            "0.34218, 0.53704, 0.745, 0.9578, 1.3096", \
            "0.41199, 0.60652, 0.8146, 1.0271, 1.3807", \
            "0.6302, 0.8237, 1.0318, 1.2454, 1.5995", \
            "0.8814, 1.0853, 1.2929, 1.5061, 1.8616", \
            "1.2459, 1.4765, 1.6836, 1.897, 2.2509" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.072, 0.20127, 0.4507, 0.7342, 1.2122", \
            "0.07195, 0.20125, 0.4507, 0.7346, 1.212", \
            "0.0729, 0.2009, 0.4507, 0.7351, 1.2123", \
            "0.0917, 0.2028, 0.4502, 0.7348, 1.2123", \
            "0.1282, 0.2111, 0.4517, 0.7333, 1.211" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0196702, 0.0198146, 0.0196592, 0.0195365, 0.0197307", \
            "0.0281006, 0.0190942, 0.0190149, 0.0188924, 0.019071", \
            "0.0278898, 0.0188205, 0.0188281, 0.0187453, 0.0189323", \
            "0.0288722, 0.0197716, 0.0196249, 0.0195377, 0.0287967", \
            "0.0319179, 0.02239, 0.0224054, 0.0222132, 0.0221746" \
          );
        }
        fall_power (POWER_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0282915, 0.0287086, 0.0288914, 0.0289591, 0.0290292", \
            "0.0284709, 0.0288201, 0.0290125, 0.0290973, 0.0291864", \
            "0.0295937, 0.0298515, 0.0300002, 0.0300848, 0.0301705", \
            "0.0254641, 0.0313612, 0.0314893, 0.0315632, 0.0316367", \
            "0.0283924, 0.0344441, 0.0345519, 0.0346063, 0.0346735" \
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
            "0.0405595, 0.0407655, 0.0409987, 0.0411699, 0.0413642", \
            "0.0401605, 0.0403261, 0.0405607, 0.0407761, 0.0410757", \
            "0.0399403, 0.0399749, 0.040163, 0.0403925, 0.0408434", \
            "0.0404012, 0.0401699, 0.0402838, 0.0404326, 0.0408329", \
            "0.0421324, 0.0414594, 0.0414516, 0.0415018, 0.0416827" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00783201;
      rise_capacitance : 0.00760079;
      fall_capacitance : 0.00806324;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.0186, 1.263");
          values ( \
            "0.24804, 0.743763" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.0186, 1.263");
          values ( \
            "0.479943, 0.849263" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0132474, 0.0128974, 0.013057, 0.0137964, 0.0157264" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0317415, 0.0314939, 0.0318918, 0.0327059, 0.0347363" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.00167597;
      rise_capacitance : 0.00167461;
      fall_capacitance : 0.00167732;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.340744, -0.0186992", \
            "0.693306, 0.335928" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.22877, 0.0355922", \
            "0.648307, 0.448699" \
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
            "-0.12043, 0.158931", \
            "-0.469386, -0.194067" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "-0.175905, 0.00156557", \
            "-0.592859, -0.408621" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0114265, 0.0112801, 0.0112935, 0.0114516, 0.0118837" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0115811, 0.0113258, 0.0112179, 0.0113498, 0.01178" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0120306;
      rise_capacitance : 0.012398;
      fall_capacitance : 0.0116632;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "-0.0600083, -0.480658", \
            "0.322423, -0.112388" \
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
            "0.136488, 0.518715", \
            "-0.0970039, 0.274536" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.0186, 1.263");
          values ( \
            "0.321002, 1.2663" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000753226, -0.000850418, -0.000822751, -0.000660985, -0.000125764" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00552769, 0.00551933, 0.00551706, 0.00551375, 0.00551529" \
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
