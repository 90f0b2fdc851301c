* Pin capacitance of busk_sdff_1 and busk_clkdrv by AC analysis
* Set before this part: vdd and frequency. Each pin sits at a rail with a
* 1 V AC source, and its current is read as the voltage of a CCVS.

vvpwr vpwr 0 {vdd}

* D low and high, with the clock low and scan off
vd_low d_low 0 dc 0 ac 1
vd_high d_high 0 dc {vdd} ac 1
xd_low d_low 0 0 0 vpwr q_d_low vpwr 0 busk_sdff_1
xd_high d_high 0 0 0 vpwr q_d_high vpwr 0 busk_sdff_1

* CLK low and high with CLKB in antiphase, because CLKB swings the other way
* in use and the two pins are coupled. D and scan are low.
vclk_low clk_low 0 dc 0 ac 1
vclkb_low clkb_low 0 dc {vdd} ac 1 180
vclk_high clk_high 0 dc {vdd} ac 1
vclkb_high clkb_high 0 dc 0 ac 1 180
xclk_low 0 0 0 clk_low clkb_low q_clk_low vpwr 0 busk_sdff_1
xclk_high 0 0 0 clk_high clkb_high q_clk_high vpwr 0 busk_sdff_1

* CK low and high, outputs open
vck_low ck_low 0 dc 0 ac 1
vck_high ck_high 0 dc {vdd} ac 1
xck_low ck_low clk_ck_low clkb_ck_low vpwr 0 busk_clkdrv
xck_high ck_high clk_ck_high clkb_ck_high vpwr 0 busk_clkdrv

* Hold each flop in the state it would have captured, Q equal to D
.nodeset v(xd_low.s1)=0 v(xd_low.s2)={vdd}
.nodeset v(xd_high.s1)={vdd} v(xd_high.s2)=0
.nodeset v(xclk_low.s1)=0 v(xclk_low.s2)={vdd}
.nodeset v(xclk_high.m1)={vdd} v(xclk_high.m2)=0

* Pin currents
hd_low current_d_low 0 vd_low 1
hd_high current_d_high 0 vd_high 1
hclk_low current_clk_low 0 vclk_low 1
hclk_high current_clk_high 0 vclk_high 1
hck_low current_ck_low 0 vck_low 1
hck_high current_ck_high 0 vck_high 1
.save v(current_d_low) v(current_d_high) v(current_clk_low) v(current_clk_high) v(current_ck_low) v(current_ck_high)

.ac dec 1 {frequency/10} {frequency*10}

* Imaginary part of each pin current
.meas ac d_low find vi(current_d_low) at={frequency}
.meas ac d_high find vi(current_d_high) at={frequency}
.meas ac clk_low find vi(current_clk_low) at={frequency}
.meas ac clk_high find vi(current_clk_high) at={frequency}
.meas ac ck_low find vi(current_ck_low) at={frequency}
.meas ac ck_high find vi(current_ck_high) at={frequency}
.end
