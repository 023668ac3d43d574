# Design notes

Each note is a failure met while the first cut was built, with its cause and its fix. Figures come from the block testbenches in review/ run with `scripts/run_deck.py`, or from `signoff sim` on the whole converter, at the corner named, on the schematic.

## Blocks

**Preamp gain at slow_hot.** With PMOS sources carrying two thirds of the output current the gain at slow_hot was 3.6 with a load drop of 0.33 V. The sources now carry four fifths (40 uA of 50 uA), and a 23 kohm load gives a gain of 4.1 at slow_hot and 4.8 at typ (review/preamp_dc.sp).

**Window edges skewed by DIBL.** The outer devices of the window pairs drained into VDD, so the two sides of a pair saw different drain voltages and Iw at a transition was 1.23 IB instead of about 1.4 IB. The outer drains now go to a half-size diode (dump), and Iw at the transitions is 1.30 to 1.47 IB over the corners (review/window_sweep.sp).

**Window tail current moved with the common source.** With bare l = 1 um tails, IB moved 17% at fast_cold as the common source followed the higher gate, and Iw far outside the window reached 1.22 IB, too close to Iref. Local cascodes held IB within 1% over the sweep in the first cut. The self-cascoded tails of the revision move IB by 1.7 to 3.3% over the sweep (review/window_sweep.sp).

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

**Recovery from full-scale steps.** The preamp settles with 0.51 ns at slow_cold, and from a 590 mV overdrive it still lags at the next sampling edge. The codes after full-scale steps (codes_swing) and the 31 MHz sine are now within their rows, but the pair decision after a full-scale sample is not (attempts below).

**Flag kick on IWG.** When a flag rises the copy switches pull charge through the copies' gate-drain capacitance. In the comparator testbench at slow_cold the copy current peaks 43% high when a flag rises and 34% low when it falls, and 0.8% is left at the next strobe (1.3% at fast_cold, with peaks of 87% and 43%). The wrong and missing flags of review/slice_step.sp after a 2 LSB step do not come from the kick: with the copy switches held on or off, so that nothing kicks, the testbench gives the same 2 wrong and 4 missing flags at slow_cold and fast_cold. The first conversion after the step decides on an Iw that has not settled (the copy is 19 to 25% off at DEC at slow_cold and 35 to 41% at fast_cold even without a kick), because preamp 8 is still 22 mV (slow_cold) and 58 mV (fast_cold) short of its settled 73 mV at DEC. Copies steered to a dump instead of switched off would stop the kick, at about 0.6 mW for sixteen slices, which the power row does not allow.

**Close decisions.** The ROM now evaluates only after PRE_B, so a pair that was undecided for a while leaves one Gray word. A close pair still raises both rows for up to 1.2 ns at slow_cold (review/decision_latch_resolve.sp), and where both rows are high at PRE_B the OR of their words is read.

## Simulation cost

The first runs of the whole converter took 26 s of CPU a conversion with `method=gear reltol=1e-4`. With `reltol=1e-3`, the KLU solver and trapezoidal integration a conversion takes about 5.5 s at typ (review/timing.sp and the codes bench), which sets the length of CI.

The last whole CI run with `xmu=0.49` took 220 core-minutes. The configurations now add `trtol=20`. Each figure here is one core's user time for one `signoff sim` run of the revised slice on the schematic, with the same deck:

| bench and corner | without trtol | trtol=20 |
|---|---|---|
| codes, typ (22 clock periods) | 124 s | 105 s |
| ramp, typ (125 periods) | 791 s | 597 s |
| ramp, fast_cold | 1023 s | 613 s |
| transitions, slow_cold, one mismatch sample (64 periods) | | 285 s |

A maximum step of 100 ps instead of 50 ps took as long (104 s on codes at typ), because the Newton iterations grew as the time points fell, and looser `vntol`, `abstol` or `chgtol` saved under 4%. The codes bench gives the same codes with and without `trtol=20`. The ramp at typ gives the same codes except at 4 of its 121 points, which lie exactly on an ideal transition, where the input at the pin differed by 0.12 mV between the runs and either code is right; DNL reads 0.250 against 0.251 LSB. At fast_cold the ramp read DNL 0.375 LSB against 0.25 LSB, again from points on the transitions.

