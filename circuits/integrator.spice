* warbl integrator with CDS and ping-pong packet capacitors

.subckt integrator_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ local switch driver
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the NMOS for a balanced edge
.ends integrator_inv

.subckt integrator_tg A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for a low Ron near 0.9 V at 1.62 V
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, minimum L, twice W against mobility
.ends integrator_tg

.subckt integrator VDD VSS IB IOUT VREF VPRE RST CLAMP PRE_A UPS_A DNS_A PRE_B UPS_B DNS_B OUT CDS

* amplifier, non-inverting input at VREF
XAMP VDD VSS IB VREF SUM OUT integrator_amp

* switch drivers
XD_RST RST RST_B VDD VSS integrator_inv
XD_CLAMP CLAMP CLAMP_B VDD VSS integrator_inv
XD_PRE_A PRE_A PRE_A_B VDD VSS integrator_inv
XD_UPS_A UPS_A UPS_A_B VDD VSS integrator_inv
XD_DNS_A DNS_A DNS_A_B VDD VSS integrator_inv
XD_PRE_B PRE_B PRE_B_B VDD VSS integrator_inv
XD_UPS_B UPS_B UPS_B_B VDD VSS integrator_inv
XD_DNS_B DNS_B DNS_B_B VDD VSS integrator_inv

* input steering, to SUM while integrating, else dumped at VREF
XS_SUM IOUT SUM CLAMP_B CLAMP VDD VSS integrator_tg
XS_DUMP IOUT VREF CLAMP CLAMP_B VDD VSS integrator_tg

* integrating capacitor and reset
XCINT1 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ unit of 1.03 pF, four give 4.1 pF from Gm = 0.49 mS at tt for 6,000 counts per %
XCINT2 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ Cint unit
XCINT3 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ Cint unit
XCINT4 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ Cint unit
XS_RST SUM OUT RST RST_B VDD VSS integrator_tg

* CDS capacitor and clamp
XCCDS CDS OUT sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF, twenty times the comparator input load
XS_CLAMP CDS VREF CLAMP CLAMP_B VDD VSS integrator_tg

* packet capacitor A, top plate A1
XCQA1 QA1 QA2 sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ same unit and count as Cint, so a packet moves OUT by Vth
XCQA2 QA1 QA2 sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ CqA unit
XCQA3 QA1 QA2 sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ CqA unit
XCQA4 QA1 QA2 sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ CqA unit
XS_A1H QA1 VPRE PRE_A PRE_A_B VDD VSS integrator_tg
XS_A2R QA2 VREF PRE_A PRE_A_B VDD VSS integrator_tg
XS_A2U QA2 VREF UPS_A UPS_A_B VDD VSS integrator_tg
XS_A1S QA1 SUM UPS_A UPS_A_B VDD VSS integrator_tg
XS_A2S QA2 SUM DNS_A DNS_A_B VDD VSS integrator_tg
XS_A1R QA1 VREF DNS_A DNS_A_B VDD VSS integrator_tg

* packet capacitor B, top plate B1
XCQB1 QB1 QB2 sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ same unit and count as Cint
XCQB2 QB1 QB2 sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ CqB unit
XCQB3 QB1 QB2 sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ CqB unit
XCQB4 QB1 QB2 sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 $ CqB unit
XS_B1H QB1 VPRE PRE_B PRE_B_B VDD VSS integrator_tg
XS_B2R QB2 VREF PRE_B PRE_B_B VDD VSS integrator_tg
XS_B2U QB2 VREF UPS_B UPS_B_B VDD VSS integrator_tg
XS_B1S QB1 SUM UPS_B UPS_B_B VDD VSS integrator_tg
XS_B2S QB2 SUM DNS_B DNS_B_B VDD VSS integrator_tg
XS_B1R QB1 VREF DNS_B DNS_B_B VDD VSS integrator_tg

.ends integrator
