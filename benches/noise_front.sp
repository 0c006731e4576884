warbl input-referred noise of the front end with the bias block driving the arms
vdd vdd 0 {vdd}
* references at this corner's level: the threshold generator on a supply of its own, copied
* without its noise or load
bibth ibth 0 I = 5u*(temper+273.15)/300.15
vdd_ref vdd_ref 0 {vdd}
xref vdd_ref 0 ibth vref_gen vref_amp_gen vth_hi_gen vth_lo_gen vpre_gen threshold
evref vref 0 vref_gen 0 1
evref_amp vref_amp 0 vref_amp_gen 0 1
evpre vpre 0 vpre_gen 0 1
vlow low 0 0
vhigh high 0 {vdd}

* Front end with the bias block driving the bench's arms at the trim code, for the datasheet
* only. For the
* operating point a noiseless 1 Gohm from AZ to OUT stands in for the auto-zero and a DC servo
* holds SUM at VREF, with a loop gain below 1e-4 from 10 Hz up.
riptat iptat_f 0 10meg
biptat 0 iptat_f I = 10u*(temper+273.15)/300.15
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0
vt8 t8 0 0
xbias vdd 0 iptat_f t0 t1 t2 t3 t4 t5 t6 t7 t8 inp_f inn_f ib_ota_f ib_int_f ib_cmp_f ib_th_f bias
vcmp ib_cmp_f 0 1.2
vth ib_th_f 0 1.2
vin_f arm_s 0 dc 0 ac 1
rsensor inp_f arm_s 5.1k
rdummy inn_f 0 5k
xpre_f vdd 0 inp_f inn_f ib_ota_f iout_f preamp
xint_f vdd 0 ib_int_f iout_f vref vref_amp vpre low low high low high low low high high low low high low high out_f cds_f integrator
ccmp_f cds_f 0 30f
gaz_f xint_f.az out_f xint_f.az out_f 1n
gs1_f 0 servo_f vref xint_f.sum 1u
cservo_f servo_f 0 1
gs2_f 0 iout_f servo_f 0 1u


.control
* Trim search on the servo's output, which carries the DC current into SUM: the sign from
* code 0, then the magnitude bit by bit from the top.
op
let e0 = v(servo_f)
set sgn = -1
if e0 gt 0
  set sgn = 1
  alter vt8 dc = {vdd}
end
set mag = 0
alter vt7 dc = {vdd}
op
let same = v(servo_f) * $sgn
if same gt 0
  let m = $mag + 128
  set mag = $&m
else
  alter vt7 dc = 0
end
alter vt6 dc = {vdd}
op
let same = v(servo_f) * $sgn
if same gt 0
  let m = $mag + 64
  set mag = $&m
else
  alter vt6 dc = 0
end
alter vt5 dc = {vdd}
op
let same = v(servo_f) * $sgn
if same gt 0
  let m = $mag + 32
  set mag = $&m
else
  alter vt5 dc = 0
end
alter vt4 dc = {vdd}
op
let same = v(servo_f) * $sgn
if same gt 0
  let m = $mag + 16
  set mag = $&m
else
  alter vt4 dc = 0
end
alter vt3 dc = {vdd}
op
let same = v(servo_f) * $sgn
if same gt 0
  let m = $mag + 8
  set mag = $&m
else
  alter vt3 dc = 0
end
alter vt2 dc = {vdd}
op
let same = v(servo_f) * $sgn
if same gt 0
  let m = $mag + 4
  set mag = $&m
else
  alter vt2 dc = 0
end
alter vt1 dc = {vdd}
op
let same = v(servo_f) * $sgn
if same gt 0
  let m = $mag + 2
  set mag = $&m
else
  alter vt1 dc = 0
end
alter vt0 dc = {vdd}
op
let same = v(servo_f) * $sgn
if same gt 0
  let m = $mag + 1
  set mag = $&m
else
  alter vt0 dc = 0
end
let code = $mag * (0 - $sgn)
echo "trim_code = $&code"
op
let arm_v = v(inp_f)
echo "bias_arm_v = $&arm_v"
* the integrated noise is the current plot after the analysis
noise v(out_f) vin_f dec 20 10 1k
let vnf = inoise_total * 1e6
echo "front_end_uvrms = $&vnf"
.endc
.end