With the eight pairs extracted from the six-row drawing, the codes bench at slow_cold took 273 s of one core against 125 s on the schematic (both with `trtol=20`), 2.2 times as long. The extracted netlist is flat, so each finger of a multi-finger device (the 13-finger tails, the six source fingers) becomes a device of its own, and the device evaluation is about 90% of the analysis time (ngspice's `rusage` on codes at typ: 111 s of matrix load in 124 s). A whole CI run on extracted pairs would take roughly twice the schematic's CPU time.

The same extracted codes run with `trtol=20` read 4 wrong codes in 18 at slow_cold, where the drawing's own run without it read 1: -100 mV read 4, +220 and +260 mV read 12, and +400 mV read 13. A probe of the rows shows them rising 2.0 to 2.6 ns after the sampling edge, and at +400 mV slice 13 wins both its latches beside slice 15, so the OR of the two Gray words reads 13. The drawn comparators still flag far from the input, and the margin is thin enough that the integration options move the count.

The CI run on a fresh clone of commit d842a37, with `trtol=20`, took 6,824 s of user CPU for `make check` (114 core-minutes, against 220 before), and 1,057 s on 8 cores. doc/design_review.rst lists each bench's share under DR10.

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

## Revision of the slice

The revised slice replaced the first cut in the converter. Its blocks were first designed against the budgets of the revision (preamp 0.3 ns, comparator offset 0.05 IB, IWG 0.12 ns, CMP by 0.9 ns and DEC by 1.2 ns at slow_cold) with their block testbenches, and then changed again while they were integrated. The table gives the block testbench figures (schematic, `scripts/run_deck.py`) of the sizes now in netlist/.

| block | budget | measured | testbench, corner and samples |
|---|---|---|---|
| preamp, 20u/0.3u inputs, 13-unit tails (65 uA each), six source fingers | tau 0.3 ns, gain 3 to 4 | tau 0.51 ns (slow_cold), 0.39 ns (slow_hot); gain 3.83 (slow_cold), 2.97 (slow_hot); output common mode 0.61 V at slow_hot | review/preamp_step.sp, no mismatch, measured with 14-unit tails |
| preamp offset, including its sources | 3.5 mV sigma | 3.61 mV, sources 0.72 mV | 30 seeds at slow_cold, first revision (eight source fingers) |
| preamp output load | 52 fF in the plan | 81 to 82 fF (window gates 18 fF, wire 18 fF, the rest its own drains and neutralisers) | review/preamp_step.sp |
| held value after a full-scale step | droop under 2 mV, taps within 0.5 mV | droop 0.99 mV, taps 0.76 mV (slow_cold); 0.75 mV and 0.09 mV (slow_hot) | review/hold_droop.sp, first revision |
| comparator, 1x copy and reference | offset 0.05 IB, no wrong flag, 0.1 IB in 0.25 ns | no wrong flag, 0.56 ns for 0.1 IB, threshold 1.31 IB | review/current_comparator_step.sp, slow_cold, no mismatch |
| IWG with diode, comparator copy and two 1x latch copies | tau 0.12 ns | rising 0.33 ns, falling 0.42 ns | review/current_comparator_step.sp, slow_cold |
| strobes at slow_cold | CMP 0.9 ns, DEC 1.2 ns | CMP 0.82 ns, DEC 1.25 ns, PRE_B 1.72 ns, OCK 2.78 ns before its last two stages | converter probe of the transitions bench, sample 2 |

The settle, offset and power table (DR12) reads as follows at typ. The preamp needs gm = A C / tau = 3 x 82 fF / 0.3 ns = 0.82 mS on each input device. `make sizing` looks this up in the gm/ID table at l = 0.3 um: at 32.5 uA a device gm/ID is 20 /V at typ, 25 /V at slow_cold and 17.4 /V at slow_hot, which gives 0.65, 0.81 and 0.57 mS. The measured time constant is longer than A C / gm, because the rppd loads add their own distributed capacitance. A 0.3 ns preamp would need about 290 uA a preamp, 2 mW more than the limit allows, so the power row holds the current and the time constant is missed.

**Half-size latch copies too slow.** With half copies (7 to 15 uA) the decision latch, still sized for 120 uA, resolved after OCK and gave 15 wrong codes at typ. The copies are now 1x, and a small PMOS on each latch input, switched fully on by FLAG_B, adds 10 to 40 uA. The latch was shrunk for these currents (cross pair 1u/0.3u, sense inverters 1u/0.5u and 0.25u/0.5u, resets 0.3u). A lone winner now crosses the sense threshold 0.14 ns after its flag at slow_cold, against 0.3 ns before. A cross pair of 2u/0.6u for better matching left the transition errors of the mismatch sample unchanged and made the rows later, so it was taken back. Without the boost no row rose in time at slow_cold.

**ROM rows waited for PRE_B.** Gating each row with PRE_B delayed every row until after PRE_B rose (1.55 ns at slow_cold), so pair_decision could not be met. The cells of each column now share a foot that PRE_B grounds, and the rows are plain NAND and inverter drivers again. The columns still discharge only after the latches have resolved.

**Register setup at the slow corners.** With the later rows the Gray decode reached the register after OCK at slow_cold and slow_hot, and the low bits dropped (codes 5, 6 and 7 read 4). OCK now follows four more stages of the output delay chain, 0.25 ns later at slow_cold, and still rises well before PRE_B falls.

**Comparator threshold over corners.** Iref was a copy of the bias block's PMOS line, while IB comes from the window's self-cascoded NMOS tails, so Iref / IB moved from 1.30 at slow_cold to 1.08 at fast_cold. At fast_cold far slices then flagged and every code read 10 (the OR of the rows). A reference block (netlist/reference.sp) now sinks 1.25 IB through a tail drawn like the window's (five units against four) into a diode drawn like the summing diode, and each comparator's Iref is a 1x copy of that diode. The codes bench reads no wrong code at fast_cold afterwards.

**Latches integrated the order of the flags.** DEC rose before the flags of the slow corners were valid, so a latch integrated whichever copy switched on first. DEC now follows two more strobe stages (1.25 ns at slow_cold, about 0.4 ns after CMP), and PRE_B two more again.

**Strobes do not track the preamp.** The inverter chain that times CMP and DEC runs twice as fast at fast_cold as at slow_cold, while the preamp's time constant, set by its rppd loads and MOS capacitance, falls much less. At fast_cold DEC comes 0.69 ns after the sampling edge, and preamp 8 is still 58 mV short of its settled 73 mV after a 2 LSB step. An rppd line from the CLK pin (13 um, then 25 um, 0.5 um wide) into 2u/1u NMOS gates was tried in place of the chain to CMP and DEC, each tap sensed by a 3u NMOS against a 0.45u/0.5u PMOS switched by TRK, so that it trips near Vtn, which takes a larger share of the RC time at fast_cold. The DEC buffer had weak devices on its reset edge, because the sense trips early on the rising ramp, and PRE_B followed DEC through five stages. Times after the sampling edge from review/clock_gen_timing.sp, inverter chain / RC line:

| corner | CMP | DEC, DEC_B | PRE_B | OCK | first reset after OCK |
|---|---|---|---|---|---|
| slow_cold | 0.90 / 0.88 ns | 1.29, 1.35 / 1.27, 1.31 ns | 1.72 / 1.71 ns | 2.97 / 2.95 ns | 0.30 / 0.36 ns |
| typ | 0.66 / 0.75 ns | 0.98, 1.02 / 1.24, 1.26 ns | 1.34 / 1.59 ns | 2.76 / 2.74 ns | 0.20 / 0.24 ns |
| slow_hot | 1.00 / 1.00 ns | 1.48, 1.54 / 1.46, 1.50 ns | 2.01 / 1.98 ns | 3.14 / 3.12 ns | 0.32 / 0.22 ns |
| fast_cold | 0.45 / 0.61 ns | 0.67, 0.69 / 1.10, 1.12 ns | 0.91 / 1.35 ns | 2.52 / 2.51 ns | 0.14 / 0.25 ns |

The line was not kept. Under the configuration's trapezoidal rule the power and sine31 benches at typ stopped with a time step too small about 1.0 ns after a sampling edge, and sine31 at fast_cold at 171 ns; 3 fF on each weakly driven sense node let an earlier sizing run through, but 2 fF there cost more than 0.1 ns of CMP at slow_cold. With the final sense sizing the ramp at fast_cold read DNL 1.12 LSB (+75 mV read 8 for 9, +125 mV read 10 for 11), against 0.375 LSB with a first sizing (always-on 0.3u/0.5u loads, 12 and 24 um of line), whose always-on loads drew about 30 uW at typ and put the power bench over its limit (5.516 mW). Gear integration read 5.477 mW at typ for the final sizing. Three other forms were dropped on the timing testbench: a line sensed by inverters at mid-rail moved DEC at fast_cold only to 0.87 ns, because an inverter with a slow input is three times slower at slow_cold; several sensed RC stages in series and tapers driven straight from the line were worse; and a strong TRK-switched sense tripped near mid-rail and gave no gain. About 0.7 ns of CMP at slow_cold is spent in sense, buffer and taper stages that run at inverter speed, so CMP at fast_cold stayed near 0.6 ns.

**Preamp output common mode.** Five source fingers lowered the output common mode enough for the window devices, but the gain at slow_hot fell to 2.81 and the end codes at slow_hot (1, 13 and 14) were read one off. Six fingers keep the gain at 2.97 with the output common mode 0.1 V below the eight-finger preamp.

**Power.** With 14-unit preamp tails the power bench read 5.60 mW at typ, over the 5.5 mW limit (slices 4.61 mW, clocks 0.59 mW, review/power_share.sp). Thirteen-unit tails gave 5.44 mW.

**Operating point in mismatch samples.** One mismatch sample at slow_cold stopped at the operating point (a singular matrix at the noise node of a comparator input device). A 100 Gohm shunt on every node (`rshunt=1e11`) converges in that sample and in the fast_cold transient, where 10 Gohm stopped with a time step too small.

**Time step too small on VREFP.** Without tap capacitors the ladder nodes are fast, and the fast_cold ramp stopped with a time step too small on VREFP (at 154 ns, and at 218 and 474 ns after 0.3 pF of decoupling was added at each end, with `rshunt` of 1e12 and 1e11 and with `trtol=3`). A damped trapezoidal rule (`xmu=0.49`) ran the whole ramp at fast_cold, with DNL 0.25 LSB. Gear integration also got further but costs more CPU.

**Transition errors under mismatch.** In mismatch sample 2 at slow_cold the transitions bench read 7 of 60 conversions on the wrong side, all at transitions 3, 5 and 7, some 14 mV inside the right code. Probes showed preamp 5 about 8.5 mV low against its tap, its slice not flagged although its window edge saw 17 mV, and the pair latch choosing the lower slice when both flagged. The same deck without mismatch put every conversion on its side at +-0.25 LSB. The offsets of the preamp, the window's flag and the latch together exceed the 4 mV budget, and this is not resolved.

## The drawn slice pair

layout/slice_pair.py reads netlist/slice_pair.sp and its blocks and draws every device with its netlist size from the kit's PCells. The pair is drawn in six rows, stacked from top to bottom with a channel of Metal4 tracks between each two rows:

| Row | Devices | Pads face |
|---|---|---|
| 0 | preamp loads and tails, window tails | channel 0 |
| 1 | preamp sources | channel 1, the source gate line up to channel 0 |
| 2 | window pairs, preamp inputs and Miller devices | channel 1, the summing and dump currents down to channel 2 |
| 3 | summing and dump diodes, comparator copy, Iref copy and their drain dummies | channel 2, the copies' drains down to channel 3 |
| 4 | comparator and latch PMOS | channel 4, the copies and the first stage's inner nodes up to channel 3 |
| 5 | comparator and latch NMOS, comparator loads | channel 4 |

Each row holds one kind of device and has its tap rail on the side away from the pads. Row 0, whose Activ would reach 20.5 um from that rail, has a second rail on its pad side, which its straps cross on Metal3, so that every part of an N+ or P+ Activ lies within the kit's 20 um of a tie (latch-up rules LU.b and LU.a). A net that must cross a row without a pad there takes a feed slot. The lower slice is placed from the pair's axis outward and the upper slice mirrors it, so neighbouring pairs tile, and the decision latch sits on the axis. The preamp inputs form a common-centroid group with end dummies, the window pairs and the latch's cross pair are interdigitated, and the comparator copy sits beside its diode with Iref beside the copy. The comparator's two halves are drawn alike, and each differential pair of its nets shares one track where the spans allow. Supplies reach the rails in Metal1 from the source bars and join at two spines on each edge (VSS on Metal5, VDD on Metal3). The estimated wire loads are left out of the drawing, and the script writes the schematic that LVS compares (build/lvs/slice_pair.sp) without them. A device that no row lists is placed at the end of the last row of its kind, so a device added to a netlist is drawn before it is given a place.

The extraction of the drawing (`signoff run signoff/slice_pair.toml --only drc,lvs,pex`, read from its netlist) gives the wiring below. The pair measures 167 by 108 um (18,055 um2).

| Net | Wiring (fF) | Estimate or goal (fF) |
|---|---|---|
| upper preamp outputs (upper_outp, upper_outn) | 26.9, 24.0 | 20 |
| lower preamp outputs (POP, PON) | 22.2, 21.1 | 20 |
| IWG of each slice | 14.2, 14.3 | 12 |
| latch inputs (lower_right, upper_left) | 7.9, 8.7 | 8 |
| second-stage outputs of the comparator (oa, ob) | 9.2 to 10.1 | none |
| first-stage nodes of the comparator (da, db) | 3.6 to 4.3 | none |
| hold rails (HOLDP, HOLDN) | 31.1, 29.1 | none |
| all wiring | 652 | 600 |

With the eight pairs extracted, the codes bench at slow_cold read 1 wrong code in 18 conversions without `trtol=20` (the overrange input of +400 mV read 13 instead of 15), and with the configuration's options it reads 4 (signoff sim of codes with a scratch configuration that gives slice_pair its layout, on the drawing with row 0's second tie rail: -100 mV reads 4, +220 and +260 mV read 12, +400 mV reads 13). Earlier cuts of this drawing read codes 5, 7, 13 and 15 one low, the symptom of a low bit that reaches the output register after OCK. Lighter and balanced comparator nodes and a lighter flag path in the upper slices took the count of wrong codes from 15 through 7, 5 and 4 to 1. The converter keeps the schematic pair until the codes bench reads no wrong code.

