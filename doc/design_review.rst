Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it by
reading and calculation, with the kit's model cards for device figures.
This table keeps each finding, what the plan changed, and where the project now checks it.
"Pending" names the later part of the work that brings the check.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Untrimmed 2 % input at code 0: the OTA current rails OUT while the CDS node is clamped, and the
       count reads 0 from about 0.6 % imbalance on.
     - high
     - IOUT is steered to a dump at VREF while CLAMP is high, and the comparators work with the CDS
       node anywhere between the rails.
     - ``overload`` bench with the project rows ``overload_sign`` and ``overload_rate``;
       ``comparator_range`` row (rail-to-rail sweep)
   * - R2
     - A residual under 10 counts per 1 ms leaves one packet or none in a 200 us run, so the
       residual cannot be measured at a good trim.
     - high
     - The residual is \|C(+0.025 %) + C(-0.025 %)\| / 2 from two 50 us runs.
     - ``balance`` bench; measurement tests of ``residual`` with offsets of each sign
   * - R3
     - Ten trim bits and a 3 % full scale gave a residual up to 110 counts.
     - high
     - TRIM[8] is the sign and TRIM[7:0] the magnitude, full scale 2.8 %, DNL at most 0.3 LSB.
     - ``bias_dac`` bench with the rows ``dac_dnl`` (10 samples) and ``dac_monotonic``
   * - R4
     - Two modules a side gave 0.2 V thresholds against Cq sized for 0.1 V, and NMOS followers
       ran out of headroom.
     - high
     - One module a side, Vth = 3.86 Ut, matched pfet_01v8_lvt followers with body tied to source.
     - ``threshold_vth`` bench and the ``threshold_ptat`` row. The pfet_01v8_lvt module was 17 %
       from PTAT on this kit, so the revised plan moved it to nfet_01v8, now 0.94 to 0.97 %
   * - R5
     - INP on the OTA's nominal + input counts backwards.
     - medium
     - The sign chain from INP to the up count is fixed in the preamplifier: INP high makes IOUT sink
       from SUM.
     - ``converts_typical`` and ``converts`` (a negative span fails)
   * - R6
     - The kit's lvt pair has gm/Id near 17.6 /V, not 30 /V, and Gm Ut/Id drifts -6 % and +10 %.
     - high
     - Cq is sized from the measured Gm, and the drift is measured before any tail shaping.
     - ``preamp_gm`` bench and the ``preamp_gm_drift`` row; ``drift`` row
   * - R7
     - A regular-Vt pair leaves 0.17 V for the tail at ss, 1.62 V, -40 C.
     - medium
     - pfet_01v8_lvt pair with a low-Vov tail.
     - ``ota_cmrr`` with 30 samples at every corner
   * - R8
     - Short Icom devices and L = 4 um mirrors give 12 uV and 3.7 to 5.6 uV of flicker.
     - high
     - Icom devices L = 8 um with poly degeneration, preamplifier NMOS mirrors L = 10 um.
     - ``noise`` bench (``input_noise``); Icom start-up by the ``startup`` and ``bias_settle`` rows
   * - R9
     - A packet had to settle in 150 ns from a PTAT delay, losing 2 to 6 % hot.
     - medium
     - Ping-pong packet capacitors, each on SUM until the next event.
     - ``packet_charge`` bench and row (charge per packet at 0.7 to 6 us intervals, both signs)
   * - R10
     - Vth of 0.238 V hot drove the CDS node out of the comparator range.
     - medium
     - Vth halved to 0.1 V with Cq doubled.
     - ``make crossings`` (slow and hot, fast and hot at 1.62 V), table in the crossings document;
       ``comparator_range`` row
   * - R11
     - A saturated input at the longest Tint wraps the 16-bit count.
     - medium
     - The counter saturates at +-32,767 and sets its overload flag.
     - ``logic`` bench (``logic_bench``, ``logic_checks``): the counter alone with an event on every
       clock over Tint = 65,535 saturates with the flag, and the planted logic fault (a wrapping
       count) fails it
   * - R12
     - After power-up or a reset during a transfer, the first packet of a window is empty.
     - low
     - RST holds the sequencer idle in its reset roles (X on SUM with T at VREF, Y full, Z
       empty), so every window starts with the same charge on each capacitor.
     - ``sequencer`` bench (clear and reset during a packet); ``logic`` bench (charges of the
       model's capacitors in RST, and a window after one that ended in a packet counts as after
       a clean one); ``startup`` row
   * - R13
     - The preamplifier offset does not scale with Icom, and the span margin fell to 0.11 % cold.
     - medium
     - Larger lvt pair; root-sum-square budget against a 2.8 % full scale.
     - ``balance_span`` with 10 samples at every corner (2.51 % worst against 2.2)
   * - R14
     - The balance runs took 58 % of CI's channel time.
     - low
     - Two 50 us residual runs a sample.
     - CI time recorded in the README

