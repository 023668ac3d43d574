# harflash datasheet

harflash is a 4-bit, 250 MS/s flash ADC hard macro on IHP SG13G2 for the baseband of a low-IF receiver. You can use it as the fast coarse converter of an RSSI path, an AGC loop or an FSK demodulator. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C, with no trim and no calibration, except with fast transistors at 1.08 V and 85 C, where it fails (see Open rows).

The converter selects the nearest level in the current domain. A boosted transmission-gate track-and-hold samples the differential input on the falling edge of CLK. Fifteen preamplifiers compare the held value with the thresholds of an rppd ladder, and each of sixteen slices turns the outputs of its two bounding preamplifiers into a window current that is high only while the input lies in its code's window. A clocked current comparator in each slice flags the slice whose current exceeds a mirrored reference, and a decision latch between neighbours keeps the larger current. The winning row drives a Gray-coded NOR ROM directly, and the Gray word is decoded and registered in sg13g2_stdcell flops.

```
VINP,VINN -> track_hold -> HOLDP,HOLDN --+--> preamp 1..15 --> window 0..15 --> current_comparator 0..15
VREFP,VREFN -> ladder -> TAP1..TAP15 ----+                                          |
                                               decision_latch between neighbours <--+
                                                        |
                                    row c --> ROM (Gray G3..G0, valid V) --> output register --> D[3:0]
CLK -> clock_gen -> track, strobe, latch, ROM and register phases, DCLK
```

The status of the macro is not yet signed off. Every analog block is transistors and converts its code centres, the slow ramp and, at three of four corners, the 31 MHz sine within the specification's limits on the schematic. The rows that depend on mismatch, on the decision time of the drawn slice pair and on the error model are open and are listed at the end with their figures.

## Pins

| pin | direction | description |
|---|---|---|
| VINP, VINN | analog input | 0.64 to 0.96 V per side, common mode 0.8 V, driven from 50 ohm per side |
| VREFP, VREFN | analog input | 0.96 V and 0.64 V from the receiver's reference, about 100 uA |
| CLK | input | 250 MHz, 50% duty cycle. The input is sampled on the falling edge |
| RST_B | input | asynchronous reset of the output register, active low |
| D[3:0] | output | binary code straight from flops, changes just after DCLK rises |
| DCLK | output | data clock. Capture D on its falling edge. The power figure holds with 50 fF on DCLK |
| VDD, VSS | supply | 1.08 to 1.32 V |

Full scale is 0.64 V peak-to-peak differential, so one LSB is 40 mV. The ideal transitions lie at (k - 8) x 40 mV for k = 1 to 15. An input beyond either end reads code 0 or 15.

## Electrical characteristics

Corners: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, worst-case passives), slow_hot (ss, 1.08 V, 85 C, worst-case passives) and fast_cold (ff, 1.32 V, -40 C, best-case passives). Mismatch rows use ten fixed-seed samples. Min, typ and max are taken over the corners and samples at which each row is run. The source names the netlist that the figure comes from. The source column says whether a figure comes from the schematic, an extracted layout or the error model.

