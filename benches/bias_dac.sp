* warbl bias DAC bench

* supply and master current
V1 vdd 0 dc {vdd}
B1 0 iptat I = 10u*(temper+273.15)/300.15
R1 iptat 0 10meg

* trim code
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 0
VT6 t6 0 0
VT7 t7 0 0
VT8 t8 0 0

X1 vdd 0 iptat t0 t1 t2 t3 t4 t5 t6 t7 t8 inp inn ib_ota ib_int ib_cmp ib_th bias

* arms with ammeters
* The holding sources pin the arms at 0.51 V and 0.50 V for the sweep.
VAP inp arm_p 0
VAN inn arm_n 0
RSENSOR arm_p 0 5.1k
RDUMMY arm_n 0 5.0k
RHP arm_p hold_p 1m
RHN arm_n hold_n 1m
VHP hold_p 0 0.51
VHN hold_n 0 0.50

* bias outputs into ammeters
VIB_OTA ib_ota 0 1.2
VIB_INT ib_int 0 1.2
VIB_CMP ib_cmp 0 1.2
VIB_TH ib_th 0 1.2

.control
option klu

* code 0 and block currents
op
set accplot = $curplot
let vddv = v(vdd)
let icom = (i(vap) + i(van))/2
let icom_ua = icom*1e6
let arm_mismatch_pct = 100*(i(vap) - i(van))/icom
let idd_bias_ua = 1e6*(-i(v1) - i(vap) - i(van))
let ib_ota_ua = -1e6*i(vib_ota)
let ib_int_ua = -1e6*i(vib_int)
let ib_cmp_ua = -1e6*i(vib_cmp)
let ib_th_ua = -1e6*i(vib_th)

* code sweep, ordered -255 .. -1, -0, +0, +1 .. +255
let diff = vector(512)*0
let code = vector(512)*0
let j = 0
while j lt 512
  let neg = j lt 256
  let magnitude = neg*(255 - j) + (1 - neg)*(j - 256)
  let code[j] = magnitude*(1 - 2*neg)
  alter @vt8[dc] = neg*vddv
  let rest = magnitude
  let b = rest - 2*floor(rest/2)
  alter @vt0[dc] = b*vddv
  let rest = floor(rest/2)
  let b = rest - 2*floor(rest/2)
  alter @vt1[dc] = b*vddv
  let rest = floor(rest/2)
  let b = rest - 2*floor(rest/2)
  alter @vt2[dc] = b*vddv
  let rest = floor(rest/2)
  let b = rest - 2*floor(rest/2)
  alter @vt3[dc] = b*vddv
  let rest = floor(rest/2)
  let b = rest - 2*floor(rest/2)
  alter @vt4[dc] = b*vddv
  let rest = floor(rest/2)
  let b = rest - 2*floor(rest/2)
  alter @vt5[dc] = b*vddv
  let rest = floor(rest/2)
  let b = rest - 2*floor(rest/2)
  alter @vt6[dc] = b*vddv
  let rest = floor(rest/2)
  let b = rest - 2*floor(rest/2)
  alter @vt7[dc] = b*vddv
  op
  set opplot = $curplot
  setplot $accplot
  let diff[j] = {$opplot}.i(vap) - {$opplot}.i(van)
  destroy $opplot
  let j = j + 1
end

* straight-line fit
let code_mean = mean(code)
let diff_mean = mean(diff)
let slope = mean((code - code_mean)*(diff - diff_mean))/mean((code - code_mean)^2)
let lsb_pct = 100*slope/icom
let zero = (diff[255] + diff[256])/2
let fs_pos_pct = 100*(diff[511] - zero)/icom
let fs_neg_pct = 100*(diff[0] - zero)/icom

* DNL, leaving out the -0 to +0 step
let step = diff[1,511] - diff[0,510]
let dnl = step/slope - 1
let dnl_neg = dnl[0,254]
let dnl_pos = dnl[256,510]
let dnl_all_lsb = max(vecmax(abs(dnl_neg)), vecmax(abs(dnl_pos)))
let dnl_max_lsb = max(vecmax(abs(dnl[32,111])), vecmax(abs(dnl[399,478])))
let monotonic = (vecmin(step[0,254]) gt 0) * (vecmin(step[256,510]) gt 0)
let monotonic = monotonic * ((diff[257] - diff[255]) gt 0) * ((diff[256] - diff[254]) gt 0)

* LSB share at the temperature ends
let fs_code = vector(3)
foreach t -40 85
  option temp = $t
  let fs_code = vector(3)*0
  let k = 0
  foreach sign 1 0 1
    alter @vt8[dc] = $sign*vddv
    alter @vt0[dc] = (k lt 2)*vddv
    alter @vt1[dc] = (k lt 2)*vddv
    alter @vt2[dc] = (k lt 2)*vddv
    alter @vt3[dc] = (k lt 2)*vddv
    alter @vt4[dc] = (k lt 2)*vddv
    alter @vt5[dc] = (k lt 2)*vddv
    alter @vt6[dc] = (k lt 2)*vddv
    alter @vt7[dc] = (k lt 2)*vddv
    op
    set opplot = $curplot
    setplot $accplot
    let fs_code[k] = {$opplot}.i(vap) - {$opplot}.i(van)
    let icom_t = ({$opplot}.i(vap) + {$opplot}.i(van))/2
    destroy $opplot
    let k = k + 1
  end
  let lsb_t = 100*(fs_code[1] - fs_code[0])/(510*icom_t)
  if $t lt 0
    let lsb_pct_cold = lsb_t
  else
    let lsb_pct_hot = lsb_t
  end
end

echo "icom_ua = $&icom_ua"
echo "arm_mismatch_pct = $&arm_mismatch_pct"
echo "lsb_pct = $&lsb_pct"
echo "fs_pos_pct = $&fs_pos_pct"
echo "fs_neg_pct = $&fs_neg_pct"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "dnl_all_lsb = $&dnl_all_lsb"
echo "monotonic = $&monotonic"
echo "lsb_pct_cold = $&lsb_pct_cold"
echo "lsb_pct_hot = $&lsb_pct_hot"
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_int_ua = $&ib_int_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "ib_th_ua = $&ib_th_ua"
echo "idd_bias_ua = $&idd_bias_ua"
.endc
.end
