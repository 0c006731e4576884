warbl bridge-sensor readout channel
===================================

warbl reads one piezo-resistive arm against a dummy arm and gives a signed count for a
microcontroller: about 5,700 counts per % of dR/R in a 1 ms window at typical, on SKY130 at 1.62
to 1.98 V and -40 to 85 C. Both arms carry the same PTAT current Icom, an OTA turns their
difference into a current, and an integrator with a window comparator returns a fixed charge
packet Cq Vth to its summing node at every crossing while the input keeps integrating. The count
over Tint is therefore Gm Icom R (dR/R) Tint / (Cq Vth), whatever time a packet takes. The channel
follows "A 0.35 um 1.25 V Piezo-Resistance Digital ROIC for Liquid Dispensing MEMS" (Dura et al.,
2008), moved to SKY130's 1.8 V devices.

Block diagram
-------------

::

   IPTAT ──► bias ──Icom (+dI if TRIM[8]=0)──► INP ──┬── sensor arm
   TRIM[8:0] ─►│ ──Icom (+dI if TRIM[8]=1)──► INN ──┼── dummy arm
               │                                     ▼
               ├─ IB_OTA ──► preamp ── IOUT ──► integrator: steering (SUM or VREF dump), amplifier
               ├─ IB_INT ──► integrator         with its offset stored on Caz, Cint, reset switch,
               ├─ IB_CMP ──► comparator         CDS capacitor and clamp, packet capacitors X, Y, Z
               │                                (one empty, one full, one on SUM)
               └─ IB_TH  ──► threshold ── VREF, VREF_AMP, VTH_HI, VTH_LO, VPRE (super source
                                          followers on VREF and VPRE; VREF_AMP for the
                                          integrator amplifier's positive input)
   comparator ── UP, DN ──► sequencer ── BS, BR, TP, TR of X, Y and Z ──► integrator
                               └─ packet events ──► counter ── RST, CLAMP ──► integrator
                                                      └─ COUNT[15:0], OVERLOAD, DONE

Pins
----

Analog channel (``circuits/channel.spice``):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IPTAT
     - input
     - master current, 10 uA at 27 C and PTAT, sunk by the channel
   * - INP, INN
     - inout
     - Icom out to the sensor and dummy arms, and the preamplifier inputs
   * - TRIM[8:0]
     - input
     - balancing code: TRIM[8] sign, TRIM[7:0] magnitude, static CMOS levels
   * - RST, CLAMP
     - input
     - integrator reset and CDS clamp, active high, from the counter
   * - BS_X, BR_X, TP_X, TR_X and the same for Y and Z
     - input
     - packet switch phases from the sequencer, active high: plate B to SUM (BS) or VREF (BR),
       plate T to VPRE (TP) or VREF (TR)
   * - UP, DN
     - output
     - window comparator decisions, to the sequencer

Logic (``rtl/warbl_logic.sv``, sequencer and counter, 10 MHz):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - clk
     - input
     - 10 MHz clock
   * - rst_n
     - input
     - reset, active low, asserted at any time: every flop clears at once and every packet switch
       opens. Its release is synchronous to clk (host timing below); the reset roles are made on
       the third clock after it
   * - start
     - input
     - starts one window on the clock that sees it high; synchronous to clk
   * - tint[15:0]
     - input
     - window length in clocks, 1 to 65,535; 0 runs one clock, as 1 does. Synchronous to clk and
       read at start
   * - up, dn
     - input
     - from the channel's UP and DN, synchronised inside
   * - bs[2:0], br[2:0], tp[2:0], tr[2:0]
     - output
     - packet phases to the channel, index 0, 1, 2 for capacitors X, Y, Z: plate B to SUM or VREF,
       plate T to VPRE or VREF; RST holds X on SUM with T at VREF, Y full and Z empty
   * - rst_int, clamp
     - output
     - RST and CLAMP of the channel
   * - count[15:0]
     - output
     - signed count of the last window, saturating at +-32,767
   * - overload
     - output
     - in the last window the comparator asked for a make while the hold-off held it (input
       beyond full scale), or the count saturated
   * - busy, done
     - output
     - window running; window finished, count valid until the next start

Host timing
-----------

The logic is timed with the host's inputs start, tint and the release of rst_n in the clock's own
domain: each changes between 0.1 ns and 30 ns after a rising edge of clk, and count, overload,
busy and done are valid 30 ns before the next rising edge (``flow/constraint.sdc``; the flow's
setup and hold rows hold the slow and fast library corners with a 5 % derate). rst_n may fall at
any time. UP and DN are the comparator's asynchronous decisions and pass two synchroniser flops.

Operation
---------

A window starts with RST and CLAMP high for 2 us. RST ties SUM to VREF and the amplifier's
inverting input to OUT, so the amplifier's offset is stored on Caz in series with that input and
SUM sits at VREF while integrating. The amplifier's positive input is on VREF_AMP, which follows
VREF's level but carries none of its current, and Caz also stores the few mV between the two.
The CDS node is clamped to VREF, the preamplifier's current
goes to a dump at VREF, and the sequencer holds X on SUM with its T plate at VREF, Y full (T at
VPRE, B at VREF) and Z empty (both plates at VREF). RST falls first and CLAMP 0.2 us later, so
the reset switch's charge is held on the CDS capacitor. When CLAMP falls the current moves onto
SUM and the counter counts for tint clocks.

A positive dR/R raises INP, the preamplifier sinks current from SUM and OUT rises. When the CDS
node crosses VTH_HI the sequencer takes UP through two synchroniser flops and opens every switch
of the empty capacitor and of the one on SUM for one clock. On the next clock the empty capacitor
goes onto SUM with its T plate at VPRE, which takes Cq (VPRE - VREF) from SUM's side, and the
capacitor that left SUM is emptied. A negative input works the same way through VTH_LO and DN:
the full capacitor goes onto SUM with its T plate at VREF and returns Cq (VPRE - VREF), and the
one that left SUM is filled. Plate B alone touches SUM and moves only by SUM - VREF; plate T is
always driven by VPRE or VREF; and both signs take their charge from the one VPRE - VREF, so an
up and a down packet carry the same charge. Each make is one count. Makes are at least five
clocks apart, so the highest rate is 2 MHz (13,107 counts in the longest window), and a make
comes at most four clocks after the comparator's edge. When the comparator asks for a make while
the hold-off still holds the last one, the input is beyond full scale and overload is set for the
window.

Before a series of windows, the balancing code is set so that the DC current into SUM is
smallest with the sensor at rest, and set again when the temperature has moved (see the residual
after a trim at 27 C below). The DAC adds up to 2.8 % of Icom to one arm, which covers the
2 % arm mismatch of the test bench with the preamplifier's offset and Icom's mismatch.

Real-number model
-----------------

``model/channel_model.sv`` models the analog part with the chip's own logic RTL in the loop
(``model/model_tb.sv``), so the sequencer's latency and hold-off in the model are exactly the
RTL's (3.995 clocks from a comparator edge to a make, measured by the ``sequencer`` bench). The
input current is Gm (V_INP - V_INN) less the preamplifier's offset, with V_INP and V_INN set by
Icom, the arms and the DAC. OUT ramps by that current over Cint. Each of the three packet
capacitors keeps the charge that its plates were last driven to, and a capacitor moved onto SUM
moves OUT by the change of its charge over Cint: Cq (Vth - e) for an up make and Cq (Vth + e) for
a down make, where e is SUM - VREF. e has a static part that gives up and down packets the
bench's two charges and a part that grows with the integrated current. The window comparator adds
its delay and hysteresis.
The model bench takes every figure from this corner's block benches, run on the same netlists:

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - tt
     - ss_cold
     - ff_hot
   * - Gm, scaled to the bias block's tail current, mS
     - ``preamp_gm``, ``bias_dac``
     - 0.495
     - 0.490
     - 0.506
   * - Up packet charge at zero current Q0, fC
     - ``packet_charge`` (line through its four up levels)
     - 440.1
     - 378.7
     - 468.7
   * - Down packet charge at zero current Q0, fC
     - ``packet_charge`` (line through its four down levels)
     - 440.1
     - 379.7
     - 468.8
   * - SUM error over the integrated current, up and down, mV per uA
     - ``packet_charge`` (slopes of the same lines)
     - 0.33, 0.23
     - 0.44, -0.36
     - 0.35, 0.63
   * - Vth, mV
     - ``threshold_vth``
     - 104.4
     - 80.7
     - 124.7
   * - Icom, uA
     - ``bias_dac``
     - 99.9
     - 76.6
     - 120.2
   * - Comparator delay, ns; hysteresis, mV
     - ``comparator_delay``
     - 28.2; 3.1
     - 29.0; 2.6
     - 25.8; 1.8
   * - Preamplifier offset, nA
     - ``preamp_op``
     - 12
     - 29
     - 58

The model agrees with the transistors on sensitivity within 0.56 % at every corner. Up and
down packets carry the same charge within 0.09 %, so the transfer has one slope through zero
and the model's integral nonlinearity is under 0.1 % of full scale (``make linearity``).

Electrical characteristics
--------------------------

Minimum and maximum are over the three corners (tt at 1.8 V and 27 C, ss_cold at 1.62 V and
-40 C, ff_hot at 1.98 V and 85 C) and, where a row says so, over mismatch samples. Transistor
figures are from one whole run of ``signoff run signoff/warbl.toml`` (``make test``, the run that
the README's results table names, commit a11ac1e), with the preamplifier and the integrator
extracted from the drawn layout and the other blocks as schematics. The supply current and the
preamplifier's Gm Ut/Ibias drift come from later runs of the shipped circuit (commit 1fa58f9).
Model figures are from a11ac1e's ``model`` bench; ``doc/linearity.rst`` has the model's whole
curve from ``make linearity``.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 12 27

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Sensitivity, +-0.05 % over 100 us
     - 5,007
     - 5,723
     - 6,623
     - counts per % in 1 ms
     - extracted core, ``sensitivity``
   * - Span C(+0.1 %) - C(-0.1 %)
     - 1,000
     - 1,145
     - 1,323
     - counts per 1 ms
     - extracted core, ``conversion``
   * - Linearity ratio, span at +-0.1 % over span at +-0.025 %
     - 3.9929
     - 3.9951
     - 3.9972
     -
     - extracted core, ``conversion``
   * - Up gain over down gain, less 1
     -
     - 0.041
     - 0.144
     - %
     - extracted core, ``conversion`` (comparator edges)
   * - Up packet charge, mean over 0.7 to 6 us intervals
     - 379.2
     - 440.5
     - 469.2
     - fC
     - extracted integrator, ``packet_charge``
   * - Down packet charge, mean over 0.7 to 6 us intervals
     - 379.3
     - 440.4
     - 469.6
     - fC
     - extracted integrator, ``packet_charge``
   * - Packet charge spread over intervals and signs
     -
     - 0.28
     - 0.49
     - %
     - extracted integrator, ``packet_charge``
   * - Step of CDS - VREF at CLAMP's fall
     -
     - 0.0046
     - 0.0046
     - Vth
     - extracted core, ``conversion``
   * - Integral nonlinearity over +-0.1 %, end-point line
     -
     - 0.066
     - 0.066
     - % of full scale
     - model, ``model`` bench
   * - Model against transistors, sensitivity
     -
     - 0.10
     - 0.56
     - %
     - model and extracted core, ``model``
   * - Sensitivity change from 27 C to -40 and 85 C
     - 2.35
     - 2.35
     - 2.93
     - %
     - extracted core, ``drift``
   * - Input noise, 10 Hz to 1 kHz, preamplifier and integrator
     - 2.25
     - 2.26
     - 2.26
     - uVrms
     - extracted core, ``noise`` (.noise)
   * - Input noise, 10 Hz to 1 kHz, with the bias block at the trim code
     - 2.40
     - 2.46
     - 2.48
     - uVrms
     - extracted core, ``noise_front`` (.noise; run outside CI at each corner)
   * - Balancing range, worst of 10 samples
     - 2.51
     - 2.57
     -
     - % dR/R
     - extracted core, ``balance``
   * - Residual at the best code, worst of 10 samples
     -
     - 28.9
     - 34.8
     - counts per 1 ms
     - extracted core, ``balance``
   * - Residual at -40 and 85 C after one trim at 27 C, 10 samples at tt
     -
     - 826 (median)
     - 1,136
     - counts per 1 ms
     - extracted core, ``make retrim`` (``doc/retrim.rst``)
   * - OTA CMRR, worst of 30 samples
     - 80.3
     - 97.8
     -
     - dB
     - extracted preamplifier, ``ota_cmrr``
   * - Supply current, analog and logic
     -
     - 316.6
     -
     - uA
     - extracted core, ``supply`` (tt only, commit 1fa58f9): 293.6 analog, 23.0 logic from ``logic_power``, the kit library's power with a simulated window's activity
   * - Start-up from the supply ramp to settled counts
     - 25.0
     - 25.0
     - 25.0
     - us
     - extracted core, ``startup``
   * - Highest packet rate
     -
     - 2
     -
     - MHz
     - sequencer RTL; ``overload`` reads 2,000 counts per 1 ms at tt and ss_cold, 1,719 at ff_hot
   * - Preamplifier Gm
     - 0.490
     - 0.495
     - 0.506
     - mS
     - extracted preamplifier, ``preamp_gm`` at the bias block's tail
   * - Threshold Vth at the corner's temperature
     - 80.7
     - 104.4
     - 124.7
     - mV
     - schematic, ``threshold_vth``
   * - Vth from PTAT, worst of 10 samples
     -
     - 0.46
     - 0.55
     - %
     - schematic, ``threshold_vth``
   * - Icom per arm
     - 76.6
     - 99.9
     - 120.2
     - uA
     - schematic, ``bias_dac``
   * - DAC step, 8 bits and sign
     - 0.0108
     - 0.0111
     - 0.0119
     - % of Icom
     - schematic, ``bias_dac``
   * - DAC DNL over magnitudes 144 to 223 (the balancing codes of the testbench's arms), worst of
       10 samples
     -
     -
     - 0.246
     - LSB
     - schematic, ``bias_dac``
   * - DAC DNL over every code of either sign, worst of the same 10 samples
     -
     -
     - 0.691
     - LSB
     - schematic, ``bias_dac`` (``dnl_all_lsb``, printed)
   * - Comparator delay at 10 mV
     - 22.4
     - 26.4
     - 28.0
     - ns
     - schematic, ``comparator_delay``
   * - SUM error integrating 0.1 %, worst of 10 samples
     -
     - 0.074
     - 0.107
     - mV
     - extracted integrator, ``integrator_sum``
   * - Integrator phase margin, worst state
     - 51.9
     - 53.9
     - 55.0
     - degrees
     - extracted integrator, ``integrator_loop``, threshold generator and comparator wired in

The counter's own count of a 100 us window sits beside the spike-interval count in the
``conversion`` bench, and ``doc/linearity.rst`` has the model's counts over the longest window.

The one channel row that is not met, with its best figures and the reason, is in
``signoff/pending``: the preamplifier's Gm Ut/Ibias drift (2.03 to 2.45 % against 2 %, commit 1fa58f9), while the
channel's own sensitivity drift is within 2.93 %.

Trimmed once at 27 C, a part keeps a residual of up to 1,136 counts per 1 ms at -40 C and 622 at
85 C (``doc/retrim.rst``), because the DAC's share of Icom moves by +7.5 and -3.9 % from 27 C to
-40 and 85 C. The microcontroller can search the code again at any temperature: the search sets
TRIM, runs a window at a rest input for each step of a binary search on the sign of the count,
and keeps the code whose count is nearest zero.

Typical curves
--------------

.. figure:: plots/transfer.png

   Count against dR/R at the three corners: the model's curve (41 points over 1 ms windows,
   ``make linearity``) and the transistor points of the ``conversion`` and ``sensitivity``
   benches (100 us runs, extracted core).

.. figure:: plots/sensitivity_temperature.png

   Sensitivity against temperature at each corner's process and supply (``drift`` bench,
   extracted core).

.. figure:: plots/noise.png

   Input-referred noise density of the preamplifier and integrator from 5 kohm arms (``noise``
   bench, extracted core).

.. figure:: core_layout.png

   The drawn core: preamplifier (left) and integrator, from ``layout/core.tcl``.

Crossings
---------

Each block's shortest bench also runs at the crossings of the ranges, outside CI
(``make crossings``): slow and cold, fast and hot at 1.62 V, slow and hot at 1.62 V, and
passives against transistors. The table is in ``doc/crossings.rst``. Every block meets its rows
at every crossing: the SUM error is at most 0.096 mV (fast and hot at 1.62 V, limit 0.15 mV), and
the integrator loop's phase margin, with the threshold generator and comparator wired to it as in
the channel, is at least 52.2 degrees (fast and hot at 1.62 V).

Changes from the 0.35 um reference design
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 18 22 40

   * - Item
     - Reference
     - warbl
     - Reason
   * - Supply
     - 1.25 V
     - 1.62 to 1.98 V
     - SKY130's 1.8 V core devices.
   * - Icom per arm
     - 189 uA
     - 100 uA at 27 C, PTAT
     - Arms at 0.51 V at 27 C (0.61 V at 85 C) leave the lvt pair and its tail their headroom at
       1.62 V, and keep the channel under 320 uA.
   * - OTA bias and Gm
     - 56 and 44 uA, Gm 0.8 mS
     - 60 uA tail in four 15 uA units, six W/L = 100 pair fingers a side, Gm 0.495 mS
     - The kit's lvt PMOS reaches Ibias/(n Ut) only near 1 nA a finger, so the pair runs at gm/Id
       17.7 /V and more fingers gain little. The tail is shaped against PTAT to hold Gm Ut/Ibias.
   * - Cint
     - 4 pF
     - 4.1 pF, four 1.03 pF MIM units
     - Sized from the measured Gm for 6,000 counts per % at Vth = 0.1 V.
   * - Packet capacitor
     - Cint, one reset path
     - three capacitors X, Y and Z of four 1.03 pF MIM units each, kept one empty, one full and
       one on SUM
     - Each capacitor stays on SUM for a whole spike interval, so a packet settles whatever the
       rate. Plate B alone touches SUM and both signs take their charge from the one
       VPRE - VREF, so up and down packets carry the same charge.
   * - Integrator amplifier offset
     - not stated
     - stored during RST on Caz, in series with the amplifier's inverting input
     - A packet carries Cq (Vth -+ Vos): the offset would give each sign its own packet.
   * - Integrator amplifier's positive input
     - not stated
     - VREF_AMP, a follower on the VREF followers' gate that carries no current; Csum to VSS
     - VREF carries the packet, dump and reset currents, and an amplifier input on it closed a
       second loop through SUM that left 33.5 degrees of phase margin at ss_cold.
   * - Vth
     - 312 mV
     - 100 mV at 27 C, PTAT
     - OUT must stay within VREF +- (Vth + 0.1 V) at 1.62 V with a two-stage amplifier, and the
       smaller Icom and Gm need a smaller Cq Vth for the same sensitivity.
   * - Threshold module
     - floating PTAT module
     - nfet_01v8 in its own p-well, body tied to source, W = 3, L = 16 units near 1 uA
     - The kit's lvt PMOS module sat 17 % from PTAT; the nfet module is within 0.97 %.
   * - Precharge reference
     - the threshold line
     - its own super source follower (VPRE), fourteen 1 uA follower units and a 14 uA shunt;
       VREF the same with a 10 uA shunt
     - A precharge moved the comparator's threshold by 36 mV when both shared a line, and with
       plain followers the packet voltage moved with the packet rate.
   * - Balancing
     - capacitive gate tuning, C1 = 9 pF, C2 = 0.5 pF, 9 bits
     - current DAC of sign and 8 bits onto INP or INN, full scale 2.8 % of Icom
     - A static code needs no refresh of a floating gate, and the full scale covers the bench's
       2 % arm mismatch with the preamplifier's offset and Icom's mismatch.
   * - Packet timing
     - self-timed reset
     - 10 MHz sequencer, break of one clock, makes five clocks apart
     - A self-timed timer had no margin that a check could hold; a clocked make is exact.
   * - Count
     - 12 bits
     - 16 bits signed, saturating at +-32,767 with a flag
     - Tint up to 65,535 clocks.
   * - Supply current
     - 1.5 mW for four channels at 1.25 V
     - 316.6 uA a channel at 1.8 V, logic included
     - Within the specification's 320 uA.