| parameter | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|
| wrong codes over the code centres and both overranges (codes) | 0 | 0 | 0 | | 0 | schematic |
| largest DNL on a slow ramp at 250 MS/s (ramp) | 0.250 | 0.250 | 0.375 | LSB | 0.5 | schematic |
| missing codes on the slow ramp (ramp) | 0 | 0 | 0 | | 0 | schematic |
| largest code error, 31 MHz full-scale sine (sine31), typ, slow_cold, slow_hot | 1 | 1 | 1 | LSB | 1 | schematic |
| the same at fast_cold | | | | LSB | 1 | no value: the run stops with a time step too small at 66.6 ns |
| aperture lag of the 31 MHz codes (sine31) | 0.505 | 0.53 | 0.585 | ns | | schematic |
| samples with every transition within 0.35 LSB, slow_cold (transitions, 10 samples) | | 30% | | | 95% | schematic |
| the same within 0.25 LSB (stretch) | | 10% | | | 95% | schematic |
| sampling edge to a valid row, 5 mV apart, slow_cold and slow_hot (pair_decision) | 1.994 | | 1.996 | ns | 1.6 | schematic |
| the same on the extracted pair, signoff sim of signoff/slice_pair.toml at slow_cold and slow_hot, drawing of this revision | 1.996 | | 1.998 | ns | 1.6 | extracted pair among schematic blocks; not measured in the CI run, which reads 1.996 to 1.998 ns on the schematic pair |
| power at 1.2 V, 27 C, full-scale sine, ladder and clock buffers included, 50 fF on DCLK and 20 fF on each D (power) | | 5.458 | | mW | 5.5 | schematic |
| bias start-up after a supply ramp of 10 ns or 100 us (startup) | 410 | 610 | 828 | ns | 1000 | schematic |
| SNDR, -0.5 dBFS, 100 MHz, slow_cold and slow_hot, ten samples each (model) | 5.4 | | 24.4 | dB | 23.5 | model |
| the same on the nominal devices, typ (model, project row) | | 24.6 | | dB | 23.5 | model |
| model transitions against the transistors' at typ, three samples (model_agreement, CI run of commit ec3bf16) | 0.86 | | 1.39 | LSB | 0.15 | model and schematic |
| input-referred noise, typ (model) | | 0.005 | | LSB rms | | estimate from .noise |
| output logic: failed checks and unknown outputs after reset (logic_bench) | 0 | 0 | 0 | | 0 | RTL in Icarus |
| output logic: setup slack at the slow Liberty corner, 5% derate (flow) | | -0.40 | | ns | 0 | routed logic |
| output logic: hold slack at the fast Liberty corner (flow) | | 0.13 | | ns | 0 | routed logic |
| output logic: detailed-route violations (flow) | | 0 | | | 0 | routed logic |

The figures come from the CI run of commit a064e20 (`signoff run signoff/harflash.toml` and `signoff run signoff/slice_pair.toml` on a fresh clone), whose netlists and benches are those of this datasheet. The SNDR figures are the error model's, with block parameters from the schematic at each corner and sample. The noise estimate is the model's noise_rms_lsb_estimate at typ, about 0.18 mV, from .noise of the track-and-hold and one preamp in track.

## Timing

![CLK, DCLK and D](timing.png)

The input is sampled on the falling edge of CLK. The output register takes the code on the rising edge of OCK, which DCLK follows through a pad driver, and D changes just after DCLK rises. Capture D on the falling edge of DCLK. A code is read 4.90 ns after its sampling edge at typ, at the second DCLK falling edge, so the latency is two conversions. The diagram is from the codes bench at typ on the schematic, in the CI run of commit a064e20. The measured times in the table below come from review/clock_gen_timing.sp and a probe of pair_decision at slow_cold on the schematic.

| event after the sampling edge | slow plan | measured |
|---|---|---|
| CMP rises, comparators decide | 0.9 ns | 0.84 ns at slow_cold |
| DEC rises, latches decide | 1.2 ns | 1.27 ns at slow_cold |
| one-hot row valid, 5 mV apart | 1.5 ns (limit 1.6 ns) | 1.99 ns at slow_cold, open |
| OCK rises, D changes | 2.6 ns | 2.97 ns at slow_cold, DCLK 2.90 ns at typ |

## Power

Power at 1.2 V, 27 C and 250 MS/s with a full-scale sine is given in the table above. It holds with 50 fF on DCLK and 20 fF on each D, and it includes the sg13g2_buf_8 that drives CLK in the power bench. The macro's own driver charges DCLK from VDD, so every load C on DCLK beyond those 50 fF adds C x VDD^2 x 250 MHz to the figure, and a 1 pF load on DCLK takes the macro over the 5.5 mW limit. The share of each block group comes from review/power_share.sp at typ on the schematic (`make power_share`, doc/power_share.csv).

![power by block](power_share.png)

| block group | power |
|---|---|
| slices (preamps, windows, comparators) | 4.45 mW |
| clock generation and switch drive | 0.60 mW |
| track-and-hold | 0.11 mW |
| bias and reference | 0.07 mW |
| output register | 0.07 mW |
| ROM | 0.06 mW |
| ladder, from VREFP and VREFN | 0.03 mW |
| decision latches | 0.01 mW |

## Static and dynamic performance

