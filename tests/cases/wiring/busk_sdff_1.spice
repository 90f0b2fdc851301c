* busk_sdff_1, extracted by Magic
.subckt busk_sdff_1 D SI SE CLK CLKB Q VPWR VGND
X0 slave_fb_p CLK s1 VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1491 pd=1.13 as=0.0777 ps=0.79 w=0.42 l=0.15
X1 mb CLKB m1 VGND sky130_fd_pr__nfet_01v8 ad=0.2016 pd=1.8 as=0.0777 ps=0.79 w=0.42 l=0.15
X2 slave_fb_n s2 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1491 pd=1.13 as=0.0777 ps=0.79 w=0.42 l=0.15
X3 VGND s2 Q VGND sky130_fd_pr__nfet_01v8 ad=0.14445 pd=1.19 as=0.2015 ps=1.92 w=0.65 l=0.15
X4 mb D mux_p0 VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1134 pd=0.96 as=0.1785 ps=1.27 w=0.42 l=0.15
X5 master_fb_p CLKB m1 VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1491 pd=1.13 as=0.0777 ps=0.79 w=0.42 l=0.15
X6 s1 CLKB slave_fb_n VGND sky130_fd_pr__nfet_01v8 ad=0.0777 pd=0.79 as=0.1491 ps=1.13 w=0.42 l=0.15
X7 master_fb_n m2 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.0777 pd=0.79 as=0.0777 ps=0.79 w=0.42 l=0.15
X8 mux_n1 SI mb VGND sky130_fd_pr__nfet_01v8 ad=0.1785 pd=1.27 as=0.1134 ps=0.96 w=0.42 l=0.15
X9 m2 CLK s1 VGND sky130_fd_pr__nfet_01v8 ad=0.2016 pd=1.8 as=0.0777 ps=0.79 w=0.42 l=0.15
X10 mux_p1 SI mb VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.0693 pd=0.75 as=0.1134 ps=0.96 w=0.42 l=0.15
X11 VGND m1 m2 VGND sky130_fd_pr__nfet_01v8 ad=0.0777 pd=0.79 as=0.1659 ps=1.63 w=0.42 l=0.15
X12 seb SE VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.14445 ps=1.19 w=0.42 l=0.15
X13 VPWR seb mux_p1 VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1302 pd=1.46 as=0.0693 ps=0.75 w=0.42 l=0.15
X14 VPWR s2 slave_fb_p VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.0777 pd=0.79 as=0.1491 ps=1.13 w=0.42 l=0.15
X15 VPWR m2 master_fb_p VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1134 pd=0.96 as=0.1491 ps=1.13 w=0.42 l=0.15
X16 s1 CLKB m2 VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.0777 pd=0.79 as=0.2583 ps=1.65 w=0.42 l=0.15
X17 VGND SE mux_n1 VGND sky130_fd_pr__nfet_01v8 ad=0.0777 pd=0.79 as=0.1785 ps=1.27 w=0.42 l=0.15
X18 mux_p0 SE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1785 pd=1.27 as=0.1302 ps=1.46 w=0.42 l=0.15
X19 m1 CLK mb VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.0777 pd=0.79 as=0.1302 ps=1.46 w=0.42 l=0.15
X20 mb D mux_n0 VGND sky130_fd_pr__nfet_01v8 ad=0.1134 pd=0.96 as=0.0693 ps=0.75 w=0.42 l=0.15
X21 s2 s1 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
X22 VPWR s2 Q VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1917 pd=1.54 as=0.31 ps=2.62 w=1 l=0.15
X23 mux_n0 seb VGND VGND sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1302 ps=1.46 w=0.42 l=0.15
X24 m1 CLK master_fb_n VGND sky130_fd_pr__nfet_01v8 ad=0.0777 pd=0.79 as=0.0777 ps=0.79 w=0.42 l=0.15
X25 seb SE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1302 pd=1.46 as=0.1917 ps=1.54 w=0.42 l=0.15
X26 m2 m1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.2583 pd=1.65 as=0.1134 ps=0.96 w=0.42 l=0.15
X27 s2 s1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1302 pd=1.46 as=0.0777 ps=0.79 w=0.42 l=0.15
Cw0 CLK CLKB 6.8858e-16
Cw1 CLK SE 1.355e-17
Cw2 CLK SI 9.04e-18
Cw3 CLK VGND 7.5128e-16
Cw4 CLK VPWR 2.0094e-16
Cw5 CLK m1 1.2767e-16
Cw6 CLK m2 1.9858e-16
Cw7 CLK master_fb_n 6.67e-18
Cw8 CLK master_fb_p 2.21e-18
Cw9 CLK mb 5.324e-17
Cw10 CLK mux_n1 3.89e-18
Cw11 CLK net_3_84_0_33_m2 2.549e-17
Cw12 CLK s1 1.1081e-16
Cw13 CLK s2 1.5262e-16
Cw14 CLK seb 7.24e-18
Cw15 CLK slave_fb_n 8.49e-18
Cw16 CLKB SE 6.6e-18
Cw17 CLKB VGND 3.1817e-16
Cw18 CLKB VPWR 2.1043e-16
Cw19 CLKB m1 1.102e-16
Cw20 CLKB m2 1.0489e-16
Cw21 CLKB mb 6.58e-17
Cw22 CLKB s1 5.917e-17
Cw23 CLKB s2 3.8313e-16
Cw24 CLKB slave_fb_n 3.13e-18
Cw25 CLKB slave_fb_p 1.08e-18
Cw26 D Q 6.862e-17
Cw27 D SE 4.816e-17
Cw28 D SI 1.1604e-16
Cw29 D VGND 1.5677e-16
Cw30 D VPWR 2.3805e-16
Cw31 D m2 4.66e-18
Cw32 D mb 5.195e-17
Cw33 D net_3_38_0_33_m2 1.844e-17
Cw34 D net_3_84_0_33_m2 2.226e-17
Cw35 D s2 3.0604e-16
Cw36 D seb 3.3196e-16
Cw37 Q SE 2.908e-17
Cw38 Q SI 7.939e-17
Cw39 Q VGND 9.282e-17
Cw40 Q VPWR 1.2816e-16
Cw41 Q s2 5.153e-17
Cw42 Q seb 3.299e-17
Cw43 SE SI 3.9265e-16
Cw44 SE VGND 4.6862e-16
Cw45 SE VPWR 2.5853e-16
Cw46 SE m2 3.013e-17
Cw47 SE mb 2.321e-17
Cw48 SE mux_n1 5.81e-18
Cw49 SE net_3_38_0_33_m2 1.2018e-16
Cw50 SE net_3_84_0_33_m2 2.095e-17
Cw51 SE s2 5.2267e-16
Cw52 SE seb 2.0873e-16
Cw53 SI VGND 7.3275e-16
Cw54 SI VPWR 9.752e-17
Cw55 SI m2 6.89e-18
Cw56 SI mb 9.564e-17
Cw57 SI mux_n0 3.79e-18
Cw58 SI mux_n1 8.84e-18
Cw59 SI net_3_38_0_33_m2 1.703e-17
Cw60 SI net_3_84_0_33_m2 2.078e-17
Cw61 SI s2 4.693e-17
Cw62 SI seb 6.086e-17
Cw63 VGND VPWR 3.64028e-15
Cw64 VGND m1 1.3614e-16
Cw65 VGND m2 2.5012e-16
Cw66 VGND master_fb_n 8.76e-18
Cw67 VGND mb 9.961e-17
Cw68 VGND mux_n0 8.07e-18
Cw69 VGND mux_n1 2.2e-17
Cw70 VGND mux_p0 1.44e-18
Cw71 VGND net_3_38_0_33_m2 2.178e-17
Cw72 VGND net_3_84_0_33_m2 2.457e-17
Cw73 VGND s1 1.8586e-16
Cw74 VGND s2 5.7766e-16
Cw75 VGND seb 1.7128e-16
Cw76 VGND slave_fb_n 1.634e-17
Cw77 VPWR m1 2.6659e-16
Cw78 VPWR m2 3.8313e-16
Cw79 VPWR master_fb_p 1.419e-17
Cw80 VPWR mb 5.6428e-16
Cw81 VPWR mux_n1 1.44e-18
Cw82 VPWR mux_p0 2.24e-17
Cw83 VPWR mux_p1 8.07e-18
Cw84 VPWR net_3_38_0_33_m2 1.557e-17
Cw85 VPWR net_3_84_0_33_m2 2.196e-17
Cw86 VPWR s1 3.0507e-16
Cw87 VPWR s2 2.873e-16
Cw88 VPWR seb 4.2395e-16
Cw89 VPWR slave_fb_p 1.899e-17
Cw90 m1 m2 3.2502e-16
Cw91 m1 master_fb_n 1.49e-18
Cw92 m1 master_fb_p 5.97e-18
Cw93 m1 mb 2.353e-16
Cw94 m1 net_3_84_0_33_m2 1.23e-18
Cw95 m1 s1 6.58e-18
Cw96 m1 s2 6.411e-17
Cw97 m1 seb 9.7e-18
Cw98 m2 mb 1.3702e-16
Cw99 m2 net_3_84_0_33_m2 1.39e-18
Cw100 m2 s1 1.98e-16
Cw101 m2 s2 6.2811e-16
Cw102 m2 seb 6.1e-18
Cw103 m2 slave_fb_n 1.5e-18
Cw104 m2 slave_fb_p 1.46e-18
Cw105 master_fb_n s2 1.39e-18
Cw106 master_fb_p mb 1.245e-17
Cw107 mb mux_n0 3.07e-18
Cw108 mb mux_n1 2.54e-18
Cw109 mb mux_p0 9.13e-18
Cw110 mb mux_p1 7.08e-18
Cw111 mb net_3_38_0_33_m2 1.34e-18
Cw112 mb net_3_84_0_33_m2 1.445e-17
Cw113 mb s2 6.34e-17
Cw114 mb seb 1.7241e-16
Cw115 mux_n0 net_3_84_0_33_m2 1.04e-18
Cw116 mux_n1 net_3_84_0_33_m2 2.05e-18
Cw117 mux_p0 net_3_38_0_33_m2 2.72e-18
Cw118 mux_p0 net_3_84_0_33_m2 2.45e-18
Cw119 mux_p0 seb 8.75e-18
Cw120 net_3_38_0_33_m2 net_3_84_0_33_m2 1.6613e-16
Cw121 net_3_38_0_33_m2 s2 1.784e-17
Cw122 net_3_38_0_33_m2 seb 2.694e-17
Cw123 net_3_84_0_33_m2 s2 1.994e-17
Cw124 net_3_84_0_33_m2 seb 2.848e-17
Cw125 s1 s2 2.2125e-16
Cw126 s1 slave_fb_n 6e-18
Cw127 s1 slave_fb_p 1.115e-17
Cw128 s2 seb 9.005e-17
Rfloat0 net_3_38_0_33_m2 0 1e15
Rfloat1 net_3_84_0_33_m2 0 1e15
.ends busk_sdff_1
