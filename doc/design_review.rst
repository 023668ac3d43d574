Design review
=============

The plan of harflash was reviewed before design work by reviewers who had only the specification and the plan, and a second review of the plan followed. Each fault below was shown with a failing case worked by hand. The table keeps the case, its severity, the fix in the plan and the test that covers it, with what that test gave on the first cut. The block testbenches run with ``make review`` (``scripts/review.py``), outside CI, and write ``build/review/results.txt``. Every result is from the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 22 30

   * - id
     - failing case
     - severity
     - fix
     - test and result
   * - DR1
     - A preamp that compared HOLDP with HOLDN in one pair and TAPk with TAP16-k in the other saturated both pairs at thresholds 1 to 3 and 13 to 15, so codes 1, 2, 13 and 14 went missing.
     - blocks function, dnl, missing_codes, transition_yield
     - Crossed pairs, HOLDP against TAPk and TAP16-k against HOLDN, outputs summed.
     - ``review/preamp_dc.sp``, the 15 preamps on the ladder. Met at typ, slow_hot and slow_cold: every zero crossing within 0.01 mV of (k - 8) x 40 mV, gain 5.68 to 5.73 at slow_cold, 4.13 to 4.16 at slow_hot and 4.84 to 4.88 at typ. The codes bench then gives no wrong code at any corner.
   * - DR2
     - With rppd loads only, the load drop at slow_hot starved the window pairs, and every input read code 0.
     - blocks function, dnl, sine_error at slow_hot
     - PMOS sources beside the loads carry most of the current (four fifths in the first cut, because two thirds left a gain of 3.6).
     - ``review/preamp_op.sp`` at slow_hot, inputs at transitions 1, 8 and 15. Every preamp device is saturated (smallest margin 0.014 V). The window cascodes sit 0.09 V into triode at slow_hot and the tail currents still hold, and the devices tied inside the window at the edge slices are in triode as intended.
   * - DR3
     - Gain 4 with matching-sized inputs gives too little gain-bandwidth for a 1 GHz preamp at 100 uA.
     - degrades margin
     - Keep gain 4 and plan a 0.5 ns time constant, strobe CMP at 0.85 ns.
     - ``review/preamp_step.sp``, a 1 LSB held step loaded by both window pairs. First cut: a time constant near 0.9 ns at slow_cold. Revised preamp (14-unit tails): 0.51 ns at slow_cold and 0.39 ns at slow_hot, gain 3.83 and 2.97, 1% settling in 2.30 and 1.79 ns. Missed against the revision's 0.3 ns (pending row preamp_speed).
   * - DR4
     - A bare summing node in the current comparator needed 0.5 to 1.4 ns to move, so on a fast input no neighbour flagged.
     - blocks sndr
     - Matched loads with a time constant near 0.1 ns ahead of a dynamic latch.
     - ``review/current_comparator_step.sp`` and ``review/slice_pair_ramp.sp`` (input through a transition at 4.7 LSB/ns, slow_cold). The comparator alone decides in 0.17 to 0.28 ns at slow_cold. On the fast ramp through transition 9, 2 of 5 conversions raised no row at slow_cold, so the case still fails on the first cut (the bench also prints a second, failing evaluation of each empty flag after the figures, which makes ``make review`` list it as failed). Open in signoff/pending.. The 40 conversions at 100 MHz are due with the model.
   * - DR5
     - NMOS 1:4 mirrors sized for matching had a 1.65 ns time constant, so the latch currents lagged the held input.
     - blocks sine_error
     - Take the 4x copies from the window's PMOS diode.
     - ``review/slice_step.sp``, slice 8 on the ladder with its neighbours' windows as loads and 2 LSB held steps, at slow_cold and fast_cold. Missed: no copy or latch current is within 1% at DEC; the copy is 19 to 25% off at slow_cold and up to 52% at fast_cold, and the first conversion after each step misses or raises a flag. The preamp lag (10 to 22 mV short of its final output at DEC at slow_cold) dominates, and the flag-gated copy switches kick IWG by about 35% (pending rows flag_kick and preamp_speed).
   * - DR6
     - Fifteen preamps load the hold node with a nonlinear 0.38 to 0.62 pF, giving a third harmonic near 0.11 LSB rms at 100 MHz.
     - degrades margin
     - Hold node near 0.9 pF with a third of it cap_cmim, SNDR budgeted at the worst sample.
     - ``review/track_hold_sine.sp`` (the track-and-hold with its 15 preamps and the ladder). Run on the first revision only: a 3.1 mV third harmonic at slow_cold. Not run on the committed slice (pending row review_dr6).
   * - DR7
     - Unboosted switches at slow_cold needed a 90 um PMOS whose pedestal moved transitions 1 and 15 by 0.25 LSB.
     - blocks transition_yield
     - Boosted switch gates during track, main switch opens before its dummy closes.
     - ``review/track_hold_dc.sp`` at slow_cold, 0.60 to 1.00 V per side. Met at slow_cold: track time constant 0.16 to 0.30 ns (bandwidth 530 to 995 MHz over 0.60 to 1.00 V per side) and a differential pedestal under 1 mV.
   * - DR8
     - An undecided latch left both rows low, so the columns read the empty word, and SNDR fell to about 20 dB.
     - blocks sndr
     - Low-threshold row drivers raise both rows of an undecided pair, a valid column marks a valid row, and the register keeps its code on an empty row.
     - ``review/backend_chain.sp``, latches, ROM and register with I8 - I7 from +5 to -5 uA about transition 7|8 at slow_cold and fast_cold. Met: with I8 - I7 of +5, +2, +0.5, 0, -0.5, -2 and -5 uA the register read only codes 8 and 7 at slow_cold and fast_cold (an exact tie read 8 at slow_cold and 7 at fast_cold).
   * - DR9
     - A short window tail moved IB by 30 to 90% with its drain, so far slices flagged.
     - degrades margin, blocks function with short tails
     - Tail length for under 10% (cascoded tails in the first cut), Iw at least 15% of IB from Iref outside the flag zone.
     - ``review/window_sweep.sp`` at slow_hot and fast_cold. Met at slow_hot and fast_cold: Iw at most 1.00 IB more than 1 LSB outside the window and at least 1.48 IB inside it, tail current within 1% over the sweep.
   * - DR10
     - The CPU plan of 2 to 3 s a conversion was short, and a fine step would take CI past 120 minutes.
     - blocks CI at a fine step
     - 4 s a conversion at a fixed 50 ps maximum step, codes at 2 conversions a level, sine31 at 40 conversions.
     - ``review/timing.sp``, five conversions of the whole converter. Five conversions of the swing pattern took 86.9 s of CPU at typ and 72.9 s at slow_cold over 8.9 clock periods (9.8 and 8.2 s a conversion) on a machine loaded by other runs. The codes bench took 227 s for 41 periods at typ, 5.5 s a conversion, with ``klu method=trap reltol=1e-3``. Both are above the 4 s plan, and CI grows to about an hour on 8 cores.

