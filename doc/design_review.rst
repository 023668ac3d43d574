Design review
=============

The plan of harflash was reviewed before design work by reviewers who had only the specification and the plan, and a second review of the plan followed. Each fault below was shown with a failing case worked by hand. The table keeps the case, its severity, the fix in the plan and the test that covers it, with what that test gave on the first cut. The block testbenches run with ``make review`` (``scripts/review.py``), outside CI, and write ``build/review/results.txt``. ``scripts/review.py --only DR4`` runs the testbenches of one case, and ``scripts/review.py --crossings`` runs the crossings below. Every result is from the schematic.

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
     - ``review/current_comparator_step.sp`` and ``review/slice_pair_ramp.sp`` (three slice pairs on the track-and-hold, the input through transition 9 at 4.7 LSB/ns, five conversions). The comparator alone decides 0.1 IB in 0.56 ns at slow_cold. On the first cut 2 of 5 conversions raised no row at slow_cold. On the revised slice no conversion is empty at typ, slow_cold, slow_hot or fast_cold, but the case still fails, because every corner reads low. At slow_cold the held values 63.6, 55.1, 46.5, 37.6 and 28.8 mV (codes 9, 9, 9, 8 and 8) raise rows 6, 8, 8, 7 with 8, and 7. At typ and fast_cold every conversion reads one to three codes low, at slow_hot the three conversions of code 9 read 8, and row 9 rises at no corner. Probes at slow_cold show the cause: at CMP the preamps (0.52 ns) and the window mirrors (0.33 to 0.42 ns) still carry the input of the last track phase, so slices 6 and 7, which the ramp has just left, still flag and slice 9 has not yet flagged. Missed (pending rows review_dr4, preamp_speed and comparator_speed).
   * - DR5
     - NMOS 1:4 mirrors sized for matching had a 1.65 ns time constant, so the latch currents lagged the held input.
     - blocks sine_error
     - Take the 4x copies from the window's PMOS diode.
     - ``review/slice_step.sp``, slice 8 on the ladder with its neighbours' windows as loads and 2 LSB held steps, at slow_cold and fast_cold. Missed: no copy or latch current is within 1% at DEC; the copy is 19 to 25% off at slow_cold and up to 52% at fast_cold, and the first conversion after each step misses or raises a flag. The preamp lag (10 to 22 mV short of its final output at DEC at slow_cold, 58 mV at fast_cold) dominates. The flag-gated copy switches kick IWG by 43% and -34% at the flag edges at slow_cold, but with the switches held on or off the same 2 wrong and 4 missing flags appear at both corners, so the kick is not their cause; four ways of cancelling the kick are in the design notes (pending rows flag_kick and preamp_speed).
   * - DR6
     - Fifteen preamps load the hold node with a nonlinear 0.38 to 0.62 pF, giving a third harmonic near 0.11 LSB rms at 100 MHz.
     - degrades margin
     - Hold node near 0.9 pF with a third of it cap_cmim, SNDR budgeted at the worst sample.
     - ``review/track_hold_sine.sp``, the track-and-hold with its 15 preamps, their windows and the ladder, a full-scale sine at 97.66 MHz (25 cycles in 64 samples) and each held value read 0.9 ns into hold. The first revision gave a 3.1 mV third harmonic at slow_cold. The revised slice gives a third harmonic of 2.89 mV rms (0.072 LSB, -37.5 dBc) at slow_cold, 2.41 mV (-39.3 dBc) at typ, 1.77 mV (-42.0 dBc) at slow_hot and 2.64 mV (-38.5 dBc) at fast_cold, and the second harmonic stays below -94 dBc. The held record reads 37.4 to 40.9 dB SNDR, which takes about 0.3 dB from the 25.89 dB of an ideal quantizer. Met.
   * - DR7
     - Unboosted switches at slow_cold needed a 90 um PMOS whose pedestal moved transitions 1 and 15 by 0.25 LSB.
     - blocks transition_yield
     - Boosted switch gates during track, main switch opens before its dummy closes.
     - ``review/track_hold_dc.sp`` at slow_cold, 0.60 to 1.00 V per side. Met at slow_cold: track time constant 0.16 to 0.30 ns (bandwidth 530 to 995 MHz over 0.60 to 1.00 V per side) and a differential pedestal under 1 mV.
   * - DR8
     - An undecided latch left both rows low, so the columns read the empty word, and SNDR fell to about 20 dB.
     - blocks sndr
     - Low-threshold row drivers raise both rows of an undecided pair, a valid column marks a valid row, and the register keeps its code on an empty row.
     - ``review/backend_chain.sp``, slices 6 to 9 about transition 8 with their windows, comparators, latches, the ROM and the register, all on the clock generator's strobes. The window currents follow Iref, slices 7 and 8 carry about 1.45 IB and I8 - I7 runs from +5% to -5% of that. At slow_cold the register reads 8 for I8 > I7 and 7 for I7 > I8 down to 2% (0.28 uA), while -0.5% and an exact tie read 8. At fast_cold it reads 8 in every case from +5% to -5%, because PRE_B follows DEC by only 0.27 ns there and both rows of the pair are still high when the ROM evaluates, so the OR of words 7 and 8 is read. Missed at fast_cold for I7 > I8 up to 5% of Iw, about 1.5 mV of input (pending row review_dr8).
   * - DR9
     - A short window tail moved IB by 30 to 90% with its drain, so far slices flagged.
     - degrades margin, blocks function with short tails
     - Tail length for under 10% (cascoded tails in the first cut), Iw at least 15% of IB from Iref outside the flag zone.
     - ``review/window_sweep.sp`` at slow_hot and fast_cold. First cut, met at slow_hot and fast_cold: Iw at most 1.00 IB more than 1 LSB outside the window and at least 1.48 IB inside it, tail current within 1% over the sweep. Revised slice at slow_hot: the end slices read at most 1.09 IB one LSB outside and at least 1.44 IB inside (budget 1.10 and 1.40 IB), and the self-cascoded tails move IB by 1.7 to 3.3% over the sweep.
   * - DR10
     - The CPU plan of 2 to 3 s a conversion was short, and a fine step would take CI past 120 minutes.
     - blocks CI at a fine step
     - 4 s a conversion at a fixed 50 ps maximum step, codes at 2 conversions a level, sine31 at 40 conversions.
     - ``review/timing.sp``, five conversions of the whole converter. Five conversions of the swing pattern took 86.9 s of CPU at typ and 72.9 s at slow_cold over 8.9 clock periods (9.8 and 8.2 s a conversion) on a machine loaded by other runs. The codes bench took 227 s for 41 periods at typ, 5.5 s a conversion, with ``klu method=trap reltol=1e-3``. Both are above the 4 s plan, and CI grows to about an hour on 8 cores. With ``klu method=trap xmu=0.49 reltol=1e-3 rshunt=1e11 trtol=20`` the CI run of commit d842a37 took 99 s a codes run (22 clock periods, 4.5 s a period), 563 s a ramp run (125 periods), 291 s a transitions sample (64 periods) and 160 s a sine31 run (44 periods, one of which stopped early); the table below the list gives each bench.

