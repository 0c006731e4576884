* warbl sensor bias

* DAC sources, three in series to bring the unit near strong inversion
.subckt bias_dac_cell VDD G D
XM1 s1 G VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=20 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ eight LSB, three in series for matching at 88 nA
XM2 s2 G s1 VDD sky130_fd_pr__pfet_01v8 W=3.36 L=20 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ eight LSB, three in series for matching at 88 nA
XM3 D G s2 VDD sky130_fd_pr__pfet_01v8 W=3.36 L=20 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ eight LSB, three in series for matching at 88 nA
.ends bias_dac_cell

.subckt bias VDD VSS IPTAT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 INP INN IB_OTA IB_INT IB_CMP IB_TH

* master diode
XMN_MASTER0 IPTAT IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit finger, 2.5 uA, L=8 for output resistance
XMN_MASTER1 IPTAT IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit finger, 2.5 uA, L=8 for output resistance
XMN_MASTER2 IPTAT IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit finger, 2.5 uA, L=8 for output resistance
XMN_MASTER3 IPTAT IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit finger, 2.5 uA, L=8 for output resistance

* block bias sinks
XMN_OTA0 IB_OTA IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four fingers give 10 uA, own branch for the OTA
XMN_OTA1 IB_OTA IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four fingers give 10 uA, own branch for the OTA
XMN_OTA2 IB_OTA IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four fingers give 10 uA, own branch for the OTA
XMN_OTA3 IB_OTA IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four fingers give 10 uA, own branch for the OTA
XMN_INT0 IB_INT IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA in two unit fingers, each its own instance and mismatch draw
XMN_INT1 IB_INT IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second finger
XMN_CMP0 IB_CMP IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA in two unit fingers, each its own instance and mismatch draw
XMN_CMP1 IB_CMP IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second finger
XMN_TH0 IB_TH IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA in two unit fingers, each its own instance and mismatch draw
XMN_TH1 IB_TH IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second finger

* Icom reference and cascode bias sinks
XMN_REF0 pgate IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA of the Icom reference in four unit fingers, each its own mismatch draw
XMN_REF1 pgate IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger of the Icom reference
XMN_REF2 pgate IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger of the Icom reference
XMN_REF3 pgate IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger of the Icom reference
XMN_CASC0 pcasc IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fifth finger, 2.5 uA through the cascode level shift

* Icom cascode bias
XR_SHIFT pgate pcasc VSS sky130_fd_pr__res_high_po W=0.35 L=107 $ 100 kohm, holds the cascode gates 0.25 V under the gate line

* Icom reference half finger
XR_REF VDD ref_s VSS sky130_fd_pr__res_high_po W=5.73 L=282 $ 16 kohm degeneration, same as every arm finger
XMP_REF ref_d pgate ref_s VDD sky130_fd_pr__pfet_01v8_lvt W=300 L=8 ad=87 as=87 pd=600.58 ps=600.58 $ same finger as the arms
XMP_REF_CASC pgate pcasc ref_d VDD sky130_fd_pr__pfet_01v8_lvt W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ cascode, one eighth of an arm cascode

