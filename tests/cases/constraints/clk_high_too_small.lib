library (kiln_sync_typ_1p20V_25C) {
  time_unit : "1ns";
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
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.0186, 1.263");
          values ("0.0300, 0.1000");
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.0186, 1.263");
          values ("0.3000, 0.6200");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.1930, 0.4500", "0.4600, 0.2020");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.1170, 0.3800", "0.3900, 0.2940");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("-0.0680, -0.0200", "-0.0300, -0.1375");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("-0.0716, -0.0100", "-0.0400, -0.2625");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.0227, 0.2100", "0.2200, 0.0459");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ("0.0066, 0.1100", "0.1200, 0.0592");
        }
      }
    }
  }
}
