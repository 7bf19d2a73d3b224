/* swing study case: a latch delay table with a garbled entry */
library (swing_case) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("3.0000, 6.0000, 12.0000");
    index_2 ("2.0000, 6.0000, 15.0000");
  }
  cell (sutrak_latch_1) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ("4.3440, 4.5554, 5.0676", \
                  "4.6333, 4.87.44, 5.4177", \
                  "5.0446, 5.3261, 5.9395");
        }
      }
    }
  }
}
