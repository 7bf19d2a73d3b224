/* mux arcs: every middle entry differs, S has two arcs with a when and one without */
library (sutrak_tt) {
  cell (sutrak_mux2_1) {
    pin (A) {
      direction : input;
      capacitance : 8.0000;
    }
    pin (A_N) {
      direction : input;
      capacitance : 8.0000;
    }
    pin (B) {
      direction : input;
      capacitance : 8.0000;
    }
    pin (B_N) {
      direction : input;
      capacitance : 8.0000;
    }
    pin (S) {
      direction : input;
      capacitance : 8.0000;
    }
    pin (S_N) {
      direction : input;
      capacitance : 8.0000;
    }
    pin (Y) {
      direction : output;
      function : "(A & !S) | (B & S)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 2.1000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
        cell_fall (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 2.2000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 2.3000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
        cell_fall (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 2.4000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
      }
      timing () {
        related_pin : "S";
        when : "!A & B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 3.1000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
        cell_fall (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 3.2000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 3.5000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
        cell_fall (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 3.6000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
      }
      timing () {
        related_pin : "S";
        when : "A & !B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 3.3000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
        cell_fall (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 3.4000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!((A & !S) | (B & S))";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 2.5000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
        cell_fall (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 2.6000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 2.7000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
        cell_fall (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 2.8000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
      }
      timing () {
        related_pin : "S";
        when : "!A & B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 4.1000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
        cell_fall (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 4.2000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 4.5000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
        cell_fall (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 4.6000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
      }
      timing () {
        related_pin : "S";
        when : "A & !B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 4.3000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
        cell_fall (delay) {
          values ("1.0000, 1.0000, 9.0000", \
                  "1.0000, 4.4000, 9.0000", \
                  "9.0000, 9.0000, 9.0000");
        }
      }
    }
  }
}
