* The cells of bench osc_4m
* melquad_core, extracted by Magic
.subckt melquad_core node_i node_q vdd vss
.ends
