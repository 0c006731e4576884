warbl window comparator delay and range
vdd vdd 0 {vdd}
bhalf half 0 V = {vdd}/2
bib ib 0 I = 5u*(temper+273.15)/300.15
* thresholds and VREF at this corner's level: the threshold generator on a supply of its own,
* copied without its noise or load
bibth ibth 0 I = 5u*(temper+273.15)/300.15
vdd_ref vdd_ref 0 {vdd}
xref vdd_ref 0 ibth vref_gen vref_amp_gen vth_hi_gen vth_lo_gen vpre_gen threshold
evhi hi_s 0 vth_hi_gen 0 1
evlo lo_s 0 vth_lo_gen 0 1
evref vref 0 vref_gen 0 1
rhi hi_s vth_hi 10k
rlo lo_s vth_lo 10k

* CDS as the integrator drives it: the 1 pF CDS capacitor from OUT and the clamp to VREF, which
* lets go at 100 ns. OUT's steps are set in the control section from the thresholds.
* The 4.1 kohm source stands for the integrator amplifier's output. Above its unity-gain
* frequency the Miller capacitor ties XM6's gate to its drain, so OUT looks like 1/gm of XM6
* (0.24 mS at tt, 30 to 40 uA).
vout out_s 0 dc 0.87
rout out_s out 4.1k
xccds cds out sky130_fd_pr__cap_mim_m3_1 W=22 L=22
vclamp clamp_in 0 pwl(0 {vdd} 99n {vdd} 101n 0)
xbclamp clamp_in 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_1
xiclamp clamp_in 0 0 vdd vdd clamp_b sky130_fd_sc_hd__inv_1
xclampn cds clamp vref 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampp cds clamp_b vref vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmcmp vdd vdd_cmp 0
x1 vdd_cmp 0 ib cds vth_hi vth_lo up dn comparator
xlu up 0 0 vdd vdd upb sky130_fd_sc_hd__inv_1
xld dn 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_1

* A capacitor carries no DC and OUT stays inside the rails, so the range is swept on a second
* comparator with its CDS driven directly.
bibr ibr 0 I = 5u*(temper+273.15)/300.15
vcds cds_direct 0 0.9
x2 vdd 0 ibr cds_direct vth_hi vth_lo up_direct dn_direct comparator
xlur up_direct 0 0 vdd vdd upb_direct sky130_fd_sc_hd__inv_1
xldr dn_direct 0 0 vdd vdd dnb_direct sky130_fd_sc_hd__inv_1

.control
op
let idd = i(vmcmp) * 1e6
echo "idd_ua = $&idd"
let half = v(half)
let top = v(vdd)
set half = $&half
set top = $&top
* Vectors stay with the plot that made them, so the levels are kept as variables.
let hi = v(vth_hi_gen)
let lo = v(vth_lo_gen)
let ref = v(vref)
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
set ref = $&ref

* CDS follows OUT through the 1 pF less the comparator's input load, and the clamp's release
* leaves its own step, so both are measured with OUT held and then stepped inside the window.
let level = $ref + 0.02
set probe = $&level
alter vout pwl = [ 0 $ref 150n $ref 152n $probe 400n $probe ]
tran 0.2n 400n
meas tran cds_free find v(cds) at=145n
meas tran cds_probe find v(cds) at=390n
meas tran out_probe find v(out) at=390n
let gain = (cds_probe - cds_free)/(out_probe - $ref)
let clamp_step_mv = 1e3*(cds_free - $ref)
echo "cds_gain = $&gain"
echo "clamp_step_mv = $&clamp_step_mv"
set gain = $&gain
set cds_free = $&cds_free

* OUT levels that put CDS 50 mV inside each threshold and 10 mV over it
let level = $ref + ($hi_below - $cds_free)/$gain
set out_hi_below = $&level
let level = $ref + ($hi_over - $cds_free)/$gain
set out_hi_over = $&level
let level = $ref + ($lo_over - $cds_free)/$gain
set out_lo_over = $&level
let level = $ref + ($lo_above - $cds_free)/$gain
set out_lo_above = $&level
alter vout pwl = [ 0 $ref 150n $ref 152n $out_hi_below 250n $out_hi_below 252n $out_hi_over 750n $out_hi_over 752n $out_hi_below 1250n $out_hi_below 1252n $out_lo_over 1750n $out_lo_over 1752n $out_lo_above 2250n $out_lo_above ]

