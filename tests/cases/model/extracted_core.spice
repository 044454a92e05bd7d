* melquad_core, extracted
.subckt melquad_core y1 xfb1 x1 zp1 zn1 y2 xfb2 x2 zp2 zn2 node_i node_q vcm range_hi pb nb vdd vss
X0 zn1 g1 s1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1
Cw1 node_i node_q 3.39e-14
Cw2 node_q node_i 1e-16
Cw3 node_i vss 1.778e-13
Cw4 node_q vss 1.768e-13
Cw5 node_i x1 2e-16
Cw6 vss x1 1.07e-14
Cw7 x1 xconv1_gn 1.28e-14
Cw8 x2 vss 1.4e-14
.ends melquad_core
