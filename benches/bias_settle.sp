* warbl bias start-up: every bias line after a 10 us supply ramp

* supply ramp and master current
V1 vdd 0 dc {vdd} pwl(0 0 10u {vdd})
B1 0 iptat I = 10u*(temper+273.15)/300.15
R1 iptat 0 10meg

* trim code +181 (sign 0, magnitude 10110101), inside the balance codes, on the ramping supply
.param on = 1
BT0 t0 0 V = {on}*v(vdd)
VT1 t1 0 0
BT2 t2 0 V = {on}*v(vdd)
VT3 t3 0 0
BT4 t4 0 V = {on}*v(vdd)
BT5 t5 0 V = {on}*v(vdd)
VT6 t6 0 0
BT7 t7 0 V = {on}*v(vdd)
VT8 t8 0 0

X1 vdd 0 iptat t0 t1 t2 t3 t4 t5 t6 t7 t8 inp inn ib_ota ib_int ib_cmp ib_th bias

* bridge arms
VAP inp arm_p 0
VAN inn arm_n 0
RSENSOR arm_p 0 5.1k
RDUMMY arm_n 0 5.0k

* Next stages, each behind an ammeter: the preamplifier on the arms, the comparator, the
* threshold generator, and the integrator amplifier's bias input. The preamplifier's output goes
* to VREF, where the clamp dump puts it, and the comparator's CDS sits at VREF as clamped.
VIB_OTA ib_ota_in ib_ota 0
VIB_INT ib_int_in ib_int 0
VIB_CMP ib_cmp_in ib_cmp 0
VIB_TH ib_th_in ib_th 0
XPRE vdd 0 inp inn ib_ota_in vref preamp
XCMP vdd 0 ib_cmp_in vref vth_hi vth_lo up dn comparator
XTH vdd 0 ib_th_in vref vref_amp vth_hi vth_lo vpre threshold
* integrator_amp stands in for the integrator's bias input until the three-capacitor integrator lands
XAMP vdd 0 ib_int_in vref vref amp_out integrator_amp
CLOTA ib_ota 0 200f $ wire-load estimate
CLINT ib_int 0 200f $ wire-load estimate
CLCMP ib_cmp 0 200f $ wire-load estimate
CLTH ib_th 0 200f $ wire-load estimate

.control
option klu
option reltol=1e-6 abstol=1e-14 vntol=1e-9
save i(vap) i(van) i(vib_ota) i(vib_int) i(vib_cmp) i(vib_th) x1.pgate
set ctrlplot = $curplot

* Run at the code, then at code 0 to take the DAC current apart from the Icom mismatch.
* linearize puts both runs on the same 50 ns grid.
tran 50n 110u 0 0.2u
linearize
set codeplot = $curplot
alterparam on = 0
reset
tran 50n 110u 0 0.2u
linearize
set zeroplot = $curplot

setplot $codeplot
let points = length(time)
let ip = i(vap)
let in = i(van)
let iota = i(vib_ota)
let iint = i(vib_int)
let icmp = i(vib_cmp)
let ith = i(vib_th)
let gate = v(x1.pgate)
* last time outside a band around the value at the end of the run, less the ramp end
let ota_us = 1e6*(vecmax((abs(iota - iota[points - 1]) gt 1e-3*abs(iota[points - 1]))*time) - 10u)
let int_us = 1e6*(vecmax((abs(iint - iint[points - 1]) gt 1e-3*abs(iint[points - 1]))*time) - 10u)
let cmp_us = 1e6*(vecmax((abs(icmp - icmp[points - 1]) gt 1e-3*abs(icmp[points - 1]))*time) - 10u)
let th_us = 1e6*(vecmax((abs(ith - ith[points - 1]) gt 1e-3*abs(ith[points - 1]))*time) - 10u)
let inp_us = 1e6*(vecmax((abs(ip - ip[points - 1]) gt 1e-3*abs(ip[points - 1]))*time) - 10u)
let inn_us = 1e6*(vecmax((abs(in - in[points - 1]) gt 1e-3*abs(in[points - 1]))*time) - 10u)
let gate_us = 1e6*(vecmax((abs(gate - gate[points - 1]) gt 1e-3*abs(gate[points - 1]))*time) - 10u)
let dac = (i(vap) - i(van)) - ({$zeroplot}.i(vap) - {$zeroplot}.i(van))
let dac_end_na = 1e9*dac[points - 1]
let dac_us = 1e6*(vecmax((abs(dac - dac[points - 1]) gt 0.5e-9)*time) - 10u)

let worst_us = max(max(max(ota_us, int_us), max(cmp_us, th_us)), max(max(inp_us, inn_us), max(gate_us, dac_us)))
let icom_ua = 1e6*ip[points - 1]
echo "ota_us = $&ota_us"
echo "int_us = $&int_us"
echo "cmp_us = $&cmp_us"
echo "th_us = $&th_us"
echo "inp_us = $&inp_us"
echo "inn_us = $&inn_us"
echo "gate_us = $&gate_us"
echo "dac_us = $&dac_us"
echo "dac_na = $&dac_end_na"
echo "icom_ua = $&icom_ua"
echo "worst_us = $&worst_us"
.endc
.end
