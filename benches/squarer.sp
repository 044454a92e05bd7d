Melquad squarer on the buffered I tone
* =============================================================================
* squarer.sp        Squarer delay, hysteresis, duty cycle and current
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and pins
* -----------------------------------------------------------------------------

Vdd     vdd      0         {vdd}
Ven     en_src   0         pwl(0 0 1u 0 1.002u {vdd})
Ren     en       en_src    1k

* -----------------------------------------------------------------------------
* Four copies, each a bias cell, a buffer and the squarer as in the top
* level, with the node fed through 1 kOhm. The tones start at 10 us, after
* ready at every corner: A at 4 MHz and B at 1 MHz near 150 mV peak at out_i,
* C a 100 kHz triangle near 40 mV peak, D a 4 MHz tone growing from 1 mV.
* Each squarer has its own supply source for its current.
* -----------------------------------------------------------------------------

.param node_amplitude = 0.176

Vnode_a node_a_src 0      sin(0.6 {node_amplitude} 4meg 10u)
Vnode_b node_b_src 0      sin(0.6 {node_amplitude} 1meg 10u)
Vnode_c node_c_src 0      pulse(0.555 0.645 10u 5u 5u 1p 10u)
Vnode_d node_d_src 0      sin(0.6 1m 4meg 20u -4e5)

.subckt squarer_copy node_src clk vdd vdd_squarer en
Iref    iref_src 0        10u
Rref    iref     iref_src 1meg
Cref    iref_src 0        1p
Rnode   node     node_src 1k
xbias   en iref pb nb ready ready_n vdd 0 bias
xbuf    node out_i iref ready_n vdd 0 buffer
xsq     out_i clk iref ready_n vdd_squarer 0 squarer
Cli     out_i    0        2p
Cci     out_i    aci      1n
Rli     aci      0        5k
Cclk    clk      0        20f
.ends squarer_copy

Vsq_a   vdd_a    0         {vdd}
Vsq_b   vdd_b    0         {vdd}
Vsq_c   vdd_c    0         {vdd}
Vsq_d   vdd_d    0         {vdd}
xa      node_a_src clk_a vdd vdd_a en squarer_copy
xb      node_b_src clk_b vdd vdd_b en squarer_copy
xc      node_c_src clk_c vdd vdd_c en squarer_copy
xd      node_d_src clk_d vdd vdd_d en squarer_copy

.control
set num_threads=1
save vdd xa.ready_n clk_a clk_b clk_c clk_d xa.out_i xb.out_i xc.out_i xd.out_i xc.xsq.ref
+ i(vsq_a) i(vsq_b)
let failed = 0

tran 0.5n 30u 0 0.5n

let supply = v(vdd)[length(v(vdd)) - 1]
let half = 0.5 * supply

* -----------------------------------------------------------------------------
* While held, from 0.5 us after en to 0.2 us before ready_n falls, clk must
* stay low and the squarer's current must be small
* -----------------------------------------------------------------------------

let t_release = -1
meas tran t_release when v(xa.ready_n)=$&half fall=1 from=1u
let t_held = t_release - 0.2u
if t_release < 2u
  echo "error: ready_n does not fall after en"
  let failed = 1
  let t_held = 2u
end
let clk_held = -1
meas tran clk_held max v(clk_a) from=1.5u to=$&t_held
if clk_held < -0.5 | clk_held > 0.1 * supply
  echo "error: clk is not low while held"
  let failed = 1
end
let current = 1
meas tran current avg i(vsq_a) from=1.5u to=$&t_held
if current > 0
  echo "error: no held current"
  let failed = 1
end
let held_ua = -1e6 * current

* -----------------------------------------------------------------------------
* Delay from each rising crossing of the mean to the next clk rise, and
* clk rises counted over whole periods, so a missed or extra edge fails
* -----------------------------------------------------------------------------

