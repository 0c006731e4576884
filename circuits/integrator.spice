* warbl integrator: auto-zeroed amplifier, Cint, CDS capacitor and three packet capacitors

.subckt integrator_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ local switch driver
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the NMOS for a balanced edge
.ends integrator_inv

* The T-side drivers lag the B side by about half a nanosecond, so a packet's charge is fixed
* by plate B leaving SUM and T's switch charge never reaches SUM.
.subckt integrator_lag A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel for the lag
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS
.ends integrator_lag

.subckt integrator_tg A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for a low Ron near 0.9 V at 1.62 V
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, minimum L, twice W against mobility
.ends integrator_tg

* T switches twice as wide as the B switches, for the packet's speed at ss_cold. Their charge
* goes into VPRE or VREF, never into SUM.
.subckt integrator_tg_wide A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for a low Ron near 0.9 V at 1.62 V
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS against mobility
.ends integrator_tg_wide

.subckt integrator_tg_small A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small for its charge, Caz settles in tens of ns
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ conducts at ss_cold, where the NMOS barely does
.ends integrator_tg_small

.subckt integrator VDD VSS IB IOUT VREF VREF_AMP VPRE RST CLAMP BS_X BR_X TP_X TR_X BS_Y BR_Y TP_Y TR_Y BS_Z BR_Z TP_Z TR_Z OUT CDS

* Amplifier, offset stored on Caz in series with its inverting input. Its positive input is on
* VREF_AMP, which carries no current, so SUM's swing near the crossover cannot reach it.
XAMP VDD VSS IB VREF_AMP AZ OUT integrator_amp

* switch drivers
XD_RST RST RST_B VDD VSS integrator_inv
XD_CLAMP CLAMP CLAMP_B VDD VSS integrator_inv
XD_BS_X BS_X BS_X_B VDD VSS integrator_inv
XD_BR_X BR_X BR_X_B VDD VSS integrator_inv
XD_BS_Y BS_Y BS_Y_B VDD VSS integrator_inv
XD_BR_Y BR_Y BR_Y_B VDD VSS integrator_inv
XD_BS_Z BS_Z BS_Z_B VDD VSS integrator_inv
XD_BR_Z BR_Z BR_Z_B VDD VSS integrator_inv
XL_TP_X TP_X TP_X_B VDD VSS integrator_lag
XD_TP_X TP_X_B TP_X_D VDD VSS integrator_inv
XL_TR_X TR_X TR_X_B VDD VSS integrator_lag
XD_TR_X TR_X_B TR_X_D VDD VSS integrator_inv
XL_TP_Y TP_Y TP_Y_B VDD VSS integrator_lag
XD_TP_Y TP_Y_B TP_Y_D VDD VSS integrator_inv
XL_TR_Y TR_Y TR_Y_B VDD VSS integrator_lag
XD_TR_Y TR_Y_B TR_Y_D VDD VSS integrator_inv
XL_TP_Z TP_Z TP_Z_B VDD VSS integrator_lag
XD_TP_Z TP_Z_B TP_Z_D VDD VSS integrator_inv
XL_TR_Z TR_Z TR_Z_B VDD VSS integrator_lag
XD_TR_Z TR_Z_B TR_Z_D VDD VSS integrator_inv

* input steering, to SUM while integrating, else dumped at VREF
XS_SUM IOUT SUM CLAMP_B CLAMP VDD VSS integrator_tg
XS_DUMP IOUT VREF CLAMP CLAMP_B VDD VSS integrator_tg

* integrating capacitor
XCINT1 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ unit of 1.03 pF, four give 4.1 pF from Gm = 0.49 mS at tt for 6,000 counts per %
XCINT2 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ Cint unit
XCINT3 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ Cint unit
XCINT4 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ Cint unit

* SUM's own capacitor holds the loop's crossover within a factor of two between the break, the
* integrating states and the reset. SUM holds still while integrating, so it carries no charge.
* It goes to VSS, not VREF, so VREF's step at a make puts no charge into SUM.
XCSUM1 SUM VSS sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ four units, 4.1 pF
XCSUM2 SUM VSS sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ SUM unit
XCSUM3 SUM VSS sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ SUM unit
XCSUM4 SUM VSS sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ SUM unit

* reset and auto-zero
* Both switches open on the same edge of RST. Opening AZ first would leave the amplifier
* open-loop while SUM is held, and opening SUM first would store SUM's switch charge on Caz.
* With one edge the AZ island closes at that instant, so SUM's switch charge only moves OUT.
XS_RST SUM VREF RST RST_B VDD VSS integrator_tg
XS_AZ AZ OUT RST RST_B VDD VSS integrator_tg_small
XDAZ_N AZ RST_B AZ VSS sky130_fd_pr__nfet_01v8_lvt W=0.46 L=0.15 ad=0.133 as=0.133 pd=1.5 ps=1.5 $ a little over half the switch's NMOS, which nulls its charge on AZ at tt and ff_hot
XDAZ_P AZ RST AZ VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half of the switch's PMOS
XCAZ1 AZ SUM sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ three units, 3.1 pF against the switch's charge and its spread
XCAZ2 AZ SUM sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ Caz unit
XCAZ3 AZ SUM sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ Caz unit

* CDS capacitor and clamp
XCCDS CDS OUT sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF, twenty times the comparator input load
XS_CLAMP CDS VREF CLAMP CLAMP_B VDD VSS integrator_tg

* packet capacitor X, plate B to SUM or VREF, plate T to VPRE or VREF
XCX1 XB XT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ same unit and count as Cint, so a packet moves OUT by Vth
XCX2 XB XT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ CqX unit
XCX3 XB XT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ CqX unit
XCX4 XB XT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ CqX unit
XS_XBS XB SUM BS_X BS_X_B VDD VSS integrator_tg
XS_XBR XB VREF BR_X BR_X_B VDD VSS integrator_tg
XS_XTP XT VPRE TP_X_D TP_X_B VDD VSS integrator_tg_wide
XS_XTR XT VREF TR_X_D TR_X_B VDD VSS integrator_tg_wide

* packet capacitor Y, plate B to SUM or VREF, plate T to VPRE or VREF
XCY1 YB YT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ same unit and count as Cint, so a packet moves OUT by Vth
XCY2 YB YT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ CqY unit
XCY3 YB YT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ CqY unit
XCY4 YB YT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ CqY unit
XS_YBS YB SUM BS_Y BS_Y_B VDD VSS integrator_tg
XS_YBR YB VREF BR_Y BR_Y_B VDD VSS integrator_tg
XS_YTP YT VPRE TP_Y_D TP_Y_B VDD VSS integrator_tg_wide
XS_YTR YT VREF TR_Y_D TR_Y_B VDD VSS integrator_tg_wide

* packet capacitor Z, plate B to SUM or VREF, plate T to VPRE or VREF
XCZ1 ZB ZT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ same unit and count as Cint, so a packet moves OUT by Vth
XCZ2 ZB ZT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ CqZ unit
XCZ3 ZB ZT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ CqZ unit
XCZ4 ZB ZT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ CqZ unit
XS_ZBS ZB SUM BS_Z BS_Z_B VDD VSS integrator_tg
XS_ZBR ZB VREF BR_Z BR_Z_B VDD VSS integrator_tg
XS_ZTP ZT VPRE TP_Z_D TP_Z_B VDD VSS integrator_tg_wide
XS_ZTR ZT VREF TR_Z_D TR_Z_B VDD VSS integrator_tg_wide

.ends integrator
