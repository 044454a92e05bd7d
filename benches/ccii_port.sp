Melquad conveyor port figures, Y and Z at 0.4 V to 0.8 V
* =============================================================================
* ccii_port        Conveyor Rx, pole, Z gain and Zout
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

* Y inputs, each from its own source so that one stage carries the stimulus
Vy1     y1_dc    0         dc 0.6 ac 0
Ry1     y1       y1_dc     1k
Vy2     y2_dc    0         dc 0.6 ac 0
Ry2     y2       y2_dc     1k

* Z outputs held at the test voltage, the sources read the Z currents
Vzp1    zp1      0         dc 0.6 ac 0
Vzn1    zn1      0         dc 0.6 ac 0
Vzp2    zp2      0         dc 0.6 ac 0
Vzn2    zn2      0         dc 0.6 ac 0

* integrating capacitors sit on their own nodes, held near the rail
Rnode_i node_i   vcm_src   1meg
Rnode_q node_q   vcm_src   1meg

* current into X with Y held, for the mirror's own phase
Iinj1   0        x1        dc 0 ac 0
Iinj2   0        x2        dc 0 ac 0

* -----------------------------------------------------------------------------
* Drawn resistors alone, same geometry as the banks
* -----------------------------------------------------------------------------

Vdraw   draw_src 0         dc 0.6 ac 1
Vhi     hi_end   0         0.6
XRhi    draw_src hi_end    vss sky130_fd_pr__res_high_po_2p85 L=84.4 mult=1
Vlo     lo_end   0         0.6
XRlo    draw_src lo_end    vss sky130_fd_pr__res_high_po_2p85 L=347.2 mult=1

.control
set num_threads=1
save y1 y2 x1 x2 vcm vdd i(vmeter) i(vcm) i(vzp1) i(vzn1) i(vzp2) i(vzn2) i(vhi) i(vlo)
save xcore.xconv1.tail xcore.xconv1.pds xcore.xconv1.zpp xcore.xconv1.zbp
save xcore.xconv2.tail xcore.xconv2.pds xcore.xconv2.zpp xcore.xconv2.zbp

op
let supply_now = v(vdd)

* -----------------------------------------------------------------------------
* Worst-case accumulators
* -----------------------------------------------------------------------------

setplot const
let failed       = 0
let supply       = op1.supply_now
let r_drawn      = 0
let rx_1m_ohm    = 0
let rx_4m_ohm    = 0
let pole_zp_mhz  = 1e9
let pole_zn_mhz  = 1e9
let zout_zp_mohm = 1e9
let zout_zn_mohm = 1e9
let gain_zp      = 1
let gain_zn      = 1
let izp_dc_ua    = 0
let izn_dc_ua    = 0
let tail_vsd_v   = 1e9
let supply_ua    = 0
let s1_follower_deg  = 1e9
let s1_lead_deg      = 1e9
let s1_mirror_zp_deg = 1e9
let s1_net_zp_deg    = 1e9
let s1_lead_cx_ff    = 1e9
let s2_follower_deg  = 1e9
let s2_lead_deg      = 1e9
let s2_mirror_zn_deg = 1e9
let s2_net_zn_deg    = 1e9
let s2_lead_cx_ff    = 1e9
let net_zp           = 0
let net_zn           = 0
let follower         = 0
let r_total          = 0

* -----------------------------------------------------------------------------
* Sweep range, Y and Z, then each stage. Both stages sit at the same bias, so
* one operating point serves both, and one AC run (points 1 kHz, 2 MHz and
* 4 MHz; ngspice gives a single point for lin 2) gives the Rx, the Z gains and
* the excess phase. The drawn resistors are a circuit of their own, driven
* by Vdraw in every AC run, so their current is read from the same run.
*
* In the 4 MHz range each Z path's excess phase at 4 MHz is split into three
* parts, all in degrees with a lead positive: the follower (X against Y), the
* mirror (Z against a current forced into X with Y held, a second AC run) and
* the lead of the capacitance at X, which is the net (Z against Y) less the
* other two. The lead is also printed as the capacitance at X that would give
* it across the stage's R + Rx (s1_lead_cx_ff, s2_lead_cx_ff).
* -----------------------------------------------------------------------------

