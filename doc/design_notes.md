# Design notes

Each note is a failure met while the first cut was built, with its cause and its fix. Figures come from the block testbenches in review/ run with `scripts/run_deck.py`, or from `signoff sim` on the whole converter, at the corner named, on the schematic.

## Blocks

**Preamp gain at slow_hot.** With PMOS sources carrying two thirds of the output current the gain at slow_hot was 3.6 with a load drop of 0.33 V. The sources now carry four fifths (40 uA of 50 uA), and a 23 kohm load gives a gain of 4.1 at slow_hot and 4.8 at typ (review/preamp_dc.sp).

**Window edges skewed by DIBL.** The outer devices of the window pairs drained into VDD, so the two sides of a pair saw different drain voltages and Iw at a transition was 1.23 IB instead of about 1.4 IB. The outer drains now go to a half-size diode (dump), and Iw at the transitions is 1.30 to 1.47 IB over the corners (review/window_sweep.sp).

**Window tail current moved with the common source.** With bare l = 1 um tails, IB moved 17% at fast_cold as the common source followed the higher gate, and Iw far outside the window reached 1.22 IB, too close to Iref. Local cascodes hold IB within 1% over the sweep.

**Comparator latch too slow.** A PMOS StrongARM took 0.45 to 0.75 ns to decide at slow_cold. A PMOS-input double-tail latch decides in 0.17 to 0.28 ns at slow_cold (review/current_comparator_step.sp).

**Window mirror far too slow.** The window diode (8u/0.5u) carried a 1x copy and two 4x copies, ten times its own gate, and IWG settled with a time constant of about 1.1 ns at typ. A far slice then still carried the previous conversion's current at the strobe. The diode, the comparator copy and the 4x copies now use l = 0.25 um at the same ratios, which raises the diode's fT about fourfold.

**Flag kick on IWG.** A 27 fF capacitor from FLAG to IWG was meant to cancel the charge that the closing copy switches pull from IWG. In the whole converter it left IWG about 20 mV low at the next strobe of a slice that had flagged, so slice 0 kept flagging after the input had moved to full scale (row 0 and row 15 together). The capacitor was removed.

**Comparator loads kicked into IWG.** Each edge of CMP kicks both comparator load nodes by about 0.3 V. Through the copy's gate-drain capacitance this reached IWG and was still unsettled at the next strobe. Grounded-gate PMOS cascodes now sit between the copy (and Iref) and the load nodes. The dummy devices that matched the two load nodes were then on the wrong side of the cascodes and made the kick differential (30 mV), so no slice flagged after a full-scale step. They were removed, and both load nodes now see the same cascode drain.

**Strobes driven too weakly.** The strobe drivers were sized for 100 fF, but CMP_B carries about 0.9 pF of comparator tail gates. In the converter CMP rose 0.77 ns after the sampling edge and DEC only 0.06 ns after CMP, before any flag was valid, so a latch could be won by the earlier flag instead of the larger current. CMP_B now has a 16u/32u driver behind a taper, CMP rises 0.85 ns after the edge at typ (1.13 ns at slow_cold) and DEC 0.46 ns after CMP (review/clock_gen_timing.sp with the real loads). OCK moved to 2.8 ns at typ (3.0 ns at slow_cold), so the later rows still reach the register.

**Register decode too slow at slow_cold.** The ripple B0 = B1 xor G0 took three XOR gates and the mux in series, 0.79 ns at slow_cold, and missed setup to OCK. B0 is formed as B2 xor (G1 xor G0), two gates deep.

**Track-and-hold boost limited by the gate-bulk voltage.** A boost of 0.3 V above VDD would put 1.62 V on the NMOS gate at fast_cold, above the 1.5 V budget. The boost is about 0.14 VDD (1.46 V at fast_cold), and wider switches (24u) make up the bandwidth.

**Wide single-finger devices.** A 30 um single-finger MOSFET simulated with 437 ohm of on-resistance against 164 ohm for the same width in three fingers. Every device now uses fingers of 10 um or less.

**Bias settling under its gate load.** The bias lines carry about 6 pF (NBIAS) and 13 pF (PBIAS) of mirror gates. With a single output diode per line the bias took over 1 us to settle, so each line has four unit diodes.

**Operating point at slow_cold.** The whole converter's operating point did not converge at slow_cold (a singular matrix at a comparator node that both of its devices leave floating at DC). A 1 Tohm shunt on every node (`rshunt=1e12`) lets it converge and moves no node measurably.

