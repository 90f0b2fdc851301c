/* Hand-written typical Liberty in the characteriser's form. Every table holds a
   different value at each point, and no two tables share a value, so that a
   reader of the wrong entry or the wrong table is caught. */
library ("busk__tt_025C_1v80") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1.0, "pf");
  nom_voltage : 1.8;
  nom_temperature : 25;
  lu_table_template ("delay_5x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
  }
  /* The load comes first in this template */
  lu_table_template ("delay_5x5_load_first") {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
  }
  lu_table_template ("constraint_2x2") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.06");
    index_2 ("0.035, 0.5");
  }
  lu_table_template ("width_3") {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.05, 0.5");
  }
  cell ("busk_endcap") {
    area : 23.7728;
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
  }
  cell ("busk_clkdrv") {
    area : 30.0288;
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pin ("CK") {
      direction : "input";
      capacitance : 0.005;
    }
    pin ("CLK") {
      direction : "output";
      function : "CK";
      timing () {
        related_pin : "CK";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.01, 0.02, 0.045, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
          values ("0.1000, 0.1010, 0.1020, 0.1030, 0.1040", \
                  "0.1100, 0.1110, 0.1120, 0.1130, 0.1140", \
                  "0.1200, 0.1210, 0.1220, 0.1230, 0.1240", \
                  "0.1300, 0.1310, 0.1320, 0.1330, 0.1340", \
                  "0.1400, 0.1410, 0.1420, 0.1430, 0.1440");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.02, 0.045, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
          values ("0.1500, 0.1510, 0.1520, 0.1530, 0.1540", \
                  "0.1600, 0.1610, 0.1620, 0.1630, 0.1640", \
                  "0.1700, 0.1710, 0.1720, 0.1730, 0.1740", \
                  "0.1800, 0.1810, 0.1820, 0.1830, 0.1840", \
                  "0.1900, 0.1910, 0.1920, 0.1930, 0.1940");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.02, 0.045, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
          values ("0.2000, 0.2010, 0.2020, 0.2030, 0.2040", \
                  "0.2100, 0.2110, 0.2120, 0.2130, 0.2140", \
                  "0.2200, 0.2210, 0.2220, 0.2230, 0.2240", \
                  "0.2300, 0.2310, 0.2320, 0.2330, 0.2340", \
                  "0.2400, 0.2410, 0.2420, 0.2430, 0.2440");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.02, 0.045, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
          values ("0.2500, 0.2510, 0.2520, 0.2530, 0.2540", \
                  "0.2600, 0.2610, 0.2620, 0.2630, 0.2640", \
                  "0.2700, 0.2710, 0.2720, 0.2730, 0.2740", \
                  "0.2800, 0.2810, 0.2820, 0.2830, 0.2840", \
                  "0.2900, 0.2910, 0.2920, 0.2930, 0.2940");
        }
      }
    }
    pin ("CLKB") {
      direction : "output";
      function : "!CK";
      timing () {
        related_pin : "CK";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5_load_first") {
          index_1 ("0.0005, 0.002, 0.006, 0.02, 0.06");
          index_2 ("0.01, 0.02, 0.045, 0.2, 0.5");
          values ("0.3000, 0.3010, 0.3020, 0.3030, 0.3040", \
                  "0.3100, 0.3110, 0.3120, 0.3130, 0.3140", \
                  "0.3200, 0.3210, 0.3220, 0.3230, 0.3240", \
                  "0.3300, 0.3310, 0.3320, 0.3330, 0.3340", \
                  "0.3400, 0.3410, 0.3420, 0.3430, 0.3440");
        }
        cell_fall ("delay_5x5_load_first") {
          index_1 ("0.0005, 0.002, 0.006, 0.02, 0.06");
          index_2 ("0.01, 0.02, 0.045, 0.2, 0.5");
          values ("0.3500, 0.3510, 0.3520, 0.3530, 0.3540", \
                  "0.3600, 0.3610, 0.3620, 0.3630, 0.3640", \
                  "0.3700, 0.3710, 0.3720, 0.3730, 0.3740", \
                  "0.3800, 0.3810, 0.3820, 0.3830, 0.3840", \
                  "0.3900, 0.3910, 0.3920, 0.3930, 0.3940");
        }
        rise_transition ("delay_5x5_load_first") {
          index_1 ("0.0005, 0.002, 0.006, 0.02, 0.06");
          index_2 ("0.01, 0.02, 0.045, 0.2, 0.5");
          values ("0.4000, 0.4010, 0.4020, 0.4030, 0.4040", \
                  "0.4100, 0.4110, 0.4120, 0.4130, 0.4140", \
                  "0.4200, 0.4210, 0.4220, 0.4230, 0.4240", \
                  "0.4300, 0.4310, 0.4320, 0.4330, 0.4340", \
                  "0.4400, 0.4410, 0.4420, 0.4430, 0.4440");
        }
        fall_transition ("delay_5x5_load_first") {
          index_1 ("0.0005, 0.002, 0.006, 0.02, 0.06");
          index_2 ("0.01, 0.02, 0.045, 0.2, 0.5");
          values ("0.4500, 0.4510, 0.4520, 0.4530, 0.4540", \
                  "0.4600, 0.4610, 0.4620, 0.4630, 0.4640", \
                  "0.4700, 0.4710, 0.4720, 0.4730, 0.4740", \
                  "0.4800, 0.4810, 0.4820, 0.4830, 0.4840", \
                  "0.4900, 0.4910, 0.4920, 0.4930, 0.4940");
        }
      }
    }
  }
  cell ("busk_sdff_1") {
    area : 35.0336;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "(D&!SE) | (SI&SE)";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pin ("CLK") {
      direction : "input";
      clock : true;
      capacitance : 0.004;
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("width_3") {
          values ("0.7100, 0.7200, 0.7300");
        }
        fall_constraint ("width_3") {
          values ("0.8100, 0.8200, 0.8300");
        }
      }
    }
    pin ("CLKB") {
      direction : "input";
      capacitance : 0.004;
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_2x2") {
          values ("1.1100, 1.1200", \
                  "1.1300, 1.1400");
        }
        fall_constraint ("constraint_2x2") {
          values ("1.2100, 1.2200", \
                  "1.2300, 1.2400");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_2x2") {
          values ("-0.4100, -0.4000", \
                  "-0.3900, -0.3800");
        }
        fall_constraint ("constraint_2x2") {
          values ("-0.3100, -0.3000", \
                  "-0.2900, -0.2800");
        }
      }
    }
    pin ("SI") {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_2x2") {
          values ("1.3100, 1.3200", \
                  "1.3300, 1.3400");
        }
        fall_constraint ("constraint_2x2") {
          values ("1.4100, 1.4200", \
                  "1.4300, 1.4400");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_2x2") {
          values ("-0.2100, -0.2000", \
                  "-0.1900, -0.1800");
        }
        fall_constraint ("constraint_2x2") {
          values ("-0.1100, -0.1000", \
                  "-0.0900, -0.0800");
        }
      }
    }
    pin ("SE") {
      direction : "input";
      capacitance : 0.004;
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_2x2") {
          values ("1.5100, 1.5200", \
                  "1.5300, 1.5400");
        }
        fall_constraint ("constraint_2x2") {
          values ("1.6100, 1.6200", \
                  "1.6300, 1.6400");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_2x2") {
          values ("-0.6100, -0.6000", \
                  "-0.5900, -0.5800");
        }
        fall_constraint ("constraint_2x2") {
          values ("-0.5100, -0.5000", \
                  "-0.4900, -0.4800");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_5x5") {
          index_1 ("0.01, 0.02, 0.045, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
          values ("0.5000, 0.5010, 0.5020, 0.5030, 0.5040", \
                  "0.5100, 0.5110, 0.5120, 0.5130, 0.5140", \
                  "0.5200, 0.5210, 0.5220, 0.5230, 0.5240", \
                  "0.5300, 0.5310, 0.5320, 0.5330, 0.5340", \
                  "0.5400, 0.5410, 0.5420, 0.5430, 0.5440");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.02, 0.045, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
          values ("0.5500, 0.5510, 0.5520, 0.5530, 0.5540", \
                  "0.5600, 0.5610, 0.5620, 0.5630, 0.5640", \
                  "0.5700, 0.5710, 0.5720, 0.5730, 0.5740", \
                  "0.5800, 0.5810, 0.5820, 0.5830, 0.5840", \
                  "0.5900, 0.5910, 0.5920, 0.5930, 0.5940");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.02, 0.045, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
          values ("0.6000, 0.6010, 0.6020, 0.6030, 0.6040", \
                  "0.6100, 0.6110, 0.6120, 0.6130, 0.6140", \
                  "0.6200, 0.6210, 0.6220, 0.6230, 0.6240", \
                  "0.6300, 0.6310, 0.6320, 0.6330, 0.6340", \
                  "0.6400, 0.6410, 0.6420, 0.6430, 0.6440");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.02, 0.045, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
          values ("0.6500, 0.6510, 0.6520, 0.6530, 0.6540", \
                  "0.6600, 0.6610, 0.6620, 0.6630, 0.6640", \
                  "0.6700, 0.6710, 0.6720, 0.6730, 0.6740", \
                  "0.6800, 0.6810, 0.6820, 0.6830, 0.6840", \
                  "0.6900, 0.6910, 0.6920, 0.6930, 0.6940");
        }
      }
    }
  }
}
