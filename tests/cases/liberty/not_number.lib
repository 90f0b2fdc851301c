/* Hand-written garbled case: a table value is not a number */
library ("busk__tt_025C_1v80") {
  time_unit : "1ns";
  cell ("busk_clkdrv") {
    pin ("CLK") {
      direction : "output";
      timing () {
        related_pin : "CK";
        cell_rise ("scalar") { values ("0.1O"); }
      }
    }
  }
}
