Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it by hand.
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
     - ``threshold_vth`` bench and the ``threshold_ptat`` row; the module is 17 % from PTAT on this
       kit, listed in signoff/pending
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
     - ``noise`` bench (``input_noise``); Icom start-up pending with the ``startup`` bench
   * - R9
     - A packet had to settle in 150 ns from a PTAT delay, losing 2 to 6 % hot.
     - medium
     - Ping-pong packet capacitors, each on SUM until the next event.
     - ``packet_charge`` bench and row (charge per packet at 0.5 to 4 us intervals)
   * - R10
     - Vth of 0.238 V hot drove the CDS node out of the comparator range.
     - medium
     - Vth halved to 0.1 V with Cq doubled.
     - Pending: the crossings run comes with the corner work
   * - R11
     - A saturated input at the longest Tint wraps the 16-bit count.
     - medium
     - The counter saturates at +-32,767 with an overflow flag.
     - Pending: counter logic and its bench
   * - R12
     - After power-up or a reset during a transfer, the first packet of a window is empty.
     - low
     - RST holds both capacitors in precharge and the timer idle.
     - ``packet_timer`` bench (reset state); ``startup`` row pending
   * - R13
     - The preamplifier offset does not scale with Icom, and the span margin fell to 0.11 % cold.
     - medium
     - Larger lvt pair; root-sum-square budget against a 2.8 % full scale.
     - ``balance_span`` with 10 samples at every corner (pending, see signoff/pending)
   * - R14
     - The balance runs took 58 % of CI's channel time.
     - low
     - Two 50 us residual runs a sample.
     - CI time recorded in the README
