warbl preamplifier common-mode rejection at DC
vdd vdd 0 {vdd}
biptat 0 iptat I = 10u*(temper+273.15)/300.15
riptat iptat 0 10meg
vcm cm 0 dc 0.51
vdp inp cm dc 0
vdn inn cm dc 0
vload iout 0 0.9
vt0 t0 0 0
xbias vdd 0 iptat t0 t0 t0 t0 t0 t0 t0 t0 t0 inp inn ib_ota ib_int ib_cmp ib_th ib_dly bias
vib1 ib_int 0 1.2
vib2 ib_cmp 0 1.2
vib3 ib_th 0 1.2
vib4 ib_dly 0 1.2
xpre vdd 0 inp inn ib_ota iout preamp

.control
* differential gain
alter vdp dc = 0.5m
alter vdn dc = -0.5m
op
let iplus = i(vload)
set iplus = $&iplus
alter vdp dc = -0.5m
alter vdn dc = 0.5m
op
let gdm = (i(vload) - $iplus) / 2e-3
set gdm = $&gdm

* common-mode step of 100 mV
alter vdp dc = 0
alter vdn dc = 0
alter vcm dc = 0.46
op
let ilow = i(vload)
set ilow = $&ilow
alter vcm dc = 0.56
op
let gcm = (i(vload) - $ilow) / 0.1
let ratio = abs($gdm / gcm)
let cmrr = 20 * log10(ratio)
let gm = abs($gdm) * 1e3
echo "gm_ms = $&gm"
echo "cmrr_db = $&cmrr"
.endc
.end
