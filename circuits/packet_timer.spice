* warbl packet timer

* gates
.subckt timer_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ minimum-area logic
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the NMOS for a balanced edge
.ends timer_inv

.subckt timer_nand2 A B Y VDD VSS
XMN1 Y A MID VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ stacked pair, twice the inverter NMOS
XMN2 MID B VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ stacked pair
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ parallel pull-up
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ parallel pull-up
.ends timer_nand2

.subckt timer_nand3 A B C Y VDD VSS
XMN1 Y A MID1 VSS sky130_fd_pr__nfet_01v8 W=1.95 L=0.15 ad=0.566 as=0.566 pd=4.48 ps=4.48 $ stack of three, three times the inverter NMOS
XMN2 MID1 B MID2 VSS sky130_fd_pr__nfet_01v8 W=1.95 L=0.15 ad=0.566 as=0.566 pd=4.48 ps=4.48 $ stack of three
XMN3 MID2 C VSS VSS sky130_fd_pr__nfet_01v8 W=1.95 L=0.15 ad=0.566 as=0.566 pd=4.48 ps=4.48 $ stack of three
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ parallel pull-up
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ parallel pull-up
XMP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ parallel pull-up
.ends timer_nand3

.subckt timer_nor2 A B Y VDD VSS
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ parallel pull-down
XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ parallel pull-down
XMP1 Y A MID VDD sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ stacked pair, twice the inverter PMOS
XMP2 MID B VDD VDD sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ stacked pair
.ends timer_nor2

.subckt timer_tg A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic pass gate
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ logic pass gate
.ends timer_tg

* Static D latch, transparent while EN. CLR_B low forces Q low.
* The 100 fF on X keeps the latch from resolving faster than the simulator's time step. With bare gate
* capacitance a latch could take either state within one step when its enable or reset changed.
.subckt timer_latch D Q EN ENB CLR_B VDD VSS
XIN D X EN ENB VDD VSS timer_tg
XCX X VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ 100 fF of state memory
XFB Q X ENB EN VDD VSS timer_tg
XG X CLR_B QB VDD VSS timer_nand2
XQ QB Q VDD VSS timer_inv
.ends timer_latch

* The same latch with SET high forcing Q high.
.subckt timer_latch_set D Q EN ENB SET VDD VSS
XIN D X EN ENB VDD VSS timer_tg
XCX X VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ 100 fF of state memory
XFB Q X ENB EN VDD VSS timer_tg
XG X SET QB VDD VSS timer_nor2
XQ QB Q VDD VSS timer_inv
.ends timer_latch_set

* Y = A xor B, as a multiplexer of A and its complement
.subckt timer_xor A B Y VDD VSS
XIA A AB VDD VSS timer_inv
XIB B BB VDD VSS timer_inv
XT0 A Y BB B VDD VSS timer_tg
XT1 AB Y B BB VDD VSS timer_tg
.ends timer_xor

.subckt packet_timer VDD VSS IB UP DN RST PRE_A UPS_A DNS_A PRE_B UPS_B DNS_B SPK_UP SPK_DN

* request and reset-dominant busy latch
XG_NREQ UP DN NREQ VDD VSS timer_nor2
XG_SET NREQ RST SET VDD VSS timer_nor2
XG_RSTB RST RST_B VDD VSS timer_inv
XG_CLRN DONE RST CLR_N1 VDD VSS timer_nor2
XG_CLR CLR_N1 HOLD_B CLEAR VDD VSS timer_nand2
XG_BUSY CLEAR BUSY_N BUSY VDD VSS timer_nor2
XG_BUSYN SET BUSY BUSY_N VDD VSS timer_nor2
XG_BUSYB BUSY BUSY_B VDD VSS timer_inv
XCB1 BUSY VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ 100 fF of state memory, as in the latches
XCB2 BUSY_N VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ 100 fF of state memory

* busy delayed by about 40 ns, for non-overlapping latch enables
XD1 BUSY D1 VDD VSS timer_dly
XD2 D1 D2 VDD VSS timer_dly
XD3 D2 D3 VDD VSS timer_dly
XD4 D3 D4 VDD VSS timer_dly
XD5 D4 D5 VDD VSS timer_dly
XD6 D5 BUSY_D VDD VSS timer_dly

* A retrigger waits while the delayed busy is still high, so the hold-off ramp starts empty.
XG_HOLDB BUSY_B BUSY_D HOLD_B VDD VSS timer_nand2

