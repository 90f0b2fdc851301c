* Hand sum cases
.subckt pair A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2 as=0.2 ps=2 w=1
+ l=0.15
X2 VPWR Y VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Cw0 A Y 1e-16
Cw1 VGND A 2e-16
Cw2 Y VGND 5e-16
Rfloat0 Y 0 1e15
.ends pair

.subckt unsized A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.5
.ends unsized

.subckt thick A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
.ends thick

.subckt smudged A Y VPWR VGND
Cw0 A Y 1e-16x
.ends smudged

.subckt open A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
