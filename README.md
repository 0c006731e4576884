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
             └─ IB_TH  ──► threshold ── VREF, VTH_HI, VTH_LO, VPRE (super source followers on VREF, VPRE)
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
and a down packet therefore carry the same charge. A comparator that asks for a make while the hold-off holds it sets an overload flag. In the
channel benches ngspice co-simulates the sequencer with Icarus through `d_cosim`, and its outputs
reach the channel through kit buffers.

The window counter (`rtl/counter.sv`) runs the CDS sequence and counts packet events up and down
over a programmable Tint, saturating at +-32,767, with an overload flag for the window. Its RST
also holds the sequencer's reset roles, so every window starts with the same charge on each
capacitor. The logic's supply current comes from its gate netlist on the kit's cells in ngspice
(`benches/logic_supply.py`, netlist from Yosys by `make rtl`). The conversion bench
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

Every row below comes from one whole run of `signoff run signoff/warbl.toml` on 8 cores (the run
of this commit's CI, also made with `make test`). In the channel rows the preamplifier and the
integrator are extracted from the drawn layout and the other blocks are schematics; block rows
say which. Mismatch rows give the worst sample. Rows that are not met are listed, with their
reasons, in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| converts_typical, converts: C(+0.1 %) - C(-0.1 %), counts per 1 ms | 900 to 1,500 | 1,116 | 958 | 1,288 | channel, counter co-simulated |
| linearity_ratio | 3.94 to 4.06 | 4.013 | 4.021 | 3.999 | channel |
| sensitivity, counts per % dR/R | 4,500 to 7,500 | 5,577 | 4,775 | 6,455 | channel |
| input_noise, 10 Hz to 1 kHz, uVrms (.noise estimate) | at most 5 | 2.44 | 2.42 | 2.43 | extracted |
| balance_span, % dR/R, worst of 10 samples | at least 2.2 | 2.58 | 2.51 | 2.51 | channel |
| balance_residual, counts per 1 ms, worst of 10 samples | at most 60 | 26.9 | 41.6 | 27.9 | channel |
| ota_cmrr, dB, worst of 30 samples | at least 60 | 98.3 | 86.5 | 84.1 | extracted |
| drift, % (drift_stretch: 1.5, printed) | at most 4 | 0.97 | 2.28 | 2.38 | channel |
| supply_current, uA | at most 320 | 291 | | | channel |
| integrator_stability, phase margin, deg | at least 45 | 68.9 | 76.0 | 62.5 | amplifier schematic |
| startup, us | at most 50 | 12.5 | 25 | 12.5 | channel |
| overload: sign errors, slowest rate in counts per 1 ms | 0, at least 1,000 | 0, 2,000 | 0, 2,000 | 0, 2,000 | channel |
| step_count: change of a 100 us count at half the largest step, packets | at most 1 | 0 | | | channel |
| DAC DNL over the balance codes, LSB, worst of 10 samples | at most 0.3 | 0.264 | | | schematic |
| preamp offset, uA | at most 0.1 | 0.013 | 0.028 | 0.058 | extracted |
| pair Vsd, mV | at least 150 | 325 | 380 | 270 | extracted |
| pair gm/Id, /V | at least 17 at tt | 17.7 | | | schematic only, pending (tool) |
| worst Vds - Vdsat in the preamplifier, mV | at least 100 | 124 | 119 | 110 | schematic only, pending (tool) |
| Gm Ut/Ibias drift, % | at most 2 | 2.09 | 2.51 | 2.24 | extracted, pending |
| SUM error integrating the 0.1 % current, mV | at most 0.5 | 0.49 | 0.38 | 0.73 | extracted, pending |
| Vth PTAT error, % | at most 1 | 0.94 | 0.94 | 0.97 | schematic |
| VTH_HI move at a precharge, mV; VPRE recovery, ns | at most 2; at most 400 | 0.53; 213 | 0.27; 285 | 0.88; 178 | schematic |
| bias lines and DAC settled after the supply ramp, us | at most 45 | 22.8 | 25.5 | 21.8 | schematic |
| comparator delay at 10 mV, ns; wrong outputs rail to rail | at most 40; 0 | 26.2; 0 | 27.3; 0 | 22.6; 0 | schematic |
| sequencer: failures, latency, closest makes | 0, at most 4, at least 5 clocks | 0, 3.995, 5 | | | Icarus |
| packet charge spread over 0.7 to 6 us intervals, up and down packets, % | at most 1 | 5.6 | 6.6 | 6.4 | integrator extracted, comparator and threshold schematic, pending |
| model_agreement: model against transistors on sensitivity, % | at most 3 | 1.10 | 2.19 | 0.73 | model and channel |
| inl_stretch: integral nonlinearity over +-0.1 %, % of full scale (printed) | at most 0.3 | 1.24 | 1.39 | 1.39 | model |
| logic: failures, checks, unknown outputs after reset | 0, at least 1,000, 0 | 0, 3,474, 0 | | | Icarus |
| flow: route violations, setup and hold slack in ns, derate % | 0, at least 0, at least 0, at least 5 | 0, 17.37, 0.120, 5 | | | OpenROAD |

The drawn core alone (`signoff run signoff/core.toml`) passes DRC, LVS and its row: the
integration slope of the extracted preamplifier and integrator, as counts per % in 1 ms with
0.1 V packets, reads 5,512, 4,876 and 6,311 at tt, ss_cold and ff_hot (4,500 to 7,500). Its
layout fault (a packet switch drawn onto a stray net) fails LVS as it must.

On the drawn core a down packet carries about 5 % less charge than an up packet (437 against
460 fC at tt), because the moving plate's parasitic capacitance is discharged into SUM by an up
packet only. The transfer therefore bends at zero input, by 1.3 % of full scale on the model,
while sensitivity, span and the linearity ratio, which take both signs together, are not
affected. The cause and the layout fix are in the design notes; the fix is not built.

The step bench, run once more at ss_cold and ff_hot outside CI (`signoff sim signoff/warbl.toml
step --corner C`, before the last change to the output mirror), changed no count either: 0
packets at both corners.

The block benches at the crossings of the ranges (slow and hot or fast and hot at 1.62 V, and
passives against transistors) are run by `make crossings` outside CI, and their figures are in
`doc/crossings.rst`.

### Simulation time

A 100 us channel transient with the logic co-simulated took 35.5 s at tt, 29.4 s at ss_cold and
40.4 s at ff_hot on one thread, inside the whole CI run with eight simulations at once
(conversion bench, +0.1 % run, `tran_s_p100` in its log). Alone on an idle machine the
sequencer-only runs took 31.7, 29.8 and 40.8 s before the last change to the output mirror.

The whole of `.ci/run` on a clean clone took 746 s on 8 cores, and everything it ran used 69
CPU-minutes (67.4 user and 2.1 system), so it would fit in CI's 120 minutes on 2 cores. The
OpenROAD flow of the logic takes about 90 s on 2 cores of that.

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
| flow/ | the OpenROAD flow's configuration and constraints for the logic, its timing script, and `gate_netlist.py`, which writes the logic's gate netlist as kit-cell instances for ngspice |
| layout/ | `core.tcl`, the Magic script that draws the preamplifier and the integrator, and `render.py`, which makes the picture |
| benches/ | ngspice testbenches of the blocks and the core, `channel.py` (the whole channel), `model.py`, `logic.py`, `logic_supply.py`, `flow.py`, `sequencer.py`, `packet_charge.py`, `preamp_devices.py`, `integrator_loop.py`, `linearity.py`, `retrim.py` with `retrim.toml`, and `crossings.py` |
| warbl/ | packet events, counts per 1 ms, span, ratio, residual, balance span, sign gains, the step at CLAMP's fall, drift and packet charge arithmetic, the model's figures, and the crossings table's reader |
| tests/ | pytest tests of that code, and `faults/`, the planted faults |
| signoff/ | `warbl.toml` (the channel), `core.toml` (the drawn core alone), the locked `warbl.limits.toml`, and `pending` |
| doc/ | the datasheet with its plots (`plots.py` makes them), the design review table, the design notes, the crossings, linearity and retrim tables and the core's picture |

## Testing

`make test` runs in CI through `.ci/run`, which prints the run's wall time and the CPU time of
everything it ran.
