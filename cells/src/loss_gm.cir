* loss_gm        signed loss transconductance, hold and kick for one node
.ports inout:node in:vcm in:ctrl in:range_hi in:hold in:hold_n in:kick in:pi inout:vdd inout:vss
XMGT gtail pi vdd vdd pfet_01v8 W=4 L=1 nf=2 ; 2 uA fixed, about -6 uS net with the loop's tail off, so the span covers the lead of X capacitance
XMG1 ga node gtail gtail pfet_01v8_lvt W=2 L=4 nf=1 ; long for the square-law range, wide so the tail keeps its headroom at ss and -40 C
XMG2 node vcm gtail gtail pfet_01v8_lvt W=2 L=4 nf=1 ; sources into the node as it rises
XMG3 ga ga vss vss nfet_01v8 W=1 L=4 nf=1 ; mirror diode
XMG4 node ga vss vss nfet_01v8 W=1 L=4 nf=1 ; sinks less as the node rises
XMLT ltail ctrl vdd vdd pfet_01v8 W=3 L=1 nf=1 ; 3:2 with the ctrl diode, the same loss per ctrl current as 3:1 on a pair half as wide
XML1 node node ltail ltail pfet_01v8_lvt W=2 L=4 nf=1 ; matched to MG1, sources less as the node rises
XML2 la vcm ltail ltail pfet_01v8_lvt W=2 L=4 nf=1 ; matched to ML1
XML3 la la vss vss nfet_01v8 W=1 L=4 nf=1 ; mirror diode
XML4 node la vss vss nfet_01v8 W=1 L=4 nf=1 ; sinks more as the node rises
XRF node rf vss res_high_po_0p35 L=318 ; 300 kOhm, 3.3 uS of fixed loss in the 4 MHz range; linear at any amplitude, so it holds when a tone driven far above its setting starves the loss pair's tail
XMFS rf range_hi vcm vss nfet_01v8 W=1 L=0.15 nf=1 ; joins the fixed loss to the rail in the 4 MHz range; a few kOhm against 300 kOhm
XMHN node hold vcm vss nfet_01v8 W=1 L=0.15 nf=1 ; hold switch, on while the bias settles
XMHP node hold_n vcm vdd pfet_01v8 W=1 L=0.15 nf=1 ; completes the gate
XCK kick node cap_mim_m3_1 W=12 L=12 ; 0.3 pF kick, about 120 mV on 4 pF
Cw_node node vss wire C=15f ; wire load estimate
