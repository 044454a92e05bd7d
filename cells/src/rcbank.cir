* rcbank        switched resistor bank and integrating capacitor
.ports inout:x inout:node inout:vcm in:range_hi inout:vdd inout:vss
XRHI1 x hi1 vss res_high_po_2p85 L=20.16 ; quarter of 9.95 kOhm less the nominal 150 Ohm of Rx and switch, one unit of the interleaved array
XRHI2 hi1 hi2 vss res_high_po_2p85 L=20.16 ; unit, as XRHI1
XRHI3 hi2 hi3 vss res_high_po_2p85 L=20.16 ; unit, as XRHI1
XRHI4 hi3 shi vss res_high_po_2p85 L=20.16 ; unit, as XRHI1
XRLO1 x lo1 vss res_high_po_2p85 L=20.52 ; sixteenth of 39.8 kOhm less the same 150 Ohm, so the typical range ratio is 4.00
XRLO2 lo1 lo2 vss res_high_po_2p85 L=20.52 ; unit, as XRLO1
XRLO3 lo2 lo3 vss res_high_po_2p85 L=20.52 ; unit, as XRLO1
XRLO4 lo3 lo4 vss res_high_po_2p85 L=20.52 ; unit, as XRLO1
XRLO5 lo4 lo5 vss res_high_po_2p85 L=20.52 ; unit, as XRLO1
XRLO6 lo5 lo6 vss res_high_po_2p85 L=20.52 ; unit, as XRLO1
XRLO7 lo6 lo7 vss res_high_po_2p85 L=20.52 ; unit, as XRLO1
XRLO8 lo7 lo8 vss res_high_po_2p85 L=20.52 ; unit, as XRLO1
XRLO9 lo8 lo9 vss res_high_po_2p85 L=20.52 ; unit, as XRLO1
XRLO10 lo9 lo10 vss res_high_po_2p85 L=20.52 ; unit, as XRLO1
XRLO11 lo10 lo11 vss res_high_po_2p85 L=20.52 ; unit, as XRLO1
XRLO12 lo11 lo12 vss res_high_po_2p85 L=20.52 ; unit, as XRLO1
XRLO13 lo12 lo13 vss res_high_po_2p85 L=20.52 ; unit, as XRLO1
XRLO14 lo13 lo14 vss res_high_po_2p85 L=20.52 ; unit, as XRLO1
XRLO15 lo14 lo15 vss res_high_po_2p85 L=20.52 ; unit, as XRLO1
XRLO16 lo15 slo vss res_high_po_2p85 L=20.52 ; unit, as XRLO1
XMNHI shi rh vcm vss nfet_01v8_lvt W=20 L=0.15 nf=4 ; 70 Ohm at the slow corner, switch at the rail end
XMPHI shi rh_n vcm vdd pfet_01v8_lvt W=20 L=0.35 nf=4 ; completes the gate
XMNLO slo rh_n vcm vss nfet_01v8_lvt W=20 L=0.15 nf=4 ; matched to the 4 MHz switch
XMPLO slo rh vcm vdd pfet_01v8_lvt W=20 L=0.35 nf=4 ; completes the gate
XMPI1 rh_n range_hi vdd vdd pfet_01v8 W=2 L=0.15 nf=1 ; gate driver
XMNI1 rh_n range_hi vss vss nfet_01v8 W=1 L=0.15 nf=1 ; gate driver
XMPI2 rh rh_n vdd vdd pfet_01v8 W=2 L=0.15 nf=1 ; gate driver
XMNI2 rh rh_n vss vss nfet_01v8 W=1 L=0.15 nf=1 ; gate driver
XC1 node vss cap_mim_m3_1 W=20.4 L=20.4 ; one quarter of the 3.4 pF integrating capacitor, which with the 0.22 pF of wiring extracted on each node runs the core at 0.980 MHz and 4.006 MHz at tt
XC2 node vss cap_mim_m3_1 W=20.4 L=20.4 ; quarter, split for a common-centroid layout
XC3 node vss cap_mim_m3_1 W=20.4 L=20.4 ; quarter
XC4 node vss cap_mim_m3_1 W=20.4 L=20.4 ; quarter
