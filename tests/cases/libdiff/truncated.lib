/* A library cut off inside its cell */
library ("diff") {
  time_unit : "1ns";
  cell ("busk_diff") {
    area : 10.0;
    pin ("A") {
      direction : input;
      capacitance : 0.004;
