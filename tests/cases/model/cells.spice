* Cells of a model run, with the core in its own file
.include "extracted_core.spice"
.subckt other a b
Cw0 node_i node_q 5e-15
.ends other
