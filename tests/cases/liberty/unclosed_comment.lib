/* Hand-written garbled case: the second comment is never closed */
library ("busk__tt_025C_1v80") {
  time_unit : "1ns";
  /* end caps
  cell ("busk_endcap") {
    area : 23.7728;
  }
}
