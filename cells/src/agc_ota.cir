* agc_ota        amplitude loop OTA, filter, preset and start gear
.ports in:sense in:target out:ctrl in:hold in:range_hi in:pi in:vcm out:sp out:sn inout:vdd inout:vss
XRLS vdd sense vss res_high_po_1p41 L=330 ; 75 kOhm, drops the inputs near 0.9 V so the pair tail has headroom
XRLT vdd target vss res_high_po_1p41 L=330 ; matched to RLS, wide for matching
XCLS sense vss cap_mim_m3_1 W=10 L=10 ; 0.2 pF with the load, filters what is left of the 2f ripple
XCLT target vss cap_mim_m3_1 W=10 L=10 ; matched to CLS
XRT1 vcm stap vss res_high_po_0p69 L=115 ; step divider unit, about 55 kOhm
XRB1 stap sb1 vss res_high_po_0p69 L=115 ; divider unit
XRB2 sb1 sb2 vss res_high_po_0p69 L=115 ; divider unit
XRB3 sb2 sb3 vss res_high_po_0p69 L=115 ; divider unit
XRB4 sb3 sb4 vss res_high_po_0p69 L=115 ; divider unit
XRB5 sb4 vss vss res_high_po_0p69 L=115 ; divider unit, 1:5 puts the tap 100 mV under the rail
XMSP sp pi vdd vdd pfet_01v8 W=20 L=1 nf=2 ; 10 uA follower current
XMFP vss vcm sp sp pfet_01v8_lvt W=20 L=1 nf=2 ; own well, body to source, lifts the rail to the rectifier input level
XMSN sn pi vdd vdd pfet_01v8 W=20 L=1 nf=2 ; matched to MSP
XMFN vss stap sn sn pfet_01v8_lvt W=20 L=1 nf=2 ; matched to MFP, large for a step error under 2 mV
XMT tail pi vdd vdd pfet_01v8 W=1.26 L=1 nf=1 ; 0.6 uA, the 10 us setting
XMTG gtail pi vdd vdd pfet_01v8 W=4.8 L=1 nf=1 ; 2.4 uA more while the gear runs
XMTS tail gear_n gtail vdd pfet_01v8 W=0.42 L=0.15 nf=1 ; gear switch
XM1 da sense tail tail pfet_01v8_lvt W=4 L=8 nf=1 ; input pair, large for offset
XM2 filt target tail tail pfet_01v8_lvt W=4 L=8 nf=1 ; matched to M1
XM3 da da vss vss nfet_01v8 W=2 L=8 nf=1 ; mirror diode
XM4 filt da vss vss nfet_01v8 W=2 L=8 nf=1 ; mirror output
XRZ1 filt rz vss res_high_po_0p35 L=634 ; 600 kOhm, shorted while the gear runs
XRZ2 rz cf vss res_high_po_0p35 L=212 ; 200 kOhm, zero at 1.4e5 rad/s with CF in series with RZ1, 5.6e5 rad/s alone
XMZN filt gear rz vss nfet_01v8 W=2 L=0.15 nf=1 ; gear shunt across RZ1
XMZP filt gear_n rz vdd pfet_01v8 W=2 L=0.15 nf=1 ; completes the gate
XCF cf vss cap_mim_m3_1 W=66 L=66 ; 9 pF loop integrator
XCP filt vss cap_mim_m3_1 W=22 L=22 ; 1 pF, second pole near 200 kHz; without it the rectifiers' ripple at the tone reaches the loss tails through RZ and the modulated loss makes a second harmonic
XMV ctrl filt deg vss nfet_01v8 W=2 L=1 nf=1 ; filter voltage to loss current
XRD deg vss vss res_high_po_0p35 L=106 ; 100 kOhm degeneration, about 8 uA per V
XMCD ctrl ctrl vdd vdd pfet_01v8 W=2 L=1 nf=1 ; ctrl diode, 2:3 with each loss_gm tail
XMPA pa pi vdd vdd pfet_01v8 W=12 L=1 nf=2 ; 6 uA preset, 4 MHz range, where the fixed loss carries most of the settled loss
XMPB pb1 pi vdd vdd pfet_01v8 W=16 L=1 nf=2 ; 8 uA more in the 1 MHz range, 14 uA in all, just under its settled loss so the tone grows
XMPS pa range_hi pb1 vdd pfet_01v8 W=2 L=0.15 nf=1 ; on in the 1 MHz range
XMPE pre restart_n pa vdd pfet_01v8 W=4 L=0.15 nf=1 ; preset current flows only during a restart
XMVP pre pre pdeg vss nfet_01v8 W=16 L=1 nf=8 ; eight copies of MV, so the preset tracks it at 1/8 of the current
XRDP pdeg vss vss res_high_po_2p85 L=107.5 ; RD / 8
XMRN cf restart pre vss nfet_01v8 W=2 L=0.15 nf=1 ; preset switch
XMRP cf restart_n pre vdd pfet_01v8 W=2 L=0.15 nf=1 ; preset switch
XMHI rhn range_hi vdd vdd pfet_01v8 W=1 L=0.15 nf=1 ; range_hi inverter
XMHN rhn range_hi vss vss nfet_01v8 W=0.5 L=0.15 nf=1 ; range_hi inverter
XRDL range_hi rdl vss res_high_po_0p35 L=317 ; 300 kOhm, edge delay
XCDL rdl vss cap_mim_m3_1 W=27 L=27 ; 1.5 pF, about 0.3 us preset pulse
XMDP1 dn rdl vdd vdd pfet_01v8 W=0.5 L=1 nf=1 ; delayed inverter, long to limit crowbar current
XMDN1 dn rdl vss vss nfet_01v8 W=0.5 L=1 nf=1 ; delayed inverter
XMDP2 dd dn vdd vdd pfet_01v8 W=1 L=0.15 nf=1 ; delayed buffer
XMDN2 dd dn vss vss nfet_01v8 W=0.5 L=0.15 nf=1 ; delayed buffer
XMXN1 edge range_hi dn vss nfet_01v8 W=1 L=0.15 nf=1 ; xor, passes dn while range_hi is high
XMXP1 edge rhn dn vdd pfet_01v8 W=1 L=0.15 nf=1 ; xor
XMXN2 edge rhn dd vss nfet_01v8 W=1 L=0.15 nf=1 ; xor, passes dd while range_hi is low
XMXP2 edge range_hi dd vdd pfet_01v8 W=1 L=0.15 nf=1 ; xor
XMOP1 on1 hold vdd vdd pfet_01v8 W=2 L=0.15 nf=1 ; restart_n = nor(hold, edge)
XMOP2 restart_n edge on1 vdd pfet_01v8 W=2 L=0.15 nf=1 ; nor
XMON1 restart_n hold vss vss nfet_01v8 W=0.5 L=0.15 nf=1 ; nor
XMON2 restart_n edge vss vss nfet_01v8 W=0.5 L=0.15 nf=1 ; nor
XMRI1 restart restart_n vdd vdd pfet_01v8 W=1 L=0.15 nf=1 ; restart inverter
XMRI2 restart restart_n vss vss nfet_01v8 W=0.5 L=0.15 nf=1 ; restart inverter
XMGC gt pi vdd vdd pfet_01v8 W=0.5 L=2 nf=1 ; about 0.12 uA into the gear timer
XCGT gt vss cap_mim_m3_1 W=36 L=36 ; 2.6 pF, about 5 us of gear after the hold is released
XMGR gt restart vss vss nfet_01v8 W=1 L=0.15 nf=1 ; timer reset at each restart
XMGP1 gear gt vdd vdd pfet_01v8 W=0.5 L=1 nf=1 ; timer inverter, long to limit crowbar current
XMGN1 gear gt vss vss nfet_01v8 W=0.5 L=1 nf=1 ; timer inverter
XMGP2 gear_n gear vdd vdd pfet_01v8 W=1 L=0.15 nf=1 ; gear_n driver
XMGN2 gear_n gear vss vss nfet_01v8 W=0.5 L=0.15 nf=1 ; gear_n driver
Cw_ctrl ctrl vss wire C=40f ; wire load estimate, runs to both loss_gm cells
Cw_sense sense vss wire C=20f ; wire load estimate
Cw_target target vss wire C=20f ; wire load estimate
Cw_sp sp vss wire C=20f ; wire load estimate, runs to both rectifiers
Cw_sn sn vss wire C=20f ; wire load estimate