* INP arm, eight half fingers
XR_P0 VDD armp_s0 VSS sky130_fd_pr__res_high_po W=5.73 L=282 $ 16 kohm, 0.2 V drop cuts flicker, wide for matching
XMP_P0 armp_d pgate armp_s0 VDD sky130_fd_pr__pfet_01v8_lvt W=300 L=8 ad=87 as=87 pd=600.58 ps=600.58 $ 12.5 uA half finger, lvt for headroom, W*L for matching
XR_P1 VDD armp_s1 VSS sky130_fd_pr__res_high_po W=5.73 L=282 $ 16 kohm, 0.2 V drop cuts flicker, wide for matching
XMP_P1 armp_d pgate armp_s1 VDD sky130_fd_pr__pfet_01v8_lvt W=300 L=8 ad=87 as=87 pd=600.58 ps=600.58 $ 12.5 uA half finger, lvt for headroom, W*L for matching
XR_P2 VDD armp_s2 VSS sky130_fd_pr__res_high_po W=5.73 L=282 $ 16 kohm, 0.2 V drop cuts flicker, wide for matching
XMP_P2 armp_d pgate armp_s2 VDD sky130_fd_pr__pfet_01v8_lvt W=300 L=8 ad=87 as=87 pd=600.58 ps=600.58 $ 12.5 uA half finger, lvt for headroom, W*L for matching
XR_P3 VDD armp_s3 VSS sky130_fd_pr__res_high_po W=5.73 L=282 $ 16 kohm, 0.2 V drop cuts flicker, wide for matching
XMP_P3 armp_d pgate armp_s3 VDD sky130_fd_pr__pfet_01v8_lvt W=300 L=8 ad=87 as=87 pd=600.58 ps=600.58 $ 12.5 uA half finger, lvt for headroom, W*L for matching
XR_P4 VDD armp_s4 VSS sky130_fd_pr__res_high_po W=5.73 L=282 $ 16 kohm, 0.2 V drop cuts flicker, wide for matching
XMP_P4 armp_d pgate armp_s4 VDD sky130_fd_pr__pfet_01v8_lvt W=300 L=8 ad=87 as=87 pd=600.58 ps=600.58 $ 12.5 uA half finger, lvt for headroom, W*L for matching
XR_P5 VDD armp_s5 VSS sky130_fd_pr__res_high_po W=5.73 L=282 $ 16 kohm, 0.2 V drop cuts flicker, wide for matching
XMP_P5 armp_d pgate armp_s5 VDD sky130_fd_pr__pfet_01v8_lvt W=300 L=8 ad=87 as=87 pd=600.58 ps=600.58 $ 12.5 uA half finger, lvt for headroom, W*L for matching
XR_P6 VDD armp_s6 VSS sky130_fd_pr__res_high_po W=5.73 L=282 $ 16 kohm, 0.2 V drop cuts flicker, wide for matching
XMP_P6 armp_d pgate armp_s6 VDD sky130_fd_pr__pfet_01v8_lvt W=300 L=8 ad=87 as=87 pd=600.58 ps=600.58 $ 12.5 uA half finger, lvt for headroom, W*L for matching
XR_P7 VDD armp_s7 VSS sky130_fd_pr__res_high_po W=5.73 L=282 $ 16 kohm, 0.2 V drop cuts flicker, wide for matching
XMP_P7 armp_d pgate armp_s7 VDD sky130_fd_pr__pfet_01v8_lvt W=300 L=8 ad=87 as=87 pd=600.58 ps=600.58 $ 12.5 uA half finger, lvt for headroom, W*L for matching
XMP_P_CASC INP pcasc armp_d VDD sky130_fd_pr__pfet_01v8_lvt W=400 L=1 ad=116 as=116 pd=800.58 ps=800.58 $ lvt cascode, wide for a low overdrive

