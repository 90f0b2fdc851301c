/* Hand-written garbled case: the second row of a 2 x 2 table holds one value */
library ("busk__tt_025C_1v80") {
  time_unit : "1ns";
  lu_table_template ("constraint_2x2") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.5");
    index_2 ("0.01, 0.5");
  }
  cell ("busk_sdff_1") {
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_2x2") {
          values ("0.11, 0.12", \
                  "0.13");
        }
      }
    }
  }
}
