warbl window comparator delay and range
vdd vdd 0 {vdd}
bhalf half 0 V = {vdd}/2
bib ib 0 I = 5u*(temper+273.15)/300.15
* thresholds at this corner's level: the threshold generator on a supply of its own, copied
* without its noise or load
bibth ibth 0 I = 5u*(temper+273.15)/300.15
vdd_ref vdd_ref 0 {vdd}
xref vdd_ref 0 ibth vref_gen vth_hi_gen vth_lo_gen vpre_gen threshold
evhi hi_s 0 vth_hi_gen 0 1
evlo lo_s 0 vth_lo_gen 0 1
rhi hi_s vth_hi 10k
rlo lo_s vth_lo 10k
* CDS steps are set from the thresholds in the control section
vcds cds 0 dc 0.9 pwl(0 0.9 1u 0.9)
x1 vdd 0 ib cds vth_hi vth_lo up dn comparator
xlu up 0 0 vdd vdd upb sky130_fd_sc_hd__inv_1
xld dn 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_1

.control
op
let idd = -i(vdd) * 1e6
echo "idd_ua = $&idd"
let half = v(half)
let top = v(vdd)
set half = $&half
set top = $&top
* Vectors stay with the plot that made them, so the levels are kept as variables.
let hi = v(vth_hi_gen)
let lo = v(vth_lo_gen)
echo "vth_hi_v = $&hi"
echo "vth_lo_v = $&lo"
let level = hi - 0.05
set hi_below = $&level
let level = hi + 0.05
set hi_above = $&level
let level = lo - 0.05
set lo_below = $&level
let level = lo + 0.05
set lo_above = $&level
let level = hi + 0.01
set hi_over = $&level
let level = lo - 0.01
set lo_over = $&level
set hi = $&hi
set lo = $&lo

* 10 mV over each threshold from 50 mV on the other side
alter vcds pwl = [ 0 $hi_below 100n $hi_below 102n $hi_over 600n $hi_over 602n $hi_below 1100n $hi_below 1102n $lo_over 1600n $lo_over 1602n $lo_above 2100n $lo_above ]

* delays at 10 mV overdrive
tran 0.2n 2100n
meas tran t_up_rise when v(up)=$half rise=1 from=100e-9 to=600e-9
meas tran t_up_fall when v(up)=$half fall=1 from=600e-9 to=1100e-9
meas tran t_dn_rise when v(dn)=$half rise=1 from=1100e-9 to=1600e-9
meas tran t_dn_fall when v(dn)=$half fall=1 from=1600e-9 to=2100e-9
let delay_up = (t_up_rise - 101e-9) * 1e9
let release_up = (t_up_fall - 601e-9) * 1e9
let delay_dn = (t_dn_rise - 1101e-9) * 1e9
let release_dn = (t_dn_fall - 1601e-9) * 1e9
echo "delay_up_ns = $&delay_up"
echo "release_up_ns = $&release_up"
echo "delay_dn_ns = $&delay_dn"
echo "release_dn_ns = $&release_dn"

* rail to rail, away from the thresholds
dc vcds 0 $top 0.025
let above = v(cds) gt $hi_above
let below = v(cds) lt $lo_below
let wrong = above * ((v(up) lt $half) + (v(dn) gt $half)) + below * ((v(up) gt $half) + (v(dn) lt $half))
let errors = mean(wrong) * length(wrong)
echo "rail_errors = $&errors"

* offsets from fine sweeps
* trip points from slow ramps both ways, so the hysteresis shows
alter vcds pwl = [ 0 $hi_below 10u $hi_above 20u $hi_below ]
tran 10n 20u
meas tran rise_up when v(up)=$half rise=1
meas tran fall_up when v(up)=$half fall=1
let trip_up = $hi_below + 0.1 * rise_up / 10u
let release_at = $hi_above - 0.1 * (fall_up - 10u) / 10u
let offset_up = (trip_up - $hi) * 1000
let hyst_up = (trip_up - release_at) * 1000
echo "offset_up_mv = $&offset_up"
echo "hysteresis_up_mv = $&hyst_up"
alter vcds pwl = [ 0 $lo_above 10u $lo_below 20u $lo_above ]
tran 10n 20u
meas tran rise_dn when v(dn)=$half rise=1
meas tran fall_dn when v(dn)=$half fall=1
let trip_dn = $lo_above - 0.1 * rise_dn / 10u
let release_dn_at = $lo_below + 0.1 * (fall_dn - 10u) / 10u
let offset_dn = (trip_dn - $lo) * 1000
let hyst_dn = (release_dn_at - trip_dn) * 1000
echo "offset_dn_mv = $&offset_dn"
echo "hysteresis_dn_mv = $&hyst_dn"
.endc
.end