foreach index 1 2
  if $index = 1
    set copy = a
    let period = 250n
    let cycles = 20
  else
    set copy = b
    let period = 1u
    let cycles = 8
  end
  let t_start = 20u
  let t_stop = t_start + cycles * period
  let t_search = t_start - period / 2
  let mean = -1
  meas tran mean avg v(x{$copy}.out_i) from=$&t_start to=$&t_stop
  let peak = -1
  meas tran peak max v(x{$copy}.out_i) from=$&t_start to=$&t_stop
  let trough = -1
  meas tran trough min v(x{$copy}.out_i) from=$&t_start to=$&t_stop
  if mean < 0 | peak < 0 | trough < 0
    echo "error: no tone at out_i, copy $copy"
    let failed = 1
  end
  let amplitude_mv_{$copy} = 500 * (peak - trough)

  let delay_sum = 0
  let k = 1
  while k <= cycles
    let t_in = -1
    meas tran t_in when v(x{$copy}.out_i)=$&mean rise=$&k from=$&t_search
    let t_low = t_in - period / 4
    let t_clk = -1
    meas tran t_clk when v(clk_{$copy})=$&half rise=1 from=$&t_low
    if t_in < 0 | t_clk < 0 | t_clk > t_in + period / 4
      echo "error: no clk rise within a quarter period of crossing" $&k "copy $copy"
      let failed = 1
    end
    let delay_sum = delay_sum + t_clk - t_in
    let k = k + 1
  end
  let delay_ns_{$copy} = 1e9 * delay_sum / cycles

  let t_first = -1
  meas tran t_first when v(clk_{$copy})=$&half rise=1 from=$&t_search
  let k = cycles + 1
  let t_last = -1
  meas tran t_last when v(clk_{$copy})=$&half rise=$&k from=$&t_search
  let span = (t_last - t_first) / (cycles * period)
  if t_first < 0 | t_last < 0 | abs(span - 1) > 0.01
    echo "error: clk rises are not one a period, copy $copy"
    let failed = 1
  end

  let high = -1
  meas tran high avg v(clk_{$copy}) from=$&t_first to=$&t_last
  let duty_{$copy} = 100 * high / supply

  let current = 1
  meas tran current avg i(vsq_{$copy}) from=$&t_first to=$&t_last
  if current >= 0
    echo "error: no supply current, copy $copy"
    let failed = 1
  end
  let supply_ua_{$copy} = -1e6 * current
end

* -----------------------------------------------------------------------------
* Hysteresis, input against the cell's own reference at each clk edge of
* the second triangle period. in - ref moves by 30 mV/us at most, so the
* comparator's delay adds well under 1 mV.
* -----------------------------------------------------------------------------

let difference = v(xc.out_i) - v(xc.xsq.ref)
let t_rise = -1
meas tran t_rise when v(clk_c)=$&half rise=1 from=20u
let t_fall = -1
meas tran t_fall when v(clk_c)=$&half fall=1 from=20u
if t_rise < 0 | t_fall < 0
  echo "error: clk does not toggle on the triangle"
  let failed = 1
end
let level_rise = 0
meas tran level_rise find difference at=$&t_rise
let level_fall = 0
meas tran level_fall find difference at=$&t_fall
let hysteresis_mv = 1000 * (level_rise - level_fall)
let offset_mv = 500 * (level_rise + level_fall)
if hysteresis_mv <= 0
  echo "error: clk rises below the level where it falls"
  let failed = 1
end

* -----------------------------------------------------------------------------
* Smallest tone from which clk toggles in every period, the peak of out_i in
* the first period of that unbroken run. The tone starts at 20 us and grows
* by 10% a period, so the last of the 40 periods is near 47 mV.
* -----------------------------------------------------------------------------

let mean_d = -1
meas tran mean_d avg v(xd.out_i) from=18u to=20u
let low = 0.1 * supply
let high_level = 0.9 * supply
let first_clean = -1
let j = 0
while j < 40
  let t_from = 20u + j * 250n
  let t_to = t_from + 250n
  let clk_max = -1
  meas tran clk_max max v(clk_d) from=$&t_from to=$&t_to
  let clk_min = -1
  meas tran clk_min min v(clk_d) from=$&t_from to=$&t_to
  if clk_max > high_level & clk_min < low
    if first_clean < 0
      let first_clean = j
    end
  else
    let first_clean = -1
  end
  let j = j + 1
end
if first_clean < 0 | mean_d < 0
  echo "error: the growing tone never toggles clk in every period"
  let failed = 1
end
let t_from = 20u + first_clean * 250n
let t_to = t_from + 250n
let peak_d = -1
meas tran peak_d max v(xd.out_i) from=$&t_from to=$&t_to
let min_amplitude_mv = 1000 * (peak_d - mean_d)

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

if failed = 0
  let delay_4m_ns = delay_ns_a
  let delay_1m_ns = delay_ns_b
  let duty_pct = duty_a
  let duty_1m_pct = duty_b
  let supply_ua = supply_ua_a
  let supply_1m_ua = supply_ua_b
  let amplitude_4m_mv = amplitude_mv_a
  let amplitude_1m_mv = amplitude_mv_b
  print delay_4m_ns delay_1m_ns hysteresis_mv duty_pct supply_ua min_amplitude_mv
  print duty_1m_pct supply_1m_ua held_ua offset_mv amplitude_4m_mv amplitude_1m_mv
end
.endc

.end
