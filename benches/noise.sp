warbl input-referred noise of the preamplifier and integrator from 5 kohm sources
vdd vdd 0 {vdd}
bib ib 0 I = 10u*(temper+273.15)/300.15
bibi ibi 0 I = 5u*(temper+273.15)/300.15
vref vref 0 0.9
vth vth_hi 0 1.0
vcm cm 0 0.51
vin inp_s cm dc 0 ac 1
rp inp_s inp 5k
rn cm inn 5k
vlow low 0 0
vhigh high 0 {vdd}
xpre vdd 0 inp inn ib iout preamp
xint vdd 0 ibi iout vref vth_hi low low high low low high low low out cds integrator
* DC path for the operating point only, far below the band
rfb out iout 1g

.control
noise v(out) vin dec 20 10 1k
setplot noise2
let vn = inoise_total * 1e6
echo "vin_uvrms = $&vn"
.endc
.end
