Melquad conveyor X follower loop gain on its bank
* =============================================================================
* ccii_loop        Conveyor X follower loop stability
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

* iref is sunk by the bench through 1 MOhm
Iref    iref_src 0         10u
Rref    iref     iref_src  1meg
Cref    iref_src 0         1p

* vcm stands for the rail cell
Vcm     vcm_src  0         0.6
Rcm     vcm      vcm_src   1

* -----------------------------------------------------------------------------
* Bias, conveyor and bank
* -----------------------------------------------------------------------------

xbias en iref pb nb ready ready_n vdd vss bias

* Stage 1 is opened at its feedback gate; stage 2 runs closed as in the
* oscillator, so both carry their own bank.
xcore y xfb x zp zn y2 x2 x2 zp2 zn2 node node_q vcm range_hi pb nb vdd vss
+ melquad_core

Vy      y_src    0         dc 0.6
Ry      y        y_src     1k
Vzp     zp       0         dc 0.6
Vzn     zn       0         dc 0.6
Rnode   node     vcm_src   1meg
Vy2     y2       0         dc 0.6
Vzp2    zp2      0         dc 0.6
Vzn2    zn2      0         dc 0.6
Rnodeq  node_q   vcm_src   1meg

* Loop opened at the feedback gate (Middlebrook), closed at DC
Vprobe  xfb      x         dc 0 ac 0
Iprobe  0        x         dc 0 ac 0

.control
set num_threads=1
save vdd x xfb i(vprobe)

op
let supply_now = v(vdd)

setplot const
let supply           = op1.supply_now
let failed           = 0
let phase_margin_deg = 1e9
let crossover_mhz    = 1e9
let dc_gain_db       = 1e9

* -----------------------------------------------------------------------------
* Both ranges, Y across the node swing
* -----------------------------------------------------------------------------

foreach range 1 0
  if $range = 1
    alter vrange dc = const.supply
  else
    alter vrange dc = 0
  end
  foreach vy 0.4 0.6 0.8
    alter vy dc = $vy

    * voltage injection
    alter @vprobe[acmag] = 1
    ac dec 40 10 5g
    alter @vprobe[acmag] = 0
    set voltage_run = $curplot

    * current injection
    alter @iprobe[acmag] = 1
    ac dec 40 10 5g
    alter @iprobe[acmag] = 0

    let tv   = -{$voltage_run}.v(x) / {$voltage_run}.v(xfb)
    let ib   = -i(vprobe)
    let ti   = (1 - ib) / ib
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let mag_loop = mag(loop)
    let ph_loop  = 180 / pi * cph(loop)

    let fc = -1
    meas ac fc when mag_loop = 1 fall = 1
    if fc < 0
      echo "error: loop gain never crosses unity, range $range y $vy"
      let const.failed = 1
    else
      meas ac ph_cross find ph_loop at = fc
      let pm = 180 + ph_cross
      let gain_low = db(mag_loop[0])
      echo "range $range y $vy pm" $&pm "fc" $&fc "gain" $&gain_low
      if pm < const.phase_margin_deg
        let const.phase_margin_deg = pm
      end
      if fc / 1e6 < const.crossover_mhz
        let const.crossover_mhz = fc / 1e6
      end
      if gain_low < const.dc_gain_db
        let const.dc_gain_db = gain_low
      end
    end
  end
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

setplot const
if failed = 0
  print phase_margin_deg crossover_mhz dc_gain_db
end
.endc

.end