**Minimum Metal1 area.** The shrunk latch devices (0.25 and 0.3 um wide) left drain landings of 0.084 um2, under the 0.09 um2 rule. Each drain landing is now 0.32 by 0.29 um.

**Wiring of the first drawing.** The long rows put 76 fF on each preamp output (8 fF estimated), about 55 fF on each hold rail, 47 fF on each IWG and 28 fF on each latch node, 1.33 pF in all. With the eight pairs extracted, the comparators flagged 1.9 ns after the sampling edge at slow_cold and the codes bench read no valid row. Wider track spacing cut the coupling from HOLDN to the upper preamp output from 34 to 14 fF.

**Straps across a channel.** In three strips of two rows, each net with pads on both sides of a channel paid the whole channel height for every pad on the far side, and the tap rails between rows and channel added 2.4 to 3.2 um to each strap. The rails now lie on the far side of each row, the tracks of the named nets are taken next to the row that holds most of their pads, with 0.6 um more space to their neighbours, and a row may send a net to the channel on its other side. A narrower track pitch (0.7 or 0.8 um) and swapping the strap metals moved the named nets by 3 fF at most.

**Straps side by side.** A device's gate, drain and source straps ran 0.31 um apart over the whole channel, which put 5.7 fF between the comparator's second-stage outputs and 3.4 fF between a latch node and FLAG_B. The drain bar now lies next to the gate and the source pad sits between gate and drain, so the gate and drain straps are 1.2 um apart.