Second round
------------

The plan was revised after the first cut was measured (schematic runs at tt, ss_cold and ff_hot):
the self-timed packet timer gave way to a clocked sequencer in SystemVerilog, and new device
targets were set. One reviewer with no part in the plan read the specification, the revised plan
and the first cut's netlists, worked cases by calculation and ran quick operating-point and .noise
runs on copies of the preamplifier.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - An lvt pair reaches Ibias/(n Ut) only near 1 nA a finger, so more fingers give little Gm
       (0.51 to 0.60 mS for 6 to 60 a side) and a Cq sized for 0.83 mS gives 4,050 to 4,340
       counts per %.
     - high
     - Six W/L = 100 fingers a side at gm/Id of about 17 /V, Cq = Cint sized from the measured
       Gm (4.1 pF), and a tail current shaped against PTAT.
     - ``preamp_pair_gm_id`` and ``preamp_gm_drift`` rows, ``core_sensitivity`` on the drawn
       core, ``sensitivity`` and ``drift`` rows
   * - R16
     - The regular-Vt PMOS output mirror leaves the NMOS mirror drains 0.15 V from SUM at
       ss_cold, a systematic offset of -1.75 uA that ran the first cut's trim to -255.
     - high
     - lvt PMOS output mirror with a cascode, cascoded NMOS outputs; offset at most 0.1 uA.
     - ``preamp_offset`` row at every corner; ``balance_span`` with samples
   * - R17
     - 40 um loads leave a weak-inversion pair 46 to 76 mV of Vsd with the arms at 0.61 V hot,
       and the noise bench held the arms at 0.51 V at every temperature.
     - medium
     - 200 um loads at L = 10 um; noise, CMRR and preamplifier benches drive the arms at
       0.51 T/300.15 V.
     - ``preamp_pair_vsd`` and ``preamp_saturation`` rows, ``input_noise`` and ``ota_cmrr``
   * - R18
     - Startup windows of five packets, timed from clocked packet events, read up to 1.5 % off a
       settled channel; a DAC settled to 0.1 % still moves the arms by 2.2 % of the signal.
     - medium
     - Window intervals are timed from UP's rising edges; the DAC current settles to 0.5 nA
       45 us after the supply ramp.
     - ``startup`` row; bias settling row
   * - R19
     - Two synchroniser flops, a registered break and a make put the make 300 to 400 ns after
       UP, and a hold-off counted from the make puts makes six clocks apart.
     - low
     - The hold-off counts from the accepted event: makes at least five clocks apart, latency at
       most four clocks.
     - ``sequencer`` bench rows; ``overload`` rows


Review of the landed channel
----------------------------

