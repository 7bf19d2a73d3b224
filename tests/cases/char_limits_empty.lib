/* setup -1.0 and hold 0.5625 leave no window (a sum below zero) */
library (sutrak_tt) {
  cell (sutrak_latch_1) {
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 8.5060;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          values ("0.6250, 0.6875, 0.7500", \
                  "-1.5000, -1.0000, -0.7500", \
                  "0.8750, 0.9375, 1.0000");
        }
        fall_constraint (constraint) {
          values ("1.2500, 1.2500, 1.2500", \
                  "-2.5000, -2.0000, -1.7500", \
                  "1.2500, 1.2500, 1.2500");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ("0.9375, 0.9375, 0.9375", \
                  "0.1250, 0.1875, 0.2500", \
                  "0.9375, 0.9375, 0.9375");
        }
        fall_constraint (constraint) {
          values ("0.4375, 0.5000, 0.5625", \
                  "0.5000, 0.5625, 0.6250", \
                  "0.5625, 0.6250, 0.6875");
        }
      }
    }
  }
}