CPU time of each bench in the CI run of commit d842a37 (fresh clone, 8 cores, ngspice's analysis time of each run, schematic):

.. list-table::
   :header-rows: 1

   * - configuration and bench
     - runs
     - CPU s
     - s a run
   * - harflash codes
     - 4
     - 395
     - 99
   * - harflash codes_swing
     - 1
     - 109
     - 109
   * - harflash codes under the planted fault swapped_taps
     - 1
     - 115
     - 115
   * - harflash pair_decision
     - 2
     - 38
     - 19
   * - harflash power
     - 1
     - 116
     - 116
   * - harflash ramp
     - 4
     - 2,253
     - 563
   * - harflash sine31 (fast_cold stopped at 66.6 ns)
     - 4
     - 641
     - 160
   * - harflash transitions
     - 10
     - 2,911
     - 291
   * - slice_pair pair_decision (extracted pair)
     - 2
     - 77
     - 39

The startup bench prints no analysis time and is not in the table. The rest of the 6,824 s of ``make check`` is the library loads, the tables, DRC, LVS, extraction and the post scripts.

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
     - Built: the ramp has 121 points, the yield rows read the transitions bench (60 conversions a sample), codes has 18 conversions, and ``.ci/run`` prints the wall and CPU time of ``make check`` and each bench's CPU time (ngspice's analysis time of every run, ``scripts/run_times.py``). The CI run on a fresh clone of commit d842a37, with ``trtol=20``, took 6,824 s of user CPU for ``make check`` (114 core-minutes, 1,057 s on 8 cores); the benches of the schematic converter took 6,654 s of it. Met on the schematic. Judged with extracted pairs, as the plan asks, it is not met: codes at slow_cold took 273 s on eight extracted pairs against 125 s on the schematic, which puts the converter benches near 240 core-minutes, 290 with 20% spare (pending row cpu_budget).

