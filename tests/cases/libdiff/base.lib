/* Hand-written library for the Liberty comparison */
library ("diff") {
  time_unit : "1ns";
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.05");
  }
  power_lut_template ("energy_2") {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.5");
  }
  cell ("busk_diff") {
    area : 10.0;
    cell_leakage_power : 0.02;
    leakage_power () { value : 0.01; when : "A"; }
    leakage_power () { value : 0.03; when : "!A"; }
    pin ("A") {
      direction : input;
      capacitance : 0.004; rise_capacitance : 0.0041; fall_capacitance : 0.0039;
      internal_power () {
        rise_power ("energy_2") { values ("0.01, 0.0"); }
      }
    }
    pin ("B") { direction : input; capacitance : 0.002; }
    pin ("Y") {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        cell_rise ("delay_2x2") { values ("0.02, 0.1", "0.15, 0.2"); }
      }
    }
  }
}
