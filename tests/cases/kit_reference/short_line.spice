* a device line that lost its source and body
.subckt tinyflop CLK D Q VPWR VGND
X0 VPWR CLK sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
