* ccii        second-generation current conveyor, follower X stage
.ports in:y in:xfb inout:x out:zp out:zn in:pb in:nb inout:vdd inout:vss
XMPT tail pb vdd vdd pfet_01v8 W=160 L=2 nf=16 ; 40 uA tail, L=2 for common-mode rejection, 0.1 V saturation at the slow corner
XMP1 gn y tail tail pfet_01v8_lvt W=20 L=0.5 nf=4 ; own well, near weak inversion for the 0.72 V Vgs budget
XMP2 dn xfb tail tail pfet_01v8_lvt W=20 L=0.5 nf=4 ; matched to MP1, kept small because its gate loads X
XMN1 dn dn vss vss nfet_01v8_lvt W=8 L=1 nf=1 ; mirror load diode, lvt so the pair keeps 0.4 V at Y = 0.4 V
XMN2 gn dn vss vss nfet_01v8_lvt W=8 L=1 nf=1 ; mirror load
XMNG h gn vss vss nfet_01v8_lvt W=8 L=0.5 nf=1 ; second gain stage, 20 uA, so Rx stays low against 39.8 kOhm
XMPG h pb vdd vdd pfet_01v8 W=40 L=1 nf=4 ; 20 uA load
XCC hc gn cap_mim_m3_1 W=10 L=10 ; Miller capacitor on internal nodes, so Z copies no compensation current
XRC h hc vss res_high_po_0p35 L=3.5 ; nulling resistor, about 1/gm of MNG
XMNF pd h x vss nfet_01v8_lvt W=40 L=0.5 nf=8 ; X follower, low output resistance whatever the bank
XMPDC pd pcas pds vdd pfet_01v8 W=60 L=1 nf=8 ; wide-swing cascode, gives MPD the drain bias of its copies
XMNB xs nb vss vss nfet_01v8 W=8 L=1 nf=1 ; 40 uA X sink, the follower sources 40 uA plus Ix
XMNBC x ncas xs vss nfet_01v8 W=32 L=1 nf=4 ; cascode, wide so X keeps saturation down to 0.36 V
XMPD pds pd vdd vdd pfet_01v8_lvt W=30 L=0.5 nf=4 ; senses the follower current, lvt so the follower keeps 0.3 V of Vds
XMPZP zpp pd vdd vdd pfet_01v8_lvt W=30 L=0.5 nf=4 ; Z+ copy of 40 uA plus Ix
XMPZPC zp pcas zpp vdd pfet_01v8 W=60 L=1 nf=8 ; Z+ cascode
XMNZP zpn nb vss vss nfet_01v8 W=8 L=1 nf=1 ; removes the 40 uA standing current from Z+
XMNZPC zp ncas zpn vss nfet_01v8 W=32 L=1 nf=4 ; cascode, matched to MNBC
XMPZI ai pd vdd vdd pfet_01v8_lvt W=30 L=0.5 nf=4 ; Z- copy of 40 uA plus Ix
XMPZIC bic pcas ai vdd pfet_01v8 W=60 L=1 nf=8 ; cascode, same drain bias as the Z+ copy
XMNZIDC bic ncas bi vss nfet_01v8 W=32 L=1 nf=4 ; wide-swing cascode, same drain bias as the Z- sink
XMNZID bi bic vss vss nfet_01v8 W=16 L=0.5 nf=2 ; inverting mirror input, short for the Z- pole
XMNZN znn bic vss vss nfet_01v8 W=16 L=0.5 nf=2 ; Z- sink of 40 uA plus Ix
XMNZNC zn ncas znn vss nfet_01v8 W=32 L=1 nf=4 ; cascode
XMPZB zbp pb vdd vdd pfet_01v8 W=80 L=1 nf=8 ; returns the 40 uA standing current to Z-
XMPZBC zn pcas zbp vdd pfet_01v8 W=60 L=1 nf=8 ; cascode
XMPCB ncas pb vdd vdd pfet_01v8 W=20 L=1 nf=2 ; 10 uA into the NMOS cascode bias
XMNCB ncas ncas vss vss nfet_01v8 W=1.6 L=1.5 nf=1 ; sets the cascode gate near 0.85 V, so X and Z keep saturation down to 0.4 V
XMNPB pcas nb vss vss nfet_01v8 W=2 L=1 nf=1 ; 10 uA out of the PMOS cascode bias
XMPPB pcas pcas vdd vdd pfet_01v8 W=1.5 L=1 nf=1 ; long diode for the PMOS cascode gate
