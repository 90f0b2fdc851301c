* hand-written case: a subcircuit whose port list is continued
.subckt busk_sdff_1 D SI SE CLK
+ CLKB Q VPWR VGND
X0 Q D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
