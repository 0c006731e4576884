warbl input-referred noise of the preamplifier and integrator from 5 kohm sources
vdd vdd 0 {vdd}
bib ib 0 I = 10u*(temper+273.15)/300.15
bibi ibi 0 I = 5u*(temper+273.15)/300.15
vref vref 0 0.9
vpre vpre 0 1.0
bcm cm 0 V = 0.51*(temper+273.15)/300.15
vin inp_s cm dc 0 ac 1
rp inp_s inp 5k
rn cm inn 5k
vlow low 0 0
vhigh high 0 {vdd}
xpre vdd 0 inp inn ib iout preamp
xint vdd 0 ibi iout vref vpre low low low high low high low low out cds integrator
ccmp cds 0 30f

* DC servo for the operating point only. It holds OUT at VREF against the preamplifier's
* offset current, and its loop gain is below 1e-4 from 10 Hz up.
gs1 0 servo out vref 1u
cservo servo 0 1
gs2 0 iout servo 0 1u

* Front end with the bias block driving the arms (code 0), for the datasheet only
riptat iptat_f 0 10meg
biptat 0 iptat_f I = 10u*(temper+273.15)/300.15
xbias vdd 0 iptat_f low low low low low low low low low inp_f inn_f ib_ota_f ib_int_f ib_cmp_f ib_th_f bias
vcmp ib_cmp_f 0 1.2
vth ib_th_f 0 1.2
vin_f arm_s 0 dc 0 ac 1
rsensor inp_f arm_s 5k
rdummy inn_f 0 5k
xpre_f vdd 0 inp_f inn_f ib_ota_f iout_f preamp
xint_f vdd 0 ib_int_f iout_f vref vpre low low low high low high low low out_f cds_f integrator
ccmp_f cds_f 0 30f
gs1_f 0 servo_f out_f vref 1u
cservo_f servo_f 0 1
gs2_f 0 iout_f servo_f 0 1u

* the servo also admits a solution with SUM below ground, so start the search at VREF
.nodeset v(xint.sum)=0.9 v(iout)=0.9 v(servo)=0 v(xint_f.sum)=0.9 v(iout_f)=0.9 v(servo_f)=0

.control
op
let sum_v = v(xint.sum)
echo "sum_v = $&sum_v"
let arm_v = v(inp_f)
echo "bias_arm_v = $&arm_v"
noise v(out) vin dec 20 10 1k
setplot noise2
let vn = inoise_total * 1e6
echo "vin_uvrms = $&vn"
noise v(out_f) vin_f dec 20 10 1k
setplot noise4
let vnf = inoise_total * 1e6
echo "front_end_uvrms = $&vnf"
.endc
.end
