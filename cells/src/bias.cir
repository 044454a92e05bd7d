* bias        beta multiplier, iref mirror and bias-ready delay
.ports in:en inout:iref out:pb out:nb out:ready out:ready_n inout:vdd inout:vss
XMNA nb nb vss vss nfet_01v8 W=2 L=1 nf=1 ; 10 uA unit for every nb sink
XMNB pb nb rs vss nfet_01v8 W=8 L=1 nf=1 ; K = 4 against MNA
XRS rs vss vss res_high_po_2p85 L=78 ; 9.6 kOhm, same width as the banks so conveyor gm tracks 1/R
XMPA nb pb vdd vdd pfet_01v8 W=20 L=1 nf=2 ; 10 uA unit for every pb source
XMPB pb pb vdd vdd pfet_01v8 W=20 L=1 nf=2 ; matched to MPA
XMPST1 st en_n vdd vdd pfet_01v8 W=0.5 L=4 nf=1 ; weak pull-up senses a dead core
XMNST1 st nb vss vss nfet_01v8 W=2 L=0.5 nf=1 ; releases once nb is up
XMNST2 st en_n vss vss nfet_01v8 W=1 L=0.15 nf=1 ; no start kick while disabled
XMNST3 pb st vss vss nfet_01v8 W=0.5 L=1 nf=1 ; start-up pull on the PMOS gate
XMPOFF pb en vdd vdd pfet_01v8 W=1 L=0.15 nf=1 ; disabled, PMOS gates to vdd
XMNOFF nb en_n vss vss nfet_01v8 W=1 L=0.15 nf=1 ; disabled, NMOS gates to vss
XMPI iref iref vdd vdd pfet_01v8 W=20 L=1 nf=4 ; iref diode, the pin is the pi gate line, 0.5 uA per um of any L=1 copy
XMPIOFF iref en vdd vdd pfet_01v8 W=2 L=0.15 nf=1 ; disabled, iref gate line to vdd
XMPEN en_n en vdd vdd pfet_01v8 W=1 L=0.15 nf=1 ; enable inverter
XMNEN en_n en vss vss nfet_01v8 W=0.5 L=0.15 nf=1 ; enable inverter
XMPDL ramp pb vdd vdd pfet_01v8 W=1 L=5 nf=1 ; about 0.5 uA into the delay capacitor
XCDL ramp vss cap_mim_m3_1 W=26 L=26 ; 1.35 pF, about 5 us of ready delay at tt; the iref line charges both buffers' gate filters while held and is still settling after 3 us at sf and -40 C
XMNDL ramp en_n vss vss nfet_01v8 W=1 L=0.15 nf=1 ; delay reset while disabled
XMPD1 dl1 ramp vdd vdd pfet_01v8 W=0.5 L=2 nf=1 ; long first inverter limits crowbar current on the slow ramp
XMND1 dl1 ramp vss vss nfet_01v8 W=0.5 L=2 nf=1 ; long first inverter
XMPD2 ready dl1 vdd vdd pfet_01v8 W=4 L=0.15 nf=1 ; ready driver, drives the node I kick capacitor
XMND2 ready dl1 vss vss nfet_01v8 W=2 L=0.15 nf=1 ; ready driver
XMPD3 ready_n ready vdd vdd pfet_01v8 W=4 L=0.15 nf=1 ; ready_n driver, drives the node Q kick capacitor
XMND3 ready_n ready vss vss nfet_01v8 W=2 L=0.15 nf=1 ; ready_n driver
Cw_pb pb vss wire C=30f ; wire load estimate
Cw_nb nb vss wire C=30f ; wire load estimate
Cw_iref iref vss wire C=30f ; wire load estimate
