* lone, the pair case under another cell name
.subckt lone A B Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Cw0 A B 2e-15
Cw1 A VGND 1e-15
Cw2 B VPWR 0.5f
Cw3 VGND VPWR 3e-15
Cw4 Y VGND
+ 0.25e-15
.ends lone
