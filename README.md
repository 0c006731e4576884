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
             ├─ IB_OTA ──► preamp ── IOUT ──► integrator: steering (SUM or VREF dump), amplifier with
             ├─ IB_INT ──► integrator         its offset stored on Caz, Cint, reset switch, CDS capacitor
             ├─ IB_CMP ──► comparator         and clamp, packet capacitors X, Y, Z (empty, full, on SUM)
             └─ IB_TH  ──► threshold ── VREF, VREF_AMP, VTH_HI, VTH_LO, VPRE (super source followers on
                                         VREF and VPRE; VREF_AMP for the integrator amplifier's input)
 comparator ── UP, DN ──► sequencer (rtl/, 10 MHz) ── BS, BR, TP, TR of X, Y, Z ──► integrator
                                                   └─ EV_UP, EV_DN packet events ──► counter
```

The packet phases come from a clocked sequencer in SystemVerilog (`rtl/sequencer.sv`) that keeps
three packet capacitors one empty, one full and one on SUM. UP and DN pass two synchroniser flops;
the clock after an accepted event opens every switch of the incoming capacitor (the empty one for
an up event, the full one for a down event) and of the one on SUM, and the next one puts the
incoming capacitor onto SUM and precharges the outgoing one into the state just used. Makes are at
least five clocks apart (2 MHz at most), and a make comes at most four clocks after a comparator
edge. Plate B of a packet capacitor alone touches SUM, plate T is always driven by VPRE or VREF,
and both signs take their charge from the one VPRE - VREF; the integrator amplifier's offset is
stored during RST on a capacitor in series with its inverting input, so SUM sits at VREF. An up
and a down packet therefore carry the same charge. The amplifier's positive input is on VREF_AMP,
a follower that shares the VREF followers' gate and carries no current, so SUM's swing through
the reset switch and the packet capacitors onto VREF stays out of the amplifier's loop. A comparator that asks for a make while the hold-off holds it sets an overload flag. In the
channel benches ngspice co-simulates the sequencer with Icarus through `d_cosim`, and its outputs
reach the channel through kit buffers.

The window counter (`rtl/counter.sv`) runs the CDS sequence and counts packet events up and down
over a programmable Tint, saturating at +-32,767, with an overload flag for the window. Its RST
also holds the sequencer's reset roles, so every window starts with the same charge on each
capacitor. The logic's supply current is the kit library's power at tt with the activity of its
gate netlist through one converting window in Icarus, its clock root included (`benches/logic_power.py`,
netlist from Yosys by `make rtl`, power from OpenSTA). The conversion bench
co-simulates it with the sequencer, so the counter drives RST and CLAMP there and prints its own
count beside the spike-interval count. A real-number model of the analog part
(`model/channel_model.sv`) runs with the same RTL in the loop and takes Gm, the packet charge and
its other figures from the block benches at each corner. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

The preamplifier and the integrator are drawn (`layout/core.tcl`, Magic and the kit's device
generators): the preamplifier's input pair is a common-centroid quad of three-finger halves
between dummies; Cint and the packet capacitors X, Y and Z are four unit MIM capacitors each,
interleaved about one centre inside a ring of dummies; and the tracks on SUM, CDS and the packet
plates are ordered by hand, so that SUM and CDS run beside static nets only.

![Drawn core: preamplifier (left) and integrator](doc/core_layout.png)

## Results

Every row below comes from one whole run of `.ci/run` on a clean clone of commit a11ac1e
(`make test`, so `signoff run` on every configuration, on 8 cores), except two. Later commits run
the preamplifier's shaping stack and cascode bias at a quarter and half their current and take the
logic's supply from `logic_power`; supply_current and preamp_gm_drift come from runs of the
shipped circuit (commit 1fa58f9): the `supply` bench at tt and the preamplifier's block bench
`preamp_gm` at each corner. In the channel rows the preamplifier and the integrator are extracted from the drawn
layout and the other blocks are schematics; block rows say which. Mismatch rows give the worst
sample. Rows that are not met are listed, with their reasons, in `signoff/pending`: only
preamp_gm_drift is.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| converts_typical, converts: C(+0.1 %) - C(-0.1 %), counts per 1 ms | 900 to 1,500 | 1,145 | 1,000 | 1,323 | `conversion` | channel, counter co-simulated |
| linearity_ratio | 3.94 to 4.06 | 3.9951 | 3.9972 | 3.9929 | `conversion` | channel |
| sensitivity, counts per % dR/R | 4,500 to 7,500 | 5,723 | 5,007 | 6,623 | `sensitivity` | channel |
| sign_symmetry: up gain over down gain less 1, % | at most 0.5 | 0.041 | 0.144 | 0.013 | `conversion` | channel |
| clamp_step: CDS - VREF at CLAMP's fall, Vth | at most 0.05 | 0.0046 | 0.0045 | 0.0035 | `conversion` | channel |
| packet_charge: spread over 0.7 to 6 us intervals, both signs, % | at most 1 | 0.28 | 0.49 | 0.38 | `packet_charge` | integrator extracted, comparator and threshold schematic |
| input_noise, 10 Hz to 1 kHz, uVrms (.noise estimate) | at most 5 | 2.26 | 2.25 | 2.25 | `noise` | extracted |
| balance_span, % dR/R, worst of 10 samples | at least 2.2 | 2.57 | 2.69 | 2.51 | `balance` | channel |
| balance_residual, counts per 1 ms, worst of 10 samples | at most 60 | 28.9 | 25.5 | 34.8 | `balance` | channel |
| ota_cmrr, dB, worst of 30 samples | at least 60 | 97.8 | 84.5 | 80.3 | `ota_cmrr` | extracted |
| drift, % (drift_stretch: 1.5, printed) | at most 4 | 2.35 | 2.93 | 2.63 | `drift` | channel |
| supply_current, uA: analog 293.6 and logic 23.0 | at most 320 | 316.6 | | | `supply` | channel; logic from `logic_power`, the kit library's power with a simulated window's activity; commit 1fa58f9 |
| integrator_stability, phase margin, deg | at least 45 | 53.9 | 55.0 | 51.9 | `integrator_loop` | extracted integrator on the extracted preamplifier, threshold generator and comparator wired in |
| startup, us | at most 50 | 25.0 | 25.0 | 25.0 | `startup` | channel |
| overload: sign errors; slowest rate, counts per 1 ms | 0; at least 1,000 | 0; 2,000 | 0; 2,000 | 0; 1,719 | `overload` | channel |
| step_count: change of a 100 us count at half the largest step, packets | at most 1 | 0 |  |  | `step` | channel |
| model_agreement: model against transistors on sensitivity, % | at most 3 | 0.10 | 0.56 | 0.14 | `model` | model and channel |
| inl_stretch: integral nonlinearity over +-0.1 %, % of full scale (printed) | at most 0.3 | 0.066 | 0.050 | 0.057 | `model` | model |
| integrator_sum_error: SUM - VREF integrating 0.1 %, mV, worst of 10 samples | at most 0.15 | 0.074 | 0.061 | 0.107 | `integrator_sum` | extracted |
| dac_dnl over magnitudes 144 to 223 (the balancing codes of the testbench's arms), LSB, worst of 10 samples; over every code of either sign 0.691 (`dnl_all_lsb`, printed) | at most 0.3 | 0.246 |  |  | `bias_dac` | schematic |
| preamp_offset, uA | at most 0.1 | 0.012 | 0.029 | 0.058 | `preamp_op` | extracted |
| preamp_pair_vsd, mV | at least 150 | 325 | 380 | 270 | `preamp_op` | extracted |
| preamp_pair_gm_id, /V | at least 17 at tt | 17.74 |  |  | `preamp_devices` | extracted, devices found by their terminals |
| preamp_saturation: worst Vds - Vdsat, mV | at least 100 | 124.0 | 119.8 | 110.2 | `preamp_devices` | extracted, devices found by their terminals |
| preamp_gm_drift: Gm Ut/Ibias, % | at most 2 | 2.03 | 2.45 | 2.38 | `preamp_gm` | extracted, commit 1fa58f9, pending |
| threshold_ptat: Vth from PTAT, %, worst of 10 samples | at most 1 | 0.46 | 0.47 | 0.55 | `threshold_vth` | schematic |
| threshold_precharge_step: VTH_HI move at a make, mV | at most 2 | 0.35 | 0.13 | 0.70 | `threshold_vth` | schematic |
| threshold_precharge_recovery: VPRE, ns | at most 400 | 174 | 189 | 308 | `threshold_vth` | schematic |
| bias_settle: bias lines and DAC after the supply ramp, us | at most 45 | 22.8 | 25.2 | 21.2 | `bias_settle` | schematic, real loads |
| comparator_speed at 10 mV, ns (comparator_range: 0 wrong outputs) | at most 40 | 26.4 | 28.0 | 22.4 | `comparator_delay` | schematic, CDS driven through its capacitor |
| sequencer: failures, checks, latency in clocks, closest makes in clocks | 0, at least 10,000, at most 4, at least 5 | 0, 1,892,240, 3.995, 5 | | | `sequencer` | Icarus |
| logic: failures, checks, unknown outputs after reset | 0, at least 1,000, 0 | 0, 5,005, 0 | | | `logic` | Icarus |
| flow: route violations, setup and hold slack in ns, derate % | 0, at least 0, at least 0, at least 5 | 0, 17.32, 0.125, 5.01 | | | `flow` | OpenROAD |

The drawn core alone (`signoff run signoff/core.toml`) passes DRC, LVS and its row: the
integration slope of the extracted preamplifier and integrator, as counts per % in 1 ms with
0.1 V packets, reads 5,732, 5,049 and 6,593 at tt, ss_cold and ff_hot (4,500 to 7,500). Its
layout fault (a packet switch drawn onto a stray net) fails LVS as it must.

An up and a down packet carry the same charge: 440.5 and 440.4 fC at tt,
379.2 and 379.3 fC at ss_cold and 469.2 and 469.6 fC at ff_hot (`packet_charge`, mean of each
sign's four levels), and the conversion bench's gains for the two signs are 5,723 and 5,725,
4,997 and 5,004, and 6,616 and 6,617 counts per %. The transfer no longer bends at zero: the
model's nonlinearity over +-0.1 % is under 0.1 % of full scale (`doc/linearity.rst`).

The step bench, run once more at ss_cold and ff_hot outside CI on this design (`signoff sim` of
the step bench with `--corner C`, from a configuration that includes `signoff/warbl.toml` and sets
`patience = 3`, because a run beside another job took longer than the bench's 15 minutes), changed
no count either: 0 packets at both corners.

The block benches at the crossings of the ranges (slow and hot or fast and hot at 1.62 V, and
passives against transistors) are run by `make crossings` outside CI, and their figures are in
`doc/crossings.rst`; every block meets its rows there. `make retrim` gives the residual of a part
trimmed once at 27 C (`doc/retrim.rst`): up to 1,136 counts per 1 ms at -40 C, because the DAC's
share of Icom moves with temperature, so the host searches the code again at its temperature
(design notes).

### Simulation time

A 100 us channel transient with the logic co-simulated took 156.7 s at tt, 162.2 s at ss_cold and
211.5 s at ff_hot on one thread, inside the whole CI run of a11ac1e with eight simulations at once
(conversion bench, +0.1 % run, `tran_s_p100` in its log).

The whole of `.ci/run` on a clean clone of a11ac1e took 3,026 s on 8 cores, and everything it ran used
309 CPU-minutes (305.6 user and 3.8 system): over the 30 minutes and 160 CPU-minutes that CI aims
at. The run of commit 40eeca6, the same benches on the design before VREF_AMP, took 1,830 s and
171 CPU-minutes on an earlier day, when the same transient took 67.9 s at tt. Run alone on the
idle machine on the day of this run, the start-up bench's transient at tt (85 us) took 109.6 s on
that design and 114.8 s on this one, with 4,646 and 4,733 time points, so most of the difference
is the machine's speed on the day. The OpenROAD flow of the logic takes about 2 minutes on 2 cores
of that. The clean-clone run of the shipped circuit (commit 1fa58f9), with the same transient at
211.5, 208.0 and 228.2 s, is the one that `signoff/pending` gives as ci_time.

## Setting up and running

The tools are the ones this machine image carries: ngspice, Icarus Verilog, Magic, Netgen and
KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3 with pytest, and `signoff`. `signoff` is the
project's sign-off tool; the last line of its run says whether the design is signed off, and only
`SIGNOFF PASS` is. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The channel converting at typical (the logic and the core layout are built first, then the trim
search and the counts at +-0.1 % and +-0.025 %):

    make convert

The tests (the logic and the core layout are built from source, then the measurement tests,
then `signoff run` on every configuration in `signoff/`, then the pending list):

    make test

Outside CI, `make crossings` runs every block's shortest bench at the crossings and rewrites
`doc/crossings.rst`, `make linearity` runs the model's full transfer curve and long windows at
each corner and rewrites `doc/linearity.rst`, `make retrim` trims 10 mismatch samples once at
27 C and counts them at -40 and 85 C, and rewrites `doc/retrim.rst`, `make plots` redraws the datasheet's plots from the
last `make test` and `make linearity` (it needs matplotlib), `make flow` runs the logic through
OpenROAD alone, and `make picture` redraws `doc/core_layout.png` from the GDS.

## Files

| Path | Contents |
|---|---|
| circuits/ | one block a file: bias, preamp, integrator, integrator_amp, comparator, threshold, and channel, which joins them |
| rtl/ | the packet sequencer and the window counter (`warbl_logic.sv` joins them), their self-checking testbenches, the reset test and the co-simulation wrappers |
| model/ | the real-number model of the channel's analog part (`channel_model.sv`) and its testbench with the logic in the loop |
| flow/ | the OpenROAD flow's configuration and constraints for the logic, and its timing script |
| layout/ | `core.tcl`, the Magic script that draws the preamplifier and the integrator, and `render.py`, which makes the picture |
| benches/ | ngspice testbenches of the blocks and the core, `channel.py` (the whole channel), `model.py`, `logic.py`, `logic_power.py` with its testbench and clock root, `flow.py`, `sequencer.py`, `packet_charge.py`, `preamp_devices.py`, `integrator_loop.py`, `linearity.py`, `retrim.py` with `retrim.toml`, and `crossings.py` |
| warbl/ | packet events, counts per 1 ms, span, ratio, residual, balance span, sign gains, the step at CLAMP's fall, drift and packet charge arithmetic, the model's figures, and the crossings table's reader |
| tests/ | pytest tests of that code, and `faults/`, the planted faults |
| signoff/ | `warbl.toml` (the channel), `core.toml` (the drawn core alone), the locked `warbl.limits.toml`, and `pending` |
| doc/ | the datasheet with its plots (`plots.py` makes them), the design review table, the design notes, the crossings, linearity and retrim tables and the core's picture |

## Testing

`make test` runs in CI through `.ci/run`, which prints the run's wall time and the CPU time of
everything it ran.
