* warbl threshold generator

.subckt threshold VDD VSS IB VREF VTH_HI VTH_LO VPRE

* bias mirror, 1 uA units
XMPB1 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit, lvt keeps IB near VDD-0.8 for the sink
XMPB2 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit, lvt keeps IB near VDD-0.8 for the sink
XMPB3 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit, lvt keeps IB near VDD-0.8 for the sink
XMPB4 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit, lvt keeps IB near VDD-0.8 for the sink
XMPB5 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit, lvt keeps IB near VDD-0.8 for the sink

XMPREF1 VREF IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA so VREF can source the 8 uA clamp dump
XMPREF2 VREF IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA so VREF can source the 8 uA clamp dump
XMPREF3 VREF IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA so VREF can source the 8 uA clamp dump
XMPREF4 VREF IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA so VREF can source the 8 uA clamp dump
XMPREF5 VREF IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA so VREF can source the 8 uA clamp dump
XMPREF6 VREF IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA so VREF can source the 8 uA clamp dump
XMPREF7 VREF IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA so VREF can source the 8 uA clamp dump
XMPREF8 VREF IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA so VREF can source the 8 uA clamp dump
XMPREF9 VREF IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA so VREF can source the 8 uA clamp dump
XMPREF10 VREF IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA so VREF can source the 8 uA clamp dump
XMPREF11 VREF IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA so VREF can source the 8 uA clamp dump
XMPREF12 VREF IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA so VREF can source the 8 uA clamp dump

XMPHI1 VTH_HI IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA slews the 0.5 pC packet in about 125 ns
XMPHI2 VTH_HI IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA slews the 0.5 pC packet in about 125 ns
XMPHI3 VTH_HI IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA slews the 0.5 pC packet in about 125 ns
XMPHI4 VTH_HI IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA slews the 0.5 pC packet in about 125 ns

XMPLO1 VTH_LO IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VTH_LO only loads a comparator gate
XMPLO2 VTH_LO IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VTH_LO only loads a comparator gate

XMPCH1 chain_hi IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feeds both modules and the three replica diodes
XMPCH2 chain_hi IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feeds both modules and the three replica diodes

XMPNB1 nbias IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference for the NMOS sinks

* NMOS sinks, 0.25 uA units
XMNB1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L=2 keeps the sinks in weak inversion, saturated at 0.1 V
XMNB2 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L=2 keeps the sinks in weak inversion, saturated at 0.1 V
XMNB3 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L=2 keeps the sinks in weak inversion, saturated at 0.1 V
XMNB4 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L=2 keeps the sinks in weak inversion, saturated at 0.1 V
XMNMHI1 module_hi_gate nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit sink
XMNMLO1 module_lo_gate nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit sink
XMNDHI1 gate_hi nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit sink
XMNDHI2 gate_hi nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit sink
XMNDREF1 gate_ref nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit sink
XMNDREF2 gate_ref nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit sink
XMNDLO1 gate_lo nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit sink
XMNDLO2 gate_lo nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit sink

* The kit's lvt PMOS gives this module about 1.9 Ut per e-fold of ratio instead of Ut,
* so each module uses a ratio of 13 (MB/MA units times MA/MB current) rather than 47.5 for 0.1 V at 27 C.

* upper module, chain_hi to chain_ref
XMAH1 chain_ref module_hi_gate chain_hi chain_hi sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MA, weak-inversion triode; unit shared with MB so Vth cancels
XMAH2 chain_ref module_hi_gate chain_hi chain_hi sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MA, weak-inversion triode; unit shared with MB so Vth cancels
XMAH3 chain_ref module_hi_gate chain_hi chain_hi sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MA, weak-inversion triode; unit shared with MB so Vth cancels
XMAH4 chain_ref module_hi_gate chain_hi chain_hi sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MA, weak-inversion triode; unit shared with MB so Vth cancels
XMBH1 module_hi_gate module_hi_gate chain_ref chain_hi sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MB, weak-inversion saturation
XMBH2 module_hi_gate module_hi_gate chain_ref chain_hi sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MB, weak-inversion saturation
XMBH3 module_hi_gate module_hi_gate chain_ref chain_hi sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MB, weak-inversion saturation
XMBH4 module_hi_gate module_hi_gate chain_ref chain_hi sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MB, weak-inversion saturation
XMBH5 module_hi_gate module_hi_gate chain_ref chain_hi sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MB, weak-inversion saturation
XMBH6 module_hi_gate module_hi_gate chain_ref chain_hi sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MB, weak-inversion saturation
XMBH7 module_hi_gate module_hi_gate chain_ref chain_hi sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MB, weak-inversion saturation
XMBH8 module_hi_gate module_hi_gate chain_ref chain_hi sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MB, weak-inversion saturation