## Open

**Recovery from full-scale steps.** After a step of nearly full scale the held value is about 10 mV short at the end of track, because the Miller charge of the sixteen preamp inputs (gain 4.8) settles with the preamp's own time constant of 0.87 ns. The preamp and the window mirror then still lag at the strobe, so the code after a full-scale step is often one code off, and some conversions find no slice above Iref. The ascending code centres (codes bench) are correct at typ, while the same centres after full-scale steps (codes_swing bench) and the 31 MHz sine are not. The preamp time constant (0.87 ns against the planned 0.5 ns) and the mirror settling are the causes, and the strobe timing cannot hide them, because the hold phase ends 2 ns after the sampling edge.

**Close decisions can read the wrong neighbour.** With the low-threshold sense inverters both outputs of a close pair go high for up to 0.6 ns before the loser drops, and the precharged ROM keeps the OR of the two Gray codes. The code is then that of the neighbour that holds the differing bit, which can bias transitions. A delayed evaluate phase in the ROM would remove it.

**Ladder recovery.** The taps recover from a preamp kick to within 0.5 mV in 1.6 to 2.7 ns, against the planned 0.2 ns (review/ladder_taps.sp). The slow part is the preamp outputs coupling back through the input devices.

## Simulation cost

The first runs of the whole converter took 26 s of CPU a conversion with `method=gear reltol=1e-4`. With `reltol=1e-3`, the KLU solver and trapezoidal integration a conversion takes about 5.5 s at typ (review/timing.sp and the codes bench), which sets the length of CI.

**Far slices flag under mismatch.** In mismatch samples at slow_cold, slices far from the input flag (7 of 16 at -300 mV in one sample), their rows rise with the right one, and the OR of the Gray codes reads code 10 for every input. A DC operating point of a far slice under four seeds keeps the comparator loads 26 to 37 mV apart, well clear of a flag, so the fault lies in the clocked comparator. The same slices stayed flagged in three conversions in a row, which points at a second stage that does not reset: while CMP is low its NMOS pair keeps a floating tail node, and only the small injection devices pull the outputs back up, which took 0.86 ns even at typ. Strong PMOS resets on both outputs, gated by CMP, are the next step, and the comparator's input-referred offset must then be measured over samples.

## Attempts at missed limits

Each attempt below is a whole-converter run of `signoff sim` on the schematic.

**sine_error (1 LSB).**
1. First integration, with CMP 0.77 ns and DEC 0.83 ns after the sampling edge in the converter, the FLAG to IWG capacitor and uncascoded comparator loads: 15 LSB at typ, 12 of 40 conversions with no valid row.
2. Later strobes (CMP 0.85 ns, DEC 1.31 ns, OCK 2.81 ns at typ) with cascoded comparator loads and the old load dummies: 15 LSB at typ, 25 conversions with no valid row.
3. The same strobes with the dummies removed: 2 LSB at typ and fast_cold, 15 LSB at slow_cold (19 empty rows) and slow_hot (5 empty rows). The cause left is the settling of the preamp and the window mirror after each step of the sine.

**transition_yield (95% of samples within 0.35 LSB).**
1. Later strobes, first cut: none of the 20 samples at slow_cold passed (`signoff run` in CI). The first 7, run by hand, read code 10 throughout (see far slices under mismatch above).

**pair_decision (1.6 ns).**
1. Later strobes: 1.99 ns at slow_cold and slow_hot, which is the end of the hold phase, because no row rose.
2. The planned strobes (CMP 0.94 ns, DEC 1.16 ns at slow_cold) with drivers sized for the real loads: again 1.99 ns at both corners, because slices 8 and 9 did not flag at slow_cold. The held value drooped from 41 mV to 28 mV through the preamps' Miller charge after the full-scale sample, and IWG was still settling at the strobe. The planned strobes also gave 24 and 26 wrong codes on the codes bench at slow_cold and slow_hot, where the later strobes give none, so the later strobes were kept. The row needs faster preamps and mirrors, not other strobe times.

## Revision of the slice, block by block

The revised blocks were designed against the budgets of the revision (preamp 0.3 ns, comparator offset 0.05 IB, IWG 0.12 ns, CMP by 0.9 ns and DEC by 1.2 ns at slow_cold) with their block testbenches, and one integration was tried at typ. The integration failed, so the committed converter keeps the first-cut slice and clock generator, and the figures below are from block testbenches on the schematic, run with `scripts/run_deck.py`.

