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
