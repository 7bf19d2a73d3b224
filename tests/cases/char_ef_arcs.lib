/* efpair arcs: every middle entry differs, one arc from A to each output */
library (sutrak_tt) {
  cell (sutrak_efpair_1) {
    pin (A) {
      direction : input;
      capacitance : 2.0000;
    }
    pin (A_N) {
      direction : input;
      capacitance : 2.0000;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 0.5100, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
        cell_fall (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 0.5200, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 0.5300, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
        cell_fall (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 0.5400, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
      }
    }
  }
}
