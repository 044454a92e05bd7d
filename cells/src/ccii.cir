* ccii        class-AB second-generation current conveyor
.ports in:y in:xfb inout:x out:zp out:zn in:pb in:nb inout:vdd inout:vss
XMPT tail pb vdd vdd pfet_01v8 W=80 L=1 nf=8 ; 40 uA tail, 0.1 V saturation at the slow corner
XMP1 gn y tail tail pfet_01v8_lvt W=40 L=0.5 nf=8 ; own well, near weak inversion for 0.72 V Vgs budget
XMP2 dn xfb tail tail pfet_01v8_lvt W=40 L=0.5 nf=8 ; matched to MP1
XMN1 gn dn vss vss nfet_01v8 W=4 L=1 nf=1 ; mirror load, 20 uA
XMN2 dn dn vss vss nfet_01v8 W=4 L=1 nf=1 ; mirror load diode
XCGN gn vss cap_mim_m3_1 W=12 L=12 ; dominant pole at the gain node, kept off X so Z copies no compensation current
XMNO xn gn vss vss nfet_01v8 W=16 L=1 nf=2 ; X sink, 40 uA at 0.14 V overdrive
XMNOC x ncas xn vss nfet_01v8 W=16 L=0.5 nf=2 ; cascode, same drain bias as the Z copies
XMNS p1 gn vss vss nfet_01v8 W=8 L=1 nf=1 ; half copy of MNO drives the PMOS half
XMPD1 p1 p1 vdd vdd pfet_01v8 W=15 L=1 nf=2 ; 20 uA diode
XMPM gp p1 vdd vdd pfet_01v8 W=15 L=1 nf=2 ; copy injected against the fixed sink
XMPD2 gp gp vdd vdd pfet_01v8 W=15 L=1 nf=2 ; carries fixed sink minus the NMOS copy, so MPO moves against MNO
XMNF gp nb vss vss nfet_01v8 W=8 L=1 nf=1 ; 40 uA fixed sink
XMPO xp gp vdd vdd pfet_01v8 W=30 L=1 nf=4 ; X source, twice MPD2
XMPOC x pcas xp vdd pfet_01v8 W=30 L=0.5 nf=4 ; cascode
XMPZP zpp gp vdd vdd pfet_01v8 W=30 L=1 nf=4 ; Z+ copy of MPO
XMPZPC zp pcas zpp vdd pfet_01v8 W=30 L=0.5 nf=4 ; Z+ cascode
XMNZP zpn gn vss vss nfet_01v8 W=16 L=1 nf=2 ; Z+ copy of MNO
XMNZPC zp ncas zpn vss nfet_01v8 W=16 L=0.5 nf=2 ; Z+ cascode
XMNZI ai gn vss vss nfet_01v8 W=16 L=1 nf=2 ; Z- copy of MNO
XMNZIC ci ncas ai vss nfet_01v8 W=16 L=0.5 nf=2 ; cascode, same drain bias as MNO
XMPZIC ci pcas bi vdd pfet_01v8 W=30 L=0.5 nf=4 ; wide-swing input, holds MPZID at the Z source drain bias
XMPZID bi ci vdd vdd pfet_01v8 W=15 L=0.5 nf=2 ; short, so the inverting mirror pole stays near 700 MHz
XMPZN znp ci vdd vdd pfet_01v8 W=15 L=0.5 nf=2 ; Z- source, matched to MPZID
XMPZNC zn pcas znp vdd pfet_01v8 W=30 L=0.5 nf=4 ; Z- cascode
XMPZI ap gp vdd vdd pfet_01v8 W=30 L=1 nf=4 ; Z- copy of MPO
XMPZIC2 cp pcas ap vdd pfet_01v8 W=30 L=0.5 nf=4 ; cascode, same drain bias as MPO
XMNZIC2 cp ncas bp vss nfet_01v8 W=16 L=0.5 nf=2 ; wide-swing input, holds MNZID at the Z sink drain bias
XMNZID bp cp vss vss nfet_01v8 W=16 L=1 nf=2 ; input device sized as MNO
XMNZN znn cp vss vss nfet_01v8 W=16 L=1 nf=2 ; Z- sink, carries the MPO current
XMNZNC zn ncas znn vss nfet_01v8 W=16 L=0.5 nf=2 ; Z- cascode
XMPCB ncas pb vdd vdd pfet_01v8 W=20 L=1 nf=2 ; 10 uA into the NMOS cascode bias
XMNCB ncas ncas vss vss nfet_01v8 W=1 L=1.5 nf=1 ; long diode sets the cascode gate 0.22 V above the copy Vgs
XMNPB pcas nb vss vss nfet_01v8 W=2 L=1 nf=1 ; 10 uA out of the PMOS cascode bias
XMPPB pcas pcas vdd vdd pfet_01v8 W=1.5 L=1 nf=1 ; long diode for the PMOS cascode gate
Cw_gn gn vss wire C=10f ; wire load estimate
Cw_x x vss wire C=20f ; wire load estimate
Cw_zp zp vss wire C=10f ; wire load estimate
Cw_zn zn vss wire C=10f ; wire load estimate
