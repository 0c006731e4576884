warbl integrator SUM error while integrating the 0.1 % current, after a reset and clamp
vdd vdd 0 {vdd}
bib ib 0 I = 5u*(temper+273.15)/300.15
* references at this corner's level: the threshold generator on a supply of its own, copied
* without its noise or load
bibth ibth 0 I = 5u*(temper+273.15)/300.15
vdd_ref vdd_ref 0 {vdd}
xref vdd_ref 0 ibth vref_gen vref_amp_gen vth_hi_gen vth_lo_gen vpre_gen threshold
evref vref 0 vref_gen 0 1
evref_amp vref_amp 0 vref_amp_gen 0 1
evpre vpre 0 vpre_gen 0 1
vlow low 0 0
vhigh high 0 {vdd}

* The 0.1 % current is 0.5 mV at the preamplifier, 0.245 uA into SUM at tt, and follows the
* preamplifier's Gm to 0.207 uA at ss_cold and 0.278 uA at ff_hot.
bin 0 iout I = v(sign) * 0.245u * (1 + 0.00235 * (temper - 27))
vsign sign 0 dc 1
rin iout 0 1g
cin iout 0 100f

* A first window with 3 uA of the other sign drives OUT to its limit, so that the reset after it
* has to settle the amplifier and Caz. RST from 1.5 to 3.5 us, CLAMP released 0.2 us later.
bdist 0 iout I = -v(sign) * 3u * v(window)
vwindow window 0 pwl(0 0 0.5u 0 0.501u 1 1.5u 1 1.501u 0)
vrst rst_s 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 1.5u 0 1.501u {vdd} 3.5u {vdd} 3.501u 0)
vclamp clamp_s 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 1.5u 0 1.501u {vdd} 3.7u {vdd} 3.701u 0)
xbrst rst_s 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbclamp clamp_s 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2

* reset roles: X on SUM with T at VREF, Y full, Z empty
xint vdd 0 ib iout vref vref_amp vpre rst clamp high low low high low high high low low high low high out cds integrator
ccmp cds 0 30f

.control
option klu
foreach case 1 -1 0
  alter vsign dc = $case
  tran 2n 5.5u
  let err = (v(xint.sum) - v(vref)) * 1000
  meas tran err_mv avg err from=4.9u to=5.4u
  meas tran out_min min v(out) from=0.5u to=1.5u
  meas tran out_max max v(out) from=0.5u to=1.5u
  meas tran rst_err avg err from=3.3u to=3.45u
  meas tran az_err avg err from=3.6u to=3.69u
  if $case gt 0
    set err_pos = $&err_mv
    set out_high = $&out_max
    echo "sum_err_pos_mv = $&err_mv"
  end
  if $case lt 0
    set err_neg = $&err_mv
    set out_low = $&out_min
    echo "sum_err_neg_mv = $&err_mv"
  end
  if $case eq 0
    let step = az_err - rst_err
    echo "sum_err_zero_mv = $&err_mv"
    echo "az_step_mv = $&step"
  end
  destroy all
end

* the packet carries Cq*(VPRE - SUM), so the worse sign is the figure
let worst = abs($err_pos)
if abs($err_neg) gt worst
  let worst = abs($err_neg)
end
echo "sum_err_mv = $&worst"
echo "out_low_v = $out_low"
echo "out_high_v = $out_high"
.endc
.end
