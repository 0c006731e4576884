warbl integrator loop gain in each switch state, with the preamplifier and comparator as its loads
.include $HEADER
.include $NETLIST
vdd vdd 0 {vdd}

* threshold generator on the channel's supply, its outputs wired to the integrator and the
* comparator as in the channel
bibth ibth 0 I = 5u*(temper+273.15)/300.15
xth vdd 0 ibth vref vref_amp vth_hi vth_lo vpre threshold

* preamplifier at its operating point, arms at their PTAT level
bib ib 0 I = 10u*(temper+273.15)/300.15
barm arm 0 V = 0.51*(temper+273.15)/300.15
rp arm inp 5k
rn arm inn 5k
xpre vdd 0 inp inn ib iout preamp

* integrator and the comparator on its CDS node
bibi ibi 0 I = 5u*(temper+273.15)/300.15
bibc ibc 0 I = 5u*(temper+273.15)/300.15
xint vdd 0 ibi iout vref vref_amp vpre rst clamp bs_x br_x tp_x tr_x bs_y br_y tp_y tr_y bs_z br_z tp_z tr_z out cds integrator
xcmp vdd 0 ibc cds vth_hi vth_lo up dn comparator

* switch phases, set for each state below
vrst rst 0 dc 0
vclamp clamp 0 dc 0
vbs_x bs_x 0 dc 0
vbr_x br_x 0 dc 0
vtp_x tp_x 0 dc 0
vtr_x tr_x 0 dc 0
vbs_y bs_y 0 dc 0
vbr_y br_y 0 dc 0
vtp_y tp_y 0 dc 0
vtr_y tr_y 0 dc 0
vbs_z bs_z 0 dc 0
vbr_z br_z 0 dc 0
vtp_z tp_z 0 dc 0
vtr_z tr_z 0 dc 0

* Loop broken at the gates of the amplifier's inverting input (AZ_GATE, split from AZ by the
* bench script). Both injections of the double-injection method sit at the break.
vz xint.az_gate xint.az dc 0 ac 1
iz 0 xint.az_gate dc 0 ac 0

* Operating point only: AZ follows OUT through 100 Gohm, and a servo with its loop gain under
* 1e-4 from 1 Hz up holds SUM at VREF against the preamplifier's offset current.
rdc xint.az out 100g
gs1 0 servo vref xint.sum 1u
cservo servo 0 1
gs2 0 iout servo 0 1u
rcds cds vref 1t

.control

* Phase levels of each state, in the order rst clamp, then bs br tp tr of X, Y and Z:
* X, Y or Z on SUM after an up make (T at VPRE) and after a down make (T at VREF), with the
* other two full and empty, the break with X and Z open and Y full, and the auto-zero in reset.
setplot const
let supply = @vdd[dc]
compose levels values 0 0 1 0 1 0 0 1 1 0 0 1 0 1 0 0 0 1 1 0 1 0 1 0 0 1 0 1 0 0 0 1 1 0 0 1 0 1 1 0 1 0 0 0 1 0 0 1 0 1 1 0 0 1 0 1 0 0 0 1 1 0 1 0 0 1 0 1 0 1 0 0 0 1 1 0 0 1 0 1 1 0 0 1 0 0 0 0 0 0 0 1 1 0 0 0 0 0 1 1 1 0 0 1 0 1 1 0 0 1 0 1
set state_index = 0
set worst_pm = 360
set worst_dip = 360

foreach state int_x int_y int_z int_x_down int_y_down int_z_down break reset
  set phase_index = 0
  foreach source vrst vclamp vbs_x vbr_x vtp_x vtr_x vbs_y vbr_y vtp_y vtr_y vbs_z vbr_z vtp_z vtr_z
    let level = const.levels[$state_index * 14 + $phase_index] * const.supply
    alter $source dc = $&level
    let next = $phase_index + 1
    set phase_index = $&next
  end

  * the servo has nothing to hold in reset, where SUM is switched to VREF
  if $state_index eq 7
    alter @gs2[gain] = 0
  end

  * voltage injection, then current injection
  op
  alter @vz[acmag] = 1
  alter @iz[acmag] = 0
  ac dec 40 100 1g
  let tv = -v(xint.az) / v(xint.az_gate)
  set voltage_plot = $curplot
  alter @vz[acmag] = 0
  alter @iz[acmag] = 1
  ac dec 40 100 1g
  let ti = i(vz) / (1 - i(vz))
  let tv = {$voltage_plot}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)

  * Margin at the last crossover, taken into -180 to 180 degrees because the continuous phase
  * can end a turn away from its start, and the lowest margin below the crossover.
  let mag = abs(t)
  let margin = 180 + cph(t) * 180 / pi
  meas ac fc when mag=1 fall=last
  meas ac pm find margin at=fc
  let pm = pm - 360 * floor((pm + 180) / 360)
  meas ac dip min margin from=100 to=fc
  let fc_mhz = fc / 1e6
  echo "pm_{$state}_deg = $&pm"
  echo "fc_{$state}_mhz = $&fc_mhz"
  echo "dip_{$state}_deg = $&dip"
  if pm lt $worst_pm
    set worst_pm = $&pm
  end
  if dip lt $worst_dip
    set worst_dip = $&dip
  end
  let next = $state_index + 1
  set state_index = $&next
end

echo "pm_deg = $worst_pm"
echo "dip_deg = $worst_dip"
.endc
.end
