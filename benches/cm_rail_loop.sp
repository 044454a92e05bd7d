Melquad rail servo and follower loops, impedance and load
* =============================================================================
* cm_rail_loop        Rail loop gain, impedance and load
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and pins
* -----------------------------------------------------------------------------

Vdd     vdd      0        {vdd}
Vss     vss      0        0
Vmeter  vdd      vdd_rail 0

Ven     en_src   0        {vdd}
Ren     en       en_src   1k
Vrange  rh_src   0        {vdd}
Rrange  range_hi rh_src   1k

* iref is sunk by the bench through 1 MOhm
Iref    iref_src 0        10u
Rref    iref     iref_src 1meg
Cref    iref_src 0        1p

Vref    vref_src 0        0.6
Rvref   vref     vref_src 10k

* -----------------------------------------------------------------------------
* Bias, rail and core
* -----------------------------------------------------------------------------

xbias en iref pb nb ready ready_n vdd vss bias

xrail vref vcm iref servo_out servo_gate fvf_drain fvf_shunt vdd_rail vss cm_rail

* Each loop is opened by a zero-volt source and a zero current source (Tian).
* Only one of the four carries an AC stimulus per run, so both loops stay
* closed at DC and the operating point is the real one.
Vservo  servo_gate servo_out  dc 0 ac 0
Iservo  0          servo_gate dc 0 ac 0
Vlocal  fvf_shunt  fvf_drain  dc 0 ac 0
Ilocal  0          fvf_shunt  dc 0 ac 0

* conveyor stage 1 integrates on node_i from Z+, stage 2 on node_q from Z-,
* and the spare Z outputs return to the rail
xcore node_q x1 x1 node_i vcm node_i x2 x2 vcm node_q node_i node_q vcm range_hi pb nb vdd vss
+ melquad_core

* The integrating nodes sit at the rail's DC level through an inductor and are
* AC grounded, so the banks load vcm with R + Rx to a quiet X port.
Lhold_i node_i   vcm      1k
Chold_i node_i   0        1
Lhold_q node_q   vcm      1k
Chold_q node_q   0        1

* The loss pairs, rectifiers and offset servos are left out of this bench;
* their gates load vcm as the estimates below.
Cest_loss_i  vcm 0 100f
Cest_loss_q  vcm 0 100f
Cest_rect_i  vcm 0 50f
Cest_rect_q  vcm 0 50f
* each offset servo has one input gate on vcm (W = 6 um, L = 1 um, about 35 fF of
* Cgs with its tail a current source) and its 10 fF wire estimate
Cest_servo_i vcm 0 50f
Cest_servo_q vcm 0 50f

* rail impedance probe and conveyor load current
Iprobe  0        vcm      dc 0 ac 0
Iload   vcm      0        dc 0

.control
set num_threads=1
save vcm vref servo_out servo_gate fvf_drain fvf_shunt i(vmeter) i(vservo) i(vlocal)
let failed = 0

* -----------------------------------------------------------------------------
* Operating point
* -----------------------------------------------------------------------------

op
let rail_dc_v      = v(vcm)
let rail_offset_mv = 1000 * (v(vcm) - v(vref))
let rail_supply_ua = 1e6 * i(vmeter)
let gate_dc_v      = v(servo_out)
let drain_dc_v     = v(fvf_drain)
set rail_dc_v      = "$&rail_dc_v"
set rail_offset_mv = "$&rail_offset_mv"
set rail_supply_ua = "$&rail_supply_ua"
set gate_dc_v      = "$&gate_dc_v"
set drain_dc_v     = "$&drain_dc_v"

* -----------------------------------------------------------------------------
* Servo loop, broken at servo_out
* -----------------------------------------------------------------------------

