Design notes
============

Each design failure met while building the channel, with its cause and the fix. Figures are from
schematic runs of the benches named.

Sensor bias
-----------

DAC sweep took 150 s
   255 separate three-device units gave 5,187 equations at about 0.3 s an operating point. The DAC
   now uses 8-LSB cells, with bits 0 to 2 as series chains of the same device, about 120 devices.

DNL of 9.4 LSB
   Narrow W = 0.42 um units and W = 3.36 um cells do not scale with W. Every bit now uses one
   geometry, and the small bits are series chains.

LSB moved +8.7 % at -40 C
   A twelve-high NMOS stack that set the DAC reference did not behave like one long device over
   temperature. The reference now comes from whole-finger mirrors (one finger into seven PMOS
   fingers, one passed on), and the LSB moves -1.6 % cold and +0.9 % hot (``bias_dac``, tt).

Icom 4 % low at ss_cold
   With regular PMOS the gate line sat at 0.18 V and the reference sink left saturation. The Icom
   devices are pfet_01v8_lvt, and the gate line sits near 0.67 V.

Reference cascode in triode at ff_hot
   A resistor-made cascode bias sat too far below the gate line. The cascode gate is now a fixed
   0.25 V below the gate line (2.5 uA through 100 kohm).

Arm mismatch sigma rose to 0.10 % with lvt devices
   W L was raised four times (L = 8 um) with four times the degeneration resistor area, for a sigma
   of 0.05 %.

DAC start-up is slow
   The DAC gate line (about 60 pF on a 0.36 uA reference) settles to 1 mV in about 200 us. This is
   still open. In the ``startup`` bench at tt every window after the supply ramp runs at the
   saturated packet rate, because the trim current is not there yet, and ``ready_us`` reads 75 us.

Preamplifier
------------

Gm drifted +11 % cold at ss_cold
   With W/L = 25 a finger the pair ran in moderate inversion, and at ss its gm/Id fell with
   temperature faster than the PTAT tail rose. W/L = 100 a finger (W = 200, L = 2, two fingers a
   side) brings the drift to +5.6 % at ss_cold and -2.8 % / +1.5 % at tt (``preamp_gm``).

Threshold generator
-------------------

Modules could not sit at the follower gates
   At ss_cold those gates are only 0.14 to 0.4 V above ground, so PMOS module gates would have to go
   below 0 V. The modules sit at output level, with replica diodes and matched followers.

Module gives about 1.9 Ut an e-fold, not Ut
   In the kit's pfet_01v8_lvt model the weak-inversion slope is not tied to the body effect, and the
   factor falls about 17 % from -40 to 85 C. The ratio was cut from 47.5 to 13 for 0.1 V at 27 C,
   but Vth stays 17 % from PTAT. This is open and listed in signoff/pending.

Module currents from two mirrors
   Feeding the modules through a PMOS mirror less NMOS sinks put mirror mismatch into the ratio. The
   divider now feeds the top of the chain, so every module current is set by NMOS sinks.

VREF cut off at ss_cold
   The follower bias (7.8 uA at -40 C) was below the 8 uA clamp dump, and VREF fell 278 mV. The
   VREF follower now runs at 12 uA.

VREF moved 0.1 V at every packet
   In the first channel runs each packet's return charge and the clamp dump moved VREF by 60 to
   170 mV. 10 pF of MIM decoupling on VREF and 5 pF on VTH_HI hold it to about 30 mV.

Comparator
----------

9 to 16 mV systematic offset
   The 2x output mirrors used W = 2 against W = 1 units, and the narrow-width shift of the kit's
   models set the offset. Each 2x device is now two repeated units, and the offset is under 1.3 mV
   without hysteresis.

Decisions chattered in the channel
   On the slow CDS ramp the output edge kicked back through the input capacitance and pushed CDS
   back across the threshold, so UP pulsed and started false packets. A cross-coupled pair at 1.1
   times the diode loads gives 6 to 8 mV of hysteresis. The delay at 10 mV overdrive rose to about
   100 ns, which is still open against the 40 ns target.

Packet timer
------------

SPK_DN toggled on an UP event at ss_cold
   The toggle flip-flops were clocked a few ns after the orientation flop and raced it. The kit-cell
   timer was replaced (below).

Hold-off started half full on a retrigger
   A request still present at the end of the hold-off set the busy latch again as soon as the ramp
   fell below the trip point. A retrigger now waits for the delayed busy to fall (HOLD).

Kit-cell timer misbehaved in the channel
   With time steps of tens of ns the simulator let the kit flip-flops capture late or sit between
   states, and the first packet came a whole hold-off late. The timer is now own static logic:
   master and slave latches with non-overlapping enables from a 40 to 65 ns busy delay, a make
   ramp that keeps every switch open for 58 to 101 ns after an event, and a hold-off ramp. It has
   about 240 devices against 331.

Latches took either state within one time step
   Latch and busy nodes had only gate capacitance, so when an enable or the clear changed, one
   time step could land the latch in either of its states. The busy latch then set itself at the
   end of a hold-off with no request, and the spike toggles oscillated through master and slave.
   Each latch node now carries 100 fF of MIM, the busy delay is six slow stages, and the channel
   bench integrates with Gear and a 10 ns largest step. The 100 us runs at tt then show no toggle
   pair closer than 200 ns (``short_intervals``, sensitivity bench).

Channel bench
-------------

Transient an order too slow
   The first channel netlist had about 835 MOSFETs and needed ten Newton iterations a time point,
   so 100 us took about 17 minutes. The own-logic timer and merged follower units bring a 100 us run
   at tt to about 2 minutes (sensitivity bench, tt, 4.4 minutes for the trim and two runs), still
   well above the 60 s budget.

Noise bench found a second operating point
   The DC servo that holds OUT at VREF also admits a solution with SUM below ground, which read
   184 uVrms. A nodeset at VREF starts the search on the right side.

Second round: clocked sequencer, new device targets, drawn core
----------------------------------------------------------------

Figures in this part are schematic runs of the block benches named, unless they say extracted.

