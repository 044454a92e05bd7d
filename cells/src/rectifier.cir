* rectifier        square-law full-wave amplitude sensor and step replica
.ports in:in out:out out:rep in:sp in:sn in:pi inout:vdd inout:vss
XRF in ref vss res_high_po_0p35 L=1100 ; about 1 MOhm, with CF a 2 us mean that blocks the node offset
XCF ref vss cap_mim_m3_1 W=31 L=31 ; 2 pF
XMB bn pi vdd vdd pfet_01v8 W=6 L=1 nf=1 ; 3 uA from iref, so the squarer gain does not follow R
XMBD bn bn vss vss nfet_01v8 W=8 L=4 nf=1 ; tail mirror diode, vdsat near 0.1 V for the tail headroom at fast_hot
XMTA sa bn vss vss nfet_01v8 W=8 L=4 nf=1 ; 3 uA, signal pair A
XMTB sb bn vss vss nfet_01v8 W=8 L=4 nf=1 ; 3 uA, signal pair B
XMTC sc bn vss vss nfet_01v8 W=8 L=4 nf=1 ; 3 uA, replica pair C
XMTD sd bn vss vss nfet_01v8 W=8 L=4 nf=1 ; 3 uA, replica pair D
XMA1 out in sa vss nfet_01v8 W=6 L=4 nf=1 ; 4:1 unbalanced pair at 1.5 squares, strong inversion up to the 160 mV peak
XMA2 rep ref sa vss nfet_01v8 W=1.5 L=4 nf=1 ; small device on the mean, drain to rep so the signal doubles and tail mismatch halves
XMB1 out ref sb vss nfet_01v8 W=6 L=4 nf=1 ; big device on the mean, so out is even in in - ref
XMB2 rep in sb vss nfet_01v8 W=1.5 L=4 nf=1 ; small device on in
XMC1 rep sp sc vss nfet_01v8 W=6 L=4 nf=1 ; replica of pair A, held at the step
XMC2 out sn sc vss nfet_01v8 W=1.5 L=4 nf=1 ; replica small device
XMD1 rep sn sd vss nfet_01v8 W=6 L=4 nf=1 ; replica of pair B
XMD2 out sp sd vss nfet_01v8 W=1.5 L=4 nf=1 ; replica small device
Cw_in in vss wire C=10f ; wire load estimate
Cw_out out vss wire C=10f ; wire load estimate
Cw_rep rep vss wire C=10f ; wire load estimate
