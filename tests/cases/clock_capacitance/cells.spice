* Subcircuit cases of the clock capacitance bench
.subckt pair_flop D SE CLK CLKB Q VPWR VGND
.ends pair_flop
.subckt driver CK CLK CLKB VPWR
+ VGND
.ends driver
.subckt extra_port CK CLK CLKB TEST VPWR VGND
.ends extra_port
