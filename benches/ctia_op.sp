warbl integrator amplifier operating point
vdd vdd 0 {vdd}
bib ib 0 I = 5u*(temper+273.15)/300.15
vref vref 0 0.9
vset outset 0 0.9
x1 vdd 0 ib vref inm out ctia
rfb out inm 1
.control
op
print v(out) v(x1.f1) v(x1.f2) v(x1.x1) v(x1.y1) v(x1.y2) v(x1.tail) v(x1.nc) v(x1.pc) v(x1.nb) v(ib)
let idd = -i(vdd)*1e6
echo "idd_ua = $&idd"
.endc
.end
