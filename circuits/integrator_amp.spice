* warbl integrator amplifier, cascoded first stage and shunt compensation
.subckt integrator_amp VDD VSS IB INP INM OUT

* bias
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference diode for the 5 uA PTAT sink
XMB1 NB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of the reference, 1.25 uA
XMB2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS reference, L=4 like the tail it sets
XMB3 VC IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.25 uA into the cascode bias diode

* The cascode gate is a regular-Vt diode standing on TAIL, so it sits one Vt step above the
* lvt pair's gates and gives the pair about 0.17 V of Vds at every corner, VREF included.
XMB4 VC VC TAIL VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow for a Vgs well above the cascode's

* first stage
XMT TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten NMOS references, 12.5 uA with the diode's 1.25 uA in it
XM1A P1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, gm1 about 130 uS a side
XM1B P1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second finger for the common centroid
XM2A P2 INM TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM1A, INM on the diode side so OUT inverts it
XM2B P2 INM TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM1B
XMC1 A VC P1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, leaves the load's ro as the stage's output resistance
XMC2 DA VC P2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMC1
XMP2 DA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the second stage's current density, so A sits at DA
XMP1 A DA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XMP2

* Shunt compensation at A. No capacitor spans the second stage, so a ramp at OUT needs only a
* static step at A and the first stage's input stays within tens of uV of its null.
XRZ A CZ VSS sky130_fd_pr__res_high_po W=0.35 L=27 $ about 25 kohm, the stage's gain above the zero and A's parasitic pole near 100 MHz
XCS1 CZ VDD sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ two units, 2.1 pF, zero at about 3 MHz, under every state's crossover
XCS2 CZ VDD sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ Cs unit

* second stage
XM6 OUT A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=1 for gain, short enough that A's capacitance stays near 40 fF
XM7 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten NMOS references, about 18 uA

.ends integrator_amp
