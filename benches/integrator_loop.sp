warbl integrator loop gain, integrating and in reset
vdd vdd 0 {vdd}
bib ib 0 I = 5u*(temper+273.15)/300.15
* references at this corner's level: the threshold generator on a supply of its own, copied
* without its noise or load
bibth ibth 0 I = 5u*(temper+273.15)/300.15
vdd_ref vdd_ref 0 {vdd}
xref vdd_ref 0 ibth vref_gen vth_hi_gen vth_lo_gen vpre_gen threshold
evref vref 0 vref_gen 0 1
xamp vdd 0 ib vref inm out integrator_amp
vinj inm x dc 0 ac 1

* The amplifier is a subcircuit of the integrator cell, which is only loaded when the deck
* places that cell, so an idle integrator sits on its own supply beside the opened loop.
vdd_idle vdd_idle 0 {vdd}
bib_idle ib_idle 0 I = 5u*(temper+273.15)/300.15
vlow low 0 0
xidle vdd_idle 0 ib_idle vref vref vref low low low low low low low low out_idle cds_idle integrator

* integrating: Cint to SUM, one packet capacitor from SUM to VREF, the CDS capacitor into the comparator load
xcint1 x out sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
xcint2 x out sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
xcint3 x out sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
xcint4 x out sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
rq x q 1m
xcq1 q vref sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
xcq2 q vref sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
xcq3 q vref sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
xcq4 q vref sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5
xccds cds out sky130_fd_pr__cap_mim_m3_1 W=22 L=22
ccmp cds 0 30f
csum x 0 100f
cout out 0 60f

* Reset switch, open while integrating. 1 Gohm sets the operating point; with 1 Tohm the
* AC analysis settled on a solution with the amplifier out of its high-gain region.
rsw x out 1g

.control
ac dec 40 1k 1g
let loop = v(x) / v(inm)
let mag = abs(loop)
let phase = cph(loop) * 180 / pi
meas ac f_int when mag=1 fall=1
meas ac ph_int find phase at=f_int
let pm_int = ph_int
if pm_int lt 0
  let pm_int = pm_int + 360
end
if pm_int gt 180
  let pm_int = pm_int - 180
end
let ugf_int = f_int / 1e6
echo "ugf_int_mhz = $&ugf_int"
echo "pm_int_deg = $&pm_int"
set pm_int = $&pm_int

* reset: the lvt transmission gate is about 5 kohm, the CDS node is clamped, and both
* packet capacitors are away precharging
alter rsw = 5k
alter rq = 1t
alter ccmp = 1n
ac dec 40 1k 1g
let loop = v(x) / v(inm)
let mag = abs(loop)
let phase = cph(loop) * 180 / pi
meas ac f_rst when mag=1 fall=1
meas ac ph_rst find phase at=f_rst
let pm_rst = ph_rst
if pm_rst lt 0
  let pm_rst = pm_rst + 360
end
if pm_rst gt 180
  let pm_rst = pm_rst - 180
end
let ugf_rst = f_rst / 1e6
echo "ugf_rst_mhz = $&ugf_rst"
echo "pm_rst_deg = $&pm_rst"
let pm = pm_rst
if $pm_int lt pm_rst
  let pm = $pm_int
end
echo "pm_deg = $&pm"
.endc
.end