* INN arm, eight half fingers
XR_N0 VDD armn_s0 VSS sky130_fd_pr__res_high_po W=5.73 L=282 $ 16 kohm, 0.2 V drop cuts flicker, wide for matching
XMP_N0 armn_d pgate armn_s0 VDD sky130_fd_pr__pfet_01v8_lvt W=300 L=8 ad=87 as=87 pd=600.58 ps=600.58 $ 12.5 uA half finger, lvt for headroom, W*L for matching
XR_N1 VDD armn_s1 VSS sky130_fd_pr__res_high_po W=5.73 L=282 $ 16 kohm, 0.2 V drop cuts flicker, wide for matching
XMP_N1 armn_d pgate armn_s1 VDD sky130_fd_pr__pfet_01v8_lvt W=300 L=8 ad=87 as=87 pd=600.58 ps=600.58 $ 12.5 uA half finger, lvt for headroom, W*L for matching
XR_N2 VDD armn_s2 VSS sky130_fd_pr__res_high_po W=5.73 L=282 $ 16 kohm, 0.2 V drop cuts flicker, wide for matching
XMP_N2 armn_d pgate armn_s2 VDD sky130_fd_pr__pfet_01v8_lvt W=300 L=8 ad=87 as=87 pd=600.58 ps=600.58 $ 12.5 uA half finger, lvt for headroom, W*L for matching
XR_N3 VDD armn_s3 VSS sky130_fd_pr__res_high_po W=5.73 L=282 $ 16 kohm, 0.2 V drop cuts flicker, wide for matching
XMP_N3 armn_d pgate armn_s3 VDD sky130_fd_pr__pfet_01v8_lvt W=300 L=8 ad=87 as=87 pd=600.58 ps=600.58 $ 12.5 uA half finger, lvt for headroom, W*L for matching
XR_N4 VDD armn_s4 VSS sky130_fd_pr__res_high_po W=5.73 L=282 $ 16 kohm, 0.2 V drop cuts flicker, wide for matching
XMP_N4 armn_d pgate armn_s4 VDD sky130_fd_pr__pfet_01v8_lvt W=300 L=8 ad=87 as=87 pd=600.58 ps=600.58 $ 12.5 uA half finger, lvt for headroom, W*L for matching
XR_N5 VDD armn_s5 VSS sky130_fd_pr__res_high_po W=5.73 L=282 $ 16 kohm, 0.2 V drop cuts flicker, wide for matching
XMP_N5 armn_d pgate armn_s5 VDD sky130_fd_pr__pfet_01v8_lvt W=300 L=8 ad=87 as=87 pd=600.58 ps=600.58 $ 12.5 uA half finger, lvt for headroom, W*L for matching
XR_N6 VDD armn_s6 VSS sky130_fd_pr__res_high_po W=5.73 L=282 $ 16 kohm, 0.2 V drop cuts flicker, wide for matching
XMP_N6 armn_d pgate armn_s6 VDD sky130_fd_pr__pfet_01v8_lvt W=300 L=8 ad=87 as=87 pd=600.58 ps=600.58 $ 12.5 uA half finger, lvt for headroom, W*L for matching
XR_N7 VDD armn_s7 VSS sky130_fd_pr__res_high_po W=5.73 L=282 $ 16 kohm, 0.2 V drop cuts flicker, wide for matching
XMP_N7 armn_d pgate armn_s7 VDD sky130_fd_pr__pfet_01v8_lvt W=300 L=8 ad=87 as=87 pd=600.58 ps=600.58 $ 12.5 uA half finger, lvt for headroom, W*L for matching
XMP_N_CASC INN pcasc armn_d VDD sky130_fd_pr__pfet_01v8_lvt W=400 L=1 ad=116 as=116 pd=800.58 ps=800.58 $ lvt cascode, wide for a low overdrive

* DAC reference. Two master fingers drive a short, wide copy of the cell stack, so the
* 60 pF gate line settles in a few microseconds. Its shorter L only sets full scale.
XMN_DAC0 dgate IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA in two unit fingers, each its own draw; it sets the DAC's full scale
XMN_DAC1 dgate IPTAT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second finger
XMP_DREF0 dref_s1 dgate VDD VDD sky130_fd_pr__pfet_01v8 W=55.5 L=5 ad=16.095 as=16.095 pd=111.58 ps=111.58 $ 57 cells of current at a quarter of the length, W set for 2.8 % full scale
XMP_DREF1 dref_s2 dgate dref_s1 VDD sky130_fd_pr__pfet_01v8 W=55.5 L=5 ad=16.095 as=16.095 pd=111.58 ps=111.58 $ second of the stack
XMP_DREF2 dgate dgate dref_s2 VDD sky130_fd_pr__pfet_01v8 W=55.5 L=5 ad=16.095 as=16.095 pd=111.58 ps=111.58 $ third of the stack

* A bit that is off dumps its current to VSS through a PMOS switch gated by the TRIM bit
* itself, which needs no inverter. A floating drain would creep up to VDD for tens of
* microseconds and pull the gate line through the cells' Cgd.