Review of the revised slice
---------------------------

A probe of pair_decision at slow_cold with the internal nodes saved, and the transitions records of a CI run, gave the cases below. Each fix was first cut as a block of its own and measured on its block testbench. None of the three cuts moved a converter row, and two of them need more power than the 5.5 mW row leaves, so none is in the converter's netlists yet. Their figures are kept here and in doc/design_notes.md as attempts, and each cut with its testbenches is kept on a branch of its own (preamp_reset, flag_margins and latch_row), because the testbenches need the changed ports. "Baseline" is the converter as it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 22 30

   * - id
     - failing case
     - severity
     - fix
     - test and result
   * - DR14
     - A preamp saturated by the previous sample is still 0.7 V from balance at the sampling edge and recovers with 0.51 ns, so after -300 mV preamp 9 reads -0.4 mV at CMP where +9 mV is due, and the wrong row wins pair_decision.
     - blocks pair_decision, sine_error at fast_cold, sndr
     - Equalise each preamp's outputs in a reset phase released at least 1.5 ns before the sampling edge.
     - ``pair_decision`` now prints each decision's timeline. Baseline at slow_cold: the held overdrive at CMP is +1.91 mV and -1.66 mV, CMP 0.84 ns, DEC 1.27 ns, the right slice never flags and the wrong row wins (1.994 ns). A first cut (a 1u/0.13u PMOS across each preamp's outputs, EQ_B from a NAND of CLK and its own delay chain, released 1.54 to 1.81 ns before the next edge) met the preamp's own residual on ``review/preamp_reset.sp``: -0.43/+0.35 mV at slow_cold and -0.36/+0.29 mV at fast_cold with an ideal hold. With the real track-and-hold the residual stays -2.80/+2.72 mV at slow_cold, because the hold node only starts to move 0.25 ns after CLK rises and is still about 200 mV away at the release, and the held value misses its 0.4 mV by -0.84/+0.65 mV. pair_decision read 1.995 ns, power 5.493 mW at typ. Missed; the track-and-hold must settle sooner before the reset can act.
   * - DR15
     - The comparator's first stage has a gain of about 3 before the second stage fires, so 1 fF of imbalance between its integrating nodes moves the threshold by about 0.18 IB.
     - blocks the converter with extracted pairs, transition_yield
     - A gain of 10 or more before the decision.
     - ``review/current_comparator_step.sp`` with 2 fF on one integrating node and then the other (parameters extra_a and extra_b), slow_cold. Baseline: the threshold moves from 1.311 IB to 1.103 and beyond 1.439 IB, against 0.05 IB. A first pair of 8u/0.25u (same area, higher gm/ID) moved it by -0.15/+0.11 IB and decided 0.1 IB in 0.47 ns instead of 0.56 ns. Twice the load resistors with a longer pair moved it by -0.05/+0.03 IB but the load node no longer settled by CMP. Missed; a gain of 10 needs another structure (a smaller swing on precharged nodes, or a resistive stage, which the power row does not allow).
   * - DR16
     - The flag threshold sits too close to the window current at a transition, and too close to a far slice's current for the flag spread.
     - blocks transition_yield, sndr
     - Edge current at 1.45 IB or more at every corner and crossing, threshold midway, spread 0.034 IB sigma or less.
     - ``review/flag_margin.sp`` (real bias, ladder, preamps 7 to 10, window 8 and the comparator; threshold from 40 strobes on a ramp). Baseline edge, far and threshold in IB: slow_cold 1.485, 1.010, 1.407; typ 1.458, 1.038, 1.293; slow_hot 1.413, 1.086, 1.267; fast_cold 1.485, 1.008, 1.389; fast_hot_low 1.350, 1.133, 1.264. Over seeds 1 to 30 at slow_cold the threshold spreads by 0.070 IB sigma, the edge margin is 0.021 IB on average (lowest -0.177) and the far margin 0.390 IB (lowest 0.246). Missed at every corner: the edge current misses 1.45 IB at slow_hot and fast_hot_low, and the spread is twice its budget. A reference copy of 7.5u instead of 8u with the wider first pair of DR15 put the threshold at 1.366 IB at slow_cold and spread it by 0.082 IB, so it was not kept.
   * - DR17
     - The latch follows the order in which the flags rise, and seven of ten CI samples miss transition_yield.
     - blocks transition_yield
     - Budget the transition offset of the whole pair, and let the latch decide on currents switched by a phase rather than by the flags.
     - ``make offsets``: 4.19 mV sigma over 30 samples at slow_cold, preamps 3.71, windows 1.73, comparators with the reference 1.87, latches 0.06 and the front end 0.16 mV (10 samples each), against 4.0 mV and shares of 3.2, 1.0, 1.0 and 1.0 mV. With that static sigma nearly every sample would pass the yield row, so the CI misses are dynamic (doc/design_notes.md). A first cut of phase-switched copies (a new block, latch_feed, with 1x window copies and a boost of half the reference diode, both switched by FEED_B from DEC until strobe 11) read offset -4.17 mV in seed 1 at slow_cold, because DEC then opened before CMP and the latch took unsettled window currents. Missed.
   * - DR18
     - The decision path takes 1.79 to 1.83 ns at slow_cold against 1.6 ns.
     - blocks pair_decision
     - CMP by 0.8 ns, flags 0.25 ns later, DEC by 1.1 ns, latch and row 0.35 ns.
     - ``pair_decision`` prints CMP, both flags, DEC and the row for each decision (above). With phase-switched copies and the row as one AOI gate on the sense nodes and the neighbours' flags, the winner's row rose at 1.67 to 1.69 ns in ``review/backend_chain.sp`` at slow_cold with DEC at 0.66 ns, and pair_decision still read 1.994 ns, set by DR14. Missed.
   * - DR19
     - The flag-gated boost runs 10 to 40 uA, unrelated to IB, so at fast_cold a 5% difference leaves the losing node at 0.77 V when the ROM evaluates.
     - blocks sndr through unresolved pairs
     - A boost that is a fixed multiple of IB taken from the reference.
     - ``review/backend_chain.sp``, I8 - I7 from +5% to -5%. Baseline at fast_cold: 8 in every case. With the boost at half the reference diode and phase-switched copies: slow_cold 8, 8, 8, 8, 7, 7, 7 (each on its own side), fast_cold 8, 8, 8, 8, 8, 7, 7 (-0.5% on the wrong side). The feed costs 5.859 mW at typ against the 5.5 mW row. Missed.
   * - DR20
     - The aperture lag takes 31 to 41 mV of the sine's 40 mV margin, and the held value and taps are 0.5 to 0.65 mV off at CMP after a full-scale step.
     - degrades margin, blocks sine_error and pair_decision at the crossings
     - Aperture lag at most 0.45 ns; held value and taps within 0.4 mV at CMP.
     - ``review/preamp_reset.sp`` with the real track-and-hold and all sixteen preamps: held value -0.84/+0.65 mV and taps -0.13/-0.09 mV at slow_cold, -0.15/+0.12 and -0.07/-0.05 mV at fast_cold, -0.71/+0.44 and -0.01/-0.06 mV at slow_hot. The taps meet 0.4 mV, the held value does not at the slow corners. The aperture lag was not measured again; sine31 reads 0.505 to 0.585 ns in the last CI run. Missed.
   * - DR21
     - An error model without the memory of the previous sample gives a near-ideal SNDR at 100 MHz.
     - blocks sndr honestly
     - The model carries the residual after a step as a fraction of the step, from its own step bench.
     - Built: the model's memory_fraction comes from the model bench's front-end step (benches/model/front_step.sp) at the corner and sample, and tests/test_model.py holds a model test with a known memory fraction. The 100 MHz transistor record at typ against the model's codes was not run.

