* buffer        pfet source-follower output buffer
.ports in:in out:out in:pi inout:vdd inout:vss
XMB nb pi vdd vdd pfet_01v8 W=24 L=1 nf=2 ; 10 uA from iref, a twentieth of MS
XMNB nb nb vss vss nfet_01v8 W=4 L=1 nf=1 ; turns the current round
XMNC pd nb vss vss nfet_01v8 W=4 L=1 nf=1 ; matched to MNB
XMPD pd pd vdd vdd pfet_01v8 W=24 L=1 nf=2 ; local diode for MS; the swing that MS couples onto its gate stays here and never reaches the iref line, where it put 0.6% of each output on the other
XMS out pd vdd vdd pfet_01v8 W=480 L=1 nf=48 ; 200 uA at vdsat 0.1 V, leaves 0.14 V margin at slow_cold with out at 1.47 V
XMF vss in out out pfet_01v8_lvt W=80 L=0.35 nf=8 ; own well, body to source, Vsg 0.65 V at slow_cold, input near 20 fF
Cw_out out vss wire C=30f ; wire load estimate
Cw_in in vss wire C=10f ; wire load estimate
