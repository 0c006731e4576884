warbl preamplifier transconductance over temperature
vdd vdd 0 {vdd}
bib ib 0 I = 10u*(temper+273.15)/300.15
bcm cm 0 V = 0.51*(temper+273.15)/300.15
vdiff inp cm dc 0
vn inn cm dc 0
vout iout_m 0 0.9
vmeter iout iout_m 0
x1 vdd 0 inp inn ib iout preamp

.control
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let i = 0
while i < 3
  let t = temps[i]
  option temp = $&t
  alter vdiff dc = 0.5m
  op
  let iplus = i(vmeter)
  set iplus = $&iplus
  alter vdiff dc = -0.5m
  op
  let iminus = i(vmeter)
  set iminus = $&iminus
  alter vdiff dc = 0
  op
  let tailnode = v(x1.tail)
  let d1 = v(x1.d1)
  let tailmeas = (-i(vdd) - 10u*(t+273.15)/300.15) / 2 * 1e6
  if i = 0
    set where = cold
  end
  if i = 1
    set where = room
  end
  if i = 2
    set where = hot
  end
  echo "tail_ua_$where = $&tailmeas"
  echo "tail_v_$where = $&tailnode"
  echo "drain_v_$where = $&d1"
  let g = ($iminus - $iplus) / 1e-3
  let it = 6 * 10u * (t + 273.15) / 300.15
  set gm$&i = $&g
  set it$&i = $&it
  let i = i + 1
end
let gm_ms_m40 = $gm0 * 1000
let gm_ms_27 = $gm1 * 1000
let gm_ms_85 = $gm2 * 1000
let gm_id_m40 = $gm0 / ($it0 / 2)
let gm_id_27 = $gm1 / ($it1 / 2)
let gm_id_85 = $gm2 / ($it2 / 2)
let drift_m40 = 100 * ($gm0 / $it0 * 233.15 / ($gm1 / $it1 * 300.15) - 1)
let drift_85 = 100 * ($gm2 / $it2 * 358.15 / ($gm1 / $it1 * 300.15) - 1)
echo "gm_ms_m40 = $&gm_ms_m40"
echo "gm_ms_27 = $&gm_ms_27"
echo "gm_ms_85 = $&gm_ms_85"
echo "gm_id_m40 = $&gm_id_m40"
echo "gm_id_27 = $&gm_id_27"
echo "gm_id_85 = $&gm_id_85"
echo "gmut_drift_m40_pct = $&drift_m40"
echo "gmut_drift_85_pct = $&drift_85"
let worst = abs(drift_m40)
if abs(drift_85) > worst
  let worst = abs(drift_85)
end
echo "gmut_drift_pct = $&worst"
.endc
.end
