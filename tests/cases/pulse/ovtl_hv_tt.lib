library (ovtl_hv_tt) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (ovtl_crtl_maj3) {
    pin (A) {
      direction : input;
      max_transition : 0.24;
    }
    pin (B) {
      direction : input;
      max_transition : 0.24;
    }
    pin (C) {
      direction : input;
      max_transition : 0.24;
    }
    pin (E) {
      direction : input;
      clock : true;
      max_transition : 0.8;
      min_pulse_width_high : 0.7;
      min_pulse_width_low : 0.5;
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.04;
      timing () {
        related_pin : "E";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.0025, 0.04");
          values ("0.5, 0.8", "0.6, 0.9");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.0025, 0.04");
          values ("0.1, 0.3", "0.12, 0.32");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.0025, 0.04");
          values ("0.45, 0.7", "0.55, 0.8");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.0025, 0.04");
          values ("0.06, 0.2", "0.07, 0.21");
        }
      }
    }
    pin (QB) {
      direction : output;
      max_capacitance : 0.04;
      timing () {
        related_pin : "E";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.0025, 0.04");
          values ("0.55, 0.85", "0.65, 0.95");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.0025, 0.04");
          values ("0.1, 0.35", "0.11, 0.36");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.0025, 0.04");
          values ("0.4, 0.65", "0.5, 0.75");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.8");
          index_2 ("0.0025, 0.04");
          values ("0.05, 0.18", "0.06, 0.19");
        }
      }
    }
  }
}
