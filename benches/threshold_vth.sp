* warbl threshold generator testbench

VDD vdd 0 {vdd}
BIB ib 0 I = 5u*(temper+273.15)/300.15

X1 vdd 0 ib vref vref_amp vth_hi vth_lo vpre threshold

* packet switch, the integrator's transmission gate
.subckt bench_tg a b en enb vdd vss
XMN a en b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP a enb b vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_tg

* T switch, the integrator's wide transmission gate
.subckt bench_tg_wide a b en enb vdd vss
XMN a en b vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP a enb b vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_tg_wide

* ammeters between the generator and the packet switches
VM_PRE vpre pre_load 0
VM_REF vref ref_load 0

* SUM is a copy of VREF whose current goes to ground, as the integrator amplifier sends the
* packet into Cint; tying SUM to VREF itself would hand the packet back to the generator.
ESUM sum 0 vref 0 1

* Packet capacitors X, Y and Z, four 22.5 um units each. Plate T goes to VPRE (tp) or VREF (tr),
* plate B to VREF (br) or SUM (bs). Empty is tr br, full tp br, on SUM after an up make tp bs and
* after a down make tr bs. Each make is 500 ns after the last with a 100 ns break before it.
* Up run, makes at 2.0 to 4.0 us: X and Z take turns on SUM and Y stays full.
* Down run, makes at 6.0 to 8.0 us: X and Y take turns on SUM and Z stays empty.
XCX1 tx bx sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCX2 tx bx sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCX3 tx bx sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCX4 tx bx sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCY1 ty by sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCY2 ty by sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCY3 ty by sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCY4 ty by sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCZ1 tz bz sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCZ2 tz bz sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCZ3 tz bz sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
XCZ4 tz bz sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
VTP_X tp_x_in 0 PWL(0 0 1.999u 0 2.001u {vdd} 2.399u {vdd} 2.401u 0 2.999u 0 3.001u {vdd} 3.399u {vdd} 3.401u 0 3.999u 0 4.001u {vdd} 5.899u {vdd} 5.901u 0 5.999u 0 6.001u {vdd} 6.399u {vdd} 6.401u 0 6.999u 0 7.001u {vdd} 7.399u {vdd} 7.401u 0 7.999u 0 8.001u {vdd})
VTR_X tr_x_in 0 PWL(0 {vdd} 1.899u {vdd} 1.901u 0 2.499u 0 2.501u {vdd} 2.899u {vdd} 2.901u 0 3.499u 0 3.501u {vdd} 3.899u {vdd} 3.901u 0 6.499u 0 6.501u {vdd} 6.899u {vdd} 6.901u 0 7.499u 0 7.501u {vdd} 7.899u {vdd} 7.901u 0)
VBR_X br_x_in 0 PWL(0 {vdd} 1.899u {vdd} 1.901u 0 2.499u 0 2.501u {vdd} 2.899u {vdd} 2.901u 0 3.499u 0 3.501u {vdd} 3.899u {vdd} 3.901u 0 5.999u 0 6.001u {vdd} 6.399u {vdd} 6.401u 0 6.999u 0 7.001u {vdd} 7.399u {vdd} 7.401u 0 7.999u 0 8.001u {vdd})
VBS_X bs_x_in 0 PWL(0 0 1.999u 0 2.001u {vdd} 2.399u {vdd} 2.401u 0 2.999u 0 3.001u {vdd} 3.399u {vdd} 3.401u 0 3.999u 0 4.001u {vdd} 5.899u {vdd} 5.901u 0 6.499u 0 6.501u {vdd} 6.899u {vdd} 6.901u 0 7.499u 0 7.501u {vdd} 7.899u {vdd} 7.901u 0)
VTP_Y tp_y_in 0 PWL(0 {vdd} 5.899u {vdd} 5.901u 0 6.499u 0 6.501u {vdd} 6.899u {vdd} 6.901u 0 7.499u 0 7.501u {vdd} 7.899u {vdd} 7.901u 0)
VTR_Y tr_y_in 0 PWL(0 0 5.999u 0 6.001u {vdd} 6.399u {vdd} 6.401u 0 6.999u 0 7.001u {vdd} 7.399u {vdd} 7.401u 0 7.999u 0 8.001u {vdd})
VBR_Y br_y_in 0 PWL(0 {vdd} 5.899u {vdd} 5.901u 0 6.499u 0 6.501u {vdd} 6.899u {vdd} 6.901u 0 7.499u 0 7.501u {vdd} 7.899u {vdd} 7.901u 0)
VBS_Y bs_y_in 0 PWL(0 0 5.999u 0 6.001u {vdd} 6.399u {vdd} 6.401u 0 6.999u 0 7.001u {vdd} 7.399u {vdd} 7.401u 0 7.999u 0 8.001u {vdd})
VTP_Z tp_z_in 0 PWL(0 {vdd} 1.899u {vdd} 1.901u 0 2.499u 0 2.501u {vdd} 2.899u {vdd} 2.901u 0 3.499u 0 3.501u {vdd} 3.899u {vdd} 3.901u 0)
VTR_Z tr_z_in 0 PWL(0 0 1.999u 0 2.001u {vdd} 2.399u {vdd} 2.401u 0 2.999u 0 3.001u {vdd} 3.399u {vdd} 3.401u 0 3.999u 0 4.001u {vdd})
VBR_Z br_z_in 0 PWL(0 0 1.999u 0 2.001u {vdd} 2.399u {vdd} 2.401u 0 2.999u 0 3.001u {vdd} 3.399u {vdd} 3.401u 0 3.999u 0 4.001u {vdd})
VBS_Z bs_z_in 0 PWL(0 {vdd} 1.899u {vdd} 1.901u 0 2.499u 0 2.501u {vdd} 2.899u {vdd} 2.901u 0 3.499u 0 3.501u {vdd} 3.899u {vdd} 3.901u 0)

