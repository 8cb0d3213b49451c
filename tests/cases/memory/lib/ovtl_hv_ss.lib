library (ovtl_hv_ss) {
  time_unit : "1ns";
  cell (ovtl_crtl_maj3) {
    pin (E) {
      direction : input;
      clock : true;
      min_pulse_width_high : 1.5;
      min_pulse_width_low : 0.731;
    }
  }
  cell (ovtl_crtl_cg4) {
    pin (E) {
      direction : input;
      clock : true;
      min_pulse_width_high : 1.8;
      min_pulse_width_low : 1.093;
    }
  }
}
