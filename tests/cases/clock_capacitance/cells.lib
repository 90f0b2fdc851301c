/* Liberty cases of the clock capacitance bench */
library ("cases") {
    capacitive_load_unit (1.0, "pf");
    cell ("pair_flop") {
        pin ("CLK") {
            direction : "input";
            capacitance : 0.004000;
            rise_capacitance : 0.003000;
            fall_capacitance : 0.005000;
        }
        pin ("CLKB") {
            direction : "input";
            capacitance : 0.002000;
            rise_capacitance : 0.002000;
            fall_capacitance : 0.002000;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001000;
        }
        pin ("SE") {
            direction : "input";
            capacitance : 0.001000;
        }
        pin ("Q") {
            direction : "output";
        }
    }
    cell ("driver") {
        pin ("CK") {
            direction : "input";
            capacitance : 0.007000;
            rise_capacitance : 0.007000;
            fall_capacitance : 0.007000;
        }
        pin ("CLK") {
            direction : "output";
        }
        pin ("CLKB") {
            direction : "output";
        }
    }
    cell ("no_clock") {
        pin ("A") {
            direction : "input";
            capacitance : 0.001000;
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("no_value") {
        pin ("CK") {
            direction : "input";
            capacitance : 0.007000;
            rise_capacitance : "soon";
        }
    }
}