Preamplifier offset ran the trim to the rail at ss_cold
   The regular-Vt PMOS output mirror needed about 1.47 V of Vsg, so the NMOS mirror drains sat
   0.15 V from SUM and the output carried -1.75 uA at zero input. The output mirror is now
   pfet_01v8_lvt (W = 60, L = 4) with a self-biased cascode, and both NMOS outputs are cascoded.
   The offset reads 0.010, 0.015 and 0.042 uA at tt, ss_cold and ff_hot (``preamp_op``), and
   stays under 0.06 uA with the output anywhere between 0.74 and 0.98 V, the range VREF takes.

Pair in triode at ff_hot
   40 um loads sat at 0.77 V, which left a weak-inversion pair under 80 mV of Vsd with the arms
   at 0.61 V. The loads are W = 200, L = 10 with a cascode, and the benches now drive the arms at
   0.51 T/300.15 V. Pair Vsd is 325, 380 and 270 mV and the worst device margin 144, 141 and
   109 mV (``preamp_op``, ``preamp_devices``). Noise fell to 2.44, 2.42 and 2.43 uVrms.

Output mirror cascode short of margin at the fast, hot, high-R crossing
   At ff with high R and C, 1.98 V and 85 C, the output mirror's cascode kept 68 mV of Vds - Vdsat
   (``make crossings``, ``preamp_devices`` on the schematic). The drop across the cascode bias
   resistor rises with high sheet resistance while the lvt |Vt| falls hot, and the mirror's and
   the cascode's margins trade through it. The output mirror is now W = 40 (four 10 um fingers),
   L = 4, and the resistor L = 9 instead of 11: worst margin 132.8, 128.6 and 119.7 mV at tt,
   ss_cold and ff_hot, and 108.2 mV at ff_rc_high, the lowest crossing (``doc/crossings.rst``).

Gm Ut/Ibias drift, three attempts (``preamp_gm_drift``, 2 % limit, still open)
   1. Plain PTAT tail of six fingers a side: -9.2 / +7.9 % at tt from 27 C to -40 and 85 C, so
      the tail must be shaped.
   2. A near-flat current (an lvt Vgs across a poly resistor) added to the PTAT reference, 5 to
      7 uA of 15 uA: +1.5 / +1.6 % at tt and 3.1 % at ff_hot. The shape is convex, so both ends
      stay high.
   3. A sweep of 153 sizings of that shaper (resistor 60 to 220 um, stack width 2 to 80,
      follower width 3 to 80, stack current 2.5 to 10 uA): the best worst case is 2.05, 2.54 and
      2.41 % at tt, ss_cold and ff_hot, with about 3 % between ss and ff at -40 C.
   A concave correction (subtracting a super-PTAT current) is needed for +-1 %; it was not built.
   The channel's own ``drift`` row, which also holds Vth, is the figure that the specification
   judges.

SUM error while integrating, three attempts (``integrator_sum_error``, 0.5 mV, open at ff_hot)
   1. A two-stage Miller amplifier with a 15 uA input tail and 1.17 pF: 0.97 mV. The error is
      I Cc/(Cint gm1) plus a systematic offset.
   2. 20 uA tail and W = 40 lvt inputs: the dynamic part fell to +-0.4 mV.
   3. 1 pF Miller capacitor with a 9 kohm zero resistor and the second stage at 15 um: 0.41,
      0.46 and 0.66 mV on the schematic, 0.48 mV at tt extracted. A +0.33 mV systematic offset
      remains at ff_hot.
   4. A sizing sweep on the schematic (``integrator_sum`` and ``integrator_loop`` at tt, ss_cold
      and ff_hot): tail 20, 30 and 40 uA with the pair widened in step, load L = 1 and 2, second
      stage W = 12 to 18, NMOS mirror L = 2 to 4, Cc 0.7 to 1 pF. The best was 0.46 mV at a 40 uA
      tail (phase margin 55 deg at ff_hot) and 0.48 mV at 30 uA, against 0.66 mV for the drawn
      sizing on the schematic; extraction adds about 0.065 mV at ff_hot. The dynamic part falls
      with gm1 as expected (0.33 to 0.24 mV), but the systematic offset moves by about 0.4 mV
      from ss_cold to ff_hot at every sizing, because the second stage's mirrored current and the
      first stage's load drift apart with process and temperature. No sizing of this topology
      leaves margin for the layout and the crossings, so the drawn amplifier was kept.
   A first stage with far more gain (cascoded loads) or a single high-gm stage would make the
   systematic offset small; that needs a new amplifier and layout, and was not built.

Threshold module 17 % from PTAT
   The kit's pfet_01v8_lvt weak-inversion slope does not follow the body effect. The modules are
   now nfet_01v8, each in its own well tied to its source, at about 1 uA a W = 3, L = 8 unit,
   near moderate inversion, where the slope lands on PTAT. Deep weak inversion stayed at +2.2 /
   -1.0 % with ideal PTAT currents. Drain resistors give every follower the same Vsd, so their
   DIBL cancels (worth about 4 mV). Vth is 0.94, 0.94 and 0.97 % from PTAT (``threshold_vth``),
   a thin margin against 1 %.

Precharge moved the comparator threshold
   VTH_HI dipped 36 to 38 mV at every precharge. VPRE has its own 15 uA follower with 3 pF, and
   VTH_HI now moves 0.53, 0.27 and 0.88 mV; VPRE is back within 0.1 % of VTH_HI in 213, 285 and
   178 ns. The packet voltage is still 0.5 to 2 % low 400 ns after a make, because VREF (10 pF,
   10 uA follower) recovers with a time constant of about 150 ns; 5 pF gave -1.45 % at ss_cold.

DAC took 200 us to start
   The 0.36 uA reference drove about 60 pF of gate line. Two master fingers (5 uA) now feed a
   short, wide reference stack, off bits dump through PMOS switches gated by their own TRIM bit,
   and bits 0 and 1 are short stacks of narrow devices. Every bias line is within 0.1 % and the
   DAC current within 0.5 nA 22.8, 25.5 and 21.8 us after the supply ramp (``bias_settle``).

