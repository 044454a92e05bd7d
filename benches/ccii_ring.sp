Melquad conveyor step response, Y = Z = 0.4 V to 0.8 V
* =============================================================================
* ccii_ring        Conveyor damping and ringing after a step on Y
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and pins
* -----------------------------------------------------------------------------

Vdd     vdd      0         {vdd}
Vss     vss      0         0
Vmeter  vdd      vdd_core  0

Ven     en_src   0         {vdd}
Ren     en       en_src    1k
Vrange  rh_src   0         {vdd}
Rrange  range_hi rh_src    1k

* iref is sunk by the bench through 1 MOhm
Iref    iref_src 0         10u
Rref    iref     iref_src  1meg
Cref    iref_src 0         1p

* vcm stands for the rail cell
Vcm     vcm_src  0         0.6
Rcm     vcm      vcm_src   1

* -----------------------------------------------------------------------------
* Bias and core
* -----------------------------------------------------------------------------

xbias en iref pb nb ready ready_n vdd vss bias

xcore y1 x1 x1 zp1 zn1 y2 x2 x2 zp2 zn2 node_i node_q vcm range_hi pb nb vdd_core vss
+ melquad_core

* Y inputs, each from its own source
Vy1     y1_dc    0         dc 0.6
Vst1    y1_src   y1_dc     pwl(0 0 100n 0 101n 20m)
Ry1     y1       y1_src    1k
Vy2     y2_dc    0         dc 0.6
Vst2    y2_src   y2_dc     pwl(0 0 100n 0 101n 20m)
Ry2     y2       y2_src    1k

* The step sources lift both Y inputs by 20 mV at 100 ns, so that a stage
* that rings shows it.

* Z outputs held at the test voltage
Vzp1    zp1      0         dc 0.6
Vzn1    zn1      0         dc 0.6
Vzp2    zp2      0         dc 0.6
Vzn2    zn2      0         dc 0.6

* integrating capacitors sit on their own nodes, held near the rail
Rnode_i node_i   vcm_src   1meg
Rnode_q node_q   vcm_src   1meg

.control
set num_threads=1
save x1 x2 vdd

op
let supply_now = v(vdd)
setplot const
let failed        = 0
let supply        = op1.supply_now
let ring_mv       = 0
let overshoot_pct = 0
let peak_ratio_pct = 0

* -----------------------------------------------------------------------------
* A 20 mV step on both Y inputs at 100 ns, in each range at Y = Z = 0.4 V to
* 0.8 V. Within 100 ns of the step each X gives its overshoot and the ratio of
* the first undershoot to it (successive peaks, half a period apart), both
* against the settled step. A small-signal break of the follower loop leaves
* the loops inside the stage closed, so a stage that oscillates is also caught
* as the swing of X that is left 0.9 us to 1.4 us after the step.
* -----------------------------------------------------------------------------

foreach range 1 0
  if $range = 1
    alter vrange dc = const.supply
  else
    alter vrange dc = 0
  end
  foreach vy 0.4 0.6 0.8
    alter vy1 dc = $vy
    alter vy2 dc = $vy
    alter vzp1 dc = $vy
    alter vzn1 dc = $vy
    alter vzp2 dc = $vy
    alter vzn2 dc = $vy
    tran 0.2n 1.5u 0 0.2n

    * sustained swing
    meas tran x1_hi max v(x1) from=1u to=1.5u
    meas tran x1_lo min v(x1) from=1u to=1.5u
    meas tran x2_hi max v(x2) from=1u to=1.5u
    meas tran x2_lo min v(x2) from=1u to=1.5u
    let ring = 500 * max(x1_hi - x1_lo, x2_hi - x2_lo)
    if ring > const.ring_mv
      let const.ring_mv = ring
    end

    * peaks after the step, each stage
    foreach stage 1 2
      meas tran x_base avg v(x{$stage}) from=60n to=99n
      meas tran x_final avg v(x{$stage}) from=500n to=900n
      let step = x_final - x_base
      let dev = (v(x{$stage}) - x_final) / step
      meas tran peak max dev from=101n to=200n
      meas tran t_peak max_at dev from=101n to=200n
      meas tran dip min dev from=$&t_peak to=200n
      meas tran t_dip min_at dev from=$&t_peak to=200n
      let overshoot = 100 * peak
      let ratio = -100 * dip / peak
      echo "range $range y $vy stage $stage step_mv" $&step "overshoot_pct" $&overshoot "peak_ratio_pct" $&ratio "t_peak" $&t_peak "t_dip" $&t_dip

      * A step that did not reach X, or a peak or dip at the end of the
      * window, is no measurement.
      if abs(step - 20m) > 2m
        echo "error: X stepped by" $&step "range $range y $vy stage $stage"
        let const.failed = 1
      end
      if peak <= 0 | t_peak > 199n | dip >= 0 | t_dip > 199n
        echo "error: no overshoot and dip after the step, range $range y $vy stage $stage"
        let const.failed = 1
      end
      if overshoot > const.overshoot_pct
        let const.overshoot_pct = overshoot
      end
      if ratio > const.peak_ratio_pct
        let const.peak_ratio_pct = ratio
      end
    end
  end
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

setplot const
if failed = 0
  print ring_mv overshoot_pct peak_ratio_pct
end
.endc

.end