The transfer curve, DNL and SNDR below come from the error model (model/), which converts long records through a behavioural copy of the converter with parameters from block benches at the corner and mismatch sample. Its window and reference currents come from a DC sweep of the converter's own devices, and its track-and-hold, kickback, memory, comparator thresholds and noise from block benches. The noise is an estimate from .noise, because ngspice has no periodic noise analysis. The model takes the unresolved band of a decision latch from a bench of two comparators and their latch at the converter's transition level (0 to 1.2 mV of copy load at slow_cold), and no latch offset. The plots show the worst of ten samples at slow_cold, from `make model` on commit 774ecce (the model bench through `signoff sim`, then `python3 -m model sweep`).

![transfer curve](transfer.png)

![DNL by code](dnl.png)

![SNDR against input frequency](sndr_frequency.png)

![spectrum at 100 MHz](spectrum_100mhz.png)

At slow_cold nine of the ten samples read 23.47 to 24.36 dB at 100 MHz, and sample 8 reads 17.6 dB at every frequency, because slice 3's window current far from its window sits at its reference, so it flags at every input below -0.22 V. At slow_hot eight samples read 22.2 to 23.9 dB and samples 3 and 9 read 5.4 and 11.6 dB, because at several transitions neither slice's window current reaches the flag threshold and the register keeps the previous code. The model's transition yield over 1000 draws from the statistics of the ten slow_cold samples is 42% within 0.35 LSB and 21% within 0.25 LSB, which sample 8 drags down.

| input frequency | worst SNDR of ten samples, slow_cold (model) |
|---|---|
| 9.9 MHz | 15.20 dB (seed 8) |
| 31 MHz | 15.36 dB (seed 8) |
| 50 MHz | 15.67 dB (seed 8) |
| 75 MHz | 16.37 dB (seed 8) |
| 100 MHz | 17.60 dB (seed 8), 23.47 dB without seed 8 |
| 125 MHz | 19.01 dB (seed 8) |

On the schematic, the slow ramp gives a DNL of at most 0.375 LSB and no missing code at every corner, and the 31 MHz sine gives codes within 1 LSB of ideal at typ, slow_cold and slow_hot (table above).

## Decision time

![decision time against overdrive](decision_overdrive.png)

The decision time is measured from the sampling edge to a valid one-hot row of the slice pair between slices 8 and 9, with its neighbours as loads, after a full-scale sample on the far side (`make overdrive`, doc/decision_overdrive.csv, schematic at slow_cold). Up to 10 mV of overdrive the wrong row wins, so the figure is the end of the hold phase. The preamp still recovers from the previous full-scale sample at the sampling edge.

## Layout of the slice pair

![slice pair layout](slice_pair_layout.png)

The slice pair (two slices, their comparators and the latch between them) is drawn by layout/slice_pair.py in six rows, 18,055 um2 (167 x 108 um). It has no error in the kit's KLayout DRC deck and matches its schematic in LVS (134 devices, 25 ports). Every part of its N+ Activ lies within 19.72 um of a substrate tie and every part of its P+ Activ within 5.99 um of a well tie, against the 20 um of the kit's latch-up rules LU.b and LU.a (layout/tie_reach.py on the drawing of this revision). The converter benches still simulate the schematic pair, because the converter with eight extracted pairs reads four wrong codes in 18 at slow_cold (`signoff sim` of codes with a scratch configuration that gives slice_pair its layout).

## Open rows

Each open row is listed in signoff/pending with its reason and figure, and doc/design_notes.md records every attempt.

| row | limit | best figure | cause |
|---|---|---|---|
| sine_error at fast_cold | 1 LSB | no value under the configuration's integration; 2 LSB with gear | the strobes come too early at fast_cold for the preamp's recovery after large steps |
| transition_yield | 95% | 30% (3 of 10 samples) | the latch follows flag timing, and the flags sit close to the window current at a transition |
| pair_decision, pair_decision_extracted | 1.6 ns | 1.99 ns | the preamp remembers the previous full-scale sample, so the wrong row wins |
| sndr | 23.5 dB | 5.4 dB worst (17.6 dB at slow_cold) | missing and far flags from thin flag margins |
| model_agreement | 0.15 LSB | 0.86 LSB (CI run of commit ec3bf16) | the latch's head start, which the model's block benches do not carry |
| logic_setup_slack | 0 ns | -0.40 ns | the planned 0.5 ns from the ROM rows to OCK is shorter than the decode, the hold mux and the flop's setup |
| operation at ff, 1.08 V, 85 C | every code correct | fails: wrong codes | the preamp inputs enter triode at the low supply |