**A net in two channels.** The first strip layout left the lower preamp's sources on a channel that POP did not reach, and LVS reported POP and PON each short of a PMOS drain. The comparator's CMP line split the same way when the first stage moved. Every net with pads in two channels now has a feed or is sent to the far side of its row.

**Packing the tracks.** Letting every net take any free track cut channel 4 from 10 to 9 tracks but put FLAG_B beside a latch node, which raised the node from 10.0 to 11.7 fF. The critical nets keep the tracks on their own side, and only nets with a weak pull take a free track across the channel.

**Metal2 landings on end.** Via landings stood on end so that a strap of the same metal can pass at the next pad. On Metal2 they came within 0.21 um of the drain bar of small devices (M2.b), so Metal2 landings at pads lie flat and only those at rails stand on end.

**Comparator offset from the wiring.** The comparator nodes carry no estimated wire load in the schematic. With 13 to 16 fF on the second-stage outputs and 6 to 8 fF on the integrating nodes of the first stage the converter read 0 or 8 for every input at slow_cold, and when those integrating nodes differed by 1.8 fF it read 10 for every input, the OR of the rows. With the comparator nodes' wiring taken out of the extracted netlist the codes bench read no wrong code, while taking out the wiring of CMP, CMP_B, DEC, DEC_B and the hold rails left 13 wrong codes. The comparator's halves are now drawn alike, its first stage sits beside its loads, and the nets of the two slices that race each other (second-stage outputs, FLAG, FLAG_B, the sense nodes and the row outputs) share one track each, so the upper slice is no heavier than the lower one.

**Tie reach of row 0.** With one tap rail on the far side of each row, the N+ Activ of row 0's preamp and window tails, at the foot of a row that the preamp loads' rppd make 20.5 um high, lay up to 20.52 um from the substrate tie, in 14 shapes, beyond the 20 um of LU.b. The kit's KLayout deck grows the ties by 20 um and flags only the shapes that touch none of them, so the drawing passed its DRC, while the rule holds for every part of the Activ. Row 0 now has a second rail on its pad side, and layout/tie_reach.py measures every part after each drawing, so that `make layout` fails on a miss: LU.b at most 19.72 um (in row 5) and LU.a at most 5.99 um. A second rail on row 5 as well, for margin, put 0.8 fF more on each comparator second-stage output and 9 fF more wiring in all, and the codes bench with eight extracted pairs read 8 wrong codes in 18 at slow_cold instead of 4 (codes 5, 6 and 7 read 4, 12 read 10, 13 to 15 read 12), so only a row whose Activ would lie beyond the reach gets one. With row 0's rail the pair's wiring is 652 fF against 642 fF, each preamp output carries 0.35 fF more, and pair_decision on the extracted pair reads 1.996 ns at slow_cold and 1.998 ns at slow_hot (signoff sim of signoff/slice_pair.toml).

