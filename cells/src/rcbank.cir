* rcbank        switched resistor bank and integrating capacitor
.ports inout:x inout:node inout:vcm in:range_hi inout:vdd inout:vss
XRHI x shi vss res_high_po_2p85 L=84.4 ; 9.95 kOhm less the nominal 150 Ohm of Rx and switch
XRLO x slo vss res_high_po_2p85 L=347.2 ; 39.8 kOhm less the same 150 Ohm, so the typical range ratio is 4.00
XMNHI shi rh vcm vss nfet_01v8_lvt W=20 L=0.15 nf=4 ; 70 Ohm at the slow corner, switch at the rail end
XMPHI shi rh_n vcm vdd pfet_01v8_lvt W=20 L=0.35 nf=4 ; completes the gate
XMNLO slo rh_n vcm vss nfet_01v8_lvt W=20 L=0.15 nf=4 ; matched to the 4 MHz switch
XMPLO slo rh vcm vdd pfet_01v8_lvt W=20 L=0.35 nf=4 ; completes the gate
XMPI1 rh_n range_hi vdd vdd pfet_01v8 W=2 L=0.15 nf=1 ; gate driver
XMNI1 rh_n range_hi vss vss nfet_01v8 W=1 L=0.15 nf=1 ; gate driver
XMPI2 rh rh_n vdd vdd pfet_01v8 W=2 L=0.15 nf=1 ; gate driver
XMNI2 rh rh_n vss vss nfet_01v8 W=1 L=0.15 nf=1 ; gate driver
XC1 node vss cap_mim_m3_1 W=21 L=21 ; one quarter of the 3.7 pF integrating capacitor
XC2 node vss cap_mim_m3_1 W=21 L=21 ; quarter, split for a common-centroid layout
XC3 node vss cap_mim_m3_1 W=21 L=21 ; quarter
XC4 node vss cap_mim_m3_1 W=21 L=21 ; quarter
Cw_x x vss wire C=20f ; wire load estimate
Cw_node node vss wire C=30f ; wire load estimate
Cw_vcm vcm vss wire C=20f ; wire load estimate
