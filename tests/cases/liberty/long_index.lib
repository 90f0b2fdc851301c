/* Hand-written garbled case: a table's own index has one point more than its values */
library ("busk__tt_025C_1v80") {
  time_unit : "1ns";
  lu_table_template ("width_2") {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.5");
  }
  cell ("busk_sdff_1") {
    pin ("CLK") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("width_2") {
          index_1 ("0.01, 0.1, 0.5");
          values ("0.15, 0.16");
        }
      }
    }
  }
}
