warbl integrator SUM error while integrating the 0.1 % current
vdd vdd 0 {vdd}
bib ib 0 I = 5u*(temper+273.15)/300.15
* references at this corner's level: the threshold generator on a supply of its own, copied
* without its noise or load
bibth ibth 0 I = 5u*(temper+273.15)/300.15
vdd_ref vdd_ref 0 {vdd}
xref vdd_ref 0 ibth vref_gen vth_hi_gen vth_lo_gen vpre_gen threshold
evref vref 0 vref_gen 0 1
evpre vpre 0 vpre_gen 0 1
vlow low 0 0

* 0.1 % of the arm is 0.5 mV at the preamplifier, 0.245 uA into SUM at Gm = 0.49 mS
iin 0 iout dc 0
rin iout 0 1g
cin iout 0 100f

* reset for 2 us, CLAMP released 0.2 us after RST, packet capacitor A on SUM, B precharging
vrst rst_s 0 pulse(1.8 0 2u 2n 2n 1 2)
rrst rst_s rst 100
vclamp clamp_s 0 pulse(1.8 0 2.2u 2n 2n 1 2)
rclamp clamp_s clamp 100
vhigh high 0 {vdd}
xint vdd 0 ib iout vref vpre rst clamp low high low high low low out cds integrator
ccmp cds 0 30f

.control
option klu
let icases = vector(4)
let icases[0] = 0.245e-6
let icases[1] = -0.245e-6
let icases[2] = 3e-6
let icases[3] = -3e-6
let k = 0
while k lt 4
  let ival = icases[k]
  alter iin dc = $&ival
  tran 5n 4.4u
  let err = (v(xint.sum) - v(vref)) * 1000
  if k lt 2
    meas tran err_mv avg err from=3.4u to=3.9u
    meas tran out_v find v(out) at=3.9u
    meas tran sum_v find v(xint.sum) at=3.9u
    if k = 0
      echo "sum_err_pos_mv = $&err_mv"
      echo "out_pos_v = $&out_v"
      echo "sum_pos_v = $&sum_v"
    else
      echo "sum_err_neg_mv = $&err_mv"
      echo "out_neg_v = $&out_v"
      echo "sum_neg_v = $&sum_v"
    end
    set err$&k = $&err_mv
  else
    meas tran out_end find v(out) at=4.4u
    if k = 2
      echo "out_low_v = $&out_end"
    else
      echo "out_high_v = $&out_end"
    end
  end
  destroy all
  let k = k + 1
end
* the packet carries Cq*(SUM - VREF), so the worse sign is the figure
let worst = abs($err0)
if abs($err1) gt worst
  let worst = abs($err1)
end
echo "sum_err_mv = $&worst"
.endc
.end