* bit 0
XMP_BIT0_0 bit0_s1 dgate VDD VDD sky130_fd_pr__pfet_01v8 W=1.05 L=20 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 11 narrow devices in series give 1 LSB with small nodes that charge fast
XMP_BIT0_1 bit0_s2 dgate bit0_s1 VDD sky130_fd_pr__pfet_01v8 W=1.05 L=20 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 11 narrow devices in series give 1 LSB with small nodes that charge fast
XMP_BIT0_2 bit0_s3 dgate bit0_s2 VDD sky130_fd_pr__pfet_01v8 W=1.05 L=20 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 11 narrow devices in series give 1 LSB with small nodes that charge fast
XMP_BIT0_3 bit0_s4 dgate bit0_s3 VDD sky130_fd_pr__pfet_01v8 W=1.05 L=20 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 11 narrow devices in series give 1 LSB with small nodes that charge fast
XMP_BIT0_4 bit0_s5 dgate bit0_s4 VDD sky130_fd_pr__pfet_01v8 W=1.05 L=20 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 11 narrow devices in series give 1 LSB with small nodes that charge fast
XMP_BIT0_5 bit0_s6 dgate bit0_s5 VDD sky130_fd_pr__pfet_01v8 W=1.05 L=20 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 11 narrow devices in series give 1 LSB with small nodes that charge fast
XMP_BIT0_6 bit0_s7 dgate bit0_s6 VDD sky130_fd_pr__pfet_01v8 W=1.05 L=20 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 11 narrow devices in series give 1 LSB with small nodes that charge fast
XMP_BIT0_7 bit0_s8 dgate bit0_s7 VDD sky130_fd_pr__pfet_01v8 W=1.05 L=20 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 11 narrow devices in series give 1 LSB with small nodes that charge fast
XMP_BIT0_8 bit0_s9 dgate bit0_s8 VDD sky130_fd_pr__pfet_01v8 W=1.05 L=20 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 11 narrow devices in series give 1 LSB with small nodes that charge fast
XMP_BIT0_9 bit0_s10 dgate bit0_s9 VDD sky130_fd_pr__pfet_01v8 W=1.05 L=20 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 11 narrow devices in series give 1 LSB with small nodes that charge fast
XMP_BIT0_10 bit0 dgate bit0_s10 VDD sky130_fd_pr__pfet_01v8 W=1.05 L=20 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 11 narrow devices in series give 1 LSB with small nodes that charge fast
XMS_ON0 dacout TRIM0 bit0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch, L=0.5 for low leakage
XMS_DUMP0 VSS TRIM0 bit0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump while the bit is off, PMOS so that TRIM drives it directly

* bit 1
XMP_BIT1_0 bit1_s1 dgate VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=20 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 6 narrow devices in series give 2 LSB with small nodes that charge fast
XMP_BIT1_1 bit1_s2 dgate bit1_s1 VDD sky130_fd_pr__pfet_01v8 W=1.2 L=20 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 6 narrow devices in series give 2 LSB with small nodes that charge fast
XMP_BIT1_2 bit1_s3 dgate bit1_s2 VDD sky130_fd_pr__pfet_01v8 W=1.2 L=20 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 6 narrow devices in series give 2 LSB with small nodes that charge fast
XMP_BIT1_3 bit1_s4 dgate bit1_s3 VDD sky130_fd_pr__pfet_01v8 W=1.2 L=20 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 6 narrow devices in series give 2 LSB with small nodes that charge fast
XMP_BIT1_4 bit1_s5 dgate bit1_s4 VDD sky130_fd_pr__pfet_01v8 W=1.2 L=20 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 6 narrow devices in series give 2 LSB with small nodes that charge fast
XMP_BIT1_5 bit1 dgate bit1_s5 VDD sky130_fd_pr__pfet_01v8 W=1.2 L=20 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 6 narrow devices in series give 2 LSB with small nodes that charge fast
XMS_ON1 dacout TRIM1 bit1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch, L=0.5 for low leakage
XMS_DUMP1 VSS TRIM1 bit1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump while the bit is off, PMOS so that TRIM drives it directly

* bit 2
XMP_BIT2_0 bit2_s1 dgate VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=20 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ cell device, 6 in series give 4 LSB
XMP_BIT2_1 bit2_s2 dgate bit2_s1 VDD sky130_fd_pr__pfet_01v8 W=3.36 L=20 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ cell device, 6 in series give 4 LSB
XMP_BIT2_2 bit2_s3 dgate bit2_s2 VDD sky130_fd_pr__pfet_01v8 W=3.36 L=20 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ cell device, 6 in series give 4 LSB
XMP_BIT2_3 bit2_s4 dgate bit2_s3 VDD sky130_fd_pr__pfet_01v8 W=3.36 L=20 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ cell device, 6 in series give 4 LSB
XMP_BIT2_4 bit2_s5 dgate bit2_s4 VDD sky130_fd_pr__pfet_01v8 W=3.36 L=20 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ cell device, 6 in series give 4 LSB
XMP_BIT2_5 bit2 dgate bit2_s5 VDD sky130_fd_pr__pfet_01v8 W=3.36 L=20 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ cell device, 6 in series give 4 LSB
XMS_ON2 dacout TRIM2 bit2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch, L=0.5 for low leakage
XMS_DUMP2 VSS TRIM2 bit2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump while the bit is off, PMOS so that TRIM drives it directly

