library (ovtl_hv_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (ovtl_crtl_cg4) {
    ff (IQ, IQN) {
      clocked_on : "E";
      next_state : "A3&B3";
    }
    pin (B3) {
      direction : input;
      capacitance : 0.02;
      timing () {
        related_pin : "E";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0");
        }
        fall_constraint (scalar) {
          values ("-0.15");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.4");
        }
        fall_constraint (scalar) {
          values ("0.45");
        }
      }
    }
    pin (E) {
      direction : input;
      clock : true;
      capacitance : 0.01;
      min_pulse_width_high : 0.7;
      min_pulse_width_low : 0.7;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "E";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ("0.6, 0.7, 0.9", \
                  "0.63, 0.73, 0.93", \
                  "0.7, 0.8, 1");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.0025, 0.01, 0.04");
          values ("0.55, 0.65, 0.8", \
                  "0.58, 0.68, 0.83", \
                  "0.65, 0.75, 0.9");
        }
      }
    }
  }
}
