* zservo        node offset servo, integrating OTA and trim current
.ports in:plus in:minus out:out in:vcm in:hold in:hold_n in:pi inout:vdd inout:vss
XRB pi pf vss res_high_po_0p35 L=424 ; 400 kOhm, with CB a 100 kHz pole that keeps the iref line's ripple at the tone out of the trim current
XCB pf vdd cap_mim_m3_1 W=44 L=44 ; 4 pF, to vdd so the filtered gate line follows the supply
XMRB pi hold pf vss nfet_01v8 W=1 L=0.15 nf=1 ; shorts RB while held, so the filtered line is settled at release
XMTP tbias pf vdd vdd pfet_01v8 W=1 L=8 nf=1 ; 0.1 uA into the tail mirror
XMTD tbias tbias vss vss nfet_01v8 W=4 L=4 nf=1 ; tail mirror diode
XMT tail tbias vss vss nfet_01v8 W=4 L=4 nf=1 ; 0.1 uA tail, low density so it keeps 0.14 V of headroom at slow_cold
XM1 da plus tail vss nfet_01v8_lvt W=6 L=1 nf=1 ; small gate on the node, 3 mV offset sigma; lvt for the tail's headroom
XM2 steer minus tail vss nfet_01v8_lvt W=6 L=1 nf=1 ; matched to M1
XM3 da da vdd vdd pfet_01v8 W=4 L=20 nf=1 ; long mirror, since with the pair driven hard by the node swing 1% of mirror mismatch gives 1.4 mV of offset
XM4 steer da vdd vdd pfet_01v8 W=4 L=20 nf=1 ; matched to M3
XCS steer vss cap_mim_m3_1 W=70 L=70 ; 10 pF integrator, loop crossover near 15 kHz in the 1 MHz range
XRF steer drive vss res_high_po_0p35 L=1060 ; 1 MOhm, with CF a 60 kHz pole on the integrator's ripple at the tone
XCF drive vss cap_mim_m3_1 W=36 L=36 ; 2.6 pF
XMHD steer hold drive vss nfet_01v8 W=0.5 L=0.15 nf=1 ; shorts RF while held
XMHN steer hold preset vss nfet_01v8 W=0.5 L=0.15 nf=1 ; preset switch
XMHP steer hold_n preset vdd pfet_01v8 W=0.5 L=0.15 nf=1 ; completes the gate
XMPR preset pf vdd vdd pfet_01v8 W=16 L=1 nf=4 ; replica of MP, 8 uA, charges CS and CF within the hold
XMNR preset preset pdeg vss nfet_01v8_lvt W=8 L=2 nf=4 ; replica of MN, so the preset is the gate voltage that sinks MP's current
XRPR pdeg vss vss res_high_po_0p35 L=5.3 ; replica of RN
XMN kd drive ndeg vss nfet_01v8_lvt W=8 L=2 nf=4 ; trim sink, 3 uA to 13 uA against MP, lvt so its gate sits inside the OTA's output range
XRN ndeg vss vss res_high_po_0p35 L=5.3 ; 5 kOhm, keeps the transconductance within 40 uS to 60 uS over the range
XMNC out ncas kd vss nfet_01v8 W=8 L=1 nf=2 ; cascode, narrow for little drain capacitance on the node
XMP ps pf vdd vdd pfet_01v8 W=16 L=1 nf=4 ; 8 uA fixed source
XMPC out pcas ps vdd pfet_01v8 W=8 L=1 nf=2 ; cascode, narrow for little drain capacitance on the node
XMCP ncas pf vdd vdd pfet_01v8 W=2 L=1 nf=1 ; about 1.4 uA into the NMOS cascode bias
XMCN ncas ncas vss vss nfet_01v8 W=0.5 L=6 nf=1 ; dense diode, puts the sink's drain near 0.25 V
XMBN pcas ncas vss vss nfet_01v8 W=0.5 L=6 nf=1 ; copy of MCN into the PMOS cascode bias
XMBP pcas pcas vdd vdd pfet_01v8 W=0.5 L=4 nf=1 ; dense diode, leaves MP 0.2 V
Cw_out out vss wire C=15f ; wire load estimate, runs to the other node
Cw_plus plus vss wire C=10f ; wire load estimate, runs from the sensed node or the rail
Cw_minus minus vss wire C=10f ; wire load estimate
