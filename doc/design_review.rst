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

Review of the first channel
---------------------------

The first channel was read again as a design review after it worked at the typical
corner, and its stopped runs were traced. The table keeps the findings in the same
form.

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Runs stop with "timestep too small" at code, clock and supply edges (shifters
       at slow sample 76, seven linearity samples, the fast channel, one trim_mid
       sample), and 10 GOhm shunts and 10 ns step limits keep others alive.
     - serious
     - KLU for every transient (the matrix factorisation took 80 % of the Sparse
       run time), 1 nF in place of 100 nF at the bench supply pins, 500 ps edges at
       the d_cosim output bridges, stack nodes that never float, operating-point
       guesses in the loop and noise benches, and no shunt or step limit. The 1 ms
       ramps of the startup bench take 2 us steps, 1/500 of the rise like the 10 us
       cases, with first-order gear, which runs through the slow mid-rail passes
       of the shifter gates where second-order gear stopped.
     - Every run of every bench finishing at every corner and sample.
   * - The whole sign-off costs 411 CPU-minutes, about 205 minutes on two cores.
     - serious
     - KLU, linearity from the carry codes at settled levels, two shifter edges in
       place of four. In the ``.ci/run`` of commit 12d1c88 the runs of the
       sign-off add up to 166 minutes, each on one thread, and ``make test`` took
       22 minutes on 8 cores.
     - The CPU time of each bench, from its run logs.
   * - The shifters bench reads final levels from the points in the last 1 ns of a
       window, which is empty in half the edges, so any level passes.
     - serious
     - Every final level is read at a fixed time by interpolation, and an empty
       window or a missing crossing counts as a failure.
     - ``shifters``.
   * - The start-up figure compares the bias with 0.9 of its own final value and
       clamps a negative time to zero, so a bias that never starts reads 0 us.
     - serious
     - The final current must lie in a window around the design current, a case
       starts from the zero-current state with the supplies up, and no clamp
       stands in for a missing crossing.
     - ``startup``, fault ``injector_open``.
   * - Power-up draws 2.8 mA from a reference pad at slow, shared by every channel.
     - serious
     - The switch drivers take their supply from a rail that stays off until VDD
       and VDDH are valid, so every leg is open while the supplies rise.
     - ``startup`` and the project row ``power_up_reference_current`` (100 uA,
       every corner, both orders, both ramps).
   * - The SiPM stimulus carries about 15 pC, because the avalanche switch stays
       closed for 50 ns.
     - serious
     - The switch closes for 1 ns, so the cell recharges through R_Q with 160 uA
       at the peak and 50 ns decay, 8 pC in all; the bench prints the charge.
     - ``settling`` (prints ``charge_pc``), ``loop``.
   * - The divider ratio is printed but never judged, and a 0.2 % error passes
       every row.
     - serious
     - A project row holds the ratio within 0.06 % of 2 in every sample, and a
       trim case near code 250 runs over mismatch.
     - Project rows ``divider_ratio`` and ``trim_high_mismatch``.
   * - The 3-sigma trim budget with the ladder term is 1.12 LSB.
     - serious
     - Ladder units near 900 um2 and a comparator offset near 1 mV at 3 sigma.
     - ``trim_mid_mismatch``, ``trim_high_mismatch``, ``comparator_offset``.
   * - Nine shifters switching together kick the limiter line, which hangs on the
       bias core.
     - minor
     - Measured at a nine-bit edge with the bias, the nine shifters and the ladder:
       IBUF and ICMP dip by 0.07 to 0.08 % for about 1 ns (VLIM by 90 to 141 mV,
       VBN by 0.1 to 0.2 mV), so the line is not isolated.
     - ``shifters``, which switches all nine together with the bias block.
   * - A target of exactly 0.200 V at TAP raises out_of_range with a good code in
       about half of all parts.
     - minor
     - The production procedure accepts a saturated end code only within half an
       LSB of the range end.
     - Not built yet (``trim_procedure`` on ``signoff/pending``).