Crossings of the ranges
-----------------------

The locked corners pair the slow process with 1.08 V and wcs passives and the fast process with 1.32 V and bcs passives. ``make crossings`` (``scripts/review.py --crossings``) runs each block's shortest testbench at the three crossings they leave out, and writes ``build/review/crossings.txt``. The crossings are defined in ``scripts/run_deck.py`` as follows, and every library section they name (mos_ff, mos_ss, res_bcs, res_wcs, cap_bcs and cap_wcs) exists in the kit's cornerMOSlv.lib, cornerRES.lib and cornerCAP.lib.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - typ
   * - slow_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - fast_cold_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs

The table gives each testbench's figures against the block's budget, from the schematic. Times are after the sampling edge at the CLK pin unless another reference is named. IB is the window tail current that the testbench measures.

.. list-table::
   :header-rows: 1
   :widths: 12 16 22 17 17 16

   * - block
     - testbench
     - budget
     - fast_hot_low
     - slow_cold_bcs
     - fast_cold_wcs
   * - bias
     - ``review/bias_step.sp``
     - no overshoot on a 5% supply step, settled well inside the 1000 ns of bias_startup
     - unit current 5.78 uA, moves 1.9%, settles to 1% in 523 ns, no overshoot. Met.
     - 4.22 uA, 2.6%, 476 ns, overshoot 0.0003%. Met.
     - 3.69 uA, 2.8%, 323 ns, no overshoot. Met.
   * - clock phases
     - ``review/clock_gen_timing.sp`` with the strobe loads of sixteen comparators and fifteen latches
     - CMP by 0.9 ns, DEC by 1.2 ns
     - CMP 0.68 ns, DEC 1.04 ns (DEC_B 1.07 ns), PRE_B 1.48 ns, OCK 2.84 ns. Met.
     - CMP 0.85 ns, DEC 1.24 ns (DEC_B 1.30 ns), PRE_B 1.72 ns, OCK 2.97 ns, as at slow_cold. DEC missed by 0.04 ns (DEC_B by 0.10 ns).
     - CMP 0.43 ns, DEC 0.65 ns (DEC_B 0.67 ns), PRE_B 0.91 ns, OCK 2.52 ns. Met.
   * - track-and-hold
     - ``review/track_hold_dc.sp``, 0.60 to 1.00 V per side
     - differential pedestal under 1 mV, NMOS gate under 1.5 V
     - track time constant 0.16 to 0.22 ns (720 to 1030 MHz), pedestal at most 0.84 mV, NMOS gate peak 1.26 V. Met.
     - 0.21 to 0.35 ns (460 to 760 MHz, against 510 to 760 MHz at slow_cold), pedestal at most 0.34 mV, gate peak 1.29 V. Met.
     - 0.10 to 0.18 ns, pedestal 1.64 mV at 0.60 and 1.00 V per side (0.87 mV at 0.70 and 0.90 V), NMOS gate 1.48 V in track with a peak of 1.53 V after each kick. Missed.
   * - ladder
     - ``review/ladder_taps.sp``
     - taps within 0.5 mV at the strobe, which comes 2 ns of track and the time to CMP after a held step
     - static tap error under 1 uV; after a 340 mV held step the worst tap is back within 0.5 mV in 2.29 ns (peak 11.9 mV). Met.
     - 1.58 ns (peak 14.9 mV). Met.
     - 1.88 ns (peak 17.8 mV). Met.
   * - preamp
     - ``review/preamp_step.sp``
     - time constant 0.3 ns, gain 3 to 4
     - 0.31 ns, gain 2.46, output common mode 0.62 V. Gain missed.
     - 0.44 ns, gain 3.59. Time constant missed, as at every locked corner (0.41 to 0.52 ns).
     - 0.52 ns, gain 4.27. Both missed.
   * - window
     - ``review/window_sweep.sp``, slices 1, 8 and 14
     - Iw at most 1.10 IB one LSB or more outside the window and at least 1.40 IB inside it, 0.15 IB either side of Iref
     - slice 8 at most 1.10 IB outside and 1.43 IB inside, slices 1 and 14 at most 1.16 IB outside and 1.30 IB inside. Missed at the end slices.
     - at most 1.01 IB outside, at least 1.67 IB inside. Met.
     - at most 1.01 IB outside, at least 1.72 IB inside. Met.
   * - comparator
     - ``review/current_comparator_step.sp``
     - offset 0.05 IB, no wrong flag, 0.1 IB decided in 0.25 ns, IWG time constant 0.12 ns
     - no wrong flag, threshold 1.31 IB (offset 0.058 IB), 0.1 IB in 0.38 ns, IWG 0.38 ns rising and 0.62 ns falling. Missed.
     - no wrong flag, 1.31 IB (0.061 IB), 0.56 ns, IWG 0.33 and 0.42 ns. Missed, as at slow_cold.
     - no wrong flag, 1.30 IB (0.052 IB), 0.24 ns, IWG 0.35 and 0.43 ns. Offset and IWG missed.
   * - decision latch
     - ``review/decision_latch_resolve.sp``
     - never both rows low after a rise, a 2.5 mV pair decided within the 1.6 ns of pair_decision
     - lowest higher row 0.94 V, 2.5 mV decided 0.31 ns after DEC (1.34 ns), sense trip 0.32 V. Met.
     - 0.87 V, 0.48 ns after DEC (1.72 ns), flags 20 to 56 ps after DEC. Decision time missed, as at slow_cold.
     - 1.27 V, 0.22 ns after DEC (0.87 ns). Met.
   * - latches, ROM and register
     - ``review/backend_chain.sp``, a tie at transition 8
     - code 7 or 8, flags on slices 7 and 8 only
     - code 8, word valid 0.56 ns after DEC. Met.
     - code 8, 0.79 ns after DEC. Met.
     - code 8, 0.35 ns after DEC. Met.

