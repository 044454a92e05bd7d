* 0.6 V common-mode rail, servoed flipped-voltage follower
.ports in:vref inout:vcm in:pi out:servo_out in:fvf_gate out:fvf_drain in:fvf_shunt inout:vdd inout:vss
XM1 tail pi vdd vdd pfet_01v8 W=10 L=1 nf=2 ; 5 uA tail
XM2 mirror vref tail tail pfet_01v8_lvt W=20 L=1 nf=2 ; pair
XM3 ota_out vcm tail tail pfet_01v8_lvt W=20 L=1 nf=2 ; pair
XM4 mirror mirror vss vss nfet_01v8 W=4 L=2 ; load
XM5 ota_out mirror vss vss nfet_01v8 W=4 L=2 ; load
XC1 ota_out vss cap_mim_m3_1 W=45 L=45 ; servo pole
XM6 servo_out pi vdd vdd pfet_01v8 W=10 L=1 nf=2 ; 5 uA shift
XM7 vss ota_out servo_out servo_out pfet_01v8_lvt W=2 L=1 ; level shift
XM8 nbias pi vdd vdd pfet_01v8 W=10 L=1 nf=2 ; 5 uA ref
XM9 nbias nbias vss vss nfet_01v8 W=2 L=1 ; ref diode
XM10 fvf_drain pi vdd vdd pfet_01v8 W=100 L=1 nf=20 ; 50 uA
XM11 fvf_drain fvf_gate vcm vss nfet_01v8_lvt W=50 L=0.5 nf=5 ; follower
XM12 vcm fvf_shunt vdd vdd pfet_01v8_lvt W=60 L=0.35 nf=6 ; shunt
XM13 vcm nbias vss vss nfet_01v8 W=48 L=1 nf=24 ; 120 uA sink
XR1 vcm snub vss res_high_po_2p85 L=1.5 ; damping
XC2 snub vss cap_mim_m3_1 W=70 L=70 ; damping
Cw_vcm vcm vss wire C=20f ; wire load estimate
