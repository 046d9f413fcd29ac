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
            "0.0807, 0.2016, 0.39328, 0.5921, 0.92269", \
            "0.142041, 0.262, 0.4535, 0.65279, 0.9839", \
            "0.2395, 0.3719, 0.5643, 0.763, 1.0943", \
            "0.30272, 0.4555, 0.6472, 0.8466, 1.1769", \
            "0.36467, 0.5548, 0.7468, 0.9446, 1.2755" \
          );
        }
        rise_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.026412, 0.17485, 0.4498, 0.7394, 1.22183", \
            "0.027914, 0.17479, 0.4485, 0.73957, 1.2227", \
            "0.045818, 0.18006, 0.4511, 0.7391, 1.2227", \
            "0.06293, 0.1897, 0.4542, 0.7398, 1.2236", \
            "0.0883, 0.2159, 0.4568, 0.74347, 1.226" \
          );
        }
        cell_fall (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.10967, 0.20114, 0.3265, 0.45432, 0.66649", \
            "0.18056, 0.2723, 0.3979, 0.526, 0.73869", \
            "0.3071, 0.3996, 0.5241, 0.6516, 0.8647", \
            "0.39928, 0.4947, 0.6201, 0.7477, 0.9598", \
            "0.5108, 0.6119, 0.7385, 0.8655, 1.0785" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.02505, 0.1154, 0.2742, 0.446, 0.735", \
            "0.02501, 0.1154, 0.2744, 0.4458, 0.735", \
            "0.0269, 0.1153, 0.2721, 0.4447, 0.7344", \
            "0.031, 0.117, 0.273, 0.4438, 0.7305", \
            "0.037, 0.1206, 0.275, 0.445, 0.7333" \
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
            "0.21088, 0.3284, 0.4538, 0.5803, 0.7897", \
            "0.27877, 0.3959, 0.5216, 0.6491, 0.8597", \
            "0.47261, 0.5934, 0.7189, 0.847, 1.0595", \
            "0.6542, 0.789, 0.9142, 1.0419, 1.2544", \
            "0.9162, 1.0679, 1.1925, 1.3199, 1.533" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0478, 0.13619, 0.28335, 0.45172, 0.739", \
            "0.0476, 0.13628, 0.28297, 0.4519, 0.738", \
            "0.0558, 0.1387, 0.2837, 0.4514, 0.7382", \
            "0.0711, 0.1448, 0.2858, 0.4515, 0.7388", \
            "0.0988, 0.1524, 0.2872, 0.4537, 0.7397" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.035328, 0.0357727, 0.0357486, 0.035778, 0.0356878", \
            "0.0344036, 0.0346852, 0.034696, 0.0347412, 0.0346504", \
            "0.0357313, 0.0356657, 0.0355542, 0.0355495, 0.0353649", \
            "0.0391005, 0.0386366, 0.0385147, 0.038185, 0.0379119", \
            "0.0470107, 0.0458203, 0.0454753, 0.0454809, 0.0454034" \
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
            "0.0497677, 0.0498219, 0.0499262, 0.0499805, 0.0500253" \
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
            "0.0542912, 0.0544965, 0.0548873, 0.0551985, 0.0555043", \
            "0.0536095, 0.0536978, 0.054088, 0.0545788, 0.0552437", \
            "0.0538967, 0.0535321, 0.0536936, 0.0540631, 0.0550009", \
            "0.0559501, 0.0550188, 0.055, 0.0551074, 0.0556717", \
            "0.061336, 0.0596505, 0.0594212, 0.0594004, 0.0594951" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00761636;
      rise_capacitance : 0.0073519;
      fall_capacitance : 0.00788083;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.150987, 0.8607, 2.1051, 4.1791" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.283226, 0.8607, 2.1051, 4.1791" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0114898, 0.011191, 0.0122879, 0.0145137, 0.0197664" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0457399, 0.0457161, 0.0471727, 0.0496232, 0.0553524" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0238457, 0.0233425, 0.024696, 0.0271336, 0.0326648" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.038336, 0.0382656, 0.0397727, 0.042261, 0.0479195" \
          );
        }
      }
      internal_power () {
        when : "D&!RESET_B&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0201187, 0.0198268, 0.0210027, 0.0232383, 0.0285018" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0298666, 0.0296509, 0.0310344, 0.0334279, 0.0388791" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0245893, 0.0241432, 0.02508, 0.0272424, 0.0325314" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0354827, 0.0351355, 0.0363416, 0.0385822, 0.0439902" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0145906, 0.0143009, 0.0154039, 0.0176179, 0.0228778" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0462358, 0.0460916, 0.0474815, 0.0499811, 0.0557777" \
          );
        }
      }
      internal_power () {
        when : "!D&!RESET_B&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0146062, 0.0143176, 0.015411, 0.0176316, 0.0228999" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0240858, 0.0238373, 0.0250129, 0.0272535, 0.0324883" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0182067, 0.0178537, 0.0189802, 0.0212296, 0.0265403" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0366245, 0.0364495, 0.0378026, 0.0401882, 0.0457345" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.00172242;
      rise_capacitance : 0.00172128;
      fall_capacitance : 0.00172355;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.229196, 0.0738861, -0.0347726, -0.140949", \
            "0.373508, 0.218198, 0.110125, 0.00394785", \
            "0.47518, 0.31987, 0.211797, 0.10562", \
            "0.577268, 0.423216, 0.315142, 0.208965" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.140905, 0.0541192, 0.00417702, -0.0396433", \
            "0.314905, 0.226434, 0.176491, 0.130664", \
            "0.452384, 0.360288, 0.30871, 0.262883", \
            "0.603825, 0.507775, 0.456197, 0.409731" \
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
            "-0.0959743, 0.0239444, 0.110061, 0.194463", \
            "-0.239831, -0.119912, -0.0337958, 0.0506067", \
            "-0.33881, -0.220776, -0.13466, -0.0502576", \
            "-0.433199, -0.320433, -0.235996, -0.151593" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.104356, -0.0236204, 0.0219316, 0.0643915", \
            "-0.277569, -0.196833, -0.149281, -0.105667", \
            "-0.410905, -0.32898, -0.281428, -0.237815", \
            "-0.556533, -0.473547, -0.427257, -0.383643" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00491954, 0.00462267, 0.00485317, 0.00544776, 0.00684453" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00732848, 0.00704993, 0.00737455, 0.00807968, 0.00964131" \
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
            "0.0155334, 0.0153544, 0.0155019, 0.0161056, 0.0175229" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00827065, 0.00793699, 0.00815364, 0.00871837, 0.0100602" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0113928, 0.011232, 0.0114639, 0.0120773, 0.013474" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0089822, 0.00874578, 0.00899895, 0.00957787, 0.0109457" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0114182, 0.0112121, 0.0114468, 0.0120875, 0.0135461" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0128095;
      rise_capacitance : 0.0129674;
      fall_capacitance : 0.0126515;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.00722178, -0.193138, -0.329903, -0.453234", \
            "0.134677, -0.049213, -0.176482, -0.302728", \
            "0.342161, 0.105957, -0.0307459, -0.156991", \
            "0.796006, 0.360846, 0.158898, 0.0172075" \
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
            "0.0739346, 0.24467, 0.366722, 0.481932", \
            "-0.0383934, 0.125342, 0.247394, 0.372604", \
            "-0.11364, 0.0440966, 0.156148, 0.270358", \
            "-0.182345, -0.0296084, 0.0794436, 0.186653" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.203337, 0.8607, 2.1051, 4.1791" \
          );
        }
      }
      internal_power () {
        when : "CLK&D&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00543995, -0.00548727, -0.00550705, -0.00554563, -0.00557297" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0287593, 0.0282768, 0.0281341, 0.0287332, 0.0307179" \
          );
        }
      }
      internal_power () {
        when : "CLK&!D&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00553837, -0.00556494, -0.00557824, -0.00560485, -0.00562191" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0286139, 0.028121, 0.0279777, 0.0285725, 0.0305523" \
          );
        }
      }
      internal_power () {
        when : "!CLK&D&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00125714, -0.00146139, -0.00125802, -0.000620258, 0.00109531" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0353688, 0.0347308, 0.035357, 0.0376134, 0.0433798" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!D&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00731235, -0.00731254, -0.00731124, -0.00731103, -0.00731328" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0307155, 0.0302714, 0.0304578, 0.0318674, 0.0357041" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00488695, -0.00495654, -0.00491364, -0.00477044, -0.00435322" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0308644, 0.03035, 0.0304817, 0.0316966, 0.0350885" \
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
    cell_leakage_power : 519.981;
    leakage_power () {
      value : 430.311;
      when : "!CLK&!RESET_B&!Q";
    }
    leakage_power () {
      value : 586.698;
      when : "!CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 561.094;
      when : "!CLK&RESET_B&Q";
    }
    leakage_power () {
      value : 482.05;
      when : "CLK&!RESET_B&!Q";
    }
    leakage_power () {
      value : 509.937;
      when : "CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 493.121;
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
            "0.085019, 0.20713, 0.39849, 0.59759, 0.92872", \
            "0.146704, 0.26825, 0.45973, 0.65892, 0.9901", \
            "0.247501, 0.3831, 0.5757, 0.77464, 1.1061", \
            "0.31396, 0.4706, 0.6629, 0.8624, 1.1926", \
            "0.3803, 0.5743, 0.7676, 0.9657, 1.297" \
          );
        }
        rise_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0273, 0.17494, 0.44808, 0.7388, 1.22253", \
            "0.028597, 0.174702, 0.44799, 0.73903, 1.22169", \
            "0.046203, 0.1813, 0.4508, 0.7402, 1.22239", \
            "0.0633, 0.192, 0.45449, 0.73994, 1.22218", \
            "0.08871, 0.2182, 0.45828, 0.7431, 1.22498" \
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
            "0.11094, 0.20781, 0.33122, 0.45849, 0.66928", \
            "0.18011, 0.27665, 0.40018, 0.52778, 0.73987", \
            "0.33367, 0.44491, 0.56841, 0.69608, 0.90888", \
            "0.45616, 0.58455, 0.70833, 0.83594, 1.0484", \
            "0.62, 0.7673, 0.8911, 1.0182, 1.2309" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.03029, 0.11552, 0.27077, 0.44337, 0.73278", \
            "0.03038, 0.11534, 0.2709, 0.44365, 0.73217", \
            "0.04975, 0.1232, 0.27163, 0.44372, 0.73299", \
            "0.0701, 0.136, 0.27378, 0.44386, 0.73239", \
            "0.0987, 0.1538, 0.276, 0.446, 0.7343" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0255398, 0.0258642, 0.0259147, 0.0259756, 0.0258317", \
            "0.0247155, 0.0248507, 0.0249567, 0.0250282, 0.0249483", \
            "0.0262127, 0.0260123, 0.0259137, 0.0260074, 0.0259645", \
            "0.0296645, 0.029034, 0.0290458, 0.0286561, 0.0283682", \
            "0.0375741, 0.0362015, 0.0359884, 0.0359894, 0.0357977" \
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
            "0.0509799, 0.0513278, 0.0515989, 0.0517978, 0.0519626", \
            "0.050137, 0.0503529, 0.0507153, 0.0511503, 0.0516842", \
            "0.0507638, 0.0505064, 0.0506889, 0.051057, 0.051935", \
            "0.0534111, 0.0527065, 0.0527583, 0.0528656, 0.0534381", \
            "0.0599183, 0.0585164, 0.0584232, 0.0584383, 0.0585541" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00682982;
      rise_capacitance : 0.00684198;
      fall_capacitance : 0.00681766;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.141278, 0.8607, 2.1051, 4.1791" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.273821, 0.8607, 2.1051, 4.1791" \
          );
        }
      }
      internal_power () {
        when : "RESET_B&Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0144979, 0.0140844, 0.0151341, 0.0173633, 0.0226525" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0246637, 0.0243412, 0.025513, 0.0277588, 0.0330347" \
          );
        }
      }
      internal_power () {
        when : "RESET_B&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0248263, 0.0244478, 0.0256809, 0.0280843, 0.0336339" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0371087, 0.0368809, 0.0383016, 0.0407917, 0.0464997" \
          );
        }
      }
      internal_power () {
        when : "!RESET_B&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.02069, 0.0202757, 0.0212151, 0.0233577, 0.0285722" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0281897, 0.0278669, 0.0288593, 0.0310231, 0.0362092" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0200047, 0.0196027, 0.0206767, 0.0229351, 0.0282862" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0299874, 0.0296963, 0.0308913, 0.0331912, 0.0385812" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0126935;
      rise_capacitance : 0.0128848;
      fall_capacitance : 0.0125022;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.00632115, -0.177923, -0.312635, -0.433747", \
            "0.155649, -0.0248074, -0.151333, -0.272445", \
            "0.364255, 0.14757, 0.0119899, -0.113899", \
            "0.805794, 0.400155, 0.219243, 0.0780612" \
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
            "0.0799373, 0.244674, 0.361725, 0.476269", \
            "-0.0503907, 0.110346, 0.231397, 0.358941", \
            "-0.152636, 0.00409925, 0.116151, 0.231695", \
            "-0.255841, -0.102105, 0.00794628, 0.11849" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.161889, 0.8607, 2.1051, 4.1791" \
          );
        }
      }
      internal_power () {
        when : "CLK&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00543088, -0.00543564, -0.00544738, -0.00547607, -0.00550527" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0258358, 0.0253912, 0.025478, 0.0262132, 0.0283384" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00129827, -0.00165985, -0.00155538, -0.000959933, 0.000686205" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0359242, 0.0353188, 0.0359751, 0.0382889, 0.04405" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00336458, -0.00354774, -0.00350138, -0.003218, -0.00240953" \
          );
        }
        fall_power (passive_POWER_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ( \
            "0.03088, 0.030355, 0.0307266, 0.032251, 0.0361942" \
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