The misses have these causes.

The preamp at fast_hot_low runs its input pairs in triode. The fast process and 85 C lower the threshold, so the common source of a pair at 0.8 V sits at 0.48 V, and the 81 uA tail pulls the outputs down to 0.62 V. The input devices then have 0.14 V across them against a saturation voltage of 0.15 V, and the gain falls to 2.46. At the end slices a pair with both gates near 0.94 V has 0.08 V across it, so preamps 1, 2, 14 and 15 lose most of their gain, and the windows of slices 1 and 14 reach only 1.30 IB inside (against a comparator threshold of 1.31 IB) and keep 1.16 IB one LSB outside. Codes 1 and 14 can then go missing at ff, 1.08 V and 85 C. A seventh source finger on each preamp output would carry one more unit of the tail current past the load and raise the output common mode by about 0.05 V. It must be checked against the window devices' headroom at slow_cold and against the gain at slow_hot, which were the reasons for six fingers.

The preamp's time constant and the comparator's speed, offset and IWG settling miss at the crossings by the same margins as at the locked corners (pending rows preamp_speed and comparator_speed). At fast_cold_wcs the wcs loads raise the preamp's gain to 4.27 and its time constant to 0.52 ns.

The track-and-hold at fast_cold_wcs boosts its NMOS gate to 1.48 V in track, with a peak of 1.53 V after each kick, because wcs capacitors enlarge the boost capacitors against the gate line. The peak already reaches 1.51 V at fast_cold. The differential pedestal grows with the input (1.54 mV at fast_cold and 1.64 mV at fast_cold_wcs, both at 0.60 and 1.00 V per side), so it acts as a gain error of about 0.4%. Boost capacitors of 2.0 um instead of 2.3 um would lower the kick by about a quarter and bring the peak near 1.48 V. The bandwidth at slow_cold_bcs (460 MHz at 0.60 V per side) must then be checked again.

The strobes at slow_cold_bcs time as at slow_cold, because the clock generator has no passive devices. DEC_B falls 1.30 ns after the edge, and at slow_cold_bcs the flags reach the latch 20 to 56 ps after DEC, not before it, so a close pair can still integrate the order of its flags. A later DEC would cost pair_decision, so the fix lies in a faster comparator.