* lower module, chain_ref to chain_lo
XMAL1 chain_lo module_lo_gate chain_ref chain_ref sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MA, weak-inversion triode
XMAL2 chain_lo module_lo_gate chain_ref chain_ref sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MA, weak-inversion triode
XMBL1 module_lo_gate module_lo_gate chain_lo chain_ref sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MB, weak-inversion saturation
XMBL2 module_lo_gate module_lo_gate chain_lo chain_ref sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MB, weak-inversion saturation
XMBL3 module_lo_gate module_lo_gate chain_lo chain_ref sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MB, weak-inversion saturation
XMBL4 module_lo_gate module_lo_gate chain_lo chain_ref sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MB, weak-inversion saturation
XMBL5 module_lo_gate module_lo_gate chain_lo chain_ref sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MB, weak-inversion saturation
XMBL6 module_lo_gate module_lo_gate chain_lo chain_ref sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MB, weak-inversion saturation
XMBL7 module_lo_gate module_lo_gate chain_lo chain_ref sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MB, weak-inversion saturation
XMBL8 module_lo_gate module_lo_gate chain_lo chain_ref sky130_fd_pr__pfet_01v8_lvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MB, weak-inversion saturation

* replica diodes and followers, 0.5 uA units
XMDHI gate_hi gate_hi chain_hi chain_hi sky130_fd_pr__pfet_01v8_lvt W=25 L=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ replica of one follower unit, own well
XMFHI VSS gate_hi VTH_HI VTH_HI sky130_fd_pr__pfet_01v8_lvt W=200 L=1 ad=58.0 as=58.0 pd=400.58 ps=400.58 $ 8 follower units of W=25, one device to save simulation time; own well, wide for low Vsg at ss and -40 C

XMDREF gate_ref gate_ref chain_ref chain_ref sky130_fd_pr__pfet_01v8_lvt W=25 L=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ replica of one follower unit, own well
XMFREF VSS gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=600 L=1 ad=174.0 as=174.0 pd=1200.58 ps=1200.58 $ 24 follower units of W=25, one device to save simulation time; own well, wide for low Vsg at ss and -40 C

XMDLO gate_lo gate_lo chain_lo chain_lo sky130_fd_pr__pfet_01v8_lvt W=25 L=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ replica of one follower unit, own well
XMFLO VSS gate_lo VTH_LO VTH_LO sky130_fd_pr__pfet_01v8_lvt W=100 L=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ 4 follower units of W=25, one device to save simulation time; own well, wide for low Vsg at ss and -40 C

* precharge follower, same gate as VTH_HI
XMPPRE1 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA, the same as the VTH_HI follower
XMPPRE2 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA, the same as the VTH_HI follower
XMPPRE3 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA, the same as the VTH_HI follower
XMPPRE4 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA, the same as the VTH_HI follower
XMFPRE VSS gate_hi VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=200 L=1 ad=58.0 as=58.0 pd=400.58 ps=400.58 $ copy of the VTH_HI follower, so a precharge never loads VTH_HI

* divider sets chain_hi near 0.555 VDD
XR1 VDD divider1 VSS sky130_fd_pr__res_high_po W=0.35 L=160 $ 150 kOhm unit
XR2 divider1 divider2 VSS sky130_fd_pr__res_high_po W=0.35 L=160 $ 150 kOhm unit
XR3 divider2 divider3 VSS sky130_fd_pr__res_high_po W=0.35 L=160 $ 150 kOhm unit
XR4 divider3 chain_hi VSS sky130_fd_pr__res_high_po W=0.35 L=160 $ 150 kOhm unit
XR5 chain_hi divider4 VSS sky130_fd_pr__res_high_po W=0.35 L=160 $ 150 kOhm unit
XR6 divider4 divider5 VSS sky130_fd_pr__res_high_po W=0.35 L=160 $ 150 kOhm unit
XR7 divider5 divider6 VSS sky130_fd_pr__res_high_po W=0.35 L=160 $ 150 kOhm unit
XR8 divider6 divider7 VSS sky130_fd_pr__res_high_po W=0.35 L=160 $ 150 kOhm unit
XR9 divider7 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=160 $ 150 kOhm unit

* reference decoupling
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 $ 10 pF holds VREF to about 35 mV against a packet's return charge
XCHI VTH_HI VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 2 pF filters the comparator threshold
XCPRE VPRE VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 5 pF supplies the precharge charge while the follower recovers

.ends threshold
