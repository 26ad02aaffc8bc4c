/* min_pulse_width tables of dfrtp_1 at tt from udspine.pulses, for the reader tests */
library (udspine_pulses_tt) {
  time_unit : "1ns";
  cell (sky130_fd_sc_hd__dfrtp_1) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.105138725, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.1616666667, 0.1624479167, 0.1653424878, 0.1715297856, 0.1767958616, 0.2041233333, 0.4705183333, 1.0845716667, 2.5");
        }
        fall_constraint (scalar) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.650743, 1.5");
          values ("0.2376041667, 0.2386979167, 0.2441878163, 0.2706168014, 0.2950695231, 0.3373208333, 0.4705183333, 1.0845716667, 2.5");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.3029166667, 0.3058854167, 0.3188222871, 0.3594713439, 0.4705183333, 1.0845716667, 2.5");
        }
      }
    }
  }
}
