/* Hand-written case for the table point: nearest slews on either side, a
   time unit of 1 ps, a grid of one load and an axis that has no point */
library ("points") {
  time_unit : "1ps";
  lu_table_template ("slew_3") {
    variable_1 : related_pin_transition;
    index_1 ("1, 2, 3");
  }
  lu_table_template ("load_1") {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.002");
  }
  lu_table_template ("length_2") {
    variable_1 : output_net_length;
    index_1 ("1, 2");
  }
  cell ("points") {
    pin ("A") {
      direction : "input";
      timing () {
        related_pin : "A";
        timing_type : "min_pulse_width";
        /* 30 ps lies nearer 40 ps than 55 ps does */
        rise_constraint ("slew_3") {
          index_1 ("10, 30, 55");
          values ("100, 200, 300");
        }
        /* 45 ps lies nearer 40 ps than 25 ps does */
        fall_constraint ("slew_3") {
          index_1 ("10, 25, 45");
          values ("400, 500, 600");
        }
      }
    }
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise ("load_1") { values ("700"); }
        cell_fall ("length_2") { values ("800, 900"); }
      }
    }
  }
}