DAC device count, three attempts (target: far fewer than the first cut's 150)
   1. Two-device stacks (W = 4, 16 LSB a unit) with width-trimmed low bits, 52 devices: worst of
      10 samples 0.45 LSB, because a 40 um stack is too short for matching.
   2. Four-device stacks (W = 16, 32 LSB a unit) with width-trimmed low bits, 62 devices: 0.19
      LSB at tt, but 0.88 at ss_cold and 0.31 at ff_hot, since narrow bits drift 3 to 25 %
      against the wide unit over corner and temperature.
   3. The first cut's W = 3.36 cells, where ratios are set by stacking one device, with the fast
      reference and PMOS dumps: 116 current-source devices, DNL 0.264 LSB worst of 10 samples.
   An R-2R ladder of identical devices with cascoded outputs would cut the count; it was not
   built.

Packet charge read 6 % high at short intervals
   The bench timed whole packets between the comparator's upward crossings of VTH_HI, about 7
   packets a level, and read 488 fC at a 0.79 us interval against 460 fC at 2.4 to 4.6 us (6.1 %
   at tt and ss_cold). 10 nF on VREF and VPRE gave 8.2 %, so the references were not the cause.
   Timing the same runs from one packet event to another gave 464, 458, 460 and 462 fC: at the
   shortest interval a crossing's phase against the clocked make varies most, and over 7 packets
   that error stays. The current levels are now 33 to 130 us long, three packets are left to
   settle, at least 20 are counted, and the charge is the current's integral between the first and
   last EV_UP events: 0.37, 0.42 and 0.46 % spread at tt, ss_cold and ff_hot (``packet_charge``,
   460, 403 and 493 fC).

Comparator too slow for its 40 ns row
   L = 2 diode loads and a 1.1 cross-coupled ratio gave 101 ns at 10 mV. The loads and pull-ups are
   now L = 1 and the mirror L = 1, with the cross-coupled pair kept at 1.1 times the diode: 26,
   28 and 22 ns, with 2 to 3 mV of hysteresis. The clocked sequencer's synchronisers and hold-off
   take over the job of ignoring a second edge.

Model, counter and flow
-----------------------

Model read 2 % low at tt
   The first model took Gm from ``preamp_gm``, which drives the tail from an ideal 10 uA PTAT
   source, while the bias block gives the preamplifier 10.07 uA. With the pair near weak
   inversion Gm follows the tail, so the model now scales Gm by the bias block's IB_OTA over the
   bench's tail current. Sensitivity agreement went from 1.99 % to 1.28 % at tt (``model``), and
   reads 0.66 and 2.21 % at ss_cold and ff_hot.

SUM error taken with the wrong sign in the model
   The model first shrank an up packet and grew a down packet as the current rose, which is what
   a signed SUM offset would do. The packet_charge bench shows the charge growing with the
   current's magnitude, so a packet now carries Q0 plus Cq times a SUM error proportional to
   abs(I). Agreement moved to 1.34, 0.66 and 2.27 % at tt, ss_cold and ff_hot, and the model's
   integral nonlinearity fell from 0.08 to 0.024 % of full scale at tt, since the old sign bent
   the two halves of the curve apart.

Down packets carry 5 % less charge than up packets (open)
   Solving the conversion bench's four counts for an up gain, a down gain and a residual gave
   5,434 and 5,738 counts per % at tt, so the packet_charge bench now also draws its four
   currents the other way. On the extracted integrator an up packet carries 460 fC and a down
   packet 437 fC at tt (5.2 %; 5.7 % at ss_cold, 5.6 % at ff_hot), while on the schematic both
   carry 416 fC. An up packet moves the top plate QA1 (or QB1) from VPRE onto SUM, so every
   capacitance from that plate to a node that does not follow it is discharged into SUM as
   well. A down packet moves the same plate from VPRE to VREF, and that charge goes to VREF. The
   extracted top plate has 238 fF to such nodes (VSS, OUT, the other capacitor's plates and a
   switch drive line), mostly where the metal5 straps of every net cross all units of a row,
   which is 24 fC at Vth = 0.1 V, the difference measured. Coupling from the plate to SUM adds
   nothing over a whole precharge and make. The 283 fF from plate to plate also explains why the
   drawn capacitors give 10 % more charge than the schematic. The transfer therefore bends at
   zero input by the ratio of the two charges, 1.3 % of full scale on the model's end-point
   line, and the count's offset moves with the input's magnitude. Sensitivity, span and the
   linearity ratio use both signs together and are not affected. Straps routed beside the units
   instead of across them, or a plate shielded by SUM, would cut it; neither is built, and the
   packet_charge row, now over both signs, is pending. The model takes each sign's charge from
   the bench, and its agreement on sensitivity moved from 1.3 to 1.1 % at tt, from 0.7 to 1.9 %
   at ss_cold and from 2.3 to 0.46 % at ff_hot.

Block benches held VREF at 0.9 V at every corner
   The integrator, noise, preamplifier, CMRR and comparator benches drove VREF (and VPRE, and the
   comparator's thresholds) from fixed sources, while the threshold generator puts VREF at
   0.867, 0.982 and 0.744 V at tt, ss_cold and ff_hot. Each of those benches now runs the
   threshold generator on a supply of its own and copies its outputs through unity-gain
   controlled sources, so the levels are the corner's own and its noise and load stay out. The
   comparator's steps and ramps are set from the generated thresholds. The figures moved little:
   SUM error 0.49, 0.38 and 0.73 mV, preamplifier offset 0.008, 0.028 and 0.047 uA, worst
   saturation margin 133, 127 and 120 mV, comparator delay 26.2, 27.3 and 22.6 ns.

Output cascode short of margin at the slow, hot, low-supply crossing
   With the preamplifier's output held at the corner's own VREF, ss at 1.62 V and 85 C puts it at
   1.0 V, 0.62 V under the supply, and the output cascode kept 75 mV (``make crossings``,
   ``preamp_devices`` on the schematic). A sweep of the output mirror's width (30 to 60 um) and
   the cascode bias resistor (L = 5 to 9 um) over the three corners and the five crossings gave
   the best worst case at W = 50 um and L = 8.5 um: 102.8 mV at ss_rc_low, and 124, 119 and
   110 mV at tt, ss_cold and ff_hot. The margin against 100 mV is thin at the crossings.

Model's transfer curve failed at zero input
   With the block benches at the corner's own VREF the model's trim at ss_cold left fewer than
   three packets in the 1 ms window at zero input, and the curve's spike-interval rate, which
   needs three, could not be formed. The curve and ``make linearity`` now take the counter's own
   count of each window, which is the channel's output; the sensitivity comparison keeps the
   spike-interval rate of the transistor benches.

Counter-driven RST and CLAMP stopped the trim search
   The conversion bench first chose RST and CLAMP with behavioural sources between the PWL
   sources and the counter's outputs, and the first operating point ended in "too many
   analog/event-driven solution alternations". A wrapper input that held RST high and CLAMP low
   for the trim search then failed with "out of memory" at its later operating points, because
   the co-simulated logic acts only in the first analysis of an ngspice process. The trim search
   now runs on the circuit with the sources, and only the transients take the circuit in which
   the counter drives RST and CLAMP. At tt the counter counts 54 and -56 in its 100 us windows
   at +-0.1 %, against a spike-interval span of 1,115 counts per 1 ms.

Layout
------

Generated cells saved on a coarser grid
   Magic saves a generated cell on a 10 nm grid, without its magscale line, when every coordinate
   allows, and the layout script read such a device at half its size. The shape reader now scales
   by the magscale line.

Snaked resistors came out short in LVS
   Extraction takes about 2.6 widths off a snake's drawn length at each bend, so a five-segment
   105 um resistor extracted at 101.4 um. The script lengthens the segments by that amount; a
   three-segment snake still came out 3.9 % short, so every snake has five segments.

Resistor widths without a generator
   The generator draws high-sheet poly at 0.35, 0.69, 1.41, 2.85 and 5.73 um only. The W = 1
   resistors of the preamplifier's cascode bias and the Miller zero are W = 0.69 with the same
   number of squares.

Latch-up distance from a single tap
   One tap a device left the far diffusion of the 25 um fingers more than 15 um away. Each device
   now has tap strips under it and over its gate contacts, joined on local interconnect.

Third round: sequencer for three packet capacitors, and the logic's supply
--------------------------------------------------------------------------

Clear during the reset release
   The sequencer bench first expected the reset roles on the second clock of every clear. A clear
   that rose while rst_n was being released got them a clock later, because the sequencer waits
   for its release flops and then makes the roles on the third clock after rst_n rises, whatever
   clear does. Both orders leave every switch open until the roles are made, so the bench now
   expects the later clock when a clear starts within three clocks of the release.

Counter bench 50 % slower with the capacitor model
   Keeping the charge of each packet capacitor made the model work out its input current, SUM
   and three charges at every 1 ns step, and the counter bench went from 118 to 175 s. The model
   now works them out again only when a switch, RST, CLAMP or the input moves, and the bench takes
   104 s.

Yosys mapped plain gates onto isolation cells
   Without a don't-use list ABC took sky130_fd_sc_hd__lpflow_inputiso1p_1 and lpflow_isobufsrc_1
   as cheap AND gates. The gate netlist is now mapped with the lpflow and probe cells left out, as
   the OpenROAD platform does, and holds 490 cells (78 flops).

Counter stepped twice on some clocks in ngspice
   With trapezoidal integration and a 20 ns largest step the gate netlist's phase timer went
   13, 11, 9 and 6, 3 on single clocks, so RST fell four clocks early and the window ran two
   clocks long; the same netlist in Icarus with the kit's Verilog models counted every clock, and
   every combinational cell gave its Liberty function at DC in ngspice. Gear fixed the timer over
   the first 1.5 us but still lost one of three comparator pulses in a whole window.
   Breakpoints through the 2 ns after each clock edge fixed the timer, but the window timer then
   went 1, 2, 1, 2 instead of reaching 0. With breakpoints every 20 ps across that edge it
   counted right, so the steps were too long while the flops switched: their inner nodes hold
   about 2 fC, under ngspice's default charge tolerance (chgtol) of 10 fC, so the step control
   never saw them move. With chgtol = 1e-15 the window closes on time, at 1.5 times the run time.

Mean supply current hung on the integration method
   Over the same 0.6 us the average of the sampled supply current gave 9.83 uA under Gear and
   10.74 uA under trapezoidal steps, since a trapezoidal sum of sharp current spikes is not the
   charge that Gear moved. The bench now feeds a copy of the supply current into a 1 nF
   capacitor, which the simulator integrates with its own method: 10.56 and 10.43 uA. Relaxing
   reltol to 3e-3 cut the time by a third but moved the figure by 5 %, so the default stays.

Flow's derate read back under 5 %
   With the new sequencer the flow's worst late path at the fast corner read back a derate of
   4.99998 %, against the row's 5 %, because the timer sums delays in single precision. The
   constraints now apply 5.01 % early and late; 5.001 % was rounded back to 5 % when the flow
   wrote its SDC with four decimals.

Gate netlist slow in ngspice
   The kit's cells give 26,000 equations for 490 cells, and each clock edge takes about 25 time
   points of six Newton iterations whatever the largest step, so the cost goes with the number
   of clocks. The run covers the counter's 22 reset clocks and one whole packet interval, 75
   clocks in all, and takes 590 s at tt on one thread. It reads 9.97 uA.

Third round: threshold generator over mismatch, block benches with their next stages
------------------------------------------------------------------------------------

Figures in this part are schematic runs of ``threshold_vth``, ``bias_settle`` (extracted
preamplifier) and ``comparator_delay`` at tt, ss_cold and ff_hot.

Threshold followers shared one mismatch draw
   The followers and the bias mirror were written with m=, so each group took one draw. With the
   units repeated, 30 generators gave sigma(VPRE - VREF) = 2.1 % and Vth up to 2.5 % from PTAT.
   The kit's pfet_01v8_lvt has a matching constant of 10.9 mV um, so a W = 10, L = 0.5 unit
   carries 4.9 mV of its own. Every follower and mirror unit is now its own instance. The
   followers are L = 4 (W = 20 for VREF, W = 10 for VTH_HI and VPRE, 1 uA a unit), the mirror
   units regular-Vt W = 4, L = 8 (5.9 mV um, in strong inversion), and the module units
   W = 3, L = 16. Over 30 samples at tt, sigma(VPRE - VREF) is 0.60 mV, 0.58 % of Vth, and
   sigma(VTH_HI - VREF) is 1.22 mV, since VTH_HI has two follower units against fourteen on VPRE.

Module bowed 0.9 % from PTAT at every density
   With a PTAT current the kit's module sits above the PTAT line at both ends, by about 0.9 % at
   the first cut's density, and no module size removes it. Deeper in weak inversion the slope
   turns sub-PTAT (+5.0 / -1.5 % at -40 / 85 C at a quarter of the current) and the bow grows;
   at higher inversion the bow shrinks and the slope turns super-PTAT (-1.9 / +2.5 % at twice
   the current). A module current rising as T^0.4 to T^0.6 would flatten it, but needs a shaped
   current whose mix moves with the corner. Instead the modules run at higher inversion
   (L = 16) and the VTH_HI and VPRE follower units are twice as dense as the VREF unit. Their
   Vsg is about 55 mV larger, and that step falls slower than PTAT and bends the other way,
   which cancels both the slope and the bow. Vth is 0.27, 0.27 and 0.35 % from PTAT, and
   0.57, 0.61 and 0.53 % worst of 10 mismatch samples (``threshold_ptat``). Vth reads 103.4 mV at
   tt (100.9 before) and 79.5 mV at ss_cold (79.3). VTH_LO's follower is half as dense as the
   VREF unit and lands at 0.43 to 0.51 %, 0.87 % worst of 10 samples.

Larger followers moved VTH_HI by 10 mV at a make
   The VPRE follower's gate area couples each VPRE dip into chain_hi, and the VREF follower's
   couples each VREF bump into chain_ref, which carries the whole chain. With the followers on
   the chain directly, VTH_HI moved 9.5 mV and VREF took 1.2 us to recover at tt. The VPRE and
   VREF follower gates now sit behind 400 kohm of poly on 13 pF and 20 pF of MIM, and VTH_HI
   moves 0.24, 0.13 and 0.36 mV. The filters average the disturbance of a run, so VPRE ends a
   run of makes 0.2 to 0.5 mV high and returns over about 5 us (``vpre_offset_mv``).

VPRE and VREF recovered in 433 and 441 ns at ss_cold
   On the three-capacitor pattern a down make puts 2 Cq Vth into VREF, and the capacitor being
   refilled ties VPRE to VREF through Cq, so the down run sets both figures. The tail is the
   packet switches' own time constant (two transmission gates in series with Cq, about 100 ns
   at ss, 1.62 V, -40 C) times the followers' 1/gm, not the decoupling. With twelve units on
   each line the figures were 433 and 441 ns at ss_cold, and thirteen gave 411 and 423 ns.
   Fourteen units, the VREF capacitor cut from 10 pF to 1.3 pF and no capacitor on VPRE give
   389 and 393 ns at ss_cold, 312 and 316 ns at tt, and 270 and 274 ns at ff_hot. VREF now
   rises 49, 25 and 74 mV at a down make and falls 56 mV at tt while the clamp dumps 8 uA.
   The generator draws 39.0 uA from VDD at tt, of which 5 uA is the IB_TH sink through its
   diode, so 34.0 uA is its own (31.6 uA before).

Old threshold bench returned each packet to VREF
   The first bench tied SUM to VREF, so the charge that the integrator takes into Cint came back
   into VREF, and up and down makes loaded the references alike. SUM is now a copy of VREF
   whose current goes to ground. The bench reads 421 fC drawn from VPRE by an up make and 842 fC
   put into VREF by a down make at tt, which is Cq Vth and 2 Cq Vth.

Bias lines loaded with gate area only
   ``bias_settle`` loaded IB_OTA with 80 um2 of gate where the preamplifier has about 770 um2.
   Each line now drives its real block: the preamplifier on the arms with its output at VREF,
   the comparator, the threshold generator, and the integrator amplifier's bias input. The
   worst line is still the DAC current: 22.8, 25.3 and 21.2 us.

Comparator driven from an ideal source
   ``comparator_delay`` now drives CDS through the 1 pF CDS capacitor from OUT, with the clamp
   released at 100 ns and OUT behind 4.1 kohm, 1/gm of the integrator amplifier's output
   device at tt. CDS follows OUT with a gain of 0.970 to 0.976, which the bench measures and
   takes out of its steps. The delay at 10 mV is 26.4, 28.0 and 22.4 ns, and the kickback left
   on CDS after a decision is under 0.4 mV. The range sweep stays on a directly driven copy,
   since a capacitor carries no DC and OUT cannot take CDS to the rails.

The packet voltage moved with the packet rate
   With plain followers each make moved VPRE or VREF by tens of mV, and a follower recovers
   faster from one sign of step than from the other. The gate filters behind the followers
   average what each step couples through the followers' gate capacitance, so the filtered
   gates, and with them VPRE - VREF, moved with the rate of makes. ``packet_charge`` on the
   extracted integrator spread 1.22 and 2.02 % at tt and ss_cold over both signs (the last CI
   run before this change). VREF and VPRE are now super
   source followers: an nfet sink unit fixes each follower unit's 1 uA at its drain, and an nfet
   shunt on the output, driven from the drains, takes what the source units give beyond that
   (10 uA on VREF, 14 uA on VPRE). A make moves the shunt's current, not the followers' Vsg, so
   both lines return to the same level whatever the rate. The spread is now 0.46 and 0.37 % at
   tt and ss_cold, with 440.3 fC up and 438.8 fC down at tt (``signoff sim ... packet_charge``).

The super source followers rang with a packet capacitor on their line
   The follower and shunt loop has one pole at the follower drains and one at the output, where
   a packet capacitor adds 4.4 pF during a make. With 0.2 pF at the drains the loop oscillated
   after the first down make (VREF swung by 120 mV); with 4 pF it rang at about 4 MHz and
   VPRE - VREF was still 0.53 % off 400 ns after the last make at tt. A 7 kohm poly resistor in
   series with the 4 pF puts a zero near the output's pole. VPRE - VREF is now within 0.08, 0.30
   and 0.07 % of its level 400 ns after the last make of a run and within 0.01 % after 500 ns at
   tt, ss_cold and ff_hot (nominal ``threshold_vth`` runs). VPRE recovers in 182, 165 and 322 ns
   and VTH_HI moves by at most 0.11 mV.

VTH_LO left PTAT when the VREF follower's drain moved
   The VREF follower's drain now sits at the shunt's Vgs, about 0.47 V, where it sat at 0.11 V
   on a resistor, while VTH_LO's follower drained to VSS. Their Vsd differed by about 0.3 V and
   moved with temperature, and VREF - VTH_LO came 1.10 and 1.24 % from PTAT at tt and ss_cold.
   An nfet diode at the shunts' current density on VTH_LO's drain gives both followers the same
   Vsd: 0.39, 0.36 and 0.64 %. VTH_HI's followers drain into a diode at the VPRE shunt's density
   for the same reason, so Vth holds 0.23, 0.23 and 0.32 % from PTAT (nominal) and 0.46 to
   0.55 % worst of 10 samples at each corner.

The gate filters held the packet voltage after the supply ramp
   With the super source followers the whole channel first read its start-up at 50 us at tt and
   ss_cold, the limit itself (the first whole run of this generator): the spike interval still
   moved by 1.2 % from 37.5 to 50 us. The generator alone from a 10 us supply ramp showed why:
   the 400 kohm gate filters, charged from zero, left VPRE - VREF 7.2 % off at 37.5 us. The
   super source followers return VPRE and VREF within 400 ns of a make, so the filters need only
   outlast a make, and at 50 kohm (0.7 and 1 us) VPRE - VREF is 0.15 % off at 25 us and 0.012 %
   at 37.5 us. VTH_HI now moves by at most 0.30, 0.10 and 0.66 mV at a make at tt, ss_cold and
   ff_hot (0.18, 0.06 and 0.39 mV at 100 kohm; limit 2 mV), and the channel's start-up is 25 us
   at tt and ss_cold (``signoff sim ... startup``).

The generator's current
   The generator now draws 70.9, 55.0 and 84.7 uA at tt, ss_cold and ff_hot (39.0 uA at tt
   before), of which 5 uA is the IB_TH sink through its diode. VTH_HI carries six units where it
   carried two, so that its followers average their mismatch as VPRE's fourteen do.

Third round: exact-packet integrator and its layout
---------------------------------------------------

Figures in this part are from ``signoff sim`` runs on the extracted integrator (the drawn core)
with the other blocks as schematics, unless they say otherwise.

Up and down packets took their charge differently
   The two ping-pong capacitors moved one plate onto SUM for an up make and to VREF for a down
   make, so that plate's 235 fF to nodes that do not follow it was discharged into SUM by up
   makes only (460 against 437 fC at tt). The integrator now keeps three capacitors empty, full
   and on SUM. Plate B alone touches SUM and moves by the amplifier's offset, plate T is always
   driven by VPRE or VREF, and both signs take their charge from the one VPRE - VREF. The T
   drivers lag the B drivers by a long-channel stage of about 0.5 ns, so at a break plate B
   has left SUM before T's switch charge arrives. ``packet_charge`` at tt now reads 443.7 fC up
   and 446.8 fC down; the difference left comes from the references (threshold section).

Amplifier offset gave each sign its own packet
   A packet carries Cq (Vth -+ Vos). The amplifier now stores its offset during RST on Caz
   (three MIM units, 3.1 pF) in series with its inverting input: RST ties SUM to VREF and the
   input node AZ to OUT. Both switches open on RST's one edge, because opening AZ first leaves
   the amplifier open-loop with SUM held, and opening SUM first puts SUM's switch charge on Caz.
   An NMOS switch alone does not conduct near VREF at ss, 1.62 V, -40 C, so the AZ switch is a
   small transmission gate with dummies. A half-size NMOS dummy left a residual at tt and ff_hot,
   so the NMOS dummy is 0.46 um against the switch's 0.84 um. The SUM error with 10 mismatch
   samples is 0.088, 0.069 and 0.123 mV at tt, ss_cold and ff_hot (``integrator_sum``, limit
   0.15 mV), of which the offset left at zero current is at most 0.049 mV.

Ramp error of the Miller amplifier
   The two-stage Miller amplifier read +0.486 and -0.174 mV at +-0.245 uA (extracted, tt): a
   0.156 mV offset and +-0.33 mV that follows the current. With Miller compensation the first
   stage supplies Cc dOUT/dt, so the ramp error is the slope over the loop's crossover, and the
   second pole sets a floor near 0.26 mV at a 30 uA second stage. The amplifier now has a
   cascoded first stage at 6 uA a side with shunt compensation at its output (25 kohm and
   2.1 pF to VDD, zero near 3 MHz) and no capacitor across the second stage, so a ramp needs only
   a static step at the second stage's gate. It takes about 36 uA against 55 uA before,
   and the channel's analog supply fell from 291 to 270 uA at tt.

Crossover moved with the capacitors on SUM
   With shunt compensation the crossover follows beta over the load, which changes about five
   times between the break (no packet capacitor on SUM), the integrating states and RST (unity
   feedback with Cint as load). A fixed 4.1 pF from SUM to VREF keeps it within a factor of two,
   and carries no charge because SUM follows VREF. Phase margin is now at least 53, 54 and 52
   degrees at tt, ss_cold and ff_hot over the three integrating states, the break and RST
   (``integrator_loop``, loop opened at the amplifier's input inside the extracted cell, with
   the preamplifier's real output on IOUT). The lowest phase between the node's own pole and the
   zero stays 18.6 degrees above -180 (``dip_deg``), so the loop is not conditionally stable.

The window started half a packet off
   In the first drawn core the CLAMP line ran beside the CDS node for 43 fF, against 0.45 fF to
   CLAMP_B, and CLAMP's fall kicked CDS - VREF by -0.48 Vth at tt (the conversion bench's run at
   zero input). The redrawn integrator routes CDS between static columns and takes every phase
   line to the left of the switch rows, and its step at CLAMP's fall is 0.004 Vth at every
   corner (``clamp_step_vth``, conversion bench).

SUM beside switching lines
   ``route_row`` ordered the metal3 tracks alphabetically, which put SUM between RST_B and UPS_A
   (34 and 31 fF). The track and column orders are now set by hand. In the extraction SUM's
   largest couplings are to VREF, VSS, OUT, AZ and the B plates; every phase line is under 1 fF
   from SUM (RST 0.72 fF) and each T plate is 1.3 fF from it.

Extracted MIM capacitors read about 4.4 % high
   Magic's extraction of a 22.5 um MIM unit gives the device and a further 45 fF from top to
   bottom plate, likely counted twice. Extracted Cq and Cint therefore read about 4.4 % high. It
   moves gain, not the match between capacitors or between signs; ``core_sensitivity`` compares
   the extracted core's slope with its limits.

The balance span was extrapolated through a bending probe
   The trim search reads the current into SUM as the voltage across the closed SUM-to-VREF
   switch, free of the amplifier's offset. The balance bench used to extrapolate the span from
   that probe at codes 0, +255 and -255 with the bench's arms, where the probe reaches 120 mV and
   the switch's resistance bends it. In the CI run of the previous commit one ss_cold sample read
   1.62 % (2 of 30 samples under 2.2). The span's ends are now found where the probe changes
   sign at codes -255 and +255, by bisection on the sensor arm within +-5 %, which needs only the
   probe's sign; the bench fails if the probe keeps one sign over the range. Ten ss_cold samples
   with the same seeds, on the super-source-follower generator, read 2.65 to 2.99 % where the
   extrapolation read 1.62 to 2.85 % (``signoff sim ... balance --corner ss_cold --samples 10``).

The packet charge deck ran with XSPICE's tight time-step control
   ngspice cuts trtol to 1 when a deck holds XSPICE devices, unless xtrtol is set, and the
   packet charge deck did not set it where the channel benches do. At xtrtol 7 a run takes 122 s
   against 235 s at tt, and each level's charge moves by at most 0.35 %; the spread over both
   signs reads 0.42, 0.53 and 0.45 % at tt, ss_cold and ff_hot against 0.46, 0.37 and 0.40 % at
   trtol 1 (``signoff sim ... packet_charge`` on the same netlists). The deck now takes the
   channel benches' options, since the model bench and the fault run it too and CI's time is
   bounded.

The model's figures with the starved-VPRE fault
   ``tests/faults/circuit_vpre_follower_starved.patch`` leaves the VPRE follower's shunt 1 uA, so
   VPRE comes back slowly after an up make and a packet's charge grows with the packet rate. The
   model bench, run at tt on a patched copy (``signoff sim ... model --corner tt``), against the
   model bench of ``make linearity`` at tt on the design as built:

   =====================================================  ===============  ===============
   Figure the model takes or gives                        As built         Fault applied
   =====================================================  ===============  ===============
   Up packet charge at zero current, fC                   440.1            432.7
   Down packet charge at zero current, fC                 440.1            433.9
   SUM error over the current, up and down, mV per uA     0.33, 0.23       5.80, 4.17
   Packet charge spread over both signs, %                0.28             3.10
   Model against transistors, sensitivity, %              0.06             0.40
   Model's integral nonlinearity, % of full scale         0.066            0.152
   =====================================================  ===============  ===============

   The packet charge row fails (its ``[[fault]]`` entry), and so does the precharge recovery row.
   The model still agrees with the transistors, because it takes the faulty charges from the same
   netlist; its nonlinearity more than doubles but stays inside the stretch limit of 0.3 %.

The DAC's share of Icom moves with temperature
   ``make retrim`` trims 10 mismatch samples once at 27 C (tt) and counts them at -40 and 85 C
   with that code: the residual is 549 to 1,171 counts per 1 ms at -40 C and 254 to 669 at
   85 C, median 850 over both ends, where the review's estimate from the preamplifier's offset
   alone was 85 median and 465 worst. The cause is systematic: the DAC's LSB is 0.01198, 0.01114
   and 0.01071 % of Icom at -40, 27 and 85 C (``bias_dac`` at tt), because its unit cells and
   the Icom mirror sit at different inversion levels, so the code that cancels the bench's 2 %
   arm mismatch at 27 C (-179) is 12 codes too large at -40 C and 7 too small at 85 C. The
   ``drift`` bench, which trims at each temperature, finds -167, -179 and -186 at tt and the
   same steps at the other corners. Every row is met, since each trims at its own temperature;
   the datasheet gives the residual and tells the host to search the code again at its
   temperature. A DAC whose share of Icom holds over temperature is not built.

The rate beyond full scale falls once OUT reaches the rail
   At ff_hot with code +255 and the 2 % arms (``overload`` bench) makes come every 500 ns for
   the first 12 us, and then every 700 ns: once OUT sits at the rail the amplifier no longer
   holds SUM, the preamplifier's output leaves its compliance and its current falls. The 20 us
   run counts 1,762 per 1 ms against the row's 1,000, the sign stays right, and overload is set
   for the window. At tt and ss_cold every run holds 2,000.

CI's time over the limit
   The first clean-clone CI run of the exact-packet channel took 1,848 s and 181 CPU-minutes
   against 30 minutes and 160. The runs that repeat a measurement at more length than their rows
   need are shorter now, each checked against the 100 us or 13-step figure at tt:

   - ``drift`` reads each temperature's sensitivity from 50 us runs on the comparator's edges,
     which the clock does not quantise, where it counted clocked events over 100 us: 2.39 %
     against 2.31 % at tt (``signoff sim ... drift --corner tt``).
   - The model bench compares model and transistors over 50 us: 0.007 % against 0.060 %.
   - The balance span's bisection stops at 0.01 % (9 steps, 13 before): 2.778 and 2.710 %
     against 2.776 and 2.712 % for two tt samples.
   - ``startup`` runs six windows where it ran eight; the first settled window starts at 25 us
     and the last two read the same interval to 0.01 %.
   - ``threshold_packet_spread``, a stretch row, takes the PTAT row's 10 samples, not 30.

   The logic's supply run stays as it is: at ngspice's default chgtol it ran 35 % faster but read
   9.34 against 9.97 uA, a change of 6 % from the time-step control alone, so the tighter
   setting is kept.

Bias mirror outputs written with m=
   Five sinks of the bias block (IB_INT, IB_CMP, IB_TH, the Icom reference and the DAC
   reference) were written as one instance with m=2 or m=4, so their fingers shared one
   mismatch draw; the DAC reference's draw sets the DAC's full scale, which the balance rows
   read over mismatch. Each finger is now its own instance. The nominal circuit is the same.

The co-simulated logic had no ports in a clone under mktemp
   On a clean clone in a folder that ``mktemp -d`` made (/tmp/tmp.XXXX), every channel bench and
   the packet charge deck counted no packet: ngspice warned "mismatched XSPICE/co-simulator
   input counts: 3/0", because the Icarus shim cuts the program's path at its first dot and
   loaded nothing. Clones in folders without a dot ran. Each bench now copies the compiled
   logic into its run folder and names it there without a path, and a transient run whose log
   carries that warning fails by name. The same tt runs read the same figures as before
   (sensitivity 5,729.48, packet charge spread 0.2777 %).

Integrator loop on the generator's own VREF
-------------------------------------------

Figures in this part are from ``signoff sim`` runs of ``integrator_loop``, ``packet_charge`` and
``conversion`` on the extracted integrator, with the other blocks as schematics. DN and UP timing
comes from the conversion bench's -0.1 % and +0.1 % runs at ss_cold, repeated with more nodes
saved.

The generator's impedance closed a second loop through the amplifier's positive input
   ``integrator_loop`` fed VREF, VPRE and the thresholds from ideal copies of a generator on a
   supply of its own, so VREF had no impedance at any frequency. With the generator on the
   channel's supply and its outputs wired straight in, the worst state read 37.2, 33.5 and 41.9
   degrees at tt, ss_cold and ff_hot (reset, break, break), and 46.8, 36.7 and 53.8 with a
   capacitor on SUM after a down make, a state the bench had not run. VREF was the amplifier's
   positive input, and also the far plate of Csum, the return of the reset switch and, after a
   down make, the line under plate T of the capacitor on SUM. Near the crossover (about 15 MHz)
   the VREF follower is about 2 kohm, so SUM's swing moved VREF and with it the amplifier's
   input. The reset state at ss_cold read 397.6 degrees, a turn of phase away from 37.6, so the
   bench now takes the margin at the crossover into -180 to 180 degrees.

   Attempts, each run at the three corners:

   1. Csum to VSS with the input still on VREF: the break and down states came to 47.8 to 53.1
      degrees, but the reset state, where the reset switch ties SUM to VREF, read 33.8, 40.4 and
      39.6.
   2. An RC filter from VREF to the amplifier's positive input (25, 50 or 100 kohm on 1 pF):
      57.0 to 71.5 degrees at the crossover, but in the reset and down states the phase passed
      -180 degrees near 1 MHz with 35 dB of loop gain (lowest margin -16 to -34 degrees), so the
      loop was conditionally stable. The filter cannot be slow enough for 1 MHz without averaging
      VREF's steps at the makes into a rate-dependent SUM.
   3. A plain follower on the VREF followers' filtered gate for the amplifier's positive input
      (VREF_AMP), with Csum still on VREF: 68.9, 67.0 and 69.0 degrees, with no dip under 17.8.
      But VREF's step at a down make now pushed charge into the still SUM through Csum and
      plate T, OUT dipped by about 8 mV, and at ss_cold DN fell 86 to 98 ns after the make. The
      sequencer samples the comparator 100 ns after a make for its overload flag, and the
      -0.1 % run flagged an overload. At ff_hot the down packet at 0.66 us intervals came 0.9 %
      above the others, and the spread over both signs was 0.95 % against 1 %.
   4. The follower with Csum on VSS: the spread at ff_hot fell to 0.38 %, and DN fell 73 to
      97 ns after the make at ss_cold, where the -0.1 % run again flagged an overload.

   The fix keeps the follower and Csum on VSS and makes the T switches twice as wide. A T
   switch's charge goes into VPRE or VREF and never into SUM, so only the packet's speed
   changes: at ss_cold DN now falls 67 to 90 ns after a make and UP 70 to 82 ns, where the
   design with its input on VREF gave 63 to 64 and 83 to 88 ns. The margin is 53.9, 55.0 and
   51.9 degrees at tt, ss_cold and ff_hot (the break state, where no packet capacitor is on
   SUM), with no dip under 17.6 degrees. The packet charge spread is 0.28, 0.49 and 0.32 %,
   and the sign symmetry 0.013 to 0.144 %. VREF_AMP sits 0.41 to 0.75 mV above VREF without
   mismatch and -1.2 to +3.1 mV from it over 10 mismatch samples at each corner
   (``threshold_vth``, ``vref_amp_mv``). The auto-zero stores that difference, so SUM still
   starts every window at VREF. The follower adds 1 uA to the generator.

Start-up at ff_hot took one more window
   With Csum on VSS the channel's start-up at ff_hot reads 25 us where it read 12.5 us (limit
   50 us; ``signoff sim ... startup``). In the first window after the supply ramp VREF still
   rises by about 67 mV as the bias lines settle, SUM follows it through VREF_AMP, and Csum then
   takes Csum dVREF/dt from the integrator: the window's spike interval came 1.3 % short where
   it came 0.5 % short before. Once VREF has settled Csum carries no current, and a temperature
   ramp of 1 K/s moves VREF by about 2 mV/s, which gives Csum 8 fA.

