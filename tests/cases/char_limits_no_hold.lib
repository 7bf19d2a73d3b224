/* setup check only */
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
                  "0.7500, 0.8125, 0.8750", \
                  "0.8750, 0.9375, 1.0000");
        }
        fall_constraint (constraint) {
          values ("1.2500, 1.2500, 1.2500", \
                  "0.2500, 0.3125, 0.3750", \
                  "1.2500, 1.2500, 1.2500");
        }
      }
    }
  }
}