Not judged in the review: the start-up of the bias. It is covered by the bias_startup row at every corner. The bias loop's stability is shown by ``review/bias_step.sp``, a 5% supply step in 100 ps with the estimated gate loads: at typ, slow_cold, slow_hot and fast_cold the unit current moves by 1.9 to 2.6% and settles to 1% in 425 to 586 ns with no overshoot (under 0.001% of the change), so the loop does not ring.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 22 30

   * - id
     - failing case
     - severity
     - fix
     - test and result
   * - R2.1
     - The register holds its code on an empty row, so a dead zone near a threshold hides from the ramp and from the code rows.
     - hides a failure that blocks sndr
     - V is read at every OCK edge in every converter bench. An empty row counts as a code error in codes, as the largest error in sine31 and as a failed sample in the ramp, whose brackets also skip it.
     - ``tests/test_measure.py`` (empty row read out, dead zone at threshold 8, invalid conversion as the largest error), and the figure invalid_conversions of every converter bench.
   * - R2.2
     - pair_decision on an already settled input can't see a slow preamp.
     - hides a failure that blocks pair_decision
     - The pair is driven through the track-and-hold, each 2.5 mV decision follows a full-scale sample on the far side, and the row is timed from the CLK edge at the pin.
     - ``benches/pair_decision.sp``. The first cut misses the row (design notes). The extracted pair is not drawn yet.
   * - R2.3
     - At 8 conversions per LSB a DNL of 0.62 LSB or a transition at 0.37 LSB could pass.
     - hides a failure that blocks dnl and transition_yield
     - Ramp points sit exactly on +-0.25 and +-0.35 LSB of each ideal transition, and DNL is taken from the bracket edges that give the worst value.
     - ``tests/test_measure.py`` (transition on and past each limit, wide code, both orders).
   * - R2.4
     - No run returns the extracted slice pair to the full converter.
     - hides a failure of the drawn core
     - A make target that runs codes and sine31 with all eight slice_pair instances extracted, at typ and both slow corners.
     - Tried by hand on the first drawing: with all eight pairs extracted, the codes bench at slow_cold read no valid row in any conversion, because the drawn wiring (1.33 pF a pair) slows the comparators. The converter keeps the schematic pair until a compact drawing exists (pending row extracted_converter).

Review of the revision
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 22 30

   * - id
     - failing case
     - severity
     - fix
     - test and result
   * - DR11
     - The preamp's offset line was spent by its inputs alone, and PMOS sources at a high gm/ID added 2.9 mV.
     - blocks transition_yield
     - Inputs of 6 um2, sources at a gm/ID of 7 or less.
     - ``review/preamp_step.sp`` over seeds 1 to 30 at slow_cold on the committed preamp (six source fingers, 14-unit tails): offset sigma 3.55 mV against 3.5 mV, of which the sources 0.67 mV. Missed by 0.05 mV.
   * - DR12
     - Speed, offset and power were budgeted apart, and a 0.3 ns preamp needs more current than the plan named.
     - blocks power, transition_yield or pair_decision
     - One table of time constant, offset and power with currents from gm = A C / tau and the real loads.
     - The table is in doc/design_notes.md with the block figures, and ``make sizing`` prints gm = A C / tau against the table at each corner. The real preamp load is 82 fF, not 52 fF, so a 0.3 ns preamp would need about 290 uA; the power limit holds it at 130 uA (5.44 mW at typ), which gives 0.51 ns at slow_cold, and IWG settles with 0.33 to 0.42 ns against 0.12 ns. Missed.
   * - DR13
     - The CPU plan had no room for the flow, DRC, LVS, the logic and the faults.
     - blocks CI
     - Ramp of 8 points a LSB over the transitions only, a short transitions bench for the yield rows, codes at one conversion a level, and the CPU time printed by CI.
     - Built: the ramp has 121 points, the yield rows read the transitions bench (60 conversions a sample), codes has 18 conversions, and ``.ci/run`` prints the wall and CPU time of ``make check``. The CPU time per conversion with extracted pairs is not measured yet, because the converter does not yet run the extracted pairs.
