* warbl integrator amplifier, folded cascode
.subckt ctia VDD VSS IB INP INM OUT

* bias
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA reference diode
XMB1 NB IB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA to the NMOS diode
XMB2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail reference
XMB3 NC IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA for the NMOS cascode bias
XMB4 NC NC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.42 as=0.42 pd=2.58 ps=2.58 $ weak diode sets the NMOS cascode gate about 0.25 V above the mirror
XMB5 PC NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.42 as=0.42 pd=2.58 ps=2.58 $ 2.5 uA for the PMOS cascode bias
XMB6 PC PC VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=2 ad=0.42 as=0.42 pd=2.58 ps=2.58 $ weak diode sets the PMOS cascode gate

* input pair and tail
XMT TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail
XM1 F1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt keeps the tail saturated with inputs at VREF
XM2 F2 INM TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XM1

* folded branches
XMP1 F1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA source, twice the half tail
XMP2 F2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMP1
XMC1 X1 PC F1 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, short L for the folding pole
XMC2 OUT PC F2 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMC1
XMN5 X1 NC Y1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide-swing cascode
XMN6 OUT NC Y2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMN5
XMN3 Y1 X1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, L=2 for matching
XMN4 Y2 X1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMN3
.ends ctia
