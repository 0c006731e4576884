* warbl threshold generator

.subckt threshold VDD VSS IB VREF VREF_AMP VTH_HI VTH_LO VPRE

* bias mirror, 1 uA units
XMPB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, five take the 5 uA IB_TH sink; regular Vt and L = 8 for matching
XMPB1 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
XMPB2 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
XMPB3 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
XMPB4 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
XMPGH0 gate_hi IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ upper MB current
XMPXH0 chain_hi IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ upper MA extra current, MA carries two units
XMPGL0 gate_lo IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lower MB current; lower MA carries all three

* Modules, nfet_01v8 in their own isolated p-wells (deep n-well), each well tied to its MA
* source. At 1 uA on W = 3, L = 16 units they run near moderate inversion, where the module
* voltage rises a little faster than PTAT and bows less than deeper in weak inversion. The
* followers' density step below takes the slope back out.

* upper module, chain_hi over chain_ref
XMAH0 chain_hi gate_hi chain_ref chain_ref sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMAH1 chain_hi gate_hi chain_ref chain_ref sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMAH2 chain_hi gate_hi chain_ref chain_ref sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMAH3 chain_hi gate_hi chain_ref chain_ref sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMAH4 chain_hi gate_hi chain_ref chain_ref sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMAH5 chain_hi gate_hi chain_ref chain_ref sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMAH6 chain_hi gate_hi chain_ref chain_ref sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMBH0 gate_hi gate_hi chain_hi chain_ref sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated
XMBH1 gate_hi gate_hi chain_hi chain_ref sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated
XMBH2 gate_hi gate_hi chain_hi chain_ref sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated
XMBH3 gate_hi gate_hi chain_hi chain_ref sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated

* lower module, chain_ref over chain_lo, at 3 uA
XMAL0 chain_ref gate_lo chain_lo chain_lo sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMAL1 chain_ref gate_lo chain_lo chain_lo sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMAL2 chain_ref gate_lo chain_lo chain_lo sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMAL3 chain_ref gate_lo chain_lo chain_lo sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMAL4 chain_ref gate_lo chain_lo chain_lo sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMAL5 chain_ref gate_lo chain_lo chain_lo sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMAL6 chain_ref gate_lo chain_lo chain_lo sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMAL7 chain_ref gate_lo chain_lo chain_lo sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MA unit, triode
XMBL0 gate_lo gate_lo chain_ref chain_lo sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated
XMBL1 gate_lo gate_lo chain_ref chain_lo sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated
XMBL2 gate_lo gate_lo chain_ref chain_lo sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated
XMBL3 gate_lo gate_lo chain_ref chain_lo sky130_fd_pr__nfet_01v8 W=3 L=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MB unit, saturated

* Chain foot. The PTAT chain current in poly lifts the chain as the followers' Vsg falls
* with temperature, which holds VREF near 0.9 V at every corner.
XRFOOT chain_lo VSS VSS sky130_fd_pr__res_high_po W=0.35 L=95.42 $ about 100 kOhm, 0.29 V at 3 uA

* Followers, pfet_01v8_lvt with each well tied to its source, L = 4 for matching, 1 uA a unit,
* every one a repeated instance so that each draws its own mismatch. The VTH_HI and VPRE units
* are half as wide as the VREF unit, so their Vsg is larger by about 55 mV. That step falls a
* little slower than PTAT with temperature and bends the other way from the module, which leaves
* Vth within 0.35 % of PTAT. VTH_LO's unit is twice as wide.
*
* VREF and VPRE are super source followers: each follower unit's current is fixed by an nfet
* sink unit at its drain, and a shunt nfet on the output, driven from the drains, takes what the
* source units give beyond that. A packet that pushes or pulls the output moves the shunt's
* current instead of the followers' Vsg, so the packet voltage VPRE - VREF does not depend on
* the packet rate. The shunt can give back at most its own standing current, which sets the
* number of source units.

* sink bias: four source units into four nfet diode units, 1 uA each

XMPN0 nbias IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit for the sink bias
XMPN1 nbias IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit for the sink bias
XMPN2 nbias IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit for the sink bias
XMPN3 nbias IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit for the sink bias
XMNB0 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit, the sink unit; four average the sinks' reference
XMNB1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit, the sink unit; four average the sinks' reference
XMNB2 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit, the sink unit; four average the sinks' reference
XMNB3 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit, the sink unit; four average the sinks' reference

* VTH_HI, 6 uA for the comparator gates; six followers at the VPRE unit's density, each
* repeated, hold Vth's offset over mismatch within the PTAT row's budget
XMPFH0 VTH_HI IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFH1 VTH_HI IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFH2 VTH_HI IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFH3 VTH_HI IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFH4 VTH_HI IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFH5 VTH_HI IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMFH0 drain_hi chain_hi VTH_HI VTH_HI sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, twice the VREF density
XMFH1 drain_hi chain_hi VTH_HI VTH_HI sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, twice the VREF density
XMFH2 drain_hi chain_hi VTH_HI VTH_HI sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, twice the VREF density
XMFH3 drain_hi chain_hi VTH_HI VTH_HI sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, twice the VREF density
XMFH4 drain_hi chain_hi VTH_HI VTH_HI sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, twice the VREF density
XMFH5 drain_hi chain_hi VTH_HI VTH_HI sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, twice the VREF density
XMDH drain_hi drain_hi VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ diode at the VPRE shunt's density, so the VTH_HI and VPRE followers see the same Vsd

