* warbl window comparator

.subckt comparator_half VDD VSS NB INP INM OUT
XMT TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail, twice the bias diode; 6.1 uA at tt, since XMB1 runs at a higher Vsd than XMB0
XM1 D1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, works with the tail saturated for inputs down to 0.7 V cold
XM2 D2 INM TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM1, 4 um2 keeps the CDS load near 10 fF
XMP1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt diode load leaves headroom at 1.62 V, L=1 halves the load capacitance for speed
XMP2 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMP1
* The cross-coupled pair, 1.1 times the diodes, gives a few mV of hysteresis. Without it the decision chattered
* on the slow CDS ramp, because kickback through the input capacitance pushed CDS back across the threshold.
XMX1 D1 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.2 L=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 1.1 times XMP1, a few mV of hysteresis
XMX2 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.2 L=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ matches XMX1
XMP3A Y D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up, two units of XMP1 for gain 2
XMP3B Y D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second unit, same W avoids a narrow-width offset
XMP4 D4 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the other side to the NMOS mirror
XMN4 D4 D4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror diode, short L for speed
XMN5A Y D4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-down, two units of XMN4 to match XMP3
XMN5B Y D4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second unit
XMI1 YB Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ squares up the push-pull node
XMI2 YB Y VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the NMOS for a balanced edge
XMI3 OUT YB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ output driver
XMI4 OUT YB VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the NMOS for a balanced edge
.ends comparator_half

.subckt comparator VDD VSS IB CDS VTH_HI VTH_LO UP DN

* bias
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA reference diode
XMB1 NB IB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA to the tail diode
XMB2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail reference

* UP fires above VTH_HI, DN below VTH_LO
XUP VDD VSS NB CDS VTH_HI UP comparator_half
XDN VDD VSS NB VTH_LO CDS DN comparator_half
.ends comparator
