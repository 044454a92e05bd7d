Melquad bias start-up on the slowest supply ramp
* =============================================================================
* bias_start        Bias start-up on a 10 us supply ramp
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and pins
* -----------------------------------------------------------------------------

Vdd     vdd      0         pwl(0 0 10u {vdd})
Vss     vss      0         0

* Copy A has en tied to the supply through 1 kOhm, so it is asserted while
* the supply ramps. Copy B holds en low until 2 us after the ramp and then
* asserts it with a 1 ns edge. Both start from zero current.
Ren_a   en_a     vdd       1k
Ven_b   en_b_src 0         pwl(0 0 12u 0 12.001u {vdd})
Ren_b   en_b     en_b_src  1k

Vrange  rh_src   0         0
Rrange  range_hi rh_src    1k

* iref is sunk by the bench through 1 MOhm
Iref_a  iref_a_src 0       10u
Rref_a  iref_a   iref_a_src 1meg
Cref_a  iref_a_src 0       1p
Iref_b  iref_b_src 0       10u
Rref_b  iref_b   iref_b_src 1meg
Cref_b  iref_b_src 0       1p

* vcm stands for the rail cell
Vcm     vcm_src  0         0.6
Rcm     vcm      vcm_src   1

* -----------------------------------------------------------------------------
* Bias with its conveyor load, two copies
* -----------------------------------------------------------------------------

xbias_a en_a iref_a pb_a nb_a ready_a ready_n_a vdd vss bias
xcore_a vcm x1a x1a vcm vcm vcm x2a x2a vcm vcm node_ia node_qa vcm range_hi pb_a nb_a vdd vss
+ melquad_core
Rnode_ia node_ia vcm_src   1meg
Rnode_qa node_qa vcm_src   1meg

xbias_b en_b iref_b pb_b nb_b ready_b ready_n_b vdd vss bias
xcore_b vcm x1b x1b vcm vcm vcm x2b x2b vcm vcm node_ib node_qb vcm range_hi pb_b nb_b vdd vss
+ melquad_core
Rnode_ib node_ib vcm_src   1meg
Rnode_qb node_qb vcm_src   1meg

* one pb unit (10 uA) into a 0.6 V probe on each copy
XMprobe_a probe_a pb_a vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vprobe_a probe_a 0 0.6
XMprobe_b probe_b pb_b vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vprobe_b probe_b 0 0.6

.control
set num_threads=1
save vdd en_a en_b ready_a ready_b i(vprobe_a) i(vprobe_b)
let failed = 0

tran 2n 24u 0 10n

let ibias_a = 1e6 * i(vprobe_a)
let ibias_b = 1e6 * i(vprobe_b)
let supply_end = 10u
let edge_b     = 12u

* -----------------------------------------------------------------------------
* Final currents, the zero-current state fails
* -----------------------------------------------------------------------------

let bias_a_ua = -1
let bias_b_ua = -1
meas tran bias_a_ua avg ibias_a from=22u to=24u
meas tran bias_b_ua avg ibias_b from=22u to=24u
if bias_a_ua < 5
  echo "error: copy A bias stuck near zero current"
  let failed = 1
end
if bias_b_ua < 5
  echo "error: copy B bias stuck near zero current"
  let failed = 1
end

* -----------------------------------------------------------------------------
* Start and ready times, from the later of en and the ramp end
* -----------------------------------------------------------------------------

let vdd_end = v(vdd)[length(v(vdd)) - 1]
let t90_a = -1
let t90_b = -1
let tready_a = -1
let tready_b = -1
let level_a = 0.9 * bias_a_ua
let level_b = 0.9 * bias_b_ua
let level_r = 0.5 * vdd_end
meas tran t90_a when ibias_a=$&level_a cross=last
meas tran t90_b when ibias_b=$&level_b cross=last
meas tran tready_a when v(ready_a)=$&level_r rise=last
meas tran tready_b when v(ready_b)=$&level_r rise=last
if t90_a < 0 or t90_b < 0
  echo "error: bias current never reaches 90% of its final value"
  let failed = 1
end
if tready_a < 0 or tready_b < 0
  echo "error: ready never rises"
  let failed = 1
end

let start_a = 1e6 * (t90_a - supply_end)
let start_b = 1e6 * (t90_b - edge_b)
if start_a < 0
  let start_a = 0
end
if start_b < 0
  let start_b = 0
end
let ready_a_us = 1e6 * (tready_a - supply_end)
let ready_b_us = 1e6 * (tready_b - edge_b)

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

if failed = 0
  let start_us = start_a
  if start_b > start_us
    let start_us = start_b
  end
  let ready_us = ready_a_us
  if ready_b_us > ready_us
    let ready_us = ready_b_us
  end
  let bias_ua = bias_a_ua
  print start_us ready_us bias_ua
  print start_a start_b ready_a_us ready_b_us bias_b_ua
end
.endc

.end
