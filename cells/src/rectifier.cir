* rectifier        square-law full-wave amplitude sensor, ac-coupled
.ports in:in out:out out:rep in:pi inout:vdd inout:vss
XRF in ref vss res_high_po_0p35 L=1100 ; about 1 MOhm, with CF a 2 us mean that blocks the node offset
XCF ref vss cap_mim_m3_1 W=31 L=31 ; 2 pF
XMB bn pi vdd vdd pfet_01v8 W=4 L=1 nf=1 ; 2 uA from iref, so the squarer gain does not follow R
XMBD bn bn vss vss nfet_01v8 W=1 L=2 nf=1 ; tail mirror diode
XMTA sa bn vss vss nfet_01v8 W=1 L=2 nf=1 ; 2 uA, pair A
XMTB sb bn vss vss nfet_01v8 W=1 L=2 nf=1 ; 2 uA, pair B
XMTR1 sr bn vss vss nfet_01v8 W=1 L=2 nf=1 ; replica tail, two units
XMTR2 sr bn vss vss nfet_01v8 W=1 L=2 nf=1 ; replica tail, second unit
XMA1 out in sa vss nfet_01v8 W=4 L=2 nf=1 ; 4:1 unbalanced pair, big device on in
XMA2 vdd ref sa vss nfet_01v8 W=1 L=2 nf=1 ; small device on the mean
XMB1 out ref sb vss nfet_01v8 W=4 L=2 nf=1 ; big device on the mean, so out is even in in - ref
XMB2 vdd in sb vss nfet_01v8 W=1 L=2 nf=1 ; small device on in
XMR1 rep ref sr vss nfet_01v8 W=4 L=2 nf=1 ; replica at zero amplitude, unit A
XMR2 rep ref sr vss nfet_01v8 W=4 L=2 nf=1 ; replica, unit B
XMR3 vdd ref sr vss nfet_01v8 W=1 L=2 nf=1 ; replica small device
XMR4 vdd ref sr vss nfet_01v8 W=1 L=2 nf=1 ; replica small device
Cw_in in vss wire C=10f ; wire load estimate
Cw_out out vss wire C=10f ; wire load estimate