Review of the corners work
--------------------------

The corners work (switch supply, drawn ladder, start-up and shifter repairs) was read
again as a design review, with its whole sign-off run once more on a clean checkout
and three short simulations. The table keeps the findings in the same form.

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The idle bench reads 407.7 uA at code 255, but code 171 draws 486.4 uA at
       typ, because the ladder's reference current peaks at alternating-bit codes
       while VDDH hardly moves with code.
     - serious
     - The idle bench sweeps the ladder alone over all 256 codes by operating
       point, runs the macro at the code of the largest pad current and counts
       both reference pads.
     - ``idle`` (row ``idle_current``, typ).
   * - A ladder model of nine fixed bit weights reads 2.45 mV high at code 255 at
       slow and 3.1 to 3.8 mV off below the carries at typ and fast, because the
       switch resistance differs between the VREFH and VREFL states.
     - serious
     - The Verilog-A model holds the ladder as its network, each unit and each
       leg's switch resistance in both states, fitted at each corner from the
       ladder-alone sweep of all 512 words.
     - ``model`` (row ``model_agreement``, 32 codes including both sides of the
       carries at 64, 128 and 192), fault ``weak_output_source``.
   * - The corner crossings were not run. At fast, 85 C, VDD 1.08 V and VDDH
       3.0 V the loop reads 74.7 deg and the switch supply releases at VDD
       0.744 V.
     - serious
     - Run the shortest bench of each block at every crossing, and keep a failing
       case as a row or list it.
     - ``tools/crossings.sh``, outside CI, at four crossings (README, Corner
       crossings). Every figure met its row. The noise estimate at code 128 with
       slow transistors and bcs passives is not obtained and stays on
       ``signoff/pending``.
   * - Nothing judges the switch supply's thresholds, so a sample that released
       above the 1.08 V core minimum would leave every leg open.
     - moderate
     - The bench reads the VDD release with VDDH up and the VDDH release with VDD
       up, both from an operating point with the supplies up.
     - Project rows ``switch_vdd_release`` (every corner),
       ``switch_vdd_release_mismatch`` (20 samples at slow) and
       ``switch_vddh_release`` (2.8 V, every corner).
   * - In the 1 ms ramp cases nothing checks that the switch rails release and OUT
       reaches its code.
     - minor
     - Each start-up case prints OUT's error at its end, and a case whose OUT still
       moves by 0.1 LSB over its last 4 us fails.
     - Project row ``startup_out_error`` (1 LSB, every corner).
   * - A pulse of half the charge would still pass the settling rows.
     - minor
     - The settling bench prints the charge of each of its three pulses.
     - Project row ``settling_charge`` (8 pC within 5 %, every corner).
   * - The sign-off took 192 CPU-minutes before the model and the flow, 86 of them
       in the 400 shifter runs.
     - serious
     - The shifters bench starts from the all-zero state with ``uic`` instead of a
       failing operating point and its fallback, and integrates with trap, which
       takes about a third fewer Newton iterations with delays within 1.1 ps of
       gear's. The channel and trim benches integrate with trap under a 500 ns
       step ceiling instead of the 20 ns print step, which halves their run time
       and moves no result by more than 2.3e-5 LSB.
     - The CPU time of the whole ``.ci/run``, measured with ``/usr/bin/time``.

Review of the fine range and the comparator enable
--------------------------------------------------

