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
XRC h hc vss res_high_po_0p35 L=4.5 ; nulling resistor near 1/gm of MNG; at L = 5 the extracted stage rang near 130 MHz after a step, at L = 4 the margin at ss and -40 C fell under 45 deg
XMNF pd h x vss nfet_01v8_lvt W=40 L=0.5 nf=8 ; X follower, low output resistance whatever the bank
XMPDC pd pcas pds vdd pfet_01v8 W=60 L=1 nf=8 ; wide-swing cascode; wider ones (W = 200) load pds so that the cascoded diode peaks and the stage rings at Y = 0.4 V
XMPD pds pd vdd vdd pfet_01v8_lvt W=45 L=0.5 nf=6 ; senses the follower current; lvt and 45 um wide for a low Vsg, so the follower keeps its Vds at Y = 0.8 V when slow and cold
XMPZP zpp pd vdd vdd pfet_01v8_lvt W=45 L=0.5 nf=6 ; Z+ copy of 40 uA plus Ix
XMPZPC zpc pcas zpp vdd pfet_01v8 W=60 L=1 nf=8 ; Z+ cascode, matched to MPDC so that MPZP sees the sense diode's Vds
XMPZPS zp pcas2 zpc vdd pfet_01v8_lvt W=30 L=0.5 nf=4 ; second cascode, lifts the Z+ pfet side above 10 MOhm, short for the pole at zpc
XMPZI ai pd vdd vdd pfet_01v8_lvt W=45 L=0.5 nf=6 ; Z- copy of 40 uA plus Ix
XMPZIC bic pcas ai vdd pfet_01v8 W=60 L=1 nf=8 ; cascode, matched to MPDC
XMNZIDC bic ncas bi vss nfet_01v8 W=48 L=1 nf=6 ; wide-swing cascode, same drain bias as the Z- sink
XMNZID bi bic vss vss nfet_01v8 W=16 L=0.5 nf=4 ; inverting mirror input, short for the Z- pole, 4 um fingers like every device on bic
XMNB xs s vss vss nfet_01v8 W=32 L=1 nf=4 ; X sink, carries 60 uA less half the follower's current, so it pulls as the follower pushes
XMNBC x ncas xs vss nfet_01v8 W=48 L=1 nf=6 ; cascode, wide so X keeps saturation down to 0.36 V
XMPS sp pb vdd vdd pfet_01v8 W=120 L=1 nf=12 ; 60 uA into the sink drive node, 1.5 times the quiescent current
XMPSC s pcas sp vdd pfet_01v8 W=120 L=1 nf=12 ; cascode
XMNSS ssn bic vss vss nfet_01v8 W=8 L=0.5 nf=2 ; takes half the follower current out of the sink drive node; a full copy closes a loop of gain near 1 through X that rings near 120 MHz
XMNSSC s ncas ssn vss nfet_01v8 W=24 L=1 nf=3 ; cascode at the density of MNZIDC, so that MNSS sees the Vds of MNZID
XMNDC s ncas sdn vss nfet_01v8 W=48 L=1 nf=6 ; wide-swing cascode, gives MND the drain bias of the sinks
XMND sdn s vss vss nfet_01v8 W=32 L=1 nf=4 ; sink drive diode, carries the rest
XMNZP zpn s vss vss nfet_01v8 W=32 L=1 nf=4 ; Z+ copy of the sink
XMNZPC zp gzp zpn vss nfet_01v8_lvt W=48 L=1 nf=6 ; regulated cascode, lvt so that the booster output reaches its gate at Z = 0.4 V
XMNZN znn bic vss vss nfet_01v8 W=24 L=0.5 nf=6 ; Z- sink of 1.5 times the follower current, so Z- = 60 uA - 1.5 I_F = -Ix
XMNZNC zn gzn znn vss nfet_01v8_lvt W=48 L=1 nf=6 ; regulated cascode
XMPZB zbp pb vdd vdd pfet_01v8 W=120 L=1 nf=12 ; returns the 60 uA of MPS to Z-, matched to MPS
XMPZBC zbc pcas zbp vdd pfet_01v8 W=120 L=1 nf=12 ; cascode, matched to MPSC
XMPZBS zn pcas2 zbc vdd pfet_01v8_lvt W=30 L=0.5 nf=4 ; second cascode
XMPCB ncas pb vdd vdd pfet_01v8 W=20 L=1 nf=2 ; 10 uA into the NMOS cascode bias
XMNCB ncas ncas vss vss nfet_01v8 W=1.5 L=1 nf=1 ; cascode diode at about six times the cascode density
XMNPB pcas nb vss vss nfet_01v8 W=2 L=1 nf=1 ; 10 uA out of the PMOS cascode bias
XMPPB pcas pcas vdd vdd pfet_01v8 W=3 L=1 nf=1 ; cascode diode, puts the lvt sense diode just above its saturation voltage
XMNPB2 pcas2 nb vss vss nfet_01v8 W=1 L=4 nf=1 ; about 1.2 uA out of the second cascode bias
XMPPB2 pb2 pb2 vdd vdd pfet_01v8_lvt W=1 L=1 nf=1 ; two lvt diodes put pcas2 two lvt Vgs under the rail
XMPPB3 pcas2 pcas2 pb2 pb2 pfet_01v8_lvt W=1 L=1 nf=1 ; own well, body to source
XMBTP btp pb vdd vdd pfet_01v8 W=48 L=1 nf=4 ; 24 uA, so the booster stays fast against the 4 MHz phase
XMBRP brp sdn btp vdd pfet_01v8 W=16 L=0.5 nf=4 ; reference input, holds zpn at the drain of MND
XMBIP gzp zpn btp vdd pfet_01v8 W=16 L=0.5 nf=4 ; booster input, regular pfet so the pair keeps saturation at fast_hot
XMBDP brp brp vss vss nfet_01v8 W=4 L=1 nf=1 ; booster mirror diode
XMBOP gzp brp vss vss nfet_01v8 W=4 L=1 nf=1 ; booster mirror output
XMBTN btn pb vdd vdd pfet_01v8 W=48 L=1 nf=4 ; 24 uA booster tail
XMBRN brn bi btn vdd pfet_01v8 W=16 L=0.5 nf=4 ; reference input, holds znn at the drain of MNZID
XMBIN gzn znn btn vdd pfet_01v8 W=16 L=0.5 nf=4 ; booster input
XMBDN brn brn vss vss nfet_01v8 W=4 L=1 nf=1 ; booster mirror diode
XMBON gzn brn vss vss nfet_01v8 W=4 L=1 nf=1 ; booster mirror output