alter @vservo[acmag] = 1
ac dec 50 10 2g
alter @vservo[acmag] = 0
alter @iservo[acmag] = 1
ac dec 50 10 2g
alter @iservo[acmag] = 0
let tian_b = ac1.i(vservo)
let tian_d = ac1.v(servo_gate)
let tian_a = ac2.i(vservo)
let tian_c = ac2.v(servo_gate)
let loop_s = -1 / (1 - 1 / (2 * (tian_b * tian_c - tian_d * tian_a) + tian_d + tian_a))
let mag_s  = mag(loop_s)
let ph_s   = 180 / pi * cph(loop_s)
let dc_gain_servo_db = db(mag_s[0])
set dc_gain_servo_db = "$&dc_gain_servo_db"
let fc_s = -1
meas ac fc_s when mag_s = 1 fall = 1
if fc_s < 0
  echo "error: servo loop gain never crosses unity"
  let failed = 1
else
  meas ac ph_cross_s find ph_s at = fc_s
  let pm_servo_deg = 180 + ph_cross_s
  let fc_servo_mhz = fc_s / 1e6
  set pm_servo_deg = "$&pm_servo_deg"
  set fc_servo_mhz = "$&fc_servo_mhz"
end

* -----------------------------------------------------------------------------
* Follower loop, broken at fvf_drain
* -----------------------------------------------------------------------------

alter @vlocal[acmag] = 1
ac dec 50 10 2g
alter @vlocal[acmag] = 0
alter @ilocal[acmag] = 1
ac dec 50 10 2g
alter @ilocal[acmag] = 0
let tian_b = ac3.i(vlocal)
let tian_d = ac3.v(fvf_shunt)
let tian_a = ac4.i(vlocal)
let tian_c = ac4.v(fvf_shunt)
let loop_l = -1 / (1 - 1 / (2 * (tian_b * tian_c - tian_d * tian_a) + tian_d + tian_a))
let mag_l  = mag(loop_l)
let ph_l   = 180 / pi * cph(loop_l)
let dc_gain_local_db = db(mag_l[0])
set dc_gain_local_db = "$&dc_gain_local_db"
let fc_l = -1
meas ac fc_l when mag_l = 1 fall = 1
if fc_l < 0
  echo "error: follower loop gain never crosses unity"
  let failed = 1
else
  meas ac ph_cross_l find ph_l at = fc_l
  let pm_local_deg = 180 + ph_cross_l
  let fc_local_mhz = fc_l / 1e6
  set pm_local_deg = "$&pm_local_deg"
  set fc_local_mhz = "$&fc_local_mhz"
end

* -----------------------------------------------------------------------------
* Rail impedance, both loops closed
* -----------------------------------------------------------------------------

alter @iprobe[acmag] = 1
ac lin 1 5meg 5meg
alter @iprobe[acmag] = 0
let rail_z5m_ohm = mag(v(vcm))
set rail_z5m_ohm = "$&rail_z5m_ohm"

* -----------------------------------------------------------------------------
* Conveyor rail current, 45 uA each way
* -----------------------------------------------------------------------------

dc iload -45u 45u 45u
let rail_shift = 1000 * (v(vcm) - v(vcm)[1])
let rail_sink_mv   = rail_shift[0]
let rail_source_mv = rail_shift[2]
set rail_sink_mv   = "$&rail_sink_mv"
set rail_source_mv = "$&rail_source_mv"

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

if failed = 0
  let pm_servo = $pm_servo_deg
  let pm_local = $pm_local_deg
  let phase_margin_deg = pm_servo
  if pm_local < pm_servo
    let phase_margin_deg = pm_local
  end
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "pm_servo_deg = $pm_servo_deg"
  echo "pm_local_deg = $pm_local_deg"
  echo "fc_servo_mhz = $fc_servo_mhz"
  echo "fc_local_mhz = $fc_local_mhz"
  echo "dc_gain_servo_db = $dc_gain_servo_db"
  echo "dc_gain_local_db = $dc_gain_local_db"
  echo "rail_dc_v = $rail_dc_v"
  echo "rail_offset_mv = $rail_offset_mv"
  echo "rail_z5m_ohm = $rail_z5m_ohm"
  echo "rail_supply_ua = $rail_supply_ua"
  echo "rail_sink_mv = $rail_sink_mv"
  echo "rail_source_mv = $rail_source_mv"
  echo "gate_dc_v = $gate_dc_v"
  echo "drain_dc_v = $drain_dc_v"
end
.endc

.end