The plan for the fine range, the comparator enable and temperature tracking was read
against the specification, the plan and the landed netlists, to be broken by reading.
Each finding was checked against the netlists and the measured figures before the plan
was changed.

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - CMP_EN falls at the end of a search and the tail node drops by about 0.3 V,
       so the 9.5 pF gates of the preamp pair pull about 1 pC out of the compared
       node. In the standard range that charge comes from OUT through the 4.6 pF
       across the upper divider half, which moves OUT by 75 to 200 mV and puts 1 to
       3 pC into the readout after every trim.
     - serious
     - CMP_EN low opens the bias sink and the link from the mirror diode to the
       tail's gate line, and a never-switched 80 nA pull-up lifts that line into
       2 pF, so the tail fades over 10 to 20 us and FB gives up its charge slowly
       enough for the loop to follow.
     - ``channel`` at every corner, which ends a search in each range and prints
       OUT's departure and the readout charge after CMP_EN falls (rows
       ``search_end_departure`` and ``search_end_charge``).
   * - Held against the true temperature, a 0.5 K temperature word leaves
       k x 0.25 K of error between codes, 1.5 LSB at 55 mV/K in the standard range,
       and a word that dithers by one code makes the held word hunt.
     - serious
     - An 11-bit temperature word in 1/16 K, a slope with eight fractional bits,
       the target from the mean of four samples, and the model row judged against
       V_BR at the temperature that the word reports.
     - Temperature tracking is not built yet (``signoff/pending``).
   * - Doubling the feedback factor in the fine range roughly doubles the phase
       lost to the far poles, to about 62 deg at fast and 56 deg at the slow
       crossing with bcs passives, and after a range change to 1.3455 V OUT would
       overshoot by about 26 mV on the side that raises the overvoltage.
     - serious
     - A second Miller capacitor with its own nulling resistor is switched in with
       RANGE, with its floating plate held at a bias node while it is out.
     - ``loop`` (row ``fine_phase_margin``) and ``endpoints`` (rows
       ``range_change_overshoot`` and ``range_change_settling``) at every corner,
       fault ``fine_miller_missing``.
   * - ``range`` changes in period 12 of a standard-range search. The restart
       would run in the old range, and when it ends the copied range counts as a
       change after the search and clears done, leaving a code of the other range.
     - moderate
     - ``range`` is latched at every start and restart, a change during a search
       restarts it in the new range, a change after it clears done, and the range
       is held with the code.
     - ``logic`` (range changes during and after a search in both directions).
   * - While the switch supply holds, a selector built like a ladder leg opens
       both gates, so FB floats, the buffer runs open loop and OUT sits at a rail
       until the hold releases.
     - moderate
     - The TAP gate is on in the held and unpowered states, and the selector
       makes before it breaks in both directions.
     - ``startup`` at every corner, which prints the lowest and highest OUT from
       the moment VDDH and both references are up (rows ``startup_out_low`` and
       ``startup_out_high``).

Review of the model, flow, production trim and datasheet
---------------------------------------------------------

The landed work was read again as a design review, with its whole ``.ci/run`` on a
clean clone (210 CPU-minutes) and the idle bench over ten mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Over ten mismatch samples at typ the idle current reads 469.4 to 523.0 uA,
       and sample 6 draws 523.0 uA at code 85, over the 500 uA limit. The row
       judged only the nominal part.
     - serious
     - CMP_EN turns the comparator's tail and mirror off outside the search.
     - ``idle`` (rows ``idle_current_mismatch``, 10 samples, and
       ``idle_current_comparator_off`` and ``fine_idle_current``, 450 uA).
   * - The sign-off took 210 CPU-minutes on a clean clone, against a budget of
       200, before any row of the fine range.
     - serious
     - The shifter bench keeps its step control tight only through the first half
       of the supply ramp, which takes a run to about 0.6 of its cost. The range
       change and the fine-range levels share the endpoints transients, the fine
       mid-scale search shares the transient of the standard one, and the settling
       and idle decks got step ceilings that leave their figures as they were.
     - The CPU time of the whole ``.ci/run`` (README, Run time).
   * - The planted fault ``weak_output_source`` left the comment "200 uA source"
       on the 100 um device that it plants.
     - minor
     - The patch rewrites the comment to what the planted device gives.
     - ``tests/faults/weak_output_source.patch``.
   * - At slow, VDDH up 1 ms before a 1 ms VDD ramp, a VDD-logic code pin switches
       its leg after the rails release, yet the pad bound covered it.
     - moderate
     - Bound stated for held pins; VDD-logic pins fail.
     - Datasheet, Power-up.
