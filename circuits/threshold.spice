* warbl threshold generator

.subckt threshold VDD VSS IB VREF VTH_HI VTH_LO VPRE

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

* Followers, pfet_01v8_lvt with each well tied to its source, L = 4 for matching, 1 uA a unit.
* The VTH_HI and VPRE units are half as wide as the VREF unit, so their Vsg is larger by about
* 55 mV. That step falls a little slower than PTAT with temperature and bends the other way
* from the module, which leaves Vth within 0.35 % of PTAT. VTH_LO's unit is twice as wide.

* VTH_HI, 2 uA for the comparator gates
XMPFH0 VTH_HI IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMPFH1 VTH_HI IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMFH0 drain_hi chain_hi VTH_HI VTH_HI sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, twice the VREF density
XMFH1 drain_hi chain_hi VTH_HI VTH_HI sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, twice the VREF density

* VREF, 14 uA, sources the 8 uA clamp dump and recovers from a down make within 400 ns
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
XMFR0 drain_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR1 drain_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR2 drain_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR3 drain_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR4 drain_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR5 drain_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR6 drain_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR7 drain_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR8 drain_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR9 drain_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR10 drain_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR11 drain_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR12 drain_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit
XMFR13 drain_ref gate_ref VREF VREF sky130_fd_pr__pfet_01v8_lvt W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower unit

* VTH_LO, 1 uA for a comparator gate
XMPFL0 VTH_LO IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit
XMFL0 VSS chain_lo VTH_LO VTH_LO sky130_fd_pr__pfet_01v8_lvt W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ follower unit, half the VREF density

* VPRE, apart from the comparator's VTH_HI
XMPFP0 VPRE IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source unit, fourteen bring VPRE back within 400 ns of a make at ss_cold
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
XMFP0 drain_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP1 drain_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP2 drain_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP3 drain_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP4 drain_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP5 drain_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP6 drain_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP7 drain_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP8 drain_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP9 drain_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP10 drain_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP11 drain_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP12 drain_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit
XMFP13 drain_pre gate_pre VPRE VPRE sky130_fd_pr__pfet_01v8_lvt W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower unit, the VTH_HI unit

* Gate filters. Each packet moves VPRE and VREF by tens of mV, and the large followers' gate
* capacitance would carry that into the chain and move VTH_HI by up to 10 mV. The VPRE and
* VREF follower gates hang on their own capacitors behind poly resistors. No DC flows in these
* resistors, so they set no offset.
XRPG chain_hi gate_pre VSS sky130_fd_pr__res_high_po W=0.35 L=400 $ about 400 kOhm, 5 us with XCPG
XCPG gate_pre VSS sky130_fd_pr__cap_mim_m3_1 W=80 L=80 $ 13 pF, six times the VPRE followers' gate
XRRG chain_ref gate_ref VSS sky130_fd_pr__res_high_po W=0.35 L=400 $ about 400 kOhm, 8 us with XCRG
XCRG gate_ref VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 $ 20 pF, six times the VREF followers' gate

* Drain resistors step the follower drains with their sources, so that the VTH_HI, VPRE and
* VREF followers see about the same Vsd.
XRDH drain_hi VSS VSS sky130_fd_pr__res_high_po W=0.35 L=107 $ 110 kOhm, 0.22 V at 2 uA
XRDR drain_ref VSS VSS sky130_fd_pr__res_high_po W=0.35 L=7.5 $ 0.11 V at 14 uA
XRDP drain_pre VSS VSS sky130_fd_pr__res_high_po W=0.35 L=15.4 $ 16 kOhm, drain_pre near drain_hi

* decoupling
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25 $ 1.3 pF; more only slows the VREF follower after a down make
XCHI VTH_HI VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 2 pF filters the comparator threshold
XCCHAIN chain_hi VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 2 pF holds chain_hi against the VTH_HI follower's gate

C_CHAIN_REF chain_ref VSS 20f $ wire-load estimate
C_GATE_HI gate_hi VSS 10f $ wire-load estimate
C_GATE_LO gate_lo VSS 10f $ wire-load estimate
C_VPRE VPRE VSS 100f $ wire-load estimate

.ends threshold
