* warbl preamplifier
.subckt preamp VDD VSS INP INN IB IOUT

* reference diode and tail, 15 uA a unit at 27 C (10 uA PTAT from IB plus the shaping branch)
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ lvt keeps IB near 1.1 V, room for the shaping follower's drain
XMT1 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ tail unit, four give 60 uA
XMT2 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ tail unit
XMT3 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ tail unit
XMT4 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ tail unit

* tail shaping
* A follower puts about one lvt Vgs across XRA and adds that current to IB, so the
* tail falls against PTAT by about 0.14 %/K and holds Gm*Ut/Ibias near flat.
XMS G IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.33 L=4 ad=1.55 as=1.55 pd=11.24 ps=11.24 $ 2.5 uA into the stack, which only sets its density
XNS1 G G M VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two lvt diodes, G about 1 V at ss_cold
XNS2 M M VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lower diode
XNA IB G SA VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower, denser than the stack so about one Vgs reaches XRA
XRA SA VSS VSS sky130_fd_pr__res_high_po W=0.35 L=105 $ about 96 kohm, 5 uA at 27 C, sets the shaped share of the tail

* input pair, six fingers a side for the common-centroid quad
XM1A D1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.6 ps=400.6 $ W/L=100 at 5 uA a finger, gm/Id near 17.7 at tt
XM1B D1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.6 ps=400.6 $ INP finger
XM1C D1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.6 ps=400.6 $ INP finger
XM1D D1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.6 ps=400.6 $ INP finger
XM1E D1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.6 ps=400.6 $ INP finger
XM1F D1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.6 ps=400.6 $ INP finger
XM2A D2 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.6 ps=400.6 $ matches XM1A
XM2B D2 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.6 ps=400.6 $ INN finger
XM2C D2 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.6 ps=400.6 $ INN finger
XM2D D2 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.6 ps=400.6 $ INN finger
XM2E D2 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.6 ps=400.6 $ INN finger
XM2F D2 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=200 L=2 ad=58 as=58 pd=400.6 ps=400.6 $ INN finger

* NMOS loads and mirrors
XMN1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=200 L=10 ad=58 as=58 pd=400.6 ps=400.6 $ wide and long for flicker, D1 near 0.6 V keeps the pair's Vsd at 85 C
XMN2 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=200 L=10 ad=58 as=58 pd=400.6 ps=400.6 $ matches XMN1
XMN3 S3 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=200 L=10 ad=58 as=58 pd=400.6 ps=400.6 $ ratio 1
XMN4 S4 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=200 L=10 ad=58 as=58 pd=400.6 ps=400.6 $ ratio 1, sinks from SUM
XMNC3 Y3 VCN S3 VSS sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode, holds S3 and S4 equal
XMNC4 IOUT VCN S4 VSS sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XMNC3

* NMOS cascode bias
* The mirror drains sit about 0.28 V up, below the diodes' 0.6 V. Both mirrors see
* the same drop, so it cancels at the output and frees headroom at 1.62 V.
XMBC VCN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.33 L=4 ad=1.55 as=1.55 pd=11.24 ps=11.24 $ 2.5 uA
XMNB VCN VCN RB VSS sky130_fd_pr__nfet_01v8 W=3.33 L=1 ad=0.97 as=0.97 pd=7.24 ps=7.24 $ cascode density, one twelfth of XMNC3 at a twelfth of its current
XRB RB VSS VSS sky130_fd_pr__res_high_po W=0.35 L=108 $ about 100 kohm, 0.25 V at 27 C

* lvt PMOS output mirror with a self-biased cascode
XMP3 Z3 X3 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=50 L=4 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ its Vsg spans its own and the cascode's margin from ff hot to ss hot with OUT at VREF
XMP4 Z4 X3 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=50 L=4 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ matches XMP3, ratio 1
XMPC3 X3 Y3 Z3 VDD sky130_fd_pr__pfet_01v8_lvt W=600 L=1 ad=174 as=174 pd=1200.58 ps=1200.58 $ wide for a low Vdsat, L=1 holds Z3 and Z4 equal
XMPC4 IOUT Y3 Z4 VDD sky130_fd_pr__pfet_01v8_lvt W=600 L=1 ad=174 as=174 pd=1200.58 ps=1200.58 $ matches XMPC3
XR3 X3 Y3 VSS sky130_fd_pr__res_high_po W=0.69 L=8.5 $ about 3.8 kohm at 30 uA, cascode gate 0.11 V under the mirror gate; balances the mirror's and cascode's margins

.ends preamp
