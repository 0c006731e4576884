* warbl preamplifier
.subckt preamp VDD VSS INP INN IB IOUT

* bias diode and tail
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA reference, low Vov keeps the tail saturated at ss_cold
XMT1 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ tail unit, six units give 60 uA
XMT2 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ tail unit
XMT3 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ tail unit
XMT4 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ tail unit
XMT5 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ tail unit
XMT6 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ tail unit

* input pair, each half of a quad
XM1A D1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.6 ps=400.6 $ W/L=100 per finger for gm/Id near 14, 400 um2 for offset and flicker
XM1B D1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.6 ps=400.6 $ second finger of the INP half
XM2A D2 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.6 ps=400.6 $ matches XM1A
XM2B D2 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.6 ps=400.6 $ matches XM1B

* NMOS loads and mirrors
XMN1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ L=10 for flicker, moderate inversion at 30 uA
XMN2 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XMN1
XMN3 D3 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ output ratio 1
XMN4 IOUT D2 VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ output ratio 1, sinks from SUM

* PMOS output mirror
XMP3 D3 D3 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ L=4 for flicker and matching
XMP4 IOUT D3 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XMP3

C_tail TAIL VSS 50f $ wire-load estimate
C_out IOUT VSS 50f $ wire-load estimate
.ends preamp