## Attempts at missed limits, continued

**transition_yield.**
2. Revised comparator in its block bench: no wrong flag over 30 samples at slow_cold, offset sigma 0.050 IB.
3. Revised slice in the converter (1x copies with boosts, reference block, footed ROM, later DEC and OCK): mismatch sample 2 at slow_cold put 7 of 60 conversions on the wrong side, at transitions 3, 5 and 7; no sample passed. A 2u/0.6u latch cross pair changed nothing, and removing the boost left no row in time.
4. The slice as committed (six source fingers, 13-unit tails, OCK four stages later): 3 of 10 samples pass at slow_cold, 1 of 10 within 0.25 LSB, the worst bound 1.35 LSB. The latch path alone measures 1.82 mV sigma over 20 samples at slow_cold (review/decision_latch_resolve.sp), partly because a flag that arrives after DEC gives its slice a head start.

**sine_error.**
4. Revised preamp, comparator and clock generator with half-size latch copies: 15 wrong codes on the codes bench at typ.
5. The revised slice as committed: 1 LSB at all four corners (met), aperture lag 0.50 to 0.66 ns.
6. The same slice with a damped trapezoidal rule (`xmu=0.49`), in CI and again with `trtol=20`: sine31 at fast_cold stops with a time step too small, at 47 ns and at 66.6 ns. With 10 pF on each reference pin it stops at the same 66.6 ns, on CLK instead of VREFP, so the reference node is not the cause.
7. Gear integration at fast_cold (`signoff sim`, options otherwise as in the configuration) runs the whole record and reads 2 LSB, aperture lag 0.555 ns. The 2 LSB errors are in the first conversions of the record (code 10 for an ideal 8 at +20.7 mV on the falling slope), and the later ones are within 1 LSB. Trapezoidal integration with the reference pins tied to ideal sources also runs through and reads 7 LSB, at conversions 2 and 6, where two rows that are not neighbours rise together (code 5 is the OR of the Gray words of 2 and 4). The fast_cold sine is therefore missed, not only unmeasured, and the early conversions at fast_cold are sensitive to the integration, which points at a close race between the flags and DEC there.
   A probe of the gear run shows the bias and reference lines steady from the first conversion and the held value right (22.6 mV held for 20.7 mV at the pin, where code 10 was read), so the slices still decide on the previous, higher level. The strobes come from inverter chains, about twice as fast at fast_cold as at slow_cold (DEC 0.65 ns against 1.25 ns after the sampling edge), while the preamp and IWG settle with rppd loads and MOS capacitance, which speed up much less.
8. CMP and DEC from the RC line, first sizing (CMP 0.58 ns and DEC 1.02 ns at fast_cold in the converter): the trapezoidal rule ran the fast_cold record through and read 2 LSB, aperture lag 0.63 ns. Every 2 LSB error followed a step of 200 mV or more, with three neighbouring slices still flagged at DEC on the side of the previous sample (4, 5 and 6 for an ideal 7 after a sample at code 1), whose two pair latches raised rows 4 and 6, which OR to code 5. The flags are taken at CMP, so CMP at fast_cold must come later still.
9. The RC line, final sizing (CMP 0.61 ns and DEC 1.10 ns at fast_cold): gear integration read 1 LSB at fast_cold (aperture lag 0.36 ns) and at typ (0.40 ns), the trapezoidal rule 1 LSB at slow_cold and slow_hot, but the trapezoidal rule stopped at typ and fast_cold, and the ramp at fast_cold read DNL 1.12 LSB, so the line was not kept (see the strobes above).

**pair_decision.**
3. Revised slice: 1.99 ns at slow_cold and slow_hot, because the wrong slice wins. Preamp 9 is still recovering from its 590 mV overdrive at the sampling edge (its output crosses zero about 0.1 ns after the edge at typ), so the upper slice's window current rises late. A lone winner's row rises 1.8 ns after the edge at slow_cold.
4. The extracted pair: 1.99 ns at slow_cold and slow_hot.
5. The six-row drawing, extracted: 1.99 ns at slow_cold.
6. CMP and DEC from the RC line (DEC 1.27 ns at slow_cold): 1.99 ns at slow_cold, unchanged.

**Flag kick (review/slice_step.sp and the comparator testbench, slow_cold).**
1. Half-size dummy switches driven by FLAG (1u/0.13u): peaks of +44% and -27.5%. The kick comes from the copies' drains swinging between VDD and the latch node and from the copies' channels changing state, not from the switches' own charge.
2. A grounded-gate cascode between each copy and its switch (4u/0.13u): +34.5% and -20.8%, with up to 1.0% left at a strobe. With the switch open no current flows, so the copy's drain still rises to VDD.
3. Switches of 1 um: +36.8% and -30%.
4. A compensating capacitor from an inverted FLAG_B edge onto IWG: a 2 fF MIM capacitor gave the best figures (+19.4% and -30.1% at slow_cold, +38.7% and -27.4% at fast_cold, at most 0.8% left at a strobe, codes at slow_cold and fast_cold without error, 5.449 mW at typ), and a 1u/0.25u MOS capacitor +24.7% and -29.7%. Neither changed the wrong and missing flags of slice_step, which come from settling, and a capacitor driven from FLAG directly arrived one gate early and doubled the peak. The comparator was left as it was.

