* warbl packet timer
.subckt packet_timer VDD VSS IB UP DN RST PRE_A UPS_A DNS_A PRE_B UPS_B DNS_B SPK_UP SPK_DN

* request and reset-dominant busy latch
XG_NORUD UP DN VSS VSS VDD VDD NOR_UD sky130_fd_sc_hd__nor2_1
XG_TRIG NOR_UD RST VSS VSS VDD VDD TRIG sky130_fd_sc_hd__nor2_1
XG_RSTB RST VSS VSS VDD VDD RST_B sky130_fd_sc_hd__inv_1
XG_CLR DONE RST HOLD VSS VSS VDD VDD CLEAR sky130_fd_sc_hd__or3_1
XG_BUSY CLEAR BUSY_N VSS VSS VDD VDD BUSY sky130_fd_sc_hd__nor2_1
XG_BUSYN TRIG BUSY VSS VSS VDD VDD BUSY_N sky130_fd_sc_hd__nor2_1
XG_BUSYB BUSY VSS VSS VDD VDD BUSY_B sky130_fd_sc_hd__inv_1

* hold-off ramp
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA reference diode
XMR RAMP IB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA PTAT ramp current
XMD RAMP BUSY_B VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties the ramp well inside HOLD
XCR RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25 $ about 1.25 pF, T_min near 320 ns at typical and above 250 ns at ff_hot
XMI1 DONE_B RAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L limits crowbar current on the slow ramp
XMI2 DONE_B RAMP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS, trip point near mid supply
XG_DONE DONE_B VSS VSS VDD VDD DONE sky130_fd_sc_hd__inv_1

* break, update, make
XG_D1A BUSY VSS VSS VDD VDD BUSY_D0 sky130_fd_sc_hd__dlygate4sd3_1
XG_D1B BUSY_D0 VSS VSS VDD VDD BUSY_D1 sky130_fd_sc_hd__dlygate4sd3_1
XG_D2A BUSY_D1 VSS VSS VDD VDD BUSY_DX sky130_fd_sc_hd__dlygate4sd3_1
XG_D2B BUSY_DX VSS VSS VDD VDD BUSY_DY sky130_fd_sc_hd__dlygate4sd3_1
XG_D2C BUSY_DY VSS VSS VDD VDD BUSY_D2 sky130_fd_sc_hd__dlygate4sd3_1
XG_BLANK BUSY_D2 BUSY VSS VSS VDD VDD BLANK sky130_fd_sc_hd__and2b_1

* A retrigger waits until the ramp is empty. Without HOLD, a request still present at the end of the hold-off set
* the latch again as soon as the ramp fell below the trip point, and the next hold-off started half full.
XG_HOLD BUSY BUSY_D2 VSS VSS VDD VDD HOLD sky130_fd_sc_hd__and2b_1

* state: capacitor on SUM, its orientation, and whether one is there
XF_SEL BUSY_D1 SEL_B RST_B VSS VSS VDD VDD SEL sky130_fd_sc_hd__dfstp_1
XG_SELB SEL VSS VSS VDD VDD SEL_B sky130_fd_sc_hd__inv_1
XF_TYPE BUSY_D1 UP RST_B VSS VSS VDD VDD TYPE sky130_fd_sc_hd__dfrtp_1
XG_TYPEB TYPE VSS VSS VDD VDD TYPE_B sky130_fd_sc_hd__inv_1
XF_VALID BUSY_D1 VDD RST_B VSS VSS VDD VDD VALID sky130_fd_sc_hd__dfrtp_1

* spike toggles
* They are clocked at the end of the hold-off, because TYPE is then long settled; clocked a few ns after it, the
* toggle raced TYPE at ss_cold.
XG_NUP SPK_UP TYPE VSS VSS VDD VDD NEXT_UP sky130_fd_sc_hd__xor2_1
XG_NDN SPK_DN TYPE VSS VSS VDD VDD NEXT_DN sky130_fd_sc_hd__xnor2_1
XF_UP BUSY_B NEXT_UP RST_B VSS VSS VDD VDD SPK_UP sky130_fd_sc_hd__dfrtp_1
XF_DN BUSY_B NEXT_DN RST_B VSS VSS VDD VDD SPK_DN sky130_fd_sc_hd__dfrtp_1

* switch phases
XG_ONA SEL VALID VSS VSS VDD VDD ON_A sky130_fd_sc_hd__and2b_1
XG_ONB VALID SEL VSS VSS VDD VDD ON_B sky130_fd_sc_hd__and2_1
XG_UPA BLANK ON_A TYPE VSS VSS VDD VDD UPS_A sky130_fd_sc_hd__and3b_1
XG_DNA BLANK ON_A TYPE_B VSS VSS VDD VDD DNS_A sky130_fd_sc_hd__and3b_1
XG_PREA BLANK ON_A VSS VSS VDD VDD PRE_A sky130_fd_sc_hd__nor2_1
XG_UPB BLANK ON_B TYPE VSS VSS VDD VDD UPS_B sky130_fd_sc_hd__and3b_1
XG_DNB BLANK ON_B TYPE_B VSS VSS VDD VDD DNS_B sky130_fd_sc_hd__and3b_1
XG_PREB BLANK ON_B VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__nor2_1

C_RAMP RAMP VSS 5f $ wire-load estimate
.ends packet_timer
