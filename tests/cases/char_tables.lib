/* one good table and two with a garbled entry */
timing () {
  related_pin : "D";
  timing_sense : positive_unate;
  timing_type : combinational;
  cell_rise (delay) {
    values ("1.0000, 2.0000, 3.0000", \
            "4.0000, 5.0000, 6.0000", \
            "7.0000, 8.0000, 9.0000");
  }
  cell_fall (delay) {
    values ("1.0000, 2.0000, 3.0000", \
            "4.0000, abc, 6.0000", \
            "7.0000, 8.0000, 9.0000");
  }
  rise_transition (delay) {
    values ("abc, 2.0000, 3.0000", \
            "4.0000, 5.0000, 6.0000", \
            "7.0000, 8.0000, 9.0000");
  }
}
