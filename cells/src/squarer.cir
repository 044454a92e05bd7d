* squarer        comparator with hysteresis squaring the I tone
.ports in:in out:clk in:pi in:hold inout:vdd inout:vss
XRF in ref vss res_high_po_0p35 L=1100 ; about 1 MOhm, with CF an 80 kHz pole, so ref is the mean of in
XCF ref vss cap_mim_m3_1 W=31 L=31 ; 2 pF
XMSW in hold_n ref in pfet_01v8_lvt W=0.42 L=0.35 nf=1 ; shorts RF while held so ref starts at the mean; lvt in its own well on in, since in sits 0.85 V to 1.45 V over corners
XMPH hold_n hold vdd vdd pfet_01v8 W=1 L=0.15 nf=1 ; hold inverter
XMNH hold_n hold vss vss nfet_01v8 W=0.5 L=0.15 nf=1 ; hold inverter
XMBS bs hold vdd vdd pfet_01v8 W=2 L=0.15 nf=1 ; cuts the bias while held
XMB nb pi bs vdd pfet_01v8 W=4 L=1 nf=1 ; 2 uA from iref
XMBD nb nb vss vss nfet_01v8 W=2 L=2 nf=1 ; tail mirror diode
XMBOFF nb hold vss vss nfet_01v8 W=0.5 L=0.15 nf=1 ; tail off while held
XMT tail nb vss vss nfet_01v8 W=10 L=2 nf=5 ; about 11 uA tail, five fingers of the diode
XM1 n1 in tail vss nfet_01v8 W=10 L=1 nf=1 ; nfet pair for the high input level, moderate inversion; load on in with RF and the wire near 70 fF
XM2 n2 ref tail vss nfet_01v8 W=10 L=1 nf=1 ; matched to M1
XM3 n1 n1 vdd vdd pfet_01v8_lvt W=4 L=1 nf=1 ; lvt diode keeps n1 high enough for M1 to stay saturated at 1.71 V
XM4 n2 n2 vdd vdd pfet_01v8_lvt W=4 L=1 nf=1 ; matched to M3
XMH hs nb vss vss nfet_01v8 W=2 L=12 nf=1 ; about 0.5 uA, a twentieth of the tail, hysteresis near 10 mV
XMH1 n1 clk hs vss nfet_01v8 W=0.42 L=0.15 nf=1 ; hysteresis current on the M1 side while clk is high
XMH2 n2 ob hs vss nfet_01v8 W=0.42 L=0.15 nf=1 ; and on the M2 side while clk is low
XM6 o n1 vdd vdd pfet_01v8_lvt W=6 L=1 nf=1 ; 1.5 times the M3 current into o
XM7 x n2 vdd vdd pfet_01v8_lvt W=6 L=1 nf=1 ; 1.5 times the M4 current
XM8 x x vss vss nfet_01v8 W=2 L=1 nf=1 ; output mirror diode
XM9 o x vss vss nfet_01v8 W=2 L=1 nf=1 ; sinks the M4 copy from o
XMOFF o hold vss vss nfet_01v8 W=0.5 L=0.15 nf=1 ; clk low while held
XMPI1 ob o vdd vdd pfet_01v8 W=0.84 L=0.35 nf=1 ; L = 0.35 limits the crowbar current on the slow edge of o and keeps o light
XMNI1 ob o vss vss nfet_01v8 W=0.42 L=0.35 nf=1 ; first inverter
XMPI2 clk ob vdd vdd pfet_01v8 W=2 L=0.15 nf=1 ; clk driver
XMNI2 clk ob vss vss nfet_01v8 W=1 L=0.15 nf=1 ; clk driver
Cw_in in vss wire C=10f ; wire load estimate
Cw_ref ref vss wire C=5f ; wire load estimate
Cw_n1 n1 vss wire C=5f ; wire load estimate
Cw_n2 n2 vss wire C=5f ; wire load estimate
Cw_o o vss wire C=5f ; wire load estimate
Cw_clk clk vss wire C=10f ; wire load estimate
