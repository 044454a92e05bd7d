* melquad_core as a schematic, no wiring
.subckt melquad_core y1 xfb1 x1 zp1 zn1 y2 xfb2 x2 zp2 zn2 node_i node_q vcm range_hi pb nb vdd vss
xconv1 y1 xfb1 x1 zp1 zn1 pb nb vdd vss ccii
xbank1 x1 node_i vcm range_hi vdd vss rcbank
.ends melquad_core