XB_TP_X tp_x_in 0 0 vdd vdd tp_x sky130_fd_sc_hd__buf_1
XI_TP_X tp_x_in 0 0 vdd vdd tp_x_b sky130_fd_sc_hd__inv_1
XB_TR_X tr_x_in 0 0 vdd vdd tr_x sky130_fd_sc_hd__buf_1
XI_TR_X tr_x_in 0 0 vdd vdd tr_x_b sky130_fd_sc_hd__inv_1
XB_BR_X br_x_in 0 0 vdd vdd br_x sky130_fd_sc_hd__buf_1
XI_BR_X br_x_in 0 0 vdd vdd br_x_b sky130_fd_sc_hd__inv_1
XB_BS_X bs_x_in 0 0 vdd vdd bs_x sky130_fd_sc_hd__buf_1
XI_BS_X bs_x_in 0 0 vdd vdd bs_x_b sky130_fd_sc_hd__inv_1
XB_TP_Y tp_y_in 0 0 vdd vdd tp_y sky130_fd_sc_hd__buf_1
XI_TP_Y tp_y_in 0 0 vdd vdd tp_y_b sky130_fd_sc_hd__inv_1
XB_TR_Y tr_y_in 0 0 vdd vdd tr_y sky130_fd_sc_hd__buf_1
XI_TR_Y tr_y_in 0 0 vdd vdd tr_y_b sky130_fd_sc_hd__inv_1
XB_BR_Y br_y_in 0 0 vdd vdd br_y sky130_fd_sc_hd__buf_1
XI_BR_Y br_y_in 0 0 vdd vdd br_y_b sky130_fd_sc_hd__inv_1
XB_BS_Y bs_y_in 0 0 vdd vdd bs_y sky130_fd_sc_hd__buf_1
XI_BS_Y bs_y_in 0 0 vdd vdd bs_y_b sky130_fd_sc_hd__inv_1
XB_TP_Z tp_z_in 0 0 vdd vdd tp_z sky130_fd_sc_hd__buf_1
XI_TP_Z tp_z_in 0 0 vdd vdd tp_z_b sky130_fd_sc_hd__inv_1
XB_TR_Z tr_z_in 0 0 vdd vdd tr_z sky130_fd_sc_hd__buf_1
XI_TR_Z tr_z_in 0 0 vdd vdd tr_z_b sky130_fd_sc_hd__inv_1
XB_BR_Z br_z_in 0 0 vdd vdd br_z sky130_fd_sc_hd__buf_1
XI_BR_Z br_z_in 0 0 vdd vdd br_z_b sky130_fd_sc_hd__inv_1
XB_BS_Z bs_z_in 0 0 vdd vdd bs_z sky130_fd_sc_hd__buf_1
XI_BS_Z bs_z_in 0 0 vdd vdd bs_z_b sky130_fd_sc_hd__inv_1
XS_TP_X tx pre_load tp_x tp_x_b vdd 0 bench_tg_wide
XS_TR_X tx ref_load tr_x tr_x_b vdd 0 bench_tg_wide
XS_BR_X bx ref_load br_x br_x_b vdd 0 bench_tg
XS_BS_X bx sum bs_x bs_x_b vdd 0 bench_tg
XS_TP_Y ty pre_load tp_y tp_y_b vdd 0 bench_tg_wide
XS_TR_Y ty ref_load tr_y tr_y_b vdd 0 bench_tg_wide
XS_BR_Y by ref_load br_y br_y_b vdd 0 bench_tg
XS_BS_Y by sum bs_y bs_y_b vdd 0 bench_tg
XS_TP_Z tz pre_load tp_z tp_z_b vdd 0 bench_tg_wide
XS_TR_Z tz ref_load tr_z tr_z_b vdd 0 bench_tg_wide
XS_BR_Z bz ref_load br_z br_z_b vdd 0 bench_tg
XS_BS_Z bz sum bs_z bs_z_b vdd 0 bench_tg

