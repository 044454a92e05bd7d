* cm_rail        0.6 V rail, servoed flipped-voltage follower
.ports in:vref inout:vcm in:pi out:servo_out in:fvf_gate out:fvf_drain in:fvf_shunt inout:vdd inout:vss
XM1 tail pi vdd vdd pfet_01v8 W=10 L=1 nf=2 ; 5 uA servo tail
XM2 mirror vref tail tail pfet_01v8_lvt W=40 L=2 nf=4 ; weak inversion, long for servo gain
XM3 ota_out vcm tail tail pfet_01v8_lvt W=40 L=2 nf=4 ; matched to XM2
XM4 mirror mirror vss vss nfet_01v8 W=4 L=4 ; long load for gain
XM5 ota_out mirror vss vss nfet_01v8 W=4 L=4 ; matched to XM4
XC1 ota_out vss cap_mim_m3_1 W=45 L=45 ; 4 pF dominant pole, servo crossover near 1.3 MHz
XM6 servo_out pi vdd vdd pfet_01v8 W=20 L=1 nf=4 ; 10 uA keeps the follower gate stiff at 5 MHz
XM7 vss ota_out servo_out servo_out pfet_01v8_lvt W=2 L=1 nf=1 ; level shift, Vsg puts ota_out below the tail at fast_hot
XM8 nbias pi vdd vdd pfet_01v8 W=10 L=1 nf=2 ; 5 uA into the sink reference
XM9 nbias nbias vss vss nfet_01v8 W=2 L=1 nf=1 ; sink reference diode
XM10 fvf_drain pi vdd vdd pfet_01v8 W=100 L=1 nf=20 ; 50 uA follower current
XM11 fvf_cas fvf_gate vcm vss nfet_01v8_lvt W=100 L=0.5 nf=10 ; follower near weak inversion for gm
XM14 fvf_drain vdd fvf_cas vss nfet_01v8 W=20 L=0.15 nf=2 ; cascode, keeps the 200x drain swing off the follower gate
XM12 vcm fvf_shunt vdd vdd pfet_01v8_lvt W=20 L=0.35 nf=4 ; Vsg 0.3 V at fast_hot leaves XM10 saturated, 0.65 V at slow_cold leaves the cascode saturated
XM13 vcm nbias vss vss nfet_01v8 W=48 L=1 nf=24 ; 120 uA sink leaves 70 uA in XM12, so the rail sinks 45 uA
XR1 vcm snub vss res_high_po_2p85 L=3 ; series damping resistor
XC2 snub vss cap_mim_m3_1 W=100 L=100 ; 20 pF, zero below the follower loop crossover
Cw_vcm vcm vss wire C=20f ; wire load estimate
Cw_drain fvf_drain vss wire C=10f ; wire load estimate
Cw_servo servo_out vss wire C=10f ; wire load estimate
