/* setup limit 0.8125 from rise_constraint, hold limit -0.5 from fall_constraint */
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
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ("0.9375, 0.9375, 0.9375", \
                  "-1.5000, -1.2500, -1.1250", \
                  "0.9375, 0.9375, 0.9375");
        }
        fall_constraint (constraint) {
          values ("0.4375, 0.5000, 0.5625", \
                  "-0.7500, -0.5000, -0.3750", \
                  "0.5625, 0.6250, 0.6875");
        }
      }
    }
  }
}
