warbl bridge-sensor readout channel
===================================

warbl reads one piezo-resistive arm against a dummy arm and gives a signed count for a
microcontroller: about 5,600 counts per % of dR/R in a 1 ms window at typical, on SKY130 at 1.62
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
               └─ IB_TH  ──► threshold ── VREF, VTH_HI, VTH_LO, VPRE (super source followers on
                                          VREF and VPRE)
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
SUM sits at VREF while integrating. The CDS node is clamped to VREF, the preamplifier's current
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

Before a series of windows, the balancing code is set once so that the DC current into SUM is
smallest with the sensor at rest. The DAC adds up to 2.8 % of Icom to one arm, which covers the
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
     - 459
     - 403
     - 492
   * - Down packet charge at zero current Q0, fC
     - ``packet_charge`` (line through its four down levels)
     - 436
     - 382
     - 464
   * - SUM error over the integrated current, up and down, mV per uA
     - ``packet_charge`` (slopes of the same lines)
     - 0.64, 0.47
     - 0.41, -1.63
     - 0.91, 1.69
   * - Vth, mV
     - ``threshold_vth``
     - 101.5
     - 79.7
     - 121.7
   * - Icom, uA
     - ``bias_dac``
     - 99.9
     - 76.6
     - 120.2
   * - Comparator delay, ns; hysteresis, mV
     - ``comparator_delay``
     - 27.6; 3.1
     - 28.3; 2.7
     - 25.3; 1.8
   * - Preamplifier offset, nA
     - ``preamp_op``
     - 13
     - 28
     - 58

The model agrees with the transistors on sensitivity within 2.2 % at every corner. Because a
down packet carries about 5 % less charge than an up packet on the drawn core, the transfer
bends at zero input, and the model's integral nonlinearity of 1.3 % of full scale comes almost
all from that bend. The transistors' linearity ratio (3.999 to 4.021) averages both signs, as the
model's does (4.00); its spread rests on runs at +-0.025 % of about 14 packets, where a
two-count change of the residual between runs moves it by 0.03.

Electrical characteristics
--------------------------

Minimum and maximum are over the three corners (tt at 1.8 V and 27 C, ss_cold at 1.62 V and
-40 C, ff_hot at 1.98 V and 85 C) and, where a row says so, over mismatch samples. Transistor
figures are from one whole run of ``signoff run signoff/warbl.toml`` (``make test``, the run that
the README's results table names), with the preamplifier and the integrator extracted from the
drawn layout and the other blocks as schematics. Model figures are from ``make linearity``.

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
     - 4,775
     - 5,577
     - 6,455
     - counts per % in 1 ms
     - extracted core, ``sensitivity``
   * - Span C(+0.1 %) - C(-0.1 %)
     - 958
     - 1,116
     - 1,288
     - counts per 1 ms
     - extracted core, ``conversion``
   * - Linearity ratio, span at +-0.1 % over span at +-0.025 %
     - 3.999
     - 4.013
     - 4.021
     -
     - extracted core, ``conversion``
   * - Integral nonlinearity over +-0.1 %, end-point line
     - 1.26
     - 1.26
     - 1.39
     - % of full scale
     - model, ``make linearity``
   * - Model against transistors, sensitivity
     - 0.73
     - 1.10
     - 2.19
     - %
     - model and extracted core, ``model``
   * - Sensitivity change from 27 C to -40 and 85 C
     - 0.97
     - 0.97
     - 2.38
     - %
     - extracted core, ``drift``
   * - Input noise, 10 Hz to 1 kHz
     - 2.42
     - 2.44
     - 2.44
     - uVrms
     - extracted core, ``noise`` (.noise)
   * - Balancing range, worst of 10 samples
     - 2.51
     - 2.58
     -
     - % dR/R
     - extracted core, ``balance``
   * - Residual at the best code, worst of 10 samples
     -
     - 26.9
     - 41.6
     - counts per 1 ms
     - extracted core, ``balance``
   * - OTA CMRR, worst of 30 samples
     - 84.1
     - 98.3
     -
     - dB
     - extracted preamplifier, ``ota_cmrr``
   * - Supply current
     -
     - 291
     -
     - uA
     - extracted core, ``supply`` (tt only)
   * - Start-up from the supply ramp to settled counts
     - 12.5
     - 12.5
     - 25
     - us
     - extracted core, ``startup``
   * - Highest packet rate
     -
     - 2
     -
     - MHz
     - sequencer RTL; ``overload`` reads 2,000 counts per 1 ms at every corner
   * - Preamplifier Gm
     - 0.490
     - 0.495
     - 0.506
     - mS
     - extracted preamplifier, ``preamp_gm`` at the bias block's tail
   * - Threshold Vth at the corner's temperature
     - 79.7
     - 101.5
     - 121.7
     - mV
     - schematic, ``threshold_vth``
   * - Up packet charge Cq Vth at zero current
     - 403
     - 459
     - 492
     - fC
     - extracted integrator, ``packet_charge``
   * - Down packet charge at zero current
     - 382
     - 436
     - 465
     - fC
     - extracted integrator, ``packet_charge``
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
   * - DAC DNL over the balancing codes, worst of 10 samples
     -
     -
     - 0.264
     - LSB
     - schematic, ``bias_dac``
   * - Comparator delay at 10 mV
     - 22.6
     - 26.2
     - 27.3
     - ns
     - schematic, ``comparator_delay``
   * - Integrator phase margin, integrating
     - 62.5
     - 68.9
     - 76.0
     - degrees
     - schematic amplifier, ``integrator_loop``

The counter's own count of a 100 us window sits beside the spike-interval count in the
``conversion`` bench, and ``doc/linearity.rst`` has the model's counts over the longest window.

The channel rows that are not met yet, with their best figures and the reason, are in
``signoff/pending``: the preamplifier's Gm Ut/Ibias drift (2.09 to 2.52 % against 2 %), the
SUM error at ff_hot (0.73 mV against 0.5 mV), and the packet charge, whose spread over both
signs is 5.6 to 6.6 % against 1 % because down packets carry about 5 % less charge than up
packets on the drawn core (within one sign it is 0.37 to 1.03 %).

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
at every crossing: the SUM error is at most 0.096 mV (fast and hot at 1.62 V, limit 0.15 mV) and
the loop's phase margin at least 52 degrees.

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
     - 291 uA a channel at 1.8 V
     - Within the specification's 320 uA.
