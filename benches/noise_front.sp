warbl input-referred noise of the front end with the bias block driving the arms
vdd vdd 0 {vdd}
* references at this corner's level: the threshold generator on a supply of its own, copied
* without its noise or load
bibth ibth 0 I = 5u*(temper+273.15)/300.15
vdd_ref vdd_ref 0 {vdd}
xref vdd_ref 0 ibth vref_gen vth_hi_gen vth_lo_gen vpre_gen threshold
evref vref 0 vref_gen 0 1
evpre vpre 0 vpre_gen 0 1
vlow low 0 0
vhigh high 0 {vdd}

* Front end with the bias block driving the arms (code 0), for the datasheet only. For the
* operating point a noiseless 1 Gohm from AZ to OUT stands in for the auto-zero and a DC servo
* holds SUM at VREF, with a loop gain below 1e-4 from 10 Hz up.
riptat iptat_f 0 10meg
biptat 0 iptat_f I = 10u*(temper+273.15)/300.15
xbias vdd 0 iptat_f low low low low low low low low low inp_f inn_f ib_ota_f ib_int_f ib_cmp_f ib_th_f bias
vcmp ib_cmp_f 0 1.2
vth ib_th_f 0 1.2
vin_f arm_s 0 dc 0 ac 1
rsensor inp_f arm_s 5k
rdummy inn_f 0 5k
xpre_f vdd 0 inp_f inn_f ib_ota_f iout_f preamp
xint_f vdd 0 ib_int_f iout_f vref vpre low low high low high low low high high low low high low high out_f cds_f integrator
ccmp_f cds_f 0 30f
gaz_f xint_f.az out_f xint_f.az out_f 1n
gs1_f 0 servo_f vref xint_f.sum 1u
cservo_f servo_f 0 1
gs2_f 0 iout_f servo_f 0 1u


.control
op
let arm_v = v(inp_f)
echo "bias_arm_v = $&arm_v"
noise v(out_f) vin_f dec 20 10 1k
setplot noise2
let vnf = inoise_total * 1e6
echo "front_end_uvrms = $&vnf"
.endc
.end
