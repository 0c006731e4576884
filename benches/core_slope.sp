warbl drawn core: preamplifier into the integrator, integration slope at +-0.05 % dR/R
vdd vdd 0 {vdd}
bib ib 0 I = 10u*(temper+273.15)/300.15
bibi ibi 0 I = 5u*(temper+273.15)/300.15
vref vref 0 0.9
bpre vpre 0 V = 0.9 + 0.1*(temper+273.15)/300.15
bvth vth 0 V = 0.1*(temper+273.15)/300.15
vlow low 0 0
vhigh high 0 {vdd}

* bridge arms fed with the PTAT Icom
bicp 0 inp I = 100u*(temper+273.15)/300.15
bicn 0 inn I = 100u*(temper+273.15)/300.15
rsensor inp 0 5000
rdummy inn 0 5000

* reset for 2 us, CLAMP released 0.2 us after RST; X on SUM with T at VREF, Y full, Z empty
vrst rst_s 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rrst rst_s rst 100
vclamp clamp_s 0 pwl(0 {vdd} 2.2u {vdd} 2.202u 0)
rclamp clamp_s clamp 100

xpre vdd 0 inp inn ib iout preamp
xint vdd 0 ibi iout vref vref vpre rst clamp high low low high low high high low low high low high out cds integrator
ccmp cds 0 30f

.control
option klu

* the integration slope between 3 and 6 us, one run a sign
alter rsensor = 5002.5
tran 5n 6u
meas tran up_start find v(out) at=3u
meas tran up_end find v(out) at=6u
let slope = (up_end - up_start) / 3e-6
set slope_up = $&slope
alter rsensor = 4997.5
tran 5n 6u
meas tran dn_start find v(out) at=3u
meas tran dn_end find v(out) at=6u
let slope = (dn_end - dn_start) / 3e-6
set slope_dn = $&slope

* OUT moves by Vth a packet, so the slope gives the counts in 1 ms, scaled to 1 % dR/R
let vth = v(vth)[0]
let counts_per_pct = ($slope_up - $slope_dn) * 1e-3 / vth / 0.1
let up_per_us = $slope_up * 1e-6
let dn_per_us = $slope_dn * 1e-6
echo "slope_up_v_per_us = $&up_per_us"
echo "slope_dn_v_per_us = $&dn_per_us"
echo "counts_per_pct = $&counts_per_pct"
.endc
.end