* delays at 10 mV overdrive
tran 0.2n 2250n
meas tran t_up_rise when v(up)=$half rise=1 from=250e-9 to=750e-9
meas tran t_up_fall when v(up)=$half fall=1 from=750e-9 to=1250e-9
meas tran t_dn_rise when v(dn)=$half rise=1 from=1250e-9 to=1750e-9
meas tran t_dn_fall when v(dn)=$half fall=1 from=1750e-9 to=2250e-9
let delay_up = (t_up_rise - 251e-9) * 1e9
let release_up = (t_up_fall - 751e-9) * 1e9
let delay_dn = (t_dn_rise - 1251e-9) * 1e9
let release_dn = (t_dn_fall - 1751e-9) * 1e9
echo "delay_up_ns = $&delay_up"
echo "release_up_ns = $&release_up"
echo "delay_dn_ns = $&delay_dn"
echo "release_dn_ns = $&release_dn"

* overdrive just before each decision and once the output has settled, which shows the kickback
let before = t_up_rise - 2n
meas tran cds_up_before find v(cds) at=before
meas tran cds_up_after find v(cds) at=700n
let before = t_dn_rise - 2n
meas tran cds_dn_before find v(cds) at=before
meas tran cds_dn_after find v(cds) at=1700n
let overdrive_up_mv = 1e3*(cds_up_before - $hi)
let overdrive_dn_mv = 1e3*($lo - cds_dn_before)
let kickback_up_mv = 1e3*(cds_up_after - cds_up_before)
let kickback_dn_mv = 1e3*(cds_dn_after - cds_dn_before)
echo "overdrive_up_mv = $&overdrive_up_mv"
echo "overdrive_dn_mv = $&overdrive_dn_mv"
echo "kickback_up_mv = $&kickback_up_mv"
echo "kickback_dn_mv = $&kickback_dn_mv"

* rail to rail, away from the thresholds, on the directly driven comparator
dc vcds 0 $top 0.025
let above = v(cds_direct) gt $hi_above
let below = v(cds_direct) lt $lo_below
let wrong = above * ((v(up_direct) lt $half) + (v(dn_direct) gt $half)) + below * ((v(up_direct) gt $half) + (v(dn_direct) lt $half))
let errors = mean(wrong) * length(wrong)
echo "rail_errors = $&errors"

* offsets from fine sweeps
* trip points from slow ramps both ways, so the hysteresis shows
alter vcds pwl = [ 0 $hi_below 10u $hi_above 20u $hi_below ]
tran 10n 20u
meas tran rise_up when v(up_direct)=$half rise=1
meas tran fall_up when v(up_direct)=$half fall=1
let trip_up = $hi_below + 0.1 * rise_up / 10u
let release_at = $hi_above - 0.1 * (fall_up - 10u) / 10u
let offset_up = (trip_up - $hi) * 1000
let hyst_up = (trip_up - release_at) * 1000
echo "offset_up_mv = $&offset_up"
echo "hysteresis_up_mv = $&hyst_up"
alter vcds pwl = [ 0 $lo_above 10u $lo_below 20u $lo_above ]
tran 10n 20u
meas tran rise_dn when v(dn_direct)=$half rise=1
meas tran fall_dn when v(dn_direct)=$half fall=1
let trip_dn = $lo_above - 0.1 * rise_dn / 10u
let release_dn_at = $lo_below + 0.1 * (fall_dn - 10u) / 10u
let offset_dn = (trip_dn - $lo) * 1000
let hyst_dn = (release_dn_at - trip_dn) * 1000
echo "offset_dn_mv = $&offset_dn"
echo "hysteresis_dn_mv = $&hyst_dn"
.endc
.end