* comparator gates and the integrator's VREF loads
CHI vth_hi 0 50f $ wire-load estimate
CLO vth_lo 0 50f $ wire-load estimate
CREF vref 0 200f $ wire-load estimate

* clamp dump out of VREF, PTAT like the preamp current, off unless stepped
VDUMP dump 0 0
BDUMP vref 0 I = v(dump)*8u*(temper+273.15)/300.15

.control
set num_threads=1
option klu
save vdd ib vref vref_amp vth_hi vth_lo vpre i(VDD) i(VM_PRE) i(VM_REF) x1.chain_lo x1.gate_hi
tran 1n 9.5u 0 2n
let pre_gap = v(vpre) - v(vth_hi)
let packet_gap = v(vpre) - v(vref)

* levels before the first break
meas tran vth_hi_idle avg v(vth_hi) from=1.5u to=1.89u
meas tran vref_idle avg v(vref) from=1.5u to=1.89u
meas tran packet_idle avg packet_gap from=1.5u to=1.89u
meas tran idd avg i(VDD) from=1.5u to=1.89u
let tolerance = 0.001*vth_hi_idle

* charge of one up make from VPRE and of one down make into VREF
meas tran q_pre_up integ i(VM_PRE) from=3.45u to=3.95u
meas tran q_ref_down integ i(VM_REF) from=7.45u to=7.95u
let q_pre_up_fc = q_pre_up*1e15
let q_ref_down_fc = -q_ref_down*1e15
echo "q_pre_up_fc = $&q_pre_up_fc"
echo "q_ref_down_fc = $&q_ref_down_fc"

* Each run is judged after its last make (4.0 and 8.0 us). Recovery is the last time a line is
* outside 0.1 % of VTH_HI: VPRE against VTH_HI, VREF against its own level before the runs.
* Vectors, not meas when, so that a line that never recovers gives the window, not a failure.
let up_after = (time ge 4u) * (time le 5.9u)
let down_after = (time ge 8u) * (time le 9.5u)
let up_run = (time ge 1.9u) * (time le 5.9u)
let down_run = (time ge 5.9u) * (time le 9.5u)
let pre_out = abs(pre_gap) gt tolerance
let ref_out = abs(v(vref) - vref_idle) gt tolerance
let vpre_recovery_up_ns = 1e9*(vecmax(pre_out*up_after*time) - 4u)
let vpre_recovery_down_ns = 1e9*(vecmax(pre_out*down_after*time) - 8u)
let vref_recovery_up_ns = 1e9*(vecmax(ref_out*up_after*time) - 4u)
let vref_recovery_down_ns = 1e9*(vecmax(ref_out*down_after*time) - 8u)
let vpre_recovery_ns = max(max(vpre_recovery_up_ns, vpre_recovery_down_ns), 0)
let vref_recovery_ns = max(max(vref_recovery_up_ns, vref_recovery_down_ns), 0)
let hi_move = abs(v(vth_hi) - vth_hi_idle)
let vth_hi_step_up_mv = 1e3*vecmax(hi_move*up_run)
let vth_hi_step_down_mv = 1e3*vecmax(hi_move*down_run)
let vth_hi_step_mv = max(vth_hi_step_up_mv, vth_hi_step_down_mv)
let ref_move = abs(v(vref) - vref_idle)
let vref_step_up_mv = 1e3*vecmax(ref_move*up_run)
let vref_step_down_mv = 1e3*vecmax(ref_move*down_run)

