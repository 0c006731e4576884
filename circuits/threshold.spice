* warbl threshold generator

.subckt threshold VDD VSS IB VREF VTH_HI VTH_LO VPRE

* bias mirror, 1 uA units
XMPB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes the 5 uA IB_TH sink, one draw scales every current alike
XMPGH gate_hi IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ upper MB current, sets the module ratio
XMPXH chain_hi IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ upper MA extra current, 0.91 unit, trims Vth to 0.1 V
XMPGL gate_lo IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lower MB current; lower MA carries all three

* Modules. nfet_01v8 in their own isolated p-wells (deep n-well), each well tied to its MA source.
* MA runs at about 1 uA a W=3 L=8 unit, near moderate inversion. There the kit's module bows
* by about 0.9 % over -40 to 85 C with its slope on PTAT, while deep weak inversion leaves
* a slope error of +2.2/-1.0 %. The ratio is 3 x 1.91 = 5.7 for 0.1 V, not the ideal 47,
* because the kit's module gives about 1.3 Ut an e-fold at this density.

* upper module, chain_hi over chain_ref
XMAH0 chain_hi gate_hi chain_ref chain_ref sky130_fd_pr__nfet_01v8 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMAH1 chain_hi gate_hi chain_ref chain_ref sky130_fd_pr__nfet_01v8 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMBH0 gate_hi gate_hi chain_hi chain_ref sky130_fd_pr__nfet_01v8 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated
XMBH1 gate_hi gate_hi chain_hi chain_ref sky130_fd_pr__nfet_01v8 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated
XMBH2 gate_hi gate_hi chain_hi chain_ref sky130_fd_pr__nfet_01v8 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated
XMBH3 gate_hi gate_hi chain_hi chain_ref sky130_fd_pr__nfet_01v8 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated
XMBH4 gate_hi gate_hi chain_hi chain_ref sky130_fd_pr__nfet_01v8 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated
XMBH5 gate_hi gate_hi chain_hi chain_ref sky130_fd_pr__nfet_01v8 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated

* lower module, chain_ref over chain_lo, same densities at 3 uA
XMAL0 chain_ref gate_lo chain_lo chain_lo sky130_fd_pr__nfet_01v8 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMAL1 chain_ref gate_lo chain_lo chain_lo sky130_fd_pr__nfet_01v8 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMAL2 chain_ref gate_lo chain_lo chain_lo sky130_fd_pr__nfet_01v8 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMBL0 gate_lo gate_lo chain_ref chain_lo sky130_fd_pr__nfet_01v8 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated
XMBL1 gate_lo gate_lo chain_ref chain_lo sky130_fd_pr__nfet_01v8 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated
XMBL2 gate_lo gate_lo chain_ref chain_lo sky130_fd_pr__nfet_01v8 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated
XMBL3 gate_lo gate_lo chain_ref chain_lo sky130_fd_pr__nfet_01v8 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated
XMBL4 gate_lo gate_lo chain_ref chain_lo sky130_fd_pr__nfet_01v8 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated
XMBL5 gate_lo gate_lo chain_ref chain_lo sky130_fd_pr__nfet_01v8 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated

* Chain foot. The PTAT chain current in poly lifts the chain as the followers' Vsg falls
* with temperature, which holds VREF near 0.9 V at every corner.
XRFOOT chain_lo VSS VSS sky130_fd_pr__res_high_po W=0.35 L=139 $ about 130 kOhm, 0.39 V at 3 uA

* Followers, pfet_01v8_lvt with each well tied to its source. Every follower runs 1 uA per
* W=10 L=0.5 unit, so their Vsg cancel in VTH_HI - VREF and VREF - VTH_LO.
XMPFH VTH_HI IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA for the comparator gate
XMFH drain_hi chain_hi VTH_HI VTH_HI sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two follower units
XMPFR VREF IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, sources the 8 uA clamp dump
XMFR drain_ref chain_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ten follower units
XMPFL VTH_LO IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA, VTH_LO only loads a comparator gate
XMFL VSS chain_lo VTH_LO VTH_LO sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one follower unit

* Drain resistors step the follower drains by Vth, so that every follower sees the same Vsd
* and their DIBL cancels along with Vsg.
XRDH drain_hi VSS VSS sky130_fd_pr__res_high_po W=0.35 L=107 $ 110 kOhm, 0.22 V at 2 uA
XRDR drain_ref VSS VSS sky130_fd_pr__res_high_po W=0.35 L=10.35 $ 11.5 kOhm, 0.115 V at 10 uA
XRDP drain_pre VSS VSS sky130_fd_pr__res_high_po W=0.35 L=13.41 $ 14.6 kOhm, 0.22 V at 15 uA

* precharge follower on the upper module, apart from the comparator's VTH_HI
XMPFP VPRE IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 15 uA, slews a precharge back in about 30 ns
XMFP drain_pre chain_hi VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 m=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fifteen follower units, the VTH_HI density

* decoupling
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 $ 10 pF takes a packet's return charge
XCHI VTH_HI VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 2 pF filters the comparator threshold
XCPRE VPRE VSS sky130_fd_pr__cap_mim_m3_1 W=39 L=39 $ 3 pF, small so that the follower settles fast
XCCHAIN chain_hi VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 2 pF against the VPRE follower's gate coupling

C_CHAIN_REF chain_ref VSS 20f $ wire-load estimate
C_GATE_HI gate_hi VSS 10f $ wire-load estimate
C_GATE_LO gate_lo VSS 10f $ wire-load estimate
C_VPRE VPRE VSS 100f $ wire-load estimate

.ends threshold