foreach range 1 0
  if $range = 1
    alter vrange dc = const.supply
  else
    alter vrange dc = 0
  end

  foreach vy 0.4 0.6 0.8
    foreach vz 0.4 0.6 0.8
      alter vy1 dc = $vy
      alter vy2 dc = $vy
      alter vzp1 dc = $vz
      alter vzn1 dc = $vz
      alter vzp2 dc = $vz
      alter vzn2 dc = $vz
      * drawn resistance at the same bias, since res_high_po moves by about
      * 1% over 0.2 V to its body
      alter vdraw dc = $vy

      * operating point, both stages
      op
      foreach stage 1 2
        if $stage = 1
          let izp = i(vzp1)
          let izn = i(vzn1)
          let vsd_tail = v(vdd) - v(xcore.xconv1.tail)
          let vsd_x    = v(vdd) - v(xcore.xconv1.pds)
          let vsd_zp   = v(vdd) - v(xcore.xconv1.zpp)
          let vsd_zn   = v(vdd) - v(xcore.xconv1.zbp)
        else
          let izp = i(vzp2)
          let izn = i(vzn2)
          let vsd_tail = v(vdd) - v(xcore.xconv2.tail)
          let vsd_x    = v(vdd) - v(xcore.xconv2.pds)
          let vsd_zp   = v(vdd) - v(xcore.xconv2.zpp)
          let vsd_zn   = v(vdd) - v(xcore.xconv2.zbp)
        end
        if $vy = 0.8
          if vsd_tail < const.tail_vsd_v
            let const.tail_vsd_v = vsd_tail
          end
          if vsd_x < const.tail_vsd_v
            let const.tail_vsd_v = vsd_x
          end
        end
        if $vz = 0.8
          if vsd_zp < const.tail_vsd_v
            let const.tail_vsd_v = vsd_zp
          end
          if vsd_zn < const.tail_vsd_v
            let const.tail_vsd_v = vsd_zn
          end
        end
        if $vy = 0.6
          if $vz = 0.6
            if abs(izp) > abs(const.izp_dc_ua / 1e6)
              let const.izp_dc_ua = 1e6 * izp
            end
            if abs(izn) > abs(const.izn_dc_ua / 1e6)
              let const.izn_dc_ua = 1e6 * izn
            end
            if $range = 1
              let const.supply_ua = 1e6 * i(vmeter) / 2
            end
          end
        end
      end

      foreach stage 1 2
        * Y stimulus: Rx and Z gains at 1 kHz (point 0), and the excess phase
        * of each Z path at 4 MHz (point 2). A net lead counts as a pole at
        * the same frequency, since it costs the same phase.
        alter @vy{$stage}[acmag] = 1
        ac lin 3 1k 4meg
        if $range = 1
          let const.r_drawn = abs(real(1 / vhi#branch[0]))
        else
          let const.r_drawn = abs(real(1 / vlo#branch[0]))
        end
        let ix = vcm#branch[0]
        if $stage = 1
          let vin = y1[0]
          let gzp = real(vzp1#branch[0] / ix)
          let gzn = real(-vzn1#branch[0] / ix)
          let hzp = vzp1#branch[2] / y1[2]
          let hzn = -vzn1#branch[2] / y1[2]
          let hzp0 = vzp1#branch[0] / y1[0]
          let hzn0 = -vzn1#branch[0] / y1[0]
          let hx = x1[2] / y1[2]
        else
          let vin = y2[0]
          let gzp = real(vzp2#branch[0] / ix)
          let gzn = real(-vzn2#branch[0] / ix)
          let hzp = vzp2#branch[2] / y2[2]
          let hzn = -vzn2#branch[2] / y2[2]
          let hzp0 = vzp2#branch[0] / y2[0]
          let hzn0 = -vzn2#branch[0] / y2[0]
          let hx = x2[2] / y2[2]
        end
        let rx = real((vin - vcm[0]) / ix) - const.r_drawn
        echo "range $range stage $stage y $vy z $vz rx" $&rx "gzp" $&gzp "gzn" $&gzn
        if $range = 1
          if abs(rx) > abs(const.rx_4m_ohm)
            let const.rx_4m_ohm = rx
          end
        else
          if abs(rx) > abs(const.rx_1m_ohm)
            let const.rx_1m_ohm = rx
          end
        end
        if abs(gzp - 1) > abs(const.gain_zp - 1)
          let const.gain_zp = gzp
        end
        if abs(gzn - 1) > abs(const.gain_zn - 1)
          let const.gain_zn = gzn
        end

        if $range = 1
          let hzp = hzp / real(hzp0)
          let hzn = hzn / real(hzn0)
          let lag_zp = -cph(hzp)
          let lag_zn = -cph(hzn)
          let fp_zp = 4 / tan(abs(lag_zp) + 1e-9)
          let fp_zn = 4 / tan(abs(lag_zn) + 1e-9)
          if fp_zp < const.pole_zp_mhz
            let const.pole_zp_mhz = fp_zp
          end
          if fp_zn < const.pole_zn_mhz
            let const.pole_zn_mhz = fp_zn
          end
          let const.net_zp   = 180 / pi * cph(hzp)
          let const.net_zn   = 180 / pi * cph(hzn)
          let const.follower = 180 / pi * cph(hx)
          let const.r_total  = real((vin - vcm[0]) / ix)
        end
        alter @vy{$stage}[acmag] = 0

        * Current into X, Y held. X barely moves, so neither the bank nor the
        * capacitance at X takes any of it, and Z against it is the mirror
        * alone.
        if $range = 1
          alter @iinj{$stage}[acmag] = 1
          ac lin 3 1k 4meg
          if $stage = 1
            let mzp = vzp1#branch
            let mzn = -vzn1#branch
          else
            let mzp = vzp2#branch
            let mzn = -vzn2#branch
          end
          alter @iinj{$stage}[acmag] = 0
          let mirror_zp = 180 / pi * cph(mzp[2] / real(mzp[0]))
          let mirror_zn = 180 / pi * cph(mzn[2] / real(mzn[0]))
          let lead_zp = net_zp - follower - mirror_zp
          let lead_zn = net_zn - follower - mirror_zn
          echo "parts stage $stage y $vy z $vz zp follower" $&follower "lead" $&lead_zp "mirror" $&mirror_zp "net" $&net_zp
          echo "parts stage $stage y $vy z $vz zn follower" $&follower "lead" $&lead_zn "mirror" $&mirror_zn "net" $&net_zn
          if $vy = 0.6
            if $vz = 0.6
              if $stage = 1
                let cx_ff = 1e15 * tan(pi / 180 * lead_zp) / (2 * pi * 4e6 * r_total)
                let const.s1_follower_deg  = follower
                let const.s1_lead_deg      = lead_zp
                let const.s1_mirror_zp_deg = mirror_zp
                let const.s1_net_zp_deg    = net_zp
                let const.s1_lead_cx_ff    = cx_ff
              else
                let cx_ff = 1e15 * tan(pi / 180 * lead_zn) / (2 * pi * 4e6 * r_total)
                let const.s2_follower_deg  = follower
                let const.s2_lead_deg      = lead_zn
                let const.s2_mirror_zn_deg = mirror_zn
                let const.s2_net_zn_deg    = net_zn
                let const.s2_lead_cx_ff    = cx_ff
              end
            end
          end
        end

        * Z stimulus, output resistance
        alter @vzp{$stage}[acmag] = 1
        alter @vzn{$stage}[acmag] = 1
        ac lin 1 1k 1k
        if $stage = 1
          let zp_mohm = real(-1 / i(vzp1)) / 1e6
          let zn_mohm = real(-1 / i(vzn1)) / 1e6
        else
          let zp_mohm = real(-1 / i(vzp2)) / 1e6
          let zn_mohm = real(-1 / i(vzn2)) / 1e6
        end
        echo "range $range stage $stage y $vy z $vz zp_mohm" $&zp_mohm "zn_mohm" $&zn_mohm
        if abs(zp_mohm) < const.zout_zp_mohm
          let const.zout_zp_mohm = abs(zp_mohm)
        end
        if abs(zn_mohm) < const.zout_zn_mohm
          let const.zout_zn_mohm = abs(zn_mohm)
        end
        alter @vzp{$stage}[acmag] = 0
        alter @vzn{$stage}[acmag] = 0

      end
    end
  end
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

setplot const
let pole_mhz = pole_zp_mhz
if pole_zn_mhz < pole_mhz
  let pole_mhz = pole_zn_mhz
end
let zout_mohm = zout_zp_mohm
if zout_zn_mohm < zout_mohm
  let zout_mohm = zout_zn_mohm
end

if s1_net_zp_deg > 1e8 | s2_net_zn_deg > 1e8
  echo "error: no phase parts at Y = Z = 0.6 V"
  let failed = 1
end

if failed = 0
  print rx_1m_ohm rx_4m_ohm
  print pole_mhz pole_zp_mhz pole_zn_mhz
  print gain_zp gain_zn izp_dc_ua izn_dc_ua
  print zout_mohm zout_zp_mohm zout_zn_mohm
  print tail_vsd_v supply_ua
  print s1_follower_deg s1_lead_deg s1_mirror_zp_deg s1_net_zp_deg s1_lead_cx_ff
  print s2_follower_deg s2_lead_deg s2_mirror_zn_deg s2_net_zn_deg s2_lead_cx_ff
end
.endc

.end
