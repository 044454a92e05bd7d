Melquad model, both conveyor stages at the oscillator's operating point
* =============================================================================
* core.sp        Stage parameters and Z noise, 4 MHz range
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
Cref    iref_src 0         1p

Vref    vref_src 0         0.6
Rvref   vref_src vref      10k

* -----------------------------------------------------------------------------
* Bias and core
* -----------------------------------------------------------------------------

xbias en iref pb nb ready ready_n vdd vss bias
xrail vref vcm iref servo servo fvf fvf vdd vss cm_rail

* Vbank reads the banks' current into the rail, and the spare Z outputs
* return to the rail beside it, as in the oscillator.
xcore y1 x1 x1 zp1 vcm y2 x2 x2 vcm zn2 node_i node_q bank_rail range_hi pb nb vdd vss
+ melquad_core
Vbank   bank_rail vcm      0

* Y driven straight from its source, so that no source resistance adds noise
Vy1     y1       0         dc 0.6 ac 0
Vy2     y2       0         dc 0.6 ac 0

* the loop's Z outputs held at 0.6 V, the sources read the Z currents
Vzp1    zp1      0         dc 0.6 ac 0
Vzn2    zn2      0         dc 0.6 ac 0

* test current into X, zero at the operating point
Ix1     0        x1        dc 0 ac 0
Ix2     0        x2        dc 0 ac 0

Rnode_i node_i   vcm       1meg
Rnode_q node_q   vcm       1meg

* Z currents of the loop's outputs as voltages, for .noise
Hzp1    noise_zp1 0        Vzp1 1
Hzn2    noise_zn2 0        Vzn2 1

* drawn 4 MHz string alone, the same replica as the port bench
Vdraw   draw_src 0         dc 0.6 ac 1
Vhi     hi_end   0         0.6
XRhi    draw_src hi_end    vss sky130_fd_pr__res_high_po_2p85 L=84.4 mult=1

.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
echo "op_x1_v = $&v(x1)"
echo "op_x2_v = $&v(x2)"
echo "op_zp1_a = $&i(vzp1)"
echo "op_zn2_a = $&i(vzn2)"

* -----------------------------------------------------------------------------
* Y stimulus, one stage at a time. Point 0 is 1 kHz, the rest run from
* 0.5 MHz to 6 MHz, so that the model reads each part at its own frequency.
* The rail moves with the banks' and spare Z outputs' current, which nearly
* cancels for stage 1 and adds for stage 2, so its share is kept apart.
* -----------------------------------------------------------------------------

alter @vy1[acmag] = 1
ac lin 13 1k 6meg
let r_drawn = real(1 / i(vhi)[0])
let rx = real((y1[0] - vcm[0]) / i(vbank)[0]) - r_drawn
let rail = real(vcm[0] / i(vbank)[0])
let alpha = real(i(vzp1)[0] / i(vbank)[0])
echo "r_drawn = $&r_drawn"
echo "rx1 = $&rx"
echo "rail1 = $&rail"
echo "alpha1 = $&alpha"
let follower_re = real(x1 / y1)
let follower_im = imag(x1 / y1)
let net = (i(vzp1) / y1) / (i(vzp1)[0] / y1[0])
let net_re = real(net)
let net_im = imag(net)
wrdata stage1_y.txt follower_re follower_im net_re net_im
alter @vy1[acmag] = 0

alter @vy2[acmag] = 1
ac lin 13 1k 6meg
let r_drawn = real(1 / i(vhi)[0])
let rx = real((y2[0] - vcm[0]) / i(vbank)[0]) - r_drawn
let rail = real(vcm[0] / i(vbank)[0])
let alpha = real(-i(vzn2)[0] / i(vbank)[0])
echo "rx2 = $&rx"
echo "rail2 = $&rail"
echo "alpha2 = $&alpha"
let follower_re = real(x2 / y2)
let follower_im = imag(x2 / y2)
let net = (i(vzn2) / y2) / (i(vzn2)[0] / y2[0])
let net_re = real(net)
let net_im = imag(net)
wrdata stage2_y.txt follower_re follower_im net_re net_im
alter @vy2[acmag] = 0

* -----------------------------------------------------------------------------
* Current into X with Y held. X barely moves, so neither the bank nor the X
* capacitance takes current and Z carries the mirror's copy alone.
* -----------------------------------------------------------------------------

alter @ix1[acmag] = 1
ac lin 13 1k 6meg
let mirror = i(vzp1) / i(vzp1)[0]
let mirror_re = real(mirror)
let mirror_im = imag(mirror)
let x_ohm = abs(x1)
wrdata stage1_x.txt mirror_re mirror_im x_ohm
alter @ix1[acmag] = 0

alter @ix2[acmag] = 1
ac lin 13 1k 6meg
let mirror = i(vzn2) / i(vzn2)[0]
let mirror_re = real(mirror)
let mirror_im = imag(mirror)
let x_ohm = abs(x2)
wrdata stage2_x.txt mirror_re mirror_im x_ohm
alter @ix2[acmag] = 0

* -----------------------------------------------------------------------------
* Z output admittance of the loop's two outputs
* -----------------------------------------------------------------------------

alter @vzp1[acmag] = 1
alter @vzn2[acmag] = 1
ac lin 13 1k 6meg
let zout1_g = real(-i(vzp1))
let zout1_b = imag(-i(vzp1))
let zout2_g = real(-i(vzn2))
let zout2_b = imag(-i(vzn2))
wrdata zout.txt zout1_g zout1_b zout2_g zout2_b
alter @vzp1[acmag] = 0
alter @vzn2[acmag] = 0

* -----------------------------------------------------------------------------
* Z output noise, Y held
* -----------------------------------------------------------------------------

noise v(noise_zp1) vy1 lin 13 1k 6meg
setplot previous
wrdata noise1.txt onoise_spectrum
noise v(noise_zn2) vy2 lin 13 1k 6meg
setplot previous
wrdata noise2.txt onoise_spectrum
echo "core_done = 1"
.endc

.end
