library (ovtl_hv_tt) {
  time_unit : "1ns";
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }
  cell (ovtl_invx1) {
    pin (A) {
      direction : input;
      max_transition : 1.6;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.01");
          values ("0.0311, 0.09", "0.06, 0.12");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.01");
          values ("0.035, 0.08", "0.07, 0.11");
        }
      }
    }
  }
  cell (ovtl_crtl_maj3) {
    pin (A) {
      direction : input;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.1875");
        }
        fall_constraint (scalar) {
          values ("-0.1125");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ("0.06, 0.07", "0.12, 0.08");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ("0.02, 0", "0.05, -0.06");
        }
      }
    }
    pin (B) {
      direction : input;
      max_transition : 0.4;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.1875");
        }
        fall_constraint (scalar) {
          values ("-0.1125");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ("0.1, 0.09", "0.2, 0.15");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.01, 0.4");
          values ("0.04, 0.03", "0.09, 0.01");
        }
      }
    }
    pin (C) {
      direction : input;
      max_transition : 0.3;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.15");
        }
        fall_constraint (scalar) {
          values ("-0.1125");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.3");
        }
        fall_constraint (scalar) {
          values ("0.2625");
        }
      }
    }
    pin (E) {
      direction : input;
      clock : true;
      max_transition : 0.8;
      min_pulse_width_high : 0.7;
      min_pulse_width_low : 0.4;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "E";
        timing_type : rising_edge;
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.0025, 0.04");
          values ("0.0422, 0.3", "0.13, 0.32");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.0025, 0.04");
          values ("0.055, 0.2", "0.056, 0.21");
        }
      }
    }
  }
}