The channel that met every row at three corners was then measured as a user would and read as a
designer would: short mismatch runs of copies of the integrator amplifier, the threshold
generator and the preamplifier, a probe of the drawn core's packet capacitors, the logic, the
model, the flow and the planted faults, and transient runs of the whole channel at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - On the drawn core an up packet carried 5.2 to 5.7 % more charge than a down packet,
       because the plate that moved onto SUM in an up make had 235 fF to nodes that do not
       follow it, which only an up make discharged into SUM. The transfer bent by 1.3 % of full
       scale at zero, which no row saw since each averages both signs.
     - high
     - Three packet capacitors kept empty, full and on SUM. Plate B alone touches SUM and moves
       by the amplifier's offset only, plate T is always driven by VPRE or VREF. Track order on
       SUM, CDS and the plates chosen by hand. VPRE and VREF are super source followers, so the
       packet voltage does not move with the packet rate.
     - ``packet_charge`` row over both signs on the extracted integrator; ``sign_symmetry`` row
       from the conversion bench; ``inl_stretch``
   * - R21
     - A packet carries Cq (Vth -+ Vos). Forty copies of the integrator amplifier with mismatch
       gave sigma(Vos) = 1.8 mV, so up and down packets differ by 3.6 % sigma on a real part. The
       SUM row ran without mismatch.
     - high
     - The amplifier's offset is stored during RST on a capacitor in series with its inverting
       input, so SUM sits at VREF while integrating.
     - ``integrator_sum_error`` at 0.15 mV with 10 mismatch samples
   * - R22
     - The threshold followers were written with m=, so their copies shared one mismatch draw.
       With the units repeated, 26 of 30 generators left Vth more than 1 % from PTAT.
     - high
     - Every follower is a repeated unit, sized for mismatch.
     - ``threshold_ptat`` with 10 mismatch samples
   * - R23
     - The preamplifier's device rows stood pending as a limit of the sign-off command, while a
       bench can find the devices by their terminals in the extracted netlist.
     - medium
     - Both rows are read on the extracted netlist.
     - ``preamp_pair_gm_id``, ``preamp_saturation``
   * - R24
     - The reset test let the six switch phases be unknown, because the phase flops had no
       asynchronous reset, and the co-simulation turned X into 0.
     - high
     - Every phase flop is cleared asynchronously, and the reset test fails on any unknown
       output.
     - ``logic_reset``
   * - R25
     - The starved-VPRE fault was said to move the model's packet charge, but only a block row
       checked it.
     - medium
     - The fault now fails the packet charge row, a figure that the model reads, and the
       model's figures with the patch applied are recorded in the design notes.
     - its ``[[fault]]`` entry
   * - R26
     - The supply row left out the sequencer and counter, about 20 uA at 10 MHz.
     - medium
     - The supply figure adds the current of the synthesised logic, simulated on the kit's cells
       with the activity of a window.
     - ``supply_current``
   * - R27
     - CDS - VREF fell by 0.56 Vth within 0.14 us of CLAMP's fall, so every window started half
       a packet off. The extracted core had 43 fF from the CLAMP line to the CDS node.
     - medium
     - CDS is routed beside static nets only.
     - ``clamp_step`` row from the conversion bench, at every corner
   * - R28
     - Trimmed at 27 C, the DAC's PTAT correction and the preamplifier's offset part at -40 and
       85 C (estimated median 85 and worst 465 counts per 1 ms).
     - medium
     - The datasheet gives the residual after a trim at 27 C over 10 samples, and the code can
       be searched again at any temperature.
     - ``make retrim``, recorded in the datasheet. The residual it found is larger than the
       estimate and systematic: the DAC's share of Icom moves with temperature (design notes)
   * - R29
     - Block benches loaded their blocks lightly: the integrator loop with 100 fF for the
       preamplifier, the bias lines with a fraction of their gate area, the comparator's input
       from an ideal source.
     - low
     - Each bench loads its block with its next stage.
     - ``integrator_loop``, ``bias_settle``, ``comparator_delay``
   * - R30
     - The noise row covers the preamplifier and integrator only, while the bias block adds
       about 1 uVrms at the trim code.
     - low
     - The noise bench prints the front end with the bias block at the trim code at every
       corner, for the datasheet.
     - ``noise_front`` bench, run at every corner outside CI; its figures are in the datasheet
   * - R31
     - Magic's extraction adds about 45 fF from top to bottom plate of each MIM unit, so the
       extracted Cq and Cint read about 4.4 % high.
     - low
     - Noted in the design notes. It moves gain, not symmetry.
     - ``core_sensitivity``
   * - R36
     - Makes five clocks apart cap a count at 13,107, so the overflow flag could never be set and an
       overloaded channel read a plausible count.
     - low
     - The sequencer sets overload when the comparator asks for a make in the hold-off's last
       clock, the first whose request was sampled after the make; the counter keeps it for the
       window.
     - ``sequencer`` bench (integrator loop at 0.5 to 2 times full scale); ``logic`` bench (model
       at 0.9 and 1.1 times full scale and at +-5 %)
   * - R37
     - Generator wired as in the channel: SUM moved VREF, the amplifier's positive input, near the
       crossover, leaving 33.5 degrees at ss_cold.
     - high
     - Positive input on VREF_AMP, a follower carrying no current; Csum to VSS.
     - ``integrator_loop``