**logic_setup_slack (0 ns).** flow/constraint.sdc takes the planned slow timing: the ROM rows are valid 2.1 ns after the sampling edge and OCK rises at 2.6 ns, so the rows arrive 0.5 ns before OCK, and they are held 0.15 ns after it. Each attempt is a run of `make flow`, timed at the slow Liberty corner (1.08 V, 125 C) with a 5% derate and 50 ps of clock uncertainty.
1. The stock flow with buffers on every port: -0.48 ns. The worst path runs from G3 through the input buffer, two XNORs and the hold mux into D1 (0.77 ns), against a setup time of 0.19 ns.
2. Output buffers only, because the rows come straight from the ROM as in the transistor view: -0.40 ns. Hold reads +0.13 ns at the fast corner and the router leaves no violation.
3. A scratch variant that registers the Gray word and decodes it after the flops (the same codes at D, the logic bench and the vector test pass): -0.14 ns. What is left is V through the select of four muxes (0.44 ns) and the setup time, so the planned 0.5 ns is too short for a flop with a hold mux at this corner. The variant was not kept, because the transistor view decodes ahead of the flops.
   The clock generator as built raises OCK 2.97 ns after the sampling edge at slow_cold (review/clock_gen_timing.sp), 0.37 ns later than planned, and the rows reset 0.25 ns after OCK. Timed again on the routed layout of attempt 2 with the rows 0.87 ns ahead of OCK, the worst setup slack reads -0.03 ns. The input delays must come from measured ROM and OCK times at the slow corners before the row can be met.

**Boost peak at fast_cold_wcs.** The NMOS switch gates peak at 1.51 V at fast_cold and 1.53 V at fast_cold_wcs after each kick (review/track_hold_dc.sp). Boost capacitors of 2.0 um instead of 2.3 um lowered the peak only to 1.49 and 1.51 V, and the track time constant at 0.60 V per side grew to 0.39 ns at slow_cold and 0.43 ns at slow_cold_bcs (0.35 ns there with 2.3 um), so the capacitors were kept at 2.3 um and the crossing stays listed.

**Both rows at the ROM at fast_cold (DR8).** review/backend_chain.sp at fast_cold reads code 8 for every current difference from +5% to -5% between slices 7 and 8, because PRE_B follows DEC by only 0.27 ns there and both rows are still high when the ROM evaluates. Two more strobe stages before PRE_B (0.37 ns after DEC at fast_cold, 0.74 ns at slow_hot) changed nothing: with a 5% difference the losing latch node still sat at 0.77 V at the evaluation, against the sense threshold of about 0.42 V, so the latch itself resolves too slowly at fast_cold, where the copy currents are twice those of slow_cold. The stages were taken out again, and the case stays listed (review_dr8).

**A cell twice in a deck.** A listed cell that a deck also uses outside slice_pair was written twice, once with slice_pair's schematic and once on its own, and ngspice kept the first copy with a "redefinition" warning: the decision latch in every converter deck (the latches between pairs) and the preamp in the pair_decision deck (its load preamps). netlist/slice_pair.sp now includes decision_latch.sp and netlist/slice.sp includes preamp.sp, and signoff/harflash.toml no longer lists either, so each reaches a deck once. signoff/slice_pair.toml keeps both listed, because its schematic for LVS carries neither. With the pair extracted, the converter configuration must list both again.


## Error model

The model takes the window and reference currents of every slice from a DC sweep of the whole converter (benches/model/front_dc.sp), which instantiates the converter exactly as the converter benches do, clock buffer first. Every device then takes the same mismatch draw as in those benches for the same seed. This was checked by solving the operating point at -400 mV with seed 4 at typ in the composed codes deck and in the model's deck: the copy loads of slices 6 and 11 read 0.162969 and 0.160133 V in both. The track-and-hold, kickback and memory come from a step bench of the front end with all fifteen preamps on the hold node (benches/model/front_step.sp), the comparators' thresholds from a bench of sixteen comparators on the reference line (benches/model/comparators.sp), and the noise from .noise of the front end in track. These three have draws of their own, so they describe a sample of the same statistics, not the converter's own devices. At slow_cold one model run took about 45 s of CPU with a 5 mV sweep, eleven step conversions and seven bisection steps (front_dc 8 s, front_step 11 s, comparators 21 s, noise 1 s, and the loading of the kit), and about 31 s at slow_hot after the cuts below.

**Comparator bench too slow and not converging.** The first comparator bench bisected each threshold with a transient of its own after every `alter`, and took 125 s at slow_cold, most of it in the failed gmin and source stepping of each new operating point. It now stops just before CLK rises in each conversion, reads the flags, moves the trials and resumes, so the operating point is solved once (21 s). In one sample at slow_cold the operating point still failed with the converter's 1e11 shunt, and 1e9 on this bench alone lets it converge. At slow_cold PRE_B rose 2.46 ns after the bench's first edge, after the end of the first transient, so the flags are now read just before CLK rises.

**A transition outside the sweep stopped the model.** At slow_cold sample 8, slice 3 flags at every input below -0.22 V, so transition 1 never happens inside the sweep and the model stopped. A transition that never happens is now placed at the sweep's end on its side, so its error reads at least the distance to that end.

