# warbl

warbl is a bridge-sensor readout channel for a microcontroller, on SKY130 at transistor level. One
piezo-resistive arm is read against a dummy arm, and their difference becomes a signed count of
charge packets: about 6,000 counts per % of dR/R in a 1 ms window, from 1.62 to 1.98 V and -40 to
85 C. The design carries the readout of "A 0.35 um 1.25 V Piezo-Resistance Digital ROIC for Liquid
Dispensing MEMS" (Dura et al., 2008) to SKY130's 1.8 V devices.

Both arms carry the same PTAT current Icom, so their difference is Icom R dR/R. A subthreshold OTA
turns it into a current that an integrator collects. Each time the integrator output leaves a window
of +-Vth around its reset level, a packet capacitor charged to Vth is put onto the summing node while
the input keeps integrating. The count over Tint is therefore Gm Icom R (dR/R) Tint / (Cq Vth),
whatever time a packet takes.

```
 IPTAT ──► bias ──Icom (+dI if TRIM[8]=0)──► INP ──┬── sensor 5.1 kohm (testbench)
 TRIM[8:0] ─►│ ──Icom (+dI if TRIM[8]=1)──► INN ──┼── dummy 5.0 kohm (testbench)
             │                                     ▼
             ├─ IB_OTA ──► preamp ── IOUT ──► integrator: steering (SUM or VREF dump), CTIA with Cint,
             ├─ IB_INT ──► integrator         reset switch, CDS capacitor and clamp, packet capacitors
             ├─ IB_CMP ──► comparator         CqA and CqB used in turn
             ├─ IB_TH  ──► threshold ── VREF, VTH_HI, VTH_LO
             └─ IB_DLY ──► packet_timer ── switch phases, SPK_UP, SPK_DN toggles ──► counter
```

## Results

Schematic simulations: every figure below is from the schematic netlists, since no layout is drawn
yet. They come from the benches of `signoff/warbl.toml`, either one corner at a time with
`signoff sim signoff/warbl.toml BENCH --corner C` or from CI's `signoff run signoff/warbl.toml`.
Rows that are not met are listed, with their reasons, in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| converts_typical, converts: C(+0.1 %) - C(-0.1 %) | 900 to 1,500 | 1,191 | fails (spurious toggles) | 1,397 | conversion |
| linearity_ratio | 3.94 to 4.06 | 3.972 | fails | 3.964 | conversion |
| sensitivity, counts per % dR/R | 4,500 to 7,500 | 5,973 | fails | 7,229 | sensitivity |
| input_noise, 10 Hz to 1 kHz, uVrms | at most 5 | 4.13 | 4.19 | 7.92 | noise |
| ota_cmrr, worst of 30 samples, dB | at least 60 | 66.9 | 63.4 | 39.4 | ota_cmrr |
| integrator_stability, phase margin, deg | at least 45 | 84.0 | 84.2 | 83.8 | integrator_loop |
| supply_current, uA | at most 320 | 246 | | | supply |
| overload: slowest of code 0 and +-255, counts per 1 ms | at least 714, right sign | met | 1,699, code -255 counts the wrong sign | met | overload |
| startup, us | at most 50 | 87.5 | 75 | 87.5 | startup |
| comparator delay at 10 mV, ns (block target) | at most 40 | 101 | 101 | 93 | comparator_delay |
| T_min hold-off, ns (block target) | 250 to 700 | 372 | 491 | 309 | packet_timer |
| Vth PTAT error, % (block target) | at most 1 | 17.5 | 17.6 | 17.2 | threshold_vth |
| DAC DNL over the balance codes, LSB (block target) | at most 0.3 | 0.048, 0.24 worst of 10 samples | 0.066 | 0.044 | bias_dac |
| Gm Ut/Ibias drift, % (block target) | at most 2 | 2.8 | 5.6 | 2.4 | preamp_gm |
| packet charge spread over 0.5 to 4 us intervals, % | at most 1 | 6.1 (350 to 372 fC) | | | packet_charge |

A 100 us channel transient at tt takes about 2 minutes on one thread (sensitivity bench, tt: 4.4
minutes for the trim search and two 100 us runs), against the 60 s budget. At ss_cold a 100 us run
takes up to 12 minutes.

## Setting up and running

The tools are the ones this machine image carries: ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3
with pytest, and `signoff`. `signoff` is the project's sign-off tool; the last line of its run says
whether the design is signed off, and only `SIGNOFF PASS` is. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

The channel converting at typical (trim search, then counts at +-0.1 % and +-0.025 %):

    make convert

The tests (measurement tests, then `signoff run` on every configuration in `signoff/`, then the
pending list):

    make test

## Files

| Path | Contents |
|---|---|
| circuits/ | one block a file: bias, preamp, ctia, integrator, comparator, threshold, packet_timer, and channel, which joins them |
| benches/ | ngspice testbenches of the blocks, and `channel.py`, the whole-channel testbench |
| warbl/measure.py | spike interval, counts per 1 ms, span, ratio, residual, balance span and drift arithmetic |
| tests/ | pytest tests of the measurement code |
| signoff/ | `warbl.toml`, the locked `warbl.limits.toml`, and `pending` |
| doc/ | the design review table and the design notes |

## Testing

`make test` runs in CI through `.ci/run`. One whole run of `.ci/run` on a clean clone took 30 minutes
on 8 cores, set by the conversion bench at ss_cold, which ends at its 30-minute time-out. The
whole-channel benches are slow on this netlist, so the balance and drift benches end at their
one-minute time-outs in CI, and every row they leave unmeasured stays in `signoff/pending`. The
script ends with `SIGNOFF OPEN` while any row is pending.
