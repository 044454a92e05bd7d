* ccii        second-generation current conveyor, push-pull X stage
.ports in:y in:xfb inout:x out:zp out:zn in:pb in:nb inout:vdd inout:vss
XMPT tail pb vdd vdd pfet_01v8 W=160 L=2 nf=16 ; 40 uA tail, L=2 for common-mode rejection, 0.1 V saturation at the slow corner
XMP1 gn y tail tail pfet_01v8_lvt W=30 L=1 nf=6 ; own well, near weak inversion for the 0.72 V Vgs budget, L = 1 for common-mode rejection at Y = 0.4 V
XMP2 dn xfb tail tail pfet_01v8_lvt W=30 L=1 nf=6 ; matched to MP1
XMN1 dn dn vss vss nfet_01v8_lvt W=120 L=1 nf=12 ; mirror load diode, low density so the pair keeps saturation at Y = 0.4 V fast and hot
XMN2 gn dn vss vss nfet_01v8_lvt W=120 L=1 nf=12 ; mirror load, same density as MNG so gn rests at dn
XMNG h gn vss vss nfet_01v8_lvt W=60 L=0.5 nf=6 ; second gain stage, 20 uA, so Rx stays low against 39.8 kOhm
XMPG h pb vdd vdd pfet_01v8 W=40 L=1 nf=4 ; 20 uA load
XCC hc gn cap_mim_m3_1 W=13 L=13 ; Miller capacitor on internal nodes, so Z copies no compensation current
XRC h hc vss res_high_po_0p35 L=5 ; nulling resistor, about 1/gm of MNG
XMNF pd h x vss nfet_01v8_lvt W=40 L=0.5 nf=8 ; X follower, low output resistance whatever the bank
XMPDC pd pcas pds vdd pfet_01v8 W=60 L=1 nf=8 ; wide-swing cascode; wider ones (W = 200) load pds so that the cascoded diode peaks and the stage rings at Y = 0.4 V
XMPD pds pd vdd vdd pfet_01v8_lvt W=30 L=0.5 nf=4 ; senses the follower current, lvt so the follower keeps 0.3 V of Vds
XMPZP zpp pd vdd vdd pfet_01v8_lvt W=30 L=0.5 nf=4 ; Z+ copy of 40 uA plus Ix
XMPZPC zp pcas zpp vdd pfet_01v8 W=60 L=1 nf=8 ; Z+ cascode, matched to MPDC
XMPZI ai pd vdd vdd pfet_01v8_lvt W=30 L=0.5 nf=4 ; Z- copy of 40 uA plus Ix
XMPZIC bic pcas ai vdd pfet_01v8 W=60 L=1 nf=8 ; cascode, matched to MPDC
XMNZIDC bic ncas bi vss nfet_01v8 W=48 L=1 nf=6 ; wide-swing cascode, same drain bias as the Z- sink
XMNZID bi bic vss vss nfet_01v8 W=16 L=0.5 nf=2 ; inverting mirror input, short for the Z- pole
XMNB xs s vss vss nfet_01v8 W=32 L=1 nf=4 ; X sink, carries 60 uA less half the follower's current, so it pulls as the follower pushes
XMNBC x ncas xs vss nfet_01v8 W=48 L=1 nf=6 ; cascode, wide so X keeps saturation down to 0.36 V
XMPS sp pb vdd vdd pfet_01v8 W=120 L=1 nf=12 ; 60 uA into the sink drive node, 1.5 times the quiescent current
XMPSC s pcas sp vdd pfet_01v8 W=120 L=1 nf=12 ; cascode
XMNSS ssn bic vss vss nfet_01v8 W=8 L=0.5 nf=2 ; takes half the follower current out of the sink drive node; a full copy closes a loop of gain near 1 through X that rings near 120 MHz
XMNSSC s ncas ssn vss nfet_01v8 W=48 L=1 nf=6 ; cascode, matched to MNBC
XMNDC s ncas sdn vss nfet_01v8 W=48 L=1 nf=6 ; wide-swing cascode, gives MND the drain bias of the sinks
XMND sdn s vss vss nfet_01v8 W=32 L=1 nf=4 ; sink drive diode, carries the rest
XMNZP zpn s vss vss nfet_01v8 W=32 L=1 nf=4 ; Z+ copy of the sink
XMNZPC zp ncas zpn vss nfet_01v8 W=48 L=1 nf=6 ; cascode, matched to MNBC
XMNZN znn bic vss vss nfet_01v8 W=23.6 L=0.5 nf=4 ; Z- sink of 1.5 times the follower current, so Z- = 60 uA - 1.5 I_F = -Ix; 1.7% under 1.5 times MNZID, which removes the 1 uA that Z- sank at tt with no mismatch
XMNZNC zn ncas znn vss nfet_01v8 W=96 L=1 nf=12 ; cascode
XMPZB zbp pb vdd vdd pfet_01v8 W=120 L=1 nf=12 ; returns the 60 uA of MPS to Z-, matched to MPS
XMPZBC zn pcas zbp vdd pfet_01v8 W=120 L=1 nf=12 ; cascode, matched to MPSC
XMPCB ncas pb vdd vdd pfet_01v8 W=20 L=1 nf=2 ; 10 uA into the NMOS cascode bias
XMNCB ncas ncas vss vss nfet_01v8 W=1.5 L=1 nf=1 ; cascode diode at about six times the cascode density
XMNPB pcas nb vss vss nfet_01v8 W=2 L=1 nf=1 ; 10 uA out of the PMOS cascode bias
XMPPB pcas pcas vdd vdd pfet_01v8 W=3 L=1 nf=1 ; cascode diode, puts the lvt sense diode just above its saturation voltage
