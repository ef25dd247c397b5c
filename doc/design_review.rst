Design review
=============

The plan was reviewed against the specification before design work started, and a
second reading of the plan added four cases. Each finding below was worked as a
concrete case. The covering run is a bench of ``signoff/venbia.toml`` unless the
row says otherwise. A case whose run is not built yet is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - TARGET 0.3 LSB above code 100 with HALF high in every comparison ends at
       code 99, so every result lands 0.5 to 1.5 LSB low.
     - serious
     - HALF is the ninth trial bit of one nine-bit word K, and the held code is
       (K + 1) >> 1, saturated at 255, with HALF low.
     - ``channel`` (targets 0.3 and 0.7 LSB above a code), ``logic`` (fine target
       grid against the ideal transfer), fault ``truncated_hold``.
   * - hv NMOS diode loads on the preamp sit below threshold, so the preamp gain is
       about 1 and the lv latch offset reaches the input at several mV.
     - serious
     - rppd loads of about 27 kOhm, outputs near 0.55 V, gain 10 or more, latch
       sized for that level.
     - ``comparator`` at TARGET 0.20 and 1.35 V, printing the preamp gain.
   * - 370 um2 of preamp gate on the 50 kOhm tap puts a pole at 2 to 3.5 MHz in the
       buffer loop, leaving 21 to 46 deg of phase margin.
     - serious
     - 2 x 25 kOhm divider with a MIM capacitor across its upper half.
     - ``loop``, broken at the buffer's inverting gate with the comparator,
       divider and wiring on TAP.
   * - The first trial, a 1.15 V step into 116 pF with slow-corner bias currents,
       takes 1.9 to 2.2 us against a 1.8 us strobe.
     - serious
     - Two clock periods per trial, so the strobe comes 6 us after the code, and an
       output source of 140 uA or more at slow.
     - ``channel`` at the slow corner.
   * - A 0.2 % divider ratio error reaches OUT whole, 0.6 LSB, against 0.1 LSB
       booked.
     - serious
     - Each divider half 3000 um2 or more, 0.06 % at 3 sigma, added as a square.
     - ``linearity``, which prints the divider ratio in each mismatch sample.
   * - The mirrored limiter gives about 35 uA at ss and -40 C, and the upper bits
       take about 5.7 ns.
     - serious
     - Limiter 60 uA or more at slow, internal nodes 40 fF or less, two-stage
       tapered driver.
     - ``shifters``, 200 samples at 3.0 and 3.6 V, each shifter loading its own
       ladder switches.
   * - With VDD up before VDDH the latch nodes sit low and both switches of every
       leg conduct, about 50 mA from the reference pads.
     - serious
     - Break-before-make gating in each shifter, so no state of a shifter turns on
       both switches of a leg.
     - ``startup``, both supply orders, printing the peak reference-pad current;
       ``shifters`` counts any overlap as a failure.
   * - 60 dB of open-loop gain leaves 5.4 mV at 2.69 V, not 0.5 mV.
     - minor
     - 72 dB or more at OUT = 2.69 V on VDDH = 3.0 V.
     - ``endpoints`` at the slow corner.
   * - Ladder step error at mid-code (0.39 LSB at 3 sigma) falls between K = 255 and
       256 and is missing from the trim budget, so a mismatched part can miss 1 LSB.
     - serious
     - Still open. With the ladder term the 3-sigma trim budget is 0.5 + 0.05 plus
       the root sum of squares of ladder 0.39, comparator 0.38 (0.57 mV sigma at TAP)
       and divider 0.18 LSB, which is 1.12 LSB. Larger ladder units (900 um2) and a
       comparator offset of 1 mV at 3 sigma would bring it to about 0.9 LSB.
     - ``trim_mid`` (project row ``trim_mid_mismatch``), a search that ends at
       K = 255 on five mismatch samples; listed on ``signoff/pending``.
   * - A target near a range end saturates the code and is reported as a normal
       completion.
     - serious
     - A compared trial at K = 0 and an ``out_of_range`` output, raised if CMP is
       high there or K ends at 511.
     - ``logic`` (targets below and above the range check ``out_of_range``).
   * - Channel targets only 0.3 and 0.7 LSB above a code pass for any decision shift
       up to 0.8 LSB.
     - serious
     - Targets 0.02 LSB below and above a code added, so a shift beyond 0.52 LSB
       fails the row.
     - ``channel`` (four targets).
   * - A shifters bench fed a nominal 10 uA limiter line has 1.67 times the slow
       corner's pull-up current, and misses bias mismatch and line disturbance.
     - serious
     - The transistor ``bias`` block, its limiter-line wiring and all nine shifters
       switching together in both directions are in the bench.
     - ``shifters``.
