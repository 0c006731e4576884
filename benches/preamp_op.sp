warbl preamplifier operating point, offset and saturation margins
vdd vdd 0 {vdd}
bib ib 0 I = 10u*(temper+273.15)/300.15
bcm cm 0 V = 0.51*(temper+273.15)/300.15
rp cm inp 5k
rn cm inn 5k
* references at this corner's level: the threshold generator on a supply of its own, copied
* without its noise or load
bibth ibth 0 I = 5u*(temper+273.15)/300.15
vdd_ref vdd_ref 0 {vdd}
xref vdd_ref 0 ibth vref_gen vref_amp_gen vth_hi_gen vth_lo_gen vpre_gen threshold
* the output held at VREF, where SUM sits
evout iout_m 0 vref_gen 0 1
vmeter iout iout_m 0
x1 vdd 0 inp inn ib iout preamp

.control
op
let offset = abs(i(vmeter)) * 1e6
echo "offset_ua = $&offset"

* pair source-drain voltage from the nodes, so it reads the same on the drawn preamplifier
let vsd1 = (v(x1.tail) - v(x1.d1)) * 1000
let vsd2 = (v(x1.tail) - v(x1.d2)) * 1000
let pair_vsd = vsd1
if vsd2 lt vsd1
  let pair_vsd = vsd2
end
echo "pair_vsd_mv = $&pair_vsd"

* headroom
let arm_v = v(cm)
let tail_v = v(x1.tail)
let drain1_v = v(x1.d1)
let drain2_v = v(x1.d2)
let idd = -i(vdd) * 1e6
echo "arm_v = $&arm_v"
echo "tail_v = $&tail_v"
echo "drain1_v = $&drain1_v"
echo "drain2_v = $&drain2_v"
echo "idd_ua = $&idd"
.endc
.end
