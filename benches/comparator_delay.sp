warbl window comparator delay and range
vdd vdd 0 {vdd}
bhalf half 0 V = {vdd}/2
bib ib 0 I = 5u*(temper+273.15)/300.15
vhi hi_s 0 1.0
vlo lo_s 0 0.8
rhi hi_s vth_hi 10k
rlo lo_s vth_lo 10k
vcds cds 0 dc 0.9 pwl(0 0.95 100n 0.95 102n 1.01 600n 1.01 602n 0.95 1100n 0.95 1102n 0.79 1600n 0.79 1602n 0.85 2100n 0.85)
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
let above = v(cds) gt 1.05
let below = v(cds) lt 0.75
let wrong = above * ((v(up) lt $half) + (v(dn) gt $half)) + below * ((v(up) gt $half) + (v(dn) lt $half))
let errors = mean(wrong) * length(wrong)
echo "rail_errors = $&errors"

* offsets from fine sweeps
* trip points from slow ramps both ways, so the hysteresis shows
alter vcds pwl = [ 0 0.95 10u 1.05 20u 0.95 ]
tran 10n 20u
meas tran rise_up when v(up)=$half rise=1
meas tran fall_up when v(up)=$half fall=1
let trip_up = 0.95 + 0.1 * rise_up / 10u
let release_at = 1.05 - 0.1 * (fall_up - 10u) / 10u
let offset_up = (trip_up - 1.0) * 1000
let hyst_up = (trip_up - release_at) * 1000
echo "offset_up_mv = $&offset_up"
echo "hysteresis_up_mv = $&hyst_up"
alter vcds pwl = [ 0 0.85 10u 0.75 20u 0.85 ]
tran 10n 20u
meas tran rise_dn when v(dn)=$half rise=1
meas tran fall_dn when v(dn)=$half fall=1
let trip_dn = 0.85 - 0.1 * rise_dn / 10u
let release_dn_at = 0.75 + 0.1 * (fall_dn - 10u) / 10u
let offset_dn = (trip_dn - 0.8) * 1000
let hyst_dn = (release_dn_at - trip_dn) * 1000
echo "offset_dn_mv = $&offset_dn"
echo "hysteresis_dn_mv = $&hyst_dn"
.endc
.end
