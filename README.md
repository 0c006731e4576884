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

Schematic simulations, one corner at a time, by `signoff sim signoff/warbl.toml BENCH --corner C`
or by the CI run of `signoff run signoff/warbl.toml`. Every figure is from the schematic; no layout is
drawn yet. Rows not met are listed, with their reasons, in `signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| converts_typical, C(+0.1 %) - C(-0.1 %) | 900 to 1,500 | see below | conversion, tt |
| input_noise, 10 Hz to 1 kHz | at most 5 uVrms | 4.13 tt, 4.19 ss_cold, 7.92 ff_hot | noise |
| integrator_stability, phase margin | at least 45 deg | 84 (reset loop) at tt | integrator_loop, tt |
| ota_cmrr, worst of 30 samples | at least 60 dB | 67 at tt, 39 at ff_hot | ota_cmrr |
| comparator delay at 10 mV | at most 40 ns (block target) | 93 to 101 | comparator_delay |
| T_min hold-off | 250 to 700 ns (block target) | 295 ff_hot, 355 tt, 466 ss_cold | packet_timer |
| Vth at 27 C, PTAT error | 0.100 V, within 1 % (block target) | 100.7 mV, 17 % | threshold_vth, tt |
| DAC DNL over the balance codes | at most 0.3 LSB (block target) | 0.048 nominal, 0.30 worst of 10 samples | bias_dac |

A 100 us channel transient at tt takes about 2.6 minutes on one thread here (conversion bench, tt),
against the 60 s budget. CI time is given under Testing.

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

`make test` runs in CI through `.ci/run`. The whole-channel benches are slow on this netlist, so the
balance and drift benches end at their time-outs in CI and stay in `signoff/pending`.
