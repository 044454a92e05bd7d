Melquad oscillator, 1 MHz range, from the enable edge
* =============================================================================
* osc_1m.sp        Start-up and steady tone, 1 MHz range
* =============================================================================

.include spice/melquad.spice

* supply and pins, as the chip sees them
Vdd     vdd      0   {vdd}
Ven     en_src   0   PWL(0 0 1u 0 1.002u {vdd})
Ren     en_src   en  1k
Vrange  rh_src   0   0
Rrange  rh_src   range_hi 1k
Iref    iref_src 0   10u
Rref    iref     iref_src 1meg
Cref    iref     0   1p
Vref    vref_src 0   0.6
Rvref   vref_src vref 10k

xdut en range_hi iref vref out_i out_q clk_i ready vdd 0 melquad

* output loads
Cli out_i 0 2p
Cci out_i aci 1n
Rli aci 0 5k
Clq out_q 0 2p
Ccq out_q acq 1n
Rlq acq 0 5k
Clk clk_i 0 20f
Crd ready 0 20f

* KLU and xtrtol=7, for the reasons given in osc_4m.sp.
.options klu xtrtol=7

* 90 us: the settling, ready (34 us at most over corners and crossings),
* and a window well after 45 us, where the mismatch samples' imbalance
* still moved (design notes, section 14.3).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out_i out_q clk_i ready vdd vdd#branch xdut.node_i xdut.node_q xdut.vcm xdut.ctrl
tran 10n 90u 0 10n
meas tran supply_a avg i(vdd) from=80u to=90u
meas tran node_i_avg avg v(xdut.node_i) from=80u to=90u
meas tran node_q_avg avg v(xdut.node_q) from=80u to=90u
meas tran rail_avg avg v(xdut.vcm) from=80u to=90u
meas tran ctrl_avg avg v(xdut.ctrl) from=80u to=90u
let node_i_offset_mv = 1000 * (node_i_avg - rail_avg)
let node_q_offset_mv = 1000 * (node_q_avg - rail_avg)
print node_i_offset_mv node_q_offset_mv
let supply_ma = -1000 * supply_a
let power_mw  = supply_ma * v(vdd)[0]
print supply_ma power_mw
wrdata wave.txt v(out_i) v(out_q) v(ready) v(clk_i)
.endc

.end
