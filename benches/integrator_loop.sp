warbl integrator loop gain, integrating and in reset
vdd vdd 0 {vdd}
bib ib 0 I = 5u*(temper+273.15)/300.15
vref vref 0 0.9
xamp vdd 0 ib vref inm out ctia
vinj inm x dc 0 ac 1

* integrating: Cint to SUM, a packet capacitor from SUM to VREF, the CDS capacitor into the comparator load
xcint x out sky130_fd_pr__cap_mim_m3_1 W=42 L=42
xcq x vref sky130_fd_pr__cap_mim_m3_1 W=42 L=42
xccds cds out sky130_fd_pr__cap_mim_m3_1 W=22 L=22
ccmp cds 0 30f
csum x 0 60f
cout out 0 40f
* reset switch, open while integrating; the 1 Tohm only sets the operating point
rsw x out 1t

.control
ac dec 40 1k 1g
let loop = v(x) / v(inm)
let mag = abs(loop)
let phase = cph(loop) * 180 / pi
meas ac f_int when mag=1 fall=1
meas ac ph_int find phase at=f_int
let pm_int = ph_int
if pm_int < 0
  let pm_int = pm_int + 360
end
if pm_int > 180
  let pm_int = pm_int - 180
end
let ugf_int = f_int / 1e6
echo "ugf_int_mhz = $&ugf_int"
echo "pm_int_deg = $&pm_int"
set pm_int = $&pm_int

* reset: the lvt transmission gate is about 5 kohm, and the CDS node is clamped
alter rsw = 5k
alter ccmp = 1n
ac dec 40 1k 1g
let loop = v(x) / v(inm)
let mag = abs(loop)
let phase = cph(loop) * 180 / pi
meas ac f_rst when mag=1 fall=1
meas ac ph_rst find phase at=f_rst
let pm_rst = ph_rst
if pm_rst < 0
  let pm_rst = pm_rst + 360
end
if pm_rst > 180
  let pm_rst = pm_rst - 180
end
let ugf_rst = f_rst / 1e6
echo "ugf_rst_mhz = $&ugf_rst"
echo "pm_rst_deg = $&pm_rst"
let pm = pm_rst
if $pm_int < pm_rst
  let pm = $pm_int
end
echo "pm_deg = $&pm"
.endc
.end
