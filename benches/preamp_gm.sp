warbl preamplifier transconductance over temperature
vdd vdd 0 {vdd}
bib ib_src 0 I = 10u*(temper+273.15)/300.15
vib ib ib_src 0
bcm cm 0 V = 0.51*(temper+273.15)/300.15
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
evout iout_m 0 vref_gen 0 1
vmeter iout iout_m 0
x1 vdd 0 inp inn ib iout preamp

.control
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let gm = vector(3)
let tail = vector(3)
let i = 0
while i lt 3
  let t = temps[i]
  option temp = $&t
  alter vdp dc = 0.25m
  alter vdn dc = -0.25m
  op
  let iplus = i(vmeter)
  let tail[i] = i(vib)
  set iplus = $&iplus
  alter vdp dc = -0.25m
  alter vdn dc = 0.25m
  op
  let iminus = i(vmeter)
  set iminus = $&iminus
  let g = (($iminus) - ($iplus)) / 1e-3
  set g$&i = $&g
  let i = i + 1
end
alter vdp dc = 0
alter vdn dc = 0
let gm_ms_m40 = $g0 * 1000
let gm_ms_27 = $g1 * 1000
let gm_ms_85 = $g2 * 1000
echo "gm_ms_m40 = $&gm_ms_m40"
echo "gm_ms_27 = $&gm_ms_27"
echo "gm_ms_85 = $&gm_ms_85"
let ib_ua_m40 = tail[0] * 1e6
let ib_ua_27 = tail[1] * 1e6
let ib_ua_85 = tail[2] * 1e6
echo "ib_ua_m40 = $&ib_ua_m40"
echo "ib_ua_27 = $&ib_ua_27"
echo "ib_ua_85 = $&ib_ua_85"

* Ibias is PTAT and Ut/Ibias is flat, so Gm*Ut/Ibias moves as Gm itself
let drift_m40 = 100 * ($g0 / $g1 - 1)
let drift_85 = 100 * ($g2 / $g1 - 1)
echo "gmut_drift_m40_pct = $&drift_m40"
echo "gmut_drift_85_pct = $&drift_85"
let worst = abs(drift_m40)
if abs(drift_85) gt worst
  let worst = abs(drift_85)
end
echo "gmut_drift_pct = $&worst"
.endc
.end
