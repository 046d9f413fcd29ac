/* rstsync_typ.lib with one change to the recovery of ks_rstsync2_1, written by tests/cases/constraints/rstsync.py */
library (kiln_sync_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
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
    pin (CLK) {
      clock : true;
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.10378, 0.8607, 2.1051, 4.1791" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.206095, 0.8607, 2.1051, 4.1791" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.196461, 0.0688013, -0.0092025, -0.080847", \
            "0.325314, 0.197654, 0.11965, 0.0480058", \
            "0.40964, 0.281979, 0.203976, 0.133117", \
            "0.49135, 0.364698, 0.286694, 0.214334" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.11831, 0.0555139, 0.0276437, 0.0104186", \
            "0.272601, 0.2076, 0.17973, 0.160184", \
            "0.38764, 0.318593, 0.290723, 0.269337", \
            "0.515375, 0.442663, 0.413077, 0.392914" \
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
            "-0.0685838, 0.0213543, 0.0762022, 0.12825", \
            "-0.196111, -0.108085, -0.0520345, 1.299e-05", \
            "-0.277678, -0.19135, -0.135299, -0.0832517", \
            "-0.35147, -0.269953, -0.213902, -0.161855" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0712959, -0.0217182, 0.00084602, 0.0181495", \
            "-0.223843, -0.173377, -0.149582, -0.132278", \
            "-0.331005, -0.282117, -0.258322, -0.241018", \
            "-0.451272, -0.403171, -0.380579, -0.363275" \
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
            "0.022864, -0.118682, -0.210985, -0.297645", \
            "0.162966, 0.00807311, -0.0819912, -0.166212", \
            "0.417782, 0.158408, 0.0528276, -0.0367221", \
            "0.912729, 0.465023, 0.258989, 0.134538" \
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
            "0.0138874, 0.154624, 0.245175, 0.325135", \
            "-0.0844406, 0.0462954, 0.129847, 0.210807", \
            "-0.149187, -0.0224506, 0.0581014, 0.136061", \
            "-0.213641, -0.0879056, -0.00735362, 0.0686064" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.185762, 0.8607, 2.1051, 4.1791" \
          );
        }
      }
    }
  }
  cell (ks_rstsync2_1) {
    pin (CLK) {
      clock : true;
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.10378, 0.8607, 2.1051, 4.1791" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.206095, 0.8607, 2.1051, 4.1791" \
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
            "1.5, -0.118682, -0.210985, -0.297645", \
            "0.162966, 0.00807311, -0.0819912, -0.166212", \
            "0.417782, 0.158408, 0.0528276, -0.0367221", \
            "0.912729, 0.465023, 0.258989, 0.134538" \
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
            "0.0238874, 0.164624, 0.255175, 0.335135", \
            "-0.0744406, 0.0562954, 0.139847, 0.220807", \
            "-0.139187, -0.0124506, 0.0681014, 0.146061", \
            "-0.203641, -0.0779056, 0.00264638, 0.0786064" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.185762, 0.8607, 2.1051, 4.1791" \
          );
        }
      }
    }
  }
}
