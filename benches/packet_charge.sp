warbl charge delivered per packet against the spike interval
vdd vdd 0 {vdd}
bint ib_int 0 I = 5u*(temper+273.15)/300.15
bcmp ib_cmp 0 I = 5u*(temper+273.15)/300.15
bth ib_th 0 I = 5u*(temper+273.15)/300.15
bdly ib_dly 0 I = 5u*(temper+273.15)/300.15
vrst rst 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vclamp clamp 0 pwl(0 {vdd} 2.2u {vdd} 2.202u 0)

* a known current drawn out of SUM in place of the preamplifier
iin iout 0 dc 0.7u

xint vdd 0 ib_int iout vref vth_hi rst clamp pre_a ups_a dns_a pre_b ups_b dns_b out cds integrator
xcmp vdd 0 ib_cmp cds vth_hi vth_lo up dn comparator
xth vdd 0 ib_th vref vth_hi vth_lo threshold
xtim vdd 0 ib_dly up dn rst pre_a ups_a dns_a pre_b ups_b dns_b spk_up spk_dn packet_timer

.option method=gear
.control
save v(spk_up) v(spk_dn)
foreach current 0.7u 0.35u 0.175u 0.0875u
  alter iin dc = $current
  tran 10n 22.2u 0 10n
  echo "input current $current"
  wrdata packet_$current v(spk_up) v(spk_dn)
end
.endc
.end