**Latch offsets (not kept).** A bench of sixteen comparators and fifteen latches on ideal copy drives bisected each latch's edges in one transient. With a chain of trials that set all fifteen differences at once, the absolute levels drifted by up to 50 mV of trial, slices at the top stopped flagging and the edges ran to the end of the span. With the odd latches bisected first and the even ones next, each latch's lower edge and the steps that left it unresolved gave offsets up to 0.33 IB and bands of 1 to 14 mV of copy load. With those offsets the model's transitions at typ lay further from the transistors' than without them (samples 2 and 3, up to 0.30 and 0.17 LSB outside the transistors' brackets against 0.15 and 0.15 without), so the bench was not kept and the model takes no latch offset. The latch's unresolved band now comes from the bench below.

**Unresolved band of the decision latch.** benches/model/latch.sp holds two comparators, the latch between them and the two outer latches, with each window diode set by an ideal source to the reference line plus a common level and half a trial difference. The common level comes from a DC sweep of the same deck, so that each copy load lies above its reference load by the median margin of the converter's own transitions (the crossing of neighbouring copy loads in the model's DC sweep, 8 to 25 mV over the samples). The balance of the latch's outputs is bisected first, the common level is lowered by half the trial there, so that the weaker slice keeps the margin at the balance, and then the least trial at which the upper row is read and the least at which the lower row is no longer read are bisected. The band is half the copy-load difference between those two trials.
- A first cut read the rows 20 ps after PRE_B rises. At slow_cold the rows of a close pair rise only after PRE_B, so a pair at its balance read neither row and the bench stopped. The ROM pulls its columns wherever a row is up between PRE_B's rise and the Gray decode before OCK, so a row now counts where it is up 20 ps after PRE_B or 0.3 ns before OCK.
- With a fixed common level of 20 mV and then 30 mV of trial below the reference the band read 24 and 32 mV of copy load at typ, so the band depends on the level, and the level is now taken from the converter's transitions.
- The latch's own offset in this bench reads up to 16 mV of copy load. It is printed and not taken, as above.
- Figures (signoff sim of the model bench, schematic): slow_cold 0 to 1.2 mV over the nominal devices and ten samples, slow_hot 1.2 to 8.4 mV, typ 3.7 to 11.2 mV (nominal and samples 1 to 3). The model's SNDR moved by under 0.1 dB at the slow corners. About 10 s of CPU a run.
- The model_agreement records of the CI run of a064e20 point the same way: every transition that missed there did so on the side that the OR of the two Gray words gives, which is what an unresolved band does. With the band, the model's transitions of samples 1 to 3 lie 0 to 0.17 LSB outside the transistors' brackets from two runs, against 0 to 0.16 without it, and with a 32 mV band (the 30 mV common level) within 0.10 LSB in samples 2 and 3 but 0.34 LSB at transition 4 of sample 1. So part of the transistors' misses is the unresolved band, and the rest follows the flags' timing, as DR17 says.

**model_agreement (0.15 LSB), attempts.** Each is a run of the model_agreement bench at typ or the same comparison on its records.
1. Transitions at the plain crossing of neighbouring copy currents, without the pedestal, sample 1: 1.39 LSB. Transitions 4, 9 and 13 lay more than 0.15 LSB from the model's, with all four points of each on one side, and the flag margins of the slices at those transitions were 0.13 to 0.30 IB, so no flag was missing.
2. The model as kept (pedestal, track-and-hold, comparator thresholds, no latch offset), samples 1 to 3 with the +-0.05 and +-0.15 LSB points: 1.03 and 0.87 LSB in samples 2 and 3 (transitions 5, 8, 11 and 12, and 7 and 11). In sample 1 the converter deck stopped with a time step too small on CLK at 239 ns, so it gave no value. With the +-0.15 LSB points alone (below) the three samples read 1.02, 1.03 and 0.87 LSB.
3. Latch offsets and unresolved band from the latch bench above, samples 2 and 3, compared with the records of attempt 2: further from the transistors, not kept.
4. The unresolved band of the latch bench kept above, without latch offsets (CI run of commit ec3bf16): 1.39, 0.86 and 0.87 LSB. Samples 1 and 2 now agree at 14 of 15 transitions against 10 and 10 before, and sample 3 at 13 as before. Transition 4 of sample 1, which agreed before, misses: the model puts it at -174.28 mV and the transistors read code 3 at -168.29 mV.
The +-0.05 LSB points were dropped from the bench, because with them the whole CI took 10,797 s of CPU (180 core-minutes, commit d14c97c on a fresh clone with nothing else running), at the budget, and they only refine a figure that the row judges at 0.15 LSB. The next CI run (commit 9616812, fresh clone, nothing else running) still took 11,748 s of user and 50 s of system CPU (197 core-minutes), every bench about 10% slower than in the run before, so the CPU time of one commit moves by about a tenth between runs. sine31 was then cut to 32 conversions (four periods of the sine, 0 wrong codes over 1 LSB at typ with an aperture lag of 0.53 ns), and the model bench to a front-end sweep at 8 mV steps, a step bench without the +-0.15 V pedestal levels and five bisection steps of the comparators (about 31 s a run at slow_hot against 43 s). The CI run of commit a064e20 that followed took 12,244 s of user and 55 s of system CPU (205 core-minutes), with the ramp at 880 s and a transitions sample at 461 s a run against 727 and 361 s in the run of d14c97c, so the machine ran about a fifth slower again and the cuts did not show. The budget stays open (cpu_budget in signoff/pending); the remaining levers are the benches of the locked rows themselves. The misses are of the size of DR17's latch head start, which depends on when each flag of the converter's own devices rises, and which no block bench with draws of its own can give. Closing the row needs the latch to decide on currents that do not depend on flag timing (DR17, DR19).

**cpu_budget (180 core-minutes), the maximum time step.** The converter decks step at most 50 ps, and about three quarters of a ramp's 13,321 time points sit at that limit, so a longer limit was the one option left that could cut the two benches that take two thirds of the CPU. Each attempt ran the transitions bench on samples 1 to 4 at slow_cold through `signoff sim`, against the records of the CI run of a064e20:
1. 100 ps: 273 to 283 s a sample against 481 to 506 s, but 15 of 240 conversions read other codes, some far off (sample 4 read 10 and 13 for inputs next to transition 1), so 50 ps is not converged for a converter whose far slices sit this close to their flag thresholds. Not kept.
2. 75 ps: samples 3 and 4 stopped with a time step too small on CLK (sample 3 at 215 ns). Not kept; the codes bench at slow_cold read no wrong code.