* finer recovery to 0.1 % of Vth, and the packet voltage 400 ns after the last make
let fine = abs(pre_gap) gt 0.001*packet_idle
let vpre_fine_recovery_ns = 1e9*max(vecmax(fine*up_after*time) - 4u, vecmax(fine*down_after*time) - 8u)
meas tran vpre_dip_up min pre_gap from=4u to=4.4u
meas tran vpre_dip_down min pre_gap from=8u to=8.4u
meas tran packet_400_up find packet_gap at=4.4u
meas tran packet_400_down find packet_gap at=8.4u
meas tran vpre_offset avg pre_gap from=9.3u to=9.5u
let vpre_dip_mv = 1e3*min(vpre_dip_up, vpre_dip_down)
let vpre_offset_mv = 1e3*vpre_offset
let packet_400ns_up_err_pct = 100*(packet_400_up/packet_idle - 1)
let packet_400ns_down_err_pct = 100*(packet_400_down/packet_idle - 1)
let idd_ua = -idd*1e6
echo "vth_hi_step_up_mv = $&vth_hi_step_up_mv"
echo "vth_hi_step_down_mv = $&vth_hi_step_down_mv"
echo "vth_hi_step_mv = $&vth_hi_step_mv"
echo "vref_step_up_mv = $&vref_step_up_mv"
echo "vref_step_down_mv = $&vref_step_down_mv"
echo "vpre_recovery_up_ns = $&vpre_recovery_up_ns"
echo "vpre_recovery_down_ns = $&vpre_recovery_down_ns"
echo "vpre_recovery_ns = $&vpre_recovery_ns"
echo "vref_recovery_up_ns = $&vref_recovery_up_ns"
echo "vref_recovery_down_ns = $&vref_recovery_down_ns"
echo "vref_recovery_ns = $&vref_recovery_ns"
echo "vpre_fine_recovery_ns = $&vpre_fine_recovery_ns"
echo "vpre_dip_mv = $&vpre_dip_mv"
echo "vpre_offset_mv = $&vpre_offset_mv"
echo "packet_400ns_up_err_pct = $&packet_400ns_up_err_pct"
echo "packet_400ns_down_err_pct = $&packet_400ns_down_err_pct"
echo "idd_ua = $&idd_ua"

op
let vth_hi_mv = (v(vth_hi) - v(vref))*1e3
let vth_lo_mv = (v(vref) - v(vth_lo))*1e3
let vpre_vref_mv = (v(vpre) - v(vref))*1e3
let vpre_vth_hi_mv = (v(vpre) - v(vth_hi))*1e3
echo "vth_hi_mv = $&vth_hi_mv"
echo "vth_lo_mv = $&vth_lo_mv"
echo "vpre_vref_mv = $&vpre_vref_mv"
echo "vpre_vth_hi_mv = $&vpre_vth_hi_mv"
let vref_amp_mv = (v(vref_amp) - v(vref))*1e3
echo "vref_amp_mv = $&vref_amp_mv"
echo "vref_v = $&v(vref)"
echo "ib_v = $&v(ib)"
echo "chain_lo_v = $&v(x1.chain_lo)"
echo "gate_hi_v = $&v(x1.gate_hi)"
let source_headroom_v = v(vdd) - v(x1.gate_hi)
echo "source_headroom_v = $&source_headroom_v"
let vpre_headroom_v = v(vdd) - v(vpre)
echo "vpre_headroom_v = $&vpre_headroom_v"

alter VDUMP dc = 1
op
set vref_source = $&v(vref)
alter VDUMP dc = -1
op
set vref_sink = $&v(vref)
alter VDUMP dc = 0
op
let vref_source_mv = ($vref_source - v(vref))*1e3
let vref_sink_mv = ($vref_sink - v(vref))*1e3
echo "vref_source_mv = $&vref_source_mv"
echo "vref_sink_mv = $&vref_sink_mv"

* Vth and VTH_LO over temperature at the corner's process and supply
option temp = -40
op
let hi = (v(vth_hi) - v(vref))*1e3
let lo = (v(vref) - v(vth_lo))*1e3
set hi_cold = $&hi
set lo_cold = $&lo
option temp = 27
op
let hi = (v(vth_hi) - v(vref))*1e3
let lo = (v(vref) - v(vth_lo))*1e3
set hi_room = $&hi
set lo_room = $&lo
option temp = 85
op
let hi = (v(vth_hi) - v(vref))*1e3
let lo = (v(vref) - v(vth_lo))*1e3
set hi_hot = $&hi
set lo_hot = $&lo
option temp = 27
echo "vth_m40_mv = $hi_cold"
echo "vth_27_mv = $hi_room"
echo "vth_85_mv = $hi_hot"
let error_cold = abs($hi_cold*300.15/233.15/$hi_room - 1)*100
let error_hot = abs($hi_hot*300.15/358.15/$hi_room - 1)*100
let ptat_err_pct = max(error_cold, error_hot)
let lo_cold = abs($lo_cold*300.15/233.15/$lo_room - 1)*100
let lo_hot = abs($lo_hot*300.15/358.15/$lo_room - 1)*100
let lo_ptat_err_pct = max(lo_cold, lo_hot)
echo "ptat_err_pct = $&ptat_err_pct"
echo "lo_ptat_err_pct = $&lo_ptat_err_pct"
.endc

.end
