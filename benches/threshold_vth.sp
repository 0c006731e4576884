* warbl threshold generator testbench

VDD vdd 0 {vdd}
BIB ib 0 I = 5u*(temper+273.15)/300.15

X1 vdd 0 ib vref vth_hi vth_lo vpre threshold

* packet switch, the integrator's transmission gate
.subckt bench_tg a b en enb vdd vss
XMN a en b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP a enb b vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_tg

* Ping-pong packets at the highest rate. Each capacitor is cleared (its packet delivered
* at SUM, which sits at VREF) and precharged in turn, one make every 500 ns with a 100 ns break.
XCQA qa1 qa2 sky130_fd_pr__cap_mim_m3_1 W=42 L=42
XCQB qb1 qb2 sky130_fd_pr__cap_mim_m3_1 W=42 L=42
VPRE_A pre_a_in 0 PWL(0 0 1.999u 0 2.001u {vdd} 2.399u {vdd} 2.401u 0 2.999u 0 3.001u {vdd} 3.399u {vdd} 3.401u 0)
VCLR_A clr_a_in 0 PWL(0 {vdd} 1.899u {vdd} 1.901u 0 2.499u 0 2.501u {vdd} 2.899u {vdd} 2.901u 0 3.499u 0 3.501u {vdd})
VPRE_B pre_b_in 0 PWL(0 0 2.499u 0 2.501u {vdd} 2.899u {vdd} 2.901u 0 3.499u 0 3.501u {vdd})
VCLR_B clr_b_in 0 PWL(0 {vdd} 2.399u {vdd} 2.401u 0 2.999u 0 3.001u {vdd} 3.399u {vdd} 3.401u 0)
XBUF_PA pre_a_in 0 0 vdd vdd pre_a sky130_fd_sc_hd__buf_1
XINV_PA pre_a_in 0 0 vdd vdd pre_a_b sky130_fd_sc_hd__inv_1
XBUF_CA clr_a_in 0 0 vdd vdd clr_a sky130_fd_sc_hd__buf_1
XINV_CA clr_a_in 0 0 vdd vdd clr_a_b sky130_fd_sc_hd__inv_1
XBUF_PB pre_b_in 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_1
XINV_PB pre_b_in 0 0 vdd vdd pre_b_b sky130_fd_sc_hd__inv_1
XBUF_CB clr_b_in 0 0 vdd vdd clr_b sky130_fd_sc_hd__buf_1
XINV_CB clr_b_in 0 0 vdd vdd clr_b_b sky130_fd_sc_hd__inv_1
XSA1P qa1 vpre pre_a pre_a_b vdd 0 bench_tg
XSA2P qa2 vref pre_a pre_a_b vdd 0 bench_tg
XSA1C qa1 vref clr_a clr_a_b vdd 0 bench_tg
XSA2C qa2 vref clr_a clr_a_b vdd 0 bench_tg
XSB1P qb1 vpre pre_b pre_b_b vdd 0 bench_tg
XSB2P qb2 vref pre_b pre_b_b vdd 0 bench_tg
XSB1C qb1 vref clr_b clr_b_b vdd 0 bench_tg
XSB2C qb2 vref clr_b clr_b_b vdd 0 bench_tg

* comparator gates and wiring
CHI vth_hi 0 50f $ wire-load estimate
CLO vth_lo 0 50f $ wire-load estimate
CREF vref 0 200f $ wire-load estimate

* clamp dump out of VREF, PTAT like the preamp current, off unless stepped
VDUMP dump 0 0
BDUMP vref 0 I = v(dump)*8u*(temper+273.15)/300.15

.control
option klu
save vdd vref vth_hi vth_lo vpre i(VDD) x1.chain_lo x1.gate_hi x1.chain_hi
tran 1n 5u 0 2n
let vth_now = v(vth_hi) - v(vref)
let pre_gap = v(vpre) - v(vth_hi)
let packet_gap = v(vpre) - v(vref)

* precharge disturbance and recovery after the last make at 3.5 us
meas tran vth_hi_idle avg v(vth_hi) from=1.5u to=1.89u
meas tran vth_idle avg vth_now from=1.5u to=1.89u
meas tran vth_hi_top max v(vth_hi) from=1.9u to=5u
meas tran vth_hi_bottom min v(vth_hi) from=1.9u to=5u
meas tran vpre_offset avg pre_gap from=4.8u to=5u
meas tran vpre_dip min pre_gap from=3.5u to=3.9u
meas tran vth_hi_end avg v(vth_hi) from=4.8u to=5u
meas tran packet_end avg packet_gap from=4.8u to=5u
meas tran packet_400 find packet_gap at=3.9u
meas tran idd avg i(VDD) from=1.5u to=1.89u

* recovery to 0.1 % of VTH_HI, and the finer figure to 0.1 % of Vth
let error = abs(pre_gap) - 0.001*vth_hi_end
meas tran last_out when error=0 cross=last from=3.5u to=5u
let fine = abs(pre_gap) - 0.001*vth_idle
meas tran last_fine when fine=0 cross=last from=3.5u to=5u
let vth_hi_step_mv = 1e3*max(vth_hi_top - vth_hi_idle, vth_hi_idle - vth_hi_bottom)
let vpre_offset_mv = 1e3*vpre_offset
let vpre_dip_mv = 1e3*vpre_dip
let vpre_recovery_ns = (last_out - 3.5u)*1e9
let vpre_fine_recovery_ns = (last_fine - 3.5u)*1e9
let packet_400ns_err_pct = 100*(packet_400/packet_end - 1)
let idd_ua = -idd*1e6
if abs(vpre_offset) gt 0.001*vth_hi_end
  echo "VPRE never comes within 0.1 % of VTH_HI"
  let vpre_recovery_ns = 1500
end
if abs(vpre_offset) gt 0.001*vth_idle
  let vpre_fine_recovery_ns = 1500
end
echo "vth_hi_step_mv = $&vth_hi_step_mv"
echo "vpre_dip_mv = $&vpre_dip_mv"
echo "vpre_offset_mv = $&vpre_offset_mv"
echo "vpre_recovery_ns = $&vpre_recovery_ns"
echo "vpre_fine_recovery_ns = $&vpre_fine_recovery_ns"
echo "packet_400ns_err_pct = $&packet_400ns_err_pct"
echo "idd_ua = $&idd_ua"

op
let vth_hi_mv = (v(vth_hi) - v(vref))*1e3
let vth_lo_mv = (v(vref) - v(vth_lo))*1e3
echo "vth_hi_mv = $&vth_hi_mv"
echo "vth_lo_mv = $&vth_lo_mv"
echo "vref_v = $&v(vref)"
echo "chain_lo_v = $&v(x1.chain_lo)"
echo "gate_hi_v = $&v(x1.gate_hi)"
let source_headroom_v = v(vdd) - v(x1.gate_hi)
echo "source_headroom_v = $&source_headroom_v"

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
