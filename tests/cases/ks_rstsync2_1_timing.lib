/* ks_rstsync2_1's timing groups for the model tests, holding ks_sync2r_1's typical tables until the cell is characterised */
library (ks_rstsync2_1_timing) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (TIMING_DELAY_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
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
  cell (ks_rstsync2_1) {
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0807, 0.20153, 0.39328, 0.59136, 0.92269", \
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
            "0.0264, 0.17474, 0.4498, 0.73636, 1.22183", \
            "0.027914, 0.17479, 0.44817, 0.73957, 1.22099", \
            "0.0458, 0.18006, 0.4511, 0.7391, 1.2221", \
            "0.06293, 0.18889, 0.4542, 0.7389, 1.2198", \
            "0.0883, 0.21553, 0.4563, 0.743, 1.2236" \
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
    }
    pin (CLK) {
      clock : true;
      direction : "input";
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
    }
    pin (RESET_B) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0115029, -0.20039, -0.332398, -0.454122", \
            "0.132392, -0.0527502, -0.180555, -0.306438", \
            "0.342207, 0.102876, -0.0339779, -0.16133", \
            "0.796071, 0.35836, 0.153802, 0.0119987" \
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
    }
  }
}
