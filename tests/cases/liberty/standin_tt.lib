/* Hand-written stand-in for the typical Liberty, kept until the characteriser writes lib/; scalar tables only */
library ("busk__tt_025C_1v80") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns"; voltage_unit : "1V"; current_unit : "1mA"; leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, "pf");
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  nom_process : 1.0; nom_voltage : 1.8; nom_temperature : 25;
  operating_conditions ("tt_025C_1v80") { process : 1.0; voltage : 1.8; temperature : 25; }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VPWR", 1.8); voltage_map ("VGND", 0.0);
  cell ("busk_endcap") {
    area : 23.7728;
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
  }
  cell ("busk_clkdrv") {
    area : 30.0288;
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pin ("CK") { direction : "input"; capacitance : 0.005; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("CLK") { direction : "output"; function : "CK"; related_power_pin : "VPWR"; related_ground_pin : "VGND";
      timing () { related_pin : "CK"; timing_sense : "positive_unate"; timing_type : "combinational";
        cell_rise ("scalar") { values ("0.1"); } cell_fall ("scalar") { values ("0.1"); } rise_transition ("scalar") { values ("0.05"); } fall_transition ("scalar") { values ("0.05"); } } }
    pin ("CLKB") { direction : "output"; function : "!CK"; related_power_pin : "VPWR"; related_ground_pin : "VGND";
      timing () { related_pin : "CK"; timing_sense : "negative_unate"; timing_type : "combinational";
        cell_rise ("scalar") { values ("0.1"); } cell_fall ("scalar") { values ("0.1"); } rise_transition ("scalar") { values ("0.05"); } fall_transition ("scalar") { values ("0.05"); } } }
  }
  cell ("busk_sdff_1") {
    area : 35.0336;
    ff ("IQ", "IQ_N") { clocked_on : "CLK"; next_state : "(D&!SE) | (SI&SE)"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pin ("CLK") { direction : "input"; clock : true; capacitance : 0.004; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("CLKB") { direction : "input"; capacitance : 0.004; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("D") { direction : "input"; capacitance : 0.002; related_power_pin : "VPWR"; related_ground_pin : "VGND";
      timing () { related_pin : "CLK"; timing_type : "setup_rising"; rise_constraint ("scalar") { values ("0.2"); } fall_constraint ("scalar") { values ("0.4"); } }
      timing () { related_pin : "CLK"; timing_type : "hold_rising"; rise_constraint ("scalar") { values ("-0.05"); } fall_constraint ("scalar") { values ("-0.05"); } } }
    pin ("SI") { direction : "input"; capacitance : 0.002; related_power_pin : "VPWR"; related_ground_pin : "VGND";
      timing () { related_pin : "CLK"; timing_type : "setup_rising"; rise_constraint ("scalar") { values ("0.2"); } fall_constraint ("scalar") { values ("0.4"); } }
      timing () { related_pin : "CLK"; timing_type : "hold_rising"; rise_constraint ("scalar") { values ("-0.05"); } fall_constraint ("scalar") { values ("-0.05"); } } }
    pin ("SE") { direction : "input"; capacitance : 0.004; related_power_pin : "VPWR"; related_ground_pin : "VGND";
      timing () { related_pin : "CLK"; timing_type : "setup_rising"; rise_constraint ("scalar") { values ("0.3"); } fall_constraint ("scalar") { values ("0.4"); } }
      timing () { related_pin : "CLK"; timing_type : "hold_rising"; rise_constraint ("scalar") { values ("-0.05"); } fall_constraint ("scalar") { values ("-0.05"); } } }
    pin ("Q") { direction : "output"; function : "IQ"; related_power_pin : "VPWR"; related_ground_pin : "VGND";
      timing () { related_pin : "CLK"; timing_type : "rising_edge"; timing_sense : "non_unate";
        cell_rise ("scalar") { values ("0.3"); } cell_fall ("scalar") { values ("0.3"); } rise_transition ("scalar") { values ("0.05"); } fall_transition ("scalar") { values ("0.05"); } } }
  }
}