| block | budget | measured | corner and samples |
|---|---|---|---|
| preamp, 20u/0.3u inputs, 149 uA | tau 0.3 ns, gain 3 to 4, offset 3.5 mV | tau 0.50 ns (slow_cold), 0.40 ns (slow_hot); gain 2.97 to 3.97; offset sigma 3.61 mV, sources 0.72 mV | four corners; 30 seeds at slow_cold |
| preamp output load | 52 fF in the plan | 82 fF (window gates 18 fF, wire 18 fF, the rest the preamp's own drains and neutralisers) | slow_cold |
| held value after a full-scale step | droop under 2 mV, taps within 0.5 mV | droop 0.99 mV, taps 0.76 mV (slow_cold); 0.75 mV and 0.09 mV (slow_hot) | no mismatch |
| comparator, 1x copy, self-reset second stage | offset 0.05 IB, no wrong flag, 0.1 IB in 0.25 ns | offset sigma 0.050 IB, no wrong flag, 0.51 ns | 30 seeds at slow_cold |
| comparator threshold over corners | | 1.08 IB (fast_cold) to 1.30 IB (slow_cold) | no mismatch |
| IWG | tau 0.12 ns | 0.30 to 0.45 ns | four corners |
| clock_gen | CMP 0.9 ns, DEC 1.2 ns at slow_cold | CMP 0.90 ns, DEC 1.17 ns, PRE_B 1.55 ns, hold margin 0.25 ns at fast_cold | four corners |

**Preamp load larger than planned.** The revised preamp carries 82 fF on each output, not 52 fF. A 0.3 ns time constant at gain 3 would need about 0.82 mS a device, near 290 uA a preamp, so the power budget was held and the time constant missed. Input devices of 12u/0.5u, 16u/0.375u and 20u/0.3u gave C/gm of 0.147, 0.134 and 0.128 ns.

**Neutralisers.** Hold-side devices as wide as the inputs overcancelled the Miller charge (+2.0 mV droop), none left -4.8 mV, and 8 um devices gave +-1 mV. Tap-side neutralisers doubled the common-mode kick into the ladder and were left out. The neutralisers raised the third harmonic of the held samples from 0.95 to 3.1 mV at slow_cold, for a reason not yet found.

**Tap capacitors slow the ladder.** The preamps' output common mode moves about 80 mV between a steered and a balanced preamp and kicks every tap the same way. With 0.3 pF on each tap the string's slowest mode is about 2 ns, which is the first cut's 1.6 to 2.7 ns recovery. Bare taps recover to 0.09 mV by the strobe at slow_hot.

**Comparator kick.** A tail switch that pulled the first stage's common source to VDD kicked the load nodes by +0.17 V, differentially. A small keeper on the common source while CMP is low and a narrower switch keep the differential at the decision near 0.8 of its static value. A common-mode kick of 0.1 to 0.2 V remains and recovers in 0.3 to 0.5 ns.

**IWG in triode.** At slow_cold IWG sits at 0.43 to 0.49 V, about the window pairs' common source, so the window devices are in triode and their drain conductance cancels most of the diode's gm. A diode twice as wide took the time constant only from 0.36 to 0.30 ns. The preamp output common mode must come down by about 0.15 V, or the summing node must be folded or cascoded.

**Integration at typ.** With the revised blocks together the codes bench gave 15 wrong codes at typ. Half-size latch copies (7 to 15 uA) left the decision latch, still sized for 120 uA, so slow that the rows rose after OCK. With 4x copies the rows were valid 1.6 ns after the edge, but a slice that had flagged in the previous conversion flagged again about 0.3 ns after the others, because of the comparator's kick recovery. The decision latch must be resized for the smaller copies before the revision can replace the first cut.

**Clock generator.** PRE_B switched with DEC, so the ROM kept the OR of an unresolved pair. Each ROM row is now gated by PRE_B, which rises about 0.35 ns after DEC at slow_cold. A long-channel precharge stage delayed PRE_B so much at slow_hot that it fell into the next conversion, and OCK was first one inversion off. Both were mended in the revised clock generator.

## Attempts at missed limits, continued

**transition_yield.**
2. Revised comparator in its block bench: no wrong flag over 30 samples at slow_cold, offset sigma 0.050 IB. Not yet in the converter, so the row is still read on the first cut.

**sine_error and pair_decision.**
4. Revised preamp (0.40 to 0.50 ns), comparator and clock generator together: 15 wrong codes on the codes bench at typ, so neither row was run on the revision.
