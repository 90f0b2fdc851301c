* busk_sdff_1 leakage with the clock low, D high and scan off
* Set before this part: vdd. One flop holds Q low and one Q high, each on
* its own sources. CLK, SI and SE are tied to ground and deliver no power.

.option gmin=1e-15

* Q low
vvpwr_low vpwr_low 0 {vdd}
vd_low d_low 0 {vdd}
vclkb_low clkb_low 0 {vdd}
xlow d_low 0 0 0 clkb_low q_low vpwr_low 0 busk_sdff_1
.nodeset v(xlow.m1)=0 v(xlow.m2)={vdd} v(xlow.s1)=0 v(xlow.s2)={vdd}

* Q high
vvpwr_high vpwr_high 0 {vdd}
vd_high d_high 0 {vdd}
vclkb_high clkb_high 0 {vdd}
xhigh d_high 0 0 0 clkb_high q_high vpwr_high 0 busk_sdff_1
.nodeset v(xhigh.m1)=0 v(xhigh.m2)={vdd} v(xhigh.s1)={vdd} v(xhigh.s2)=0

* Take the operating point as the first point of a sweep of an idle source,
* because .meas reads a sweep and not .op
vidle idle 0 0
ridle idle 0 1
.dc vidle 0 1 1

.meas dc supply_low find i(vvpwr_low) at=0
.meas dc data_low find i(vd_low) at=0
.meas dc clock_bar_low find i(vclkb_low) at=0
.meas dc q_low find v(q_low) at=0
.meas dc supply_high find i(vvpwr_high) at=0
.meas dc data_high find i(vd_high) at=0
.meas dc clock_bar_high find i(vclkb_high) at=0
.meas dc q_high find v(q_high) at=0
.end
