Melquad model, admittance of node I and node Q with every block on them
* =============================================================================
* nodes.sp        Node admittance, buffer gain and node noise
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and pins
* -----------------------------------------------------------------------------

Vdd     vdd      0         {vdd}
Vss     vss      0         0

Ven     en_src   0         {vdd}
Ren     en       en_src    1k
Vrange  rh_src   0         {vdd}
Rrange  range_hi rh_src    1k

Iref    iref_src 0         10u
Rref    iref     iref_src  1meg
Cref    iref     0         1p

Vref    vref_src 0         0.6
Rvref   vref_src vref      10k

* ctrl stands for the amplitude loop at its settled level
Vctrl   ctrl     0         {ctrl}

* -----------------------------------------------------------------------------
* The blocks on the nodes, wired as in the oscillator
* -----------------------------------------------------------------------------

xbias en iref pb nb ready ready_n vdd vss bias
xrail vref vcm iref servo servo fvf fvf vdd vss cm_rail

xcore node_q x1 x1 node_i vcm node_i x2 x2 vcm node_q node_i node_q vcm range_hi pb nb
+ vdd vss melquad_core

xloss_i node_i vcm ctrl range_hi ready_n ready ready   iref vdd vss loss_gm
xloss_q node_q vcm ctrl range_hi ready_n ready ready_n iref vdd vss loss_gm

xservo_i node_i vcm node_q vcm ready_n ready iref vdd vss zservo
xservo_q vcm node_q node_i vcm ready_n ready iref vdd vss zservo

xbuf_i node_i out_i iref ready_n vdd vss buffer
xbuf_q node_q out_q iref ready_n vdd vss buffer

Cli out_i 0 2p
Cci out_i aci 1n
Rli aci 0 5k
Clq out_q 0 2p
Ccq out_q acq 1n
Rlq acq 0 5k

* Each node is held at 0.6 V by its own source, and the other node is
* grounded for AC while one is driven, so the coupling between the nodes
* counts in both node capacitances.
Vni     node_i   0         dc 0.6 ac 0
Vnq     node_q   0         dc 0.6 ac 0

Hni     noise_i  0         Vni 1
Hnq     noise_q  0         Vnq 1

.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
echo "op_ready_v = $&v(ready)"
echo "op_out_i_v = $&v(out_i)"
echo "op_out_q_v = $&v(out_q)"

* -----------------------------------------------------------------------------
* Admittance and buffer gains, one node at a time. The buffers share the
* iref line, so each node also reaches the other output.
* -----------------------------------------------------------------------------

alter @vni[acmag] = 1
ac lin 13 1k 6meg
let node_g = real(-i(vni))
let node_b = imag(-i(vni))
let buffer_re = real(out_i / node_i)
let buffer_im = imag(out_i / node_i)
let cross_re = real(out_q / node_i)
let cross_im = imag(out_q / node_i)
wrdata node_i.txt node_g node_b buffer_re buffer_im cross_re cross_im
alter @vni[acmag] = 0

alter @vnq[acmag] = 1
ac lin 13 1k 6meg
let node_g = real(-i(vnq))
let node_b = imag(-i(vnq))
let buffer_re = real(out_q / node_q)
let buffer_im = imag(out_q / node_q)
let cross_re = real(out_i / node_q)
let cross_im = imag(out_i / node_q)
wrdata node_q.txt node_g node_b buffer_re buffer_im cross_re cross_im
alter @vnq[acmag] = 0

* -----------------------------------------------------------------------------
* Noise current into each held node from every block on it
* -----------------------------------------------------------------------------

noise v(noise_i) vni lin 13 1k 6meg
setplot previous
wrdata noise_i.txt onoise_spectrum
noise v(noise_q) vnq lin 13 1k 6meg
setplot previous
wrdata noise_q.txt onoise_spectrum
echo "nodes_done = 1"
.endc

.end
