* melquad.spice        Melquad quadrature sine source, top level
* =============================================================================
* Hand-written. Conveyor 1 integrates on node_i from Z+, conveyor 2 on node_q
* from Z-, which gives the loop its one inversion. The spare Z outputs return
* to the rail so that both conveyors carry the same load.

.subckt melquad en range_hi iref vref out_i out_q clk_i ready vdd vss

* bias, rail
xbias en iref pb nb ready_bias hold vdd vss bias
xrail vref vcm iref servo servo fvf fvf vdd vss cm_rail

* integrator loop
xcore node_q x1 x1 node_i vcm node_i x2 x2 vcm node_q node_i node_q vcm range_hi pb nb vdd vss
+ melquad_core

* equal loss on both nodes, kicks of opposite sign
xloss_i node_i vcm ctrl range_hi hold ready_bias ready_bias iref vdd vss loss_gm
xloss_q node_q vcm ctrl range_hi hold ready_bias hold iref vdd vss loss_gm

* amplitude loop
xrect_i out_i sense target step_p step_n iref vdd vss rectifier
xrect_q out_q sense target step_p step_n iref vdd vss rectifier
xagc sense target ctrl hold range_hi iref vcm step_p step_n vdd vss agc_ota

* offset servos, each trimming the other node's current
* Current into node Q raises the mean of node I, and current into node I
* lowers the mean of node Q, so node I is sensed on the plus input and node Q
* on the minus input to keep both loops negative.
xservo_i node_i vcm node_q vcm hold ready_bias iref vdd vss zservo
xservo_q vcm node_q node_i vcm hold ready_bias iref vdd vss zservo

* outputs
xbuf_i node_i out_i iref hold vdd vss buffer
xbuf_q node_q out_q iref hold vdd vss buffer

* clock
xsquarer out_i clk_i iref hold vdd vss squarer
Cw_clk clk_i vss 10f

* A second squarer on out_q, its clock left unused, loads and kicks out_q
* exactly as the first does out_i, so it adds no I/Q imbalance.
xsquarer_q out_q clk_q iref hold vdd vss squarer
Cw_clk_q clk_q vss 10f

* sequencer
* The sequencer is its RTL, run by Icarus through ngspice's code-model
* bridges. The input bridge has one threshold at mid-supply, because a band
* between two thresholds reads as unknown, and 0 to x to 1 is two rising
* edges to the RTL, which then counts each clock edge twice. Its delay is
* 1 ps, not ngspice's 1 ns: Icarus runs at the end of each solved step, up to
* the bridge's input events, and cannot go back; an event 1 ns after the last
* accepted point could lie past the end of a step that the truncation-error
* check then cut back, and ngspice stops that with a time reversal error
* (design notes, section 14.5). The standard cells' own delay of about
* 0.1 ns is not modelled either way.
aseq_in [clk_i en range_hi] [clk_d en_d range_hi_d] seq_in
aseq [clk_d en_d range_hi_d] [ready_d] sequencer
aseq_out [ready_d] [ready] seq_out
.model seq_in    adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
.model seq_out   dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

.ends melquad
