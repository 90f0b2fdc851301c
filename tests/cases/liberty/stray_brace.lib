/* Hand-written garbled case: one closing brace too many */
library ("busk__tt_025C_1v80") {
  time_unit : "1ns";
  cell ("busk_endcap") {
    area : 23.7728;
  }
  }
}
