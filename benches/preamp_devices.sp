warbl preamplifier device operating points, on the schematic
vdd vdd 0 {vdd}
bib ib 0 I = 10u*(temper+273.15)/300.15
bcm cm 0 V = 0.51*(temper+273.15)/300.15
rp cm inp 5k
rn cm inn 5k
* references at this corner's level: the threshold generator on a supply of its own, copied
* without its noise or load
bibth ibth 0 I = 5u*(temper+273.15)/300.15
vdd_ref vdd_ref 0 {vdd}
xref vdd_ref 0 ibth vref_gen vth_hi_gen vth_lo_gen vpre_gen threshold
* the output held at VREF, where SUM sits
evout iout_m 0 vref_gen 0 1
vmeter iout iout_m 0
x1 vdd 0 inp inn ib iout preamp

.control
op

* pair
let pair_gm_id = @m.x1.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.x1.xm1a.msky130_fd_pr__pfet_01v8_lvt[id])
echo "pair_gm_id = $&pair_gm_id"

* worst Vds - Vdsat, one device of each matched group
let worst = 10
let margin = abs(@m.x1.xmb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xmb
end
let margin = abs(@m.x1.xmt1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmt1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xmt1
end
let margin = abs(@m.x1.xms.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xms.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xms
end
let margin = abs(@m.x1.xm1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xm1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xm1a
end
let margin = abs(@m.x1.xm2a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xm2a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xm2a
end
let margin = abs(@m.x1.xmbc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmbc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xmbc
end
let margin = abs(@m.x1.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xmp3
end
let margin = abs(@m.x1.xmp4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmp4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xmp4
end
let margin = abs(@m.x1.xmpc3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmpc3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xmpc3
end
let margin = abs(@m.x1.xmpc4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmpc4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xmpc4
end
let margin = abs(@m.x1.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xmn1
end
let margin = abs(@m.x1.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xmn2
end
let margin = abs(@m.x1.xmn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmn3.msky130_fd_pr__nfet_01v8[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xmn3
end
let margin = abs(@m.x1.xmn4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmn4.msky130_fd_pr__nfet_01v8[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xmn4
end
let margin = abs(@m.x1.xmnc3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmnc3.msky130_fd_pr__nfet_01v8[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xmnc3
end
let margin = abs(@m.x1.xmnc4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmnc4.msky130_fd_pr__nfet_01v8[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xmnc4
end
let margin = abs(@m.x1.xmnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmnb.msky130_fd_pr__nfet_01v8[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xmnb
end
let margin = abs(@m.x1.xns1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xns1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xns1
end
let margin = abs(@m.x1.xns2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xns2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xns2
end
let margin = abs(@m.x1.xna.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xna.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin lt worst
  let worst = margin
  set worst_dev = xna
end
let sat_margin = worst * 1000
echo "sat_margin_mv = $&sat_margin"
echo "worst device: $worst_dev"
.endc
.end
