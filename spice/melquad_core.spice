* melquad_core.spice        Two conveyors and their resistor banks
* =============================================================================
* Hand-written. Stage 1 integrates on node_i, stage 2 on node_q. The loop is
* closed in melquad, so the conveyor terminals are brought out here. Each
* follower's feedback gate (xfb) is a port of its own, joined to x outside,
* so that ccii_loop can open the X loop on the drawn core too.

.subckt melquad_core y1 xfb1 x1 zp1 zn1 y2 xfb2 x2 zp2 zn2 node_i node_q vcm range_hi
+ pb nb vdd vss

* stage 1
xconv1 y1 xfb1 x1 zp1 zn1 pb nb vdd vss ccii
xbank1 x1 node_i vcm range_hi vdd vss rcbank

* stage 2, mirrored in the layout
xconv2 y2 xfb2 x2 zp2 zn2 pb nb vdd vss ccii
xbank2 x2 node_q vcm range_hi vdd vss rcbank

.ends melquad_core
