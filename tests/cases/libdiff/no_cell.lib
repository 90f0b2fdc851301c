/* A library with a template and no cell */
library ("diff") {
  time_unit : "1ns";
  lu_table_template ("delay_2") {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.5");
  }
}
