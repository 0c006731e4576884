warbl input-referred noise of the preamplifier and integrator from 5 kohm sources
vdd vdd 0 {vdd}
bib ib 0 I = 10u*(temper+273.15)/300.15
bibi ibi 0 I = 5u*(temper+273.15)/300.15
* references at this corner's level: the threshold generator on a supply of its own, copied
* without its noise or load
bibth ibth 0 I = 5u*(temper+273.15)/300.15
vdd_ref vdd_ref 0 {vdd}
xref vdd_ref 0 ibth vref_gen vref_amp_gen vth_hi_gen vth_lo_gen vpre_gen threshold
evref vref 0 vref_gen 0 1
evref_amp vref_amp 0 vref_amp_gen 0 1
evpre vpre 0 vpre_gen 0 1
bcm cm 0 V = 0.51*(temper+273.15)/300.15
vin inp_s cm dc 0 ac 1
rp inp_s inp 5k
rn cm inn 5k
vlow low 0 0
vhigh high 0 {vdd}
xpre vdd 0 inp inn ib iout preamp
* integrating with X on SUM after an up make, Y full and Z empty
xint vdd 0 ibi iout vref vref_amp vpre low low high low high low low high high low low high low high out cds integrator
ccmp cds 0 30f

* Operating point only. A noiseless 1 Gohm from AZ to OUT stands in for the auto-zero, and a
* DC servo holds SUM at VREF against the preamplifier's offset current; the servo's loop gain is
* below 1e-4 from 10 Hz up.
gaz xint.az out xint.az out 1n
gs1 0 servo vref xint.sum 1u
cservo servo 0 1
gs2 0 iout servo 0 1u

.control
op
let sum_v = v(xint.sum)
echo "sum_v = $&sum_v"
noise v(out) vin dec 20 10 1k
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum
setplot noise2
let vn = inoise_total * 1e6
echo "vin_uvrms = $&vn"
.endc
.end