* latch enables: masters while idle, slaves while busy, never both
* Masters close two stages after busy, so that a request that set busy has reached their inputs.
XG_ME D2 BUSY_D MASTER_EN VDD VSS timer_nor2
XG_MEB MASTER_EN MASTER_ENB VDD VSS timer_inv
XG_SEB BUSY BUSY_D SLAVE_ENB VDD VSS timer_nand2
XG_SE SLAVE_ENB SLAVE_EN VDD VSS timer_inv

* bias for both ramps
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA reference diode

* hold-off ramp, T_min
XMR RAMP IB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA PTAT ramp current
XMD RAMP BUSY_B VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties the ramp within the busy delay
XCR RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25 $ about 1.25 pF, T_min near 320 ns at typical and above 250 ns at ff_hot
XMI1 DONE_B RAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L limits crowbar current on the slow ramp
XMI2 DONE_B RAMP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS, trip point near mid supply
XG_DONE DONE_B DONE VDD VSS timer_inv

* make ramp: switches stay open for about 70 ns after an event while the state settles
XMM MRAMP IB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA, same unit as the hold-off ramp
XMMD MRAMP BUSY_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets the make ramp between events
XCM MRAMP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ 240 fF, about 70 ns to the trip point, after the slaves have settled
XMM1 MAKE_B MRAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L limits crowbar current
XMM2 MAKE_B MRAMP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS
XG_MAKE MAKE_B MAKE VDD VSS timer_inv
XG_ENB BUSY MAKE_B BLANK_B VDD VSS timer_nand2

* state, master-slave on the busy edge: capacitor on SUM, its orientation, whether one is there
XG_SELB SEL SEL_B VDD VSS timer_inv
XL_SELM SEL_B SEL_M MASTER_EN MASTER_ENB RST_B VDD VSS timer_latch
XL_SELS SEL_M SEL SLAVE_EN SLAVE_ENB RST VDD VSS timer_latch_set
XL_ORIM UP ORI_M MASTER_EN MASTER_ENB RST_B VDD VSS timer_latch
XL_ORIS ORI_M ORI SLAVE_EN SLAVE_ENB RST_B VDD VSS timer_latch
XL_VALID VDD VALID SLAVE_EN SLAVE_ENB RST_B VDD VSS timer_latch

* spike toggles
XG_NUP SPK_UP UP NEXT_UP VDD VSS timer_xor
XG_NDN SPK_DN DN NEXT_DN VDD VSS timer_xor
XL_UPM NEXT_UP UP_M MASTER_EN MASTER_ENB RST_B VDD VSS timer_latch
XL_UPS UP_M SPK_UP SLAVE_EN SLAVE_ENB RST_B VDD VSS timer_latch
XL_DNM NEXT_DN DN_M MASTER_EN MASTER_ENB RST_B VDD VSS timer_latch
XL_DNS DN_M SPK_DN SLAVE_EN SLAVE_ENB RST_B VDD VSS timer_latch

* switch phases
XG_ORIB ORI ORI_B VDD VSS timer_inv
XG_ONAN VALID SEL_B ON_A_B VDD VSS timer_nand2
XG_ONBN VALID SEL ON_B_B VDD VSS timer_nand2
XG_ONA ON_A_B ON_A VDD VSS timer_inv
XG_ONB ON_B_B ON_B VDD VSS timer_inv
XG_UPAN BLANK_B ON_A ORI UPS_A_B VDD VSS timer_nand3
XG_UPA UPS_A_B UPS_A VDD VSS timer_inv
XG_DNAN BLANK_B ON_A ORI_B DNS_A_B VDD VSS timer_nand3
XG_DNA DNS_A_B DNS_A VDD VSS timer_inv
XG_PREAN BLANK_B ON_A_B PRE_A_B VDD VSS timer_nand2
XG_PREA PRE_A_B PRE_A VDD VSS timer_inv
XG_UPBN BLANK_B ON_B ORI UPS_B_B VDD VSS timer_nand3
XG_UPB UPS_B_B UPS_B VDD VSS timer_inv
XG_DNBN BLANK_B ON_B ORI_B DNS_B_B VDD VSS timer_nand3
XG_DNB DNS_B_B DNS_B VDD VSS timer_inv
XG_PREBN BLANK_B ON_B_B PRE_B_B VDD VSS timer_nand2
XG_PREB PRE_B_B PRE_B VDD VSS timer_inv

C_RAMP RAMP VSS 5f $ wire-load estimate
.ends packet_timer

* slow inverter for the busy delay
* Each stage is about 3 ns. With the first cut's 0.3 ns stages the simulator could settle the whole chain within one
* time step, and the master and slave latches were then transparent together.
.subckt timer_dly A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L, weak drive
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=2 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS
XMC VSS Y VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gate capacitor, about 75 fF
.ends timer_dly
