warbl preamplifier common-mode rejection at DC
vdd vdd 0 {vdd}
bib ib 0 I = 10u*(temper+273.15)/300.15
bcm cm0 0 V = 0.51*(temper+273.15)/300.15
vcm cm cm0 dc 0
vdp sp cm dc 0
vdn sn cm dc 0
rp sp inp 5k
rn sn inn 5k
* references at this corner's level: the threshold generator on a supply of its own, copied
* without its noise or load
bibth ibth 0 I = 5u*(temper+273.15)/300.15
vdd_ref vdd_ref 0 {vdd}
xref vdd_ref 0 ibth vref_gen vref_amp_gen vth_hi_gen vth_lo_gen vpre_gen threshold
* the output held at VREF, where SUM sits
eload iout 0 vref_gen 0 1
x1 vdd 0 inp inn ib iout preamp

.control
* differential gain
alter vdp dc = 0.25m
alter vdn dc = -0.25m
op
let iplus = i(eload)
set iplus = $&iplus
alter vdp dc = -0.25m
alter vdn dc = 0.25m
op
let gdm = (i(eload) - ($iplus)) / 1e-3
set gdm = $&gdm

* common-mode step of 100 mV about the arm level
alter vdp dc = 0
alter vdn dc = 0
alter vcm dc = -0.05
op
let ilow = i(eload)
set ilow = $&ilow
alter vcm dc = 0.05
op
let gcm = (i(eload) - ($ilow)) / 0.1
let ratio = abs(($gdm) / gcm)
let cmrr = 20 * log10(ratio)
let gm = abs($gdm) * 1e3
echo "gm_ms = $&gm"
echo "cmrr_db = $&cmrr"
.endc
.end
