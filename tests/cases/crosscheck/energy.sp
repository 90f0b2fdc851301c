* busk_sdff_1 CLK to Q rise energy
* Set before this part: vdd, clock_ramp, clock_at, load and stop. D is high
* with scan off, and the slave starts low.

vvpwr vpwr 0 {vdd}
vd d 0 {vdd}
vclk clk 0 pwl(0 0 {clock_at - clock_ramp/2} 0 {clock_at + clock_ramp/2} {vdd})
vclkb clkb 0 pwl(0 {vdd} {clock_at - clock_ramp/2} {vdd} {clock_at + clock_ramp/2} 0)
xdut d 0 0 clk clkb q vpwr 0 busk_sdff_1
cload q 0 {load}
.ic v(xdut.s1)=0 v(xdut.s2)={vdd}

.option method=gear reltol=1e-4 noinit
.tran 0.5p {stop} 0 5p

* Supply charge from just before the clock edge until the run ends
.meas tran supply_charge integ i(vvpwr) from={clock_at - clock_ramp/2 - 0.1n} to={stop}
.meas tran delay trig v(clk) val={vdd/2} rise=1 targ v(q) val={vdd/2} cross=1
.meas tran again when v(q)={vdd/2} cross=2
.meas tran final find v(q) at={stop - 0.1n}
.end
