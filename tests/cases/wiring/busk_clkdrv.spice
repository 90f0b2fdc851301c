* busk_clkdrv, extracted by Magic
.subckt busk_clkdrv CK CLK CLKB VPWR VGND
X0 clkb_pre ckb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=1.54 as=0.355 ps=1.71 w=1 l=0.15
X1 clkb_pre ckb VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1755 pd=1.19 as=0.23075 ps=1.36 w=0.65 l=0.15
X2 VGND clkb_pre CLKB VGND sky130_fd_pr__nfet_01v8 ad=0.1755 pd=1.19 as=0.12025 ps=1.02 w=0.65 l=0.15
X3 clk_pre VGND ckb VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1491 pd=1.13 as=0.1917 ps=1.54 w=0.42 l=0.15
X4 CLK clk_pre VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=1.54 as=0.27 ps=1.54 w=1 l=0.15
X5 VGND CK ckb VGND sky130_fd_pr__nfet_01v8 ad=0.23075 pd=1.36 as=0.14445 ps=1.19 w=0.65 l=0.15
X6 CLK clk_pre VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=1.54 as=0.395 ps=2.79 w=1 l=0.15
X7 VPWR clkb_pre CLKB VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=1.54 as=0.185 ps=1.37 w=1 l=0.15
X8 VPWR ckb clkb_pre VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.355 pd=1.71 as=0.27 ps=1.54 w=1 l=0.15
X9 ckb CK VGND VGND sky130_fd_pr__nfet_01v8 ad=0.14445 pd=1.19 as=0.23075 ps=1.36 w=0.65 l=0.15
X10 ckb VGND clk_pre VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1917 pd=1.54 as=0.1491 ps=1.13 w=0.42 l=0.15
X11 VGND clk_pre CLK VGND sky130_fd_pr__nfet_01v8 ad=0.1755 pd=1.19 as=0.1755 ps=1.19 w=0.65 l=0.15
X12 VGND clk_pre CLK VGND sky130_fd_pr__nfet_01v8 ad=0.23075 pd=1.36 as=0.1755 ps=1.19 w=0.65 l=0.15
X13 CLKB clkb_pre VGND VGND sky130_fd_pr__nfet_01v8 ad=0.12025 pd=1.02 as=0.23075 ps=1.36 w=0.65 l=0.15
X14 VGND clkb_pre CLKB VGND sky130_fd_pr__nfet_01v8 ad=0.2015 pd=1.92 as=0.12025 ps=1.02 w=0.65 l=0.15
X15 VPWR CK ckb VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.355 pd=1.71 as=0.1917 ps=1.54 w=1 l=0.15
X16 VGND ckb clkb_pre VGND sky130_fd_pr__nfet_01v8 ad=0.23075 pd=1.36 as=0.1755 ps=1.19 w=0.65 l=0.15
X17 CLKB clkb_pre VGND VGND sky130_fd_pr__nfet_01v8 ad=0.12025 pd=1.02 as=0.1755 ps=1.19 w=0.65 l=0.15
X18 CLKB clkb_pre VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.185 pd=1.37 as=0.27 ps=1.54 w=1 l=0.15
X19 ckb VPWR clk_pre VGND sky130_fd_pr__nfet_01v8 ad=0.14445 pd=1.19 as=0.1491 ps=1.13 w=0.42 l=0.15
X20 VPWR clk_pre CLK VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.355 pd=1.71 as=0.27 ps=1.54 w=1 l=0.15
X21 VPWR clkb_pre CLKB VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.31 pd=2.62 as=0.185 ps=1.37 w=1 l=0.15
X22 VPWR clk_pre CLK VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=1.54 as=0.27 ps=1.54 w=1 l=0.15
X23 clk_pre VPWR ckb VGND sky130_fd_pr__nfet_01v8 ad=0.1491 pd=1.13 as=0.14445 ps=1.19 w=0.42 l=0.15
X24 CLKB clkb_pre VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.185 pd=1.37 as=0.355 ps=1.71 w=1 l=0.15
X25 CLK clk_pre VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1755 pd=1.19 as=0.25675 ps=2.09 w=0.65 l=0.15
X26 CLK clk_pre VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1755 pd=1.19 as=0.1755 ps=1.19 w=0.65 l=0.15
X27 ckb CK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1917 pd=1.54 as=0.355 ps=1.71 w=1 l=0.15
Cw0 CK CLK 1.0099e-16
Cw1 CK CLKB 1.3107e-16
Cw2 CK VGND 4.7939e-16
Cw3 CK VPWR 4.9022e-16
Cw4 CK ckb 3.1143e-16
Cw5 CK clk_pre 4.571e-17
Cw6 CK clkb_pre 1.4096e-16
Cw7 CK net_3_38_0_33_m2 1.44e-18
Cw8 CK net_3_84_0_33_m2 4.468e-17
Cw9 CLK CLKB 4.434e-17
Cw10 CLK VGND 1.03038e-15
Cw11 CLK VPWR 4.2532e-16
Cw12 CLK ckb 5.498e-17
Cw13 CLK clk_pre 5.5092e-16
Cw14 CLK clkb_pre 1.3119e-16
Cw15 CLK net_2_46_0_33_m2 4.929e-17
Cw16 CLK net_3_38_0_33_m2 3.032e-17
Cw17 CLK net_3_84_0_33_m2 2.631e-17
Cw18 CLKB VGND 2.3629e-16
Cw19 CLKB VPWR 3.9181e-16
Cw20 CLKB ckb 1.85e-17
Cw21 CLKB clkb_pre 5.1177e-16
Cw22 CLKB net_3_84_0_33_m2 1.47e-18
Cw23 VGND VPWR 3.66243e-15
Cw24 VGND ckb 4.2945e-16
Cw25 VGND clk_pre 7.642e-16
Cw26 VGND clkb_pre 6.5734e-16
Cw27 VGND net_2_46_0_33_m2 7.14e-17
Cw28 VGND net_3_38_0_33_m2 4.188e-17
Cw29 VGND net_3_84_0_33_m2 5.109e-17
Cw30 VPWR ckb 9.5149e-16
Cw31 VPWR clk_pre 6.951e-16
Cw32 VPWR clkb_pre 3.2262e-16
Cw33 VPWR net_2_46_0_33_m2 2.494e-17
Cw34 VPWR net_3_38_0_33_m2 1.722e-17
Cw35 VPWR net_3_84_0_33_m2 2.742e-17
Cw36 ckb clk_pre 2.7868e-16
Cw37 ckb clkb_pre 3.1584e-16
Cw38 ckb net_3_84_0_33_m2 2.321e-17
Cw39 clk_pre net_2_46_0_33_m2 5.175e-17
Cw40 clk_pre net_3_38_0_33_m2 2.871e-17
Cw41 clk_pre net_3_84_0_33_m2 2.554e-17
Cw42 clkb_pre net_3_84_0_33_m2 2.21e-18
Cw43 net_2_46_0_33_m2 net_3_38_0_33_m2 9.537e-17
Cw44 net_3_38_0_33_m2 net_3_84_0_33_m2 1.6613e-16
Rfloat0 net_2_46_0_33_m2 0 1e15
Rfloat1 net_3_38_0_33_m2 0 1e15
Rfloat2 net_3_84_0_33_m2 0 1e15
.ends busk_clkdrv
