* melquad.spice        Melquad quadrature sine source, top level
* =============================================================================
* Hand-written. Conveyor 1 integrates on node_i from Z+, conveyor 2 on node_q
* from Z-, which gives the loop its one inversion. The spare Z outputs return
* to the rail so that both conveyors carry the same load.

.subckt melquad en range_hi iref vref out_i out_q clk_i vdd vss

* bias, rail
xbias en iref pb nb ready ready_n vdd vss bias
xrail vref vcm iref servo servo fvf fvf vdd vss cm_rail

* integrator loop
xcore node_q x1 x1 node_i vcm node_i x2 x2 vcm node_q node_i node_q vcm range_hi pb nb vdd vss
+ melquad_core

* equal loss on both nodes, kicks of opposite sign
xloss_i node_i vcm ctrl range_hi ready_n ready ready   iref vdd vss loss_gm
xloss_q node_q vcm ctrl range_hi ready_n ready ready_n iref vdd vss loss_gm

* amplitude loop
xrect_i out_i sense target step_p step_n iref vdd vss rectifier
xrect_q out_q sense target step_p step_n iref vdd vss rectifier
xagc sense target ctrl ready_n range_hi iref vcm step_p step_n vdd vss agc_ota

* offset servos, each trimming the other node's current
* Current into node Q raises the mean of node I, and current into node I
* lowers the mean of node Q, so node I is sensed on the plus input and node Q
* on the minus input to keep both loops negative.
xservo_i node_i vcm node_q vcm ready_n ready iref vdd vss zservo
xservo_q vcm node_q node_i vcm ready_n ready iref vdd vss zservo

* outputs
xbuf_i node_i out_i iref ready_n vdd vss buffer
xbuf_q node_q out_q iref ready_n vdd vss buffer

* clock in phase with I
xsquarer out_i clk_i iref ready_n vdd vss squarer

.ends melquad
