* warbl threshold generator testbench

VDD vdd 0 {vdd}
BIB ib 0 I = 5u*(temper+273.15)/300.15

X1 vdd 0 ib vref vth_hi vth_lo vpre threshold

* packet capacitor, precharged from VPRE at 2 us
XCQ packet vref sky130_fd_pr__cap_mim_m3_1 W=50 L=50
SCHARGE vpre packet charge 0 switch
SCLEAR packet vref clear 0 switch
VCHARGE charge 0 PWL(0 0 2.001u 0 2.003u 1.8)
VCLEAR clear 0 PWL(0 1.8 1.997u 1.8 1.999u 0)
.model switch SW(vt=0.9 vh=0.1 ron=100 roff=1e12)

* comparator gates and wiring
CHI vth_hi 0 50f $ wire-load estimate
CLO vth_lo 0 50f $ wire-load estimate
CREF vref 0 200f $ wire-load estimate

* clamp dump out of VREF, PTAT like the preamp current, off unless stepped
VDUMP dump 0 0
BDUMP vref 0 I = v(dump)*8u*(temper+273.15)/300.15

.control
save vdd vref vth_hi vth_lo i(VDD) x1.gate_lo x1.gate_ref x1.module_lo_gate x1.module_hi_gate x1.nbias
tran 2n 5u
let vth = v(vth_hi) - v(vref)
meas tran settled avg vth from=4.8u to=5u
let error = abs(vth - settled) - 0.0005*settled
meas tran last_out when error=0 fall=last from=2.001u
meas tran idd avg i(VDD) from=1.5u to=1.99u
let recovery = (last_out - 2.001u)*1e9
let idd_ua = -idd*1e6
echo "recovery_ns = $&recovery"
echo "idd_ua = $&idd_ua"

op
let vth_hi_mv = (v(vth_hi) - v(vref))*1e3
let vth_lo_mv = (v(vref) - v(vth_lo))*1e3
echo "vth_hi_mv = $&vth_hi_mv"
echo "vth_lo_mv = $&vth_lo_mv"
echo "vref_v = $&v(vref)"
echo "gate_lo_v = $&v(x1.gate_lo)"
echo "gate_ref_v = $&v(x1.gate_ref)"
echo "module_lo_gate_v = $&v(x1.module_lo_gate)"
echo "module_hi_gate_v = $&v(x1.module_hi_gate)"
echo "nbias_v = $&v(x1.nbias)"
let bias_headroom_v = v(vdd) - v(vth_hi)
echo "bias_headroom_v = $&bias_headroom_v"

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

option temp = -40
op
let vth = (v(vth_hi) - v(vref))*1e3
set vth_m40 = $&vth
option temp = 27
op
let vth = (v(vth_hi) - v(vref))*1e3
set vth_27 = $&vth
option temp = 85
op
let vth = (v(vth_hi) - v(vref))*1e3
set vth_85 = $&vth
echo "vth_m40_mv = $vth_m40"
echo "vth_27_mv = $vth_27"
echo "vth_85_mv = $vth_85"
let error_cold = abs($vth_m40*300.15/233.15/$vth_27 - 1)*100
let error_hot = abs($vth_85*300.15/358.15/$vth_27 - 1)*100
let ptat_err_pct = max(error_cold, error_hot)
echo "ptat_err_pct = $&ptat_err_pct"
.endc

.end
