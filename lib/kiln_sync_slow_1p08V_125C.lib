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
            "0.13007, 0.32, 0.62032, 0.9314, 1.4493", \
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
            "0.042698, 0.27153, 0.69525, 1.1426, 1.882", \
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
            "0.053, 0.1906, 0.4495, 0.7323, 1.2076" \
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
            "0.0287024, 0.0184403, 0.0183865, 0.0183135, 0.0185086", \
            "0.0280665, 0.0178077, 0.0177914, 0.0177482, 0.0179368", \
            "0.0280086, 0.0177395, 0.0177839, 0.0177095, 0.0179101", \
            "0.0290493, 0.0186954, 0.0185506, 0.018521, 0.0290202", \
            "0.0319466, 0.0314692, 0.0212737, 0.0211392, 0.0211407" \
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
            "0.0268591, 0.0346701, 0.0347701, 0.0348157, 0.0348578" \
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
      capacitance : 0.00737072;
      rise_capacitance : 0.00718606;
      fall_capacitance : 0.00755538;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.0186, 1.263");
          values ( \
            "0.25033, 0.765834" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.0186, 1.263");
          values ( \
            "0.452699, 0.842994" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0118224, 0.011542, 0.0117828, 0.0125449, 0.0144941" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0310462, 0.0308192, 0.0312728, 0.0321185, 0.0341726" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.00167821;
      rise_capacitance : 0.00167789;
      fall_capacitance : 0.00167853;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.392251, 0.0330421", \
            "0.745059, 0.387497" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.230782, 0.0392443", \
            "0.649012, 0.450892" \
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
            "-0.15502, 0.125806", \
            "-0.507089, -0.228788" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "-0.172659, -0.00492288", \
            "-0.588833, -0.413549" \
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
            "0.0127514, 0.0125425, 0.0124896, 0.0126261, 0.0130533" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0122581;
      rise_capacitance : 0.0127619;
      fall_capacitance : 0.0117544;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "-0.016757, -0.449972", \
            "0.384207, -0.0623089" \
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
            "0.108466, 0.503322", \
            "-0.16763, 0.207698" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.0186, 1.263");
          values ( \
            "0.330008, 1.25478" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00098007, -0.00113837, -0.00114238, -0.00100048, -0.000496116" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00588953, 0.00588597, 0.00588574, 0.00588459, 0.00588297" \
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