**sndr (23.5 dB), model figures.** signoff sim of the model bench, ten samples each, schematic block benches: at slow_cold nine samples read 23.48 to 24.36 dB and sample 8 reads 17.6 dB, because slice 3's window current far from its window sits at its reference and it flags at every input below -0.22 V, which ORs its Gray word into the code. At slow_hot eight samples read 22.2 to 23.9 dB and samples 3 and 9 read 7.7 and 11.3 dB, because at several transitions the window current of both slices lies within 0.02 IB of the flag threshold, so neither flags and the register keeps the previous code. The nominal devices read 24.6 dB at typ and 24.2 dB at slow_hot. Both failures are the flag margins of DR16. Two reference levels were tried through the model alone, ten samples at each slow corner, and not kept:
1. Reference tail at 4.75 units instead of 5 (Iref 1.19 IB): slow_hot 22.2 to 23.9 dB, so the missing flags at the transitions are gone but nine samples still read under 23.5 dB; slow_cold 23.54 to 24.30 dB in eight samples, and samples 7 and 8 read -21.9 and 11.4 dB because far slices now flag.
2. Reference tail at 4.5 units (Iref 1.125 IB): slow_hot down to -17.8 dB and slow_cold sample 7 stuck at one code, both from far flags.
No single reference level serves both margins, because the window current at a transition (1.30 to 1.47 IB) lies too close to a far slice's (about 1.03 IB) for the flag spread. The fix is the one of DR16: a larger window current at a transition with the reference midway.

**Linear errors barely move the SNDR.** The model's memory, droop and track-and-hold lag act on a sine as a linear filter, a small change of amplitude and phase, so they cost little SNDR at 100 MHz although each output code lies further from the input's ideal code at the edge. Candidates for the planted circuit fault were run through the model at typ on the nominal devices against 24.61 dB: hold capacitors at a third of their area 25.01 dB, dummy switches at full size 24.52 dB, Miller neutralisers on the wrong outputs 24.75 dB (memory fraction 0.027 to 0.042), the NMOS gate driver of the track-and-hold at a tenth 24.58 dB, one ladder segment 70% long 23.89 dB, preamp loads at twice their length 1.55 dB. The planted fault is one ladder segment ten times too long (a slipped decimal point), 14.88 dB, which the project's row sndr_nominal catches, because the locked SNDR row is missed on its own.

## Decision path, second revision

**Transition offset of the slice pair.** `make offsets` (scripts/offsets.py) runs the pair_decision deck with its input from a DC level and bisects transitions 8, 9 and 10 in turn, eight steps each over +-20 mV, reading the held value 1.0 ns and the rows 2.5 ns after each sampling edge (slow_cold). Each transition is given on the held input, the pin's level plus the pedestal of the last step. For a block group's share the deck runs on a copy of the netlist with `mm_ok=0` on every device outside the group; the kit then draws another sequence for the group, so a share is a sigma of its own samples, not a part of each sample. Baseline on the revised slice, before any change of this revision:

| mismatch in | samples | sigma | budget |
|---|---|---|---|
| every block | 30 | 4.19 mV (4.39, 3.60 and 4.65 mV at transitions 8, 9 and 10) | 4.0 mV |
| preamps | 10 | 3.71 mV | 3.2 mV |
| windows | 10 | 1.73 mV | 1.0 mV |
| comparators and reference | 10 | 1.87 mV | 1.0 mV with the latch |
| decision latches | 10 | 0.06 mV | |
| track-and-hold, ladder, bias and clocks | 10 | 0.16 mV | 1.0 mV |

With 4.19 mV of static sigma a sample would pass the 0.35 LSB yield row at nearly every transition, yet the transitions bench fails 7 of 10 samples at slow_cold. Its misses therefore come from the dynamics that this bench leaves out: the previous conversion, 28 mV away on the other side of the transition, the flags' timing into the latch, and the row read at OCK rather than 2.5 ns after the edge. The latch alone adds almost nothing once it has had 1.2 ns to settle.

**First cuts of the decision path (not in the converter).** Each block of the plan's second revision was cut on its own and measured on its testbench at slow_cold first. The figures are in the design review under DR14 to DR20. Three results decide what comes next.
- A preamp reset (a 1u PMOS across the outputs, released 1.54 ns or more before the next edge) brings the preamp's own memory to 0.43 mV with an ideal hold, but the real track-and-hold starts to move only 0.25 ns after CLK rises and is still about 200 mV from the new value at the release, so the preamp saturates again and 2.8 mV of memory is left at CMP. pair_decision stayed at 1.995 ns with the wrong row. A 1.5u switch read 0.25 mV but 5.509 mW at typ, and a release at 3.0 ns (against the 2.5 ns budget) left 1.23 mV. The track-and-hold must settle sooner first.
- Copies switched into the latch by a phase from DEC to strobe 11, with a boost of half the reference diode and the row as one AOI gate on the sense nodes and the neighbours' flags, put the winner's row at 1.67 to 1.69 ns in the back-end chain at slow_cold and read each case on its own side there. At fast_cold -0.5% still read the wrong side, the converter drew 5.859 mW at typ against 5.5 mW (every latch fed every cycle), and DEC now came before CMP, so seed 1 read a latch offset of -4.17 mV. Half-size copies resolved too slowly, and sense inverters with a 0.6 V trip read neither side.
- A first pair of 8u/0.25u in the comparator cut the threshold shift from 2 fF of imbalance to -0.15/+0.11 IB (0.05 is the budget) and decided 0.1 IB in 0.47 ns. Doubling the load resistors met the imbalance budget (-0.05/+0.03 IB) but the load node did not settle by CMP. The threshold's spread over 30 samples is 0.070 IB today and 0.082 IB with the wider pair, twice the budget, and part of it is IWG, which settles with 0.33 to 0.42 ns and leaves about 20 mV of the previous strobe's load voltage at CMP after a large step.

