Melquad range change while running, 4 MHz to 1 MHz
* =============================================================================
* range_switch.sp        Range change while running
* =============================================================================

.include spice/melquad.spice

* supply and pins, as the chip sees them
Vdd     vdd      0   {vdd}
Ven     en_src   0   PWL(0 0 1u 0 1.002u {vdd})
Ren     en_src   en  1k
Vrange  rh_src   0   PWL(0 {vdd} 60u {vdd} 60.002u 0)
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

* range_hi falls at 60 us, after ready (34 us at most) and the 4 MHz tone's
* settled window; 50 us after it hold the 1 MHz settling, ready's new rise
* (about 37 us at most) and a 10 us window after the settling.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out_i out_q clk_i ready vdd vdd#branch
tran 5n 110u 0 5n
meas tran supply_a avg i(vdd) from=100u to=110u
let supply_ma = -1000 * supply_a
let power_mw  = supply_ma * v(vdd)[0]
print supply_ma power_mw
wrdata wave.txt v(out_i) v(out_q) v(ready) v(clk_i)
.endc

.end
