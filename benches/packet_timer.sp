warbl packet timer sequence and hold-off
vdd vdd 0 {vdd}
bhalf half 0 V = {vdd}/2
bib ib 0 I = 5u*(temper+273.15)/300.15
vup up 0 pwl(0 0 2u 0 2.002u {vdd} 2.1u {vdd} 2.102u 0 5u 0 5.002u {vdd} 7u {vdd} 7.002u 0)
vdn dn 0 pwl(0 0 3.5u 0 3.502u {vdd} 3.6u {vdd} 3.602u 0)
vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
x1 vdd 0 ib up dn rst pre_a ups_a dns_a pre_b ups_b dns_b spk_up spk_dn packet_timer
.control
op
let h = v(half)
set half = $&h
tran 0.2n 8u
meas tran t_first when v(ups_a)=$half rise=1
let delay_first = (t_first - 2.001e-6) * 1e9
echo "make_delay_ns = $&delay_first"
meas tran t_off_a when v(ups_a)=$half fall=1 from=3.4e-6
meas tran t_on_b when v(dns_b)=$half rise=1 from=3.4e-6
let gap = (t_on_b - t_off_a) * 1e9
echo "break_make_ns = $&gap"
meas tran t_ov1 when v(spk_up)=$half cross=1 from=5e-6
meas tran t_ov2 when v(spk_up)=$half cross=2 from=5e-6
let tmin = (t_ov2 - t_ov1) * 1e9
echo "tmin_ns = $&tmin"
meas tran t_dn1 when v(spk_dn)=$half cross=1
let dn_delay = (t_dn1 - 3.501e-6) * 1e9
meas tran t_up1 when v(spk_up)=$half cross=1
let up_delay = (t_up1 - 2.001e-6) * 1e9
echo "spk_up_delay_ns = $&up_delay"
echo "spk_dn_delay_ns = $&dn_delay"
.endc
.end
