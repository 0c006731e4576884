* warbl integrator amplifier, two-stage Miller
.subckt integrator_amp VDD VSS IB INP INM OUT

* bias, 5 uA PTAT from IB
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference diode
XMB1 NB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA to the NMOS diode
XMB2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS unit, 5 uA

* first stage
XMT1 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit, four give 20 uA
XMT2 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
XMT3 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
XMT4 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
XM1 A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt keeps the tail saturated with the inputs at VREF, weak inversion for gm
XM2 DA INM TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XM1, SUM on the diode side so OUT inverts SUM
XMP2 DA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt load, A near 1.1 V
XMP1 A DA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMP2

* second stage
XM6 OUT A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 3.75 times XMP1, set for the least SUM offset at tt against XM7's higher Vds
XM7 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ six NMOS units, 30 uA
XRZ A CZ VSS sky130_fd_pr__res_high_po W=0.69 L=19.3 $ about 9 kohm, a width the layout generator draws, puts the Miller zero under the second pole
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF, phase margin over 60 deg with SUM within 0.5 mV at tt

.ends integrator_amp