* bit 3
XC3_0 VDD dgate bit3 bias_dac_cell
XMS_ON3 dacout TRIM3 bit3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch, L=0.5 for low leakage
XMS_DUMP3 VSS TRIM3 bit3 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump while the bit is off, PMOS so that TRIM drives it directly

* bit 4
XC4_0 VDD dgate bit4 bias_dac_cell
XC4_1 VDD dgate bit4 bias_dac_cell
XMS_ON4 dacout TRIM4 bit4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch, L=0.5 for low leakage
XMS_DUMP4 VSS TRIM4 bit4 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump while the bit is off, PMOS so that TRIM drives it directly

* bit 5
XC5_0 VDD dgate bit5 bias_dac_cell
XC5_1 VDD dgate bit5 bias_dac_cell
XC5_2 VDD dgate bit5 bias_dac_cell
XC5_3 VDD dgate bit5 bias_dac_cell
XMS_ON5 dacout TRIM5 bit5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch, L=0.5 for low leakage
XMS_DUMP5 VSS TRIM5 bit5 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump while the bit is off, PMOS so that TRIM drives it directly

* bit 6
XC6_0 VDD dgate bit6 bias_dac_cell
XC6_1 VDD dgate bit6 bias_dac_cell
XC6_2 VDD dgate bit6 bias_dac_cell
XC6_3 VDD dgate bit6 bias_dac_cell
XC6_4 VDD dgate bit6 bias_dac_cell
XC6_5 VDD dgate bit6 bias_dac_cell
XC6_6 VDD dgate bit6 bias_dac_cell
XC6_7 VDD dgate bit6 bias_dac_cell
XMS_ON6 dacout TRIM6 bit6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch, L=0.5 for low leakage
XMS_DUMP6 VSS TRIM6 bit6 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump while the bit is off, PMOS so that TRIM drives it directly

* bit 7
XC7_0 VDD dgate bit7 bias_dac_cell
XC7_1 VDD dgate bit7 bias_dac_cell
XC7_2 VDD dgate bit7 bias_dac_cell
XC7_3 VDD dgate bit7 bias_dac_cell
XC7_4 VDD dgate bit7 bias_dac_cell
XC7_5 VDD dgate bit7 bias_dac_cell
XC7_6 VDD dgate bit7 bias_dac_cell
XC7_7 VDD dgate bit7 bias_dac_cell
XC7_8 VDD dgate bit7 bias_dac_cell
XC7_9 VDD dgate bit7 bias_dac_cell
XC7_10 VDD dgate bit7 bias_dac_cell
XC7_11 VDD dgate bit7 bias_dac_cell
XC7_12 VDD dgate bit7 bias_dac_cell
XC7_13 VDD dgate bit7 bias_dac_cell
XC7_14 VDD dgate bit7 bias_dac_cell
XC7_15 VDD dgate bit7 bias_dac_cell
XMS_ON7 dacout TRIM7 bit7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch, L=0.5 for low leakage
XMS_DUMP7 VSS TRIM7 bit7 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump while the bit is off, PMOS so that TRIM drives it directly


* sign
XINV8 TRIM8 VSS VSS VDD VDD trim8_n sky130_fd_sc_hd__inv_1
XMS_INP INP trim8_n dacout VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sign switch
XMS_INN INN TRIM8 dacout VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sign switch

* wire loads
C_PGATE pgate VSS 2p $ wire-load estimate
C_DGATE dgate VSS 2p $ wire-load estimate
C_DACOUT dacout VSS 50f $ wire-load estimate
.ends bias
