* buffer        pfet source-follower output buffer
.ports in:in out:out in:pi in:hold inout:vdd inout:vss
XRB pi pf vss res_high_po_0p35 L=424 ; 400 kOhm, with CB a 100 kHz pole; the source's drain swings with the output and, through the shared iref line, would put 0.6% of one output on the other
XCB pf vdd cap_mim_m3_1 W=44 L=44 ; 4 pF, to vdd so the filtered gate follows the supply
XMRB pi hold pf vss nfet_01v8 W=1 L=0.15 nf=1 ; shorts RB while held, so the bias is settled at release
XMS out pf vdd vdd pfet_01v8 W=480 L=1 nf=48 ; 200 uA at vdsat 0.1 V, leaves 0.14 V margin at slow_cold with out at 1.47 V
XMF vss in out out pfet_01v8_lvt W=80 L=0.35 nf=8 ; own well, body to source, Vsg 0.65 V at slow_cold, input near 20 fF
Cw_out out vss wire C=30f ; wire load estimate
Cw_in in vss wire C=10f ; wire load estimate