* VREF: 14 follower units on 14 sinks; 24 source units leave the shunt 10 uA, which covers the
* 8 uA clamp dump
XMPFR0 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR1 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR2 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR3 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR4 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR5 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR6 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR7 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR8 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR9 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR10 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR11 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR12 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR13 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR14 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR15 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR16 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR17 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR18 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR19 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR20 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR21 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR22 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFR23 VREF IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMFR0 x_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR1 x_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR2 x_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR3 x_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR4 x_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR5 x_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR6 x_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR7 x_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR8 x_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR9 x_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR10 x_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR11 x_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR12 x_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR13 x_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMSR0 x_ref nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSR1 x_ref nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSR2 x_ref nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSR3 x_ref nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSR4 x_ref nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSR5 x_ref nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSR6 x_ref nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSR7 x_ref nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSR8 x_ref nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSR9 x_ref nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSR10 x_ref nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSR11 x_ref nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSR12 x_ref nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSR13 x_ref nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMNR VREF x_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ shunt, 10 uA in weak inversion
XCXR x_ref zero_ref sky130_fd_pr__cap_mim_m3_1 W=45 L=45 $ 4 pF, the loop's dominant pole
XRZR zero_ref VSS VSS sky130_fd_pr__res_high_po W=0.35 L=7 $ 7 kOhm, a zero near the output's pole with a packet capacitor on VREF

* VTH_LO, 1 uA for a comparator gate
XMPFL0 VTH_LO IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMFL0 drain_lo chain_lo VTH_LO VTH_LO sky130_fd_pr__pfet_01v8_lvt W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ follower unit, half the VREF density
XMDL drain_lo drain_lo VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode at the shunts' density, so that VTH_LO's follower sees the VREF follower's Vsd

* VPRE, apart from the comparator's VTH_HI: 14 follower units on 14 sinks; 28 source units leave
* the shunt 14 uA, which returns VPRE within 400 ns of an up make at ss_cold
XMPFP0 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP1 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP2 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP3 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP4 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP5 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP6 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP7 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP8 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP9 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP10 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP11 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP12 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP13 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP14 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP15 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP16 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP17 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP18 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP19 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP20 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP21 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP22 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP23 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP24 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP25 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP26 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFP27 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMFP0 x_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP1 x_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP2 x_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP3 x_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP4 x_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP5 x_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP6 x_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP7 x_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP8 x_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP9 x_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP10 x_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP11 x_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP12 x_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP13 x_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMSP0 x_pre nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSP1 x_pre nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSP2 x_pre nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSP3 x_pre nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSP4 x_pre nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSP5 x_pre nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSP6 x_pre nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSP7 x_pre nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSP8 x_pre nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSP9 x_pre nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSP10 x_pre nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSP11 x_pre nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSP12 x_pre nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMSP13 x_pre nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, sets the follower unit's 1 uA
XMNP VPRE x_pre VSS VSS sky130_fd_pr__nfet_01v8_lvt W=56 L=0.5 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ shunt, 14 uA in weak inversion
XCXP x_pre zero_pre sky130_fd_pr__cap_mim_m3_1 W=45 L=45 $ 4 pF, the loop's dominant pole
XRZP zero_pre VSS VSS sky130_fd_pr__res_high_po W=0.35 L=7 $ 7 kOhm, a zero near the output's pole with a packet capacitor on VPRE

* VREF_AMP, a copy of VREF for the integrator amplifier's positive input. VREF takes the packet,
* dump and reset currents, and near the integrator loop's crossover SUM drives it through the
* reset switch and the packet capacitors, so an amplifier input on VREF closes a second loop
* around the amplifier. This plain follower shares the VREF followers' filtered gate and carries
* only gate current, so VREF_AMP follows VREF's slow moves and not its fast ones. The auto-zero
* stores the offset between the two.
XMPFA0 VREF_AMP IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit, sets the follower's 1 uA
XMFA0 drain_amp gate_ref VREF_AMP VREF_AMP sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ the VREF follower unit, at its density
XMDA drain_amp drain_amp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode at the shunts' density, the VREF followers' Vsd
XCA VREF_AMP VSS sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ 1 pF against the amplifier input's coupling, 33 ns with the follower

* Gate filters. Each packet moves VPRE and VREF by tens of mV, and the large followers' gate
* capacitance would carry that into the chain and move VTH_HI by up to 10 mV. The VPRE and
* VREF follower gates hang on their own capacitors behind poly resistors. No DC flows in these
* resistors, so they set no offset. The super source followers bring VPRE and VREF back within
* 400 ns, so the filters need only outlast a make; at 400 kOhm they held the packet voltage
* 7 % off 37.5 us after the supply ramp.
XRPG chain_hi gate_pre VSS sky130_fd_pr__res_high_po W=0.35 L=50 $ about 50 kOhm, 0.7 us with XCPG, so that the gate settles within 25 us of the supply
XCPG gate_pre VSS sky130_fd_pr__cap_mim_m3_1 W=80 L=80 $ 13 pF, six times the VPRE followers' gate
XRRG chain_ref gate_ref VSS sky130_fd_pr__res_high_po W=0.35 L=50 $ about 50 kOhm, 1 us with XCRG
XCRG gate_ref VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 $ 20 pF, six times the VREF followers' gate

* decoupling
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25 $ 1.3 pF; more would lower the output pole of the VREF follower loop
XCHI VTH_HI VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 2 pF filters the comparator threshold
XCCHAIN chain_hi VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 2 pF holds chain_hi against the VTH_HI follower's gate

C_CHAIN_REF chain_ref VSS 20f $ wire-load estimate
C_GATE_HI gate_hi VSS 10f $ wire-load estimate
C_GATE_LO gate_lo VSS 10f $ wire-load estimate
C_VPRE VPRE VSS 100f $ wire-load estimate
C_VREF_AMP VREF_AMP VSS 50f $ wire-load estimate

.ends threshold
