* clock nets of a small flop, for the gate counts
.subckt tinyflop CLK D Q VPWR VGND
X0 VPWR CLK clkn VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X1 VGND CLK clkn VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 clkp clkn VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X3 clkp clkn VGND VGND sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15
X4 m D a VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X5 a clkn m VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X6 a clkp m VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 s clkp a VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X8 s clkn a VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 Q s VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X10 Q s VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X11 VPWR clkp half VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Cw0 CLK VGND 1e-17
.ends

.subckt unended CLK VPWR VGND
X0 VPWR CLK n VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