The logic's supply current
--------------------------

Figures in this part are from ``signoff sim ... supply --corner tt`` and the preamplifier's block
benches, on the extracted preamplifier and integrator.

The logic drew 2.3 times what its bench counted
   The supply bench ran the logic's gate netlist on the kit's plain cell netlists in ngspice.
   They carry no junction areas or internal wiring, and the clock came from a buffer on a supply
   the bench did not measure, so the logic read 9.97 uA. The kit's tt library gives a flop about
   2.5 times the plain netlist's current. The bench now runs the gate netlist through one 100 us
   window in Icarus with the kit's cell models (an up pulse every 3.5 us, as at +0.05 %), with a
   clkbuf_8 clock root on the chip's supply, and OpenSTA gives the library's power with that
   activity, 10 fF on every output and the library's Small wire-load model: 23.0 uA, 326.1 uA
   with the analog channel against 320.

   Attempts at the analog current (303.0 uA; the preamplifier drew 135 uA, the threshold
   generator 71, the integrator 42, the comparator 30 and the bias block 20 besides the arms):

   1. The preamplifier's tail-shaping stack ran at 10 uA only to set its diodes' density. At
      2.5 uA on diodes a quarter as wide the shaping is the same, and the supply reads 319.0 uA.
      Gm Ut/Ibias moves 2.03, 2.45 and 2.38 % at tt, ss_cold and ff_hot against 2.09, 2.52 and
      2.24 %, within a tenth of the listed miss.
   2. The threshold generator's sink bias on two diode units instead of four: 2.0 uA less, but
      that reference's error is common to the fourteen VREF sinks, and Vth's departure from
      PTAT, worst of 10 samples, rose from 0.55 to 0.76 %. Left out.
   3. The comparator's tail reference at 1.25 uA on a diode half as wide: the 0.5 um diode's
      narrow-width threshold shift put the tails higher, and the comparator drew 36.3 uA against
      31.0 at tt. Left out.
   4. The preamplifier's cascode bias at 2.5 uA instead of 5, with its diode and resistor scaled
      to the same density and drop: the supply reads 316.6 uA at tt (293.6 analog, 23.0 logic).
