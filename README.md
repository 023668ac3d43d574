# harflash

harflash is a 4-bit, 250 MS/s flash ADC hard macro on IHP SG13G2 for the baseband of a low-IF receiver, where it serves as the fast coarse converter for RSSI, the AGC loop or FSK demodulation. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C, with no trim, except with fast transistors at 1.08 V and 85 C, where it fails (see the open rows of doc/datasheet.md and corner_crossings in signoff/pending). It selects the nearest level in the current domain: each of sixteen slices turns the held input and its two ladder thresholds into a window current that is high only while the input lies in the slice's code window, a clocked current comparator flags the slice whose current exceeds a mirrored reference, and a decision latch between neighbours keeps the larger current. The one-hot row drives a Gray-coded NOR ROM directly, with no thermometer code or encoder.

This is the revised slice. Every analog block is transistors, and on the schematic the converter converts every code centre, the slow ramp and the 31 MHz sine within its limits at all four corners. The rows that depend on mismatch and on the extracted pair are still open (see the results below and signoff/pending). The error model gives SNDR over long records from block benches at each corner and sample, and the output logic exists as RTL with its testbench and a routed block from the kit's stock flow. doc/datasheet.md is the datasheet for a designer who places the macro. The slice pair is drawn (layout/slice_pair.py) in six rows and passes DRC and LVS. With eight extracted pairs the converter still reads four wrong codes in 18 at slow_cold and takes 2.2 times the CPU time, so the converter benches still simulate the schematic pair.

```
VINP,VINN -> track_hold -> HOLDP,HOLDN --+--> preamp 0..15 --> window 0..15 --> current_comparator 0..15
VREFP,VREFN -> ladder -> TAP1..TAP15 ----+      (slice c: window between thresholds c and c+1)
                                                                 |
  decision_latch c|c+1 (15) <-- flag-gated 1 x Iw copies --------+
        |
  row c = slice c won both latches --> rom (Gray G3..G0 and valid V) --> output_register --> D[3:0]
CLK -> clock_gen -> TRK, TRK_B, CMP, CMP_B, DEC, DEC_B, PRE_B, OCK, DCLK      bias -> NBIAS -> reference -> PREF
```

## Results

Every figure below is from the CI run of commit a064e20 (`signoff run` of both configurations on a fresh clone) at the corners of the locked table: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C) and fast_cold (ff, 1.32 V, -40 C), with the configuration's options (`klu method=trap xmu=0.49 reltol=1e-3 rshunt=1e11 trtol=20`). The converter rows come from the schematic with estimated wire loads, the SNDR rows from the error model with block parameters of the schematic, and the logic rows from the RTL and its routed block. The extracted pair's figures are from `signoff sim` of signoff/slice_pair.toml's pair_decision bench at slow_cold and slow_hot on the drawing of this revision (1.996 and 1.998 ns), because the CI run measures that row on the schematic pair while the other blocks have no layout.

| row | limit | typ | slow_cold | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|
| function_typ, function: wrong codes over the centres and overranges (codes) | 0 | 0 | 0 | 0 | 0 | met |
| dnl: largest DNL on the slow ramp (ramp) | 0.5 LSB | 0.250 | 0.250 | 0.250 | 0.375 | met |
| missing_codes (ramp) | 0 | 0 | 0 | 0 | 0 | met |
| worst transition error on the ramp, no mismatch (ramp) | | 0.250 LSB | 0.126 LSB | 0.251 LSB | 0.250 LSB | printed |
| transition_yield: samples with all transitions within 0.35 LSB (transitions, 10 samples) | 95% | | 3 of 10 (within 0.25 LSB: 1 of 10) | | | open |
| sine_error: largest code error, 31 MHz full-scale sine (sine31) | 1 LSB | 1 | 1 | 1 | no value (time step too small at 66.6 ns); 2 with gear integration | open at fast_cold |
| aperture lag of the sine codes (sine31) | | 0.53 ns | 0.585 ns | 0.505 ns | 0.555 ns with gear (40 conversions) | printed |
| pair_decision: sampling edge to a valid row, 5 mV apart (pair_decision) | 1.6 ns | | 1.99 | 2.00 | | open |
| pair_decision_extracted (signoff/slice_pair.toml, the extracted six-row pair among schematic blocks) | 1.6 ns | | 2.00 | 2.00 | | open |
| sndr: -0.5 dBFS, 100 MHz, ten samples (model) | 23.5 dB | | 17.6 to 24.4 | 5.4 to 23.9 | | open |
| sndr_nominal (project row): the same on the nominal devices (model) | 23.5 dB | 24.6 | | | | met |
| model_agreement: model against transistor transitions, three samples (CI run of commit ec3bf16) | 0.15 LSB | 0.86 to 1.39 | | | | open |
| logic_bench, logic_reset: RTL bench failures and unknown outputs after reset (Icarus) | 0 | 0, 0 | | | | met |
| logic_spice_agreement (project row): RTL against the transistor register on the same vectors | 0 | 0 | | | | met |
| logic_setup_slack, logic_hold_slack: routed logic, slow and fast Liberty, 5% derate | 0 ns | -0.40, 0.13 | | | | setup open |
| logic_route_violations | 0 | 0 | | | | met |
| power at 250 MS/s, 50 fF on DCLK and 20 fF on each D (power) | 5.5 mW | 5.46 | | | | met |
| bias_startup: ramp end to bias within 5% (startup) | 1000 ns | 610 | 786 | 828 | 410 | met |
| function_swing_typ (project row): wrong codes after full-scale steps (codes_swing) | 0 | 0 | | | | met |

The power divides as follows at typ (review/power_share.sp on the committed blocks, the configuration's options, 5.43 mW from VDD): slices 4.45 mW, clock generation 0.60 mW, track-and-hold 0.11 mW, bias 0.07 mW, register 0.07 mW, ROM 0.06 mW, reference 0.03 mW and latches 0.01 mW. The ladder draws about 0.03 mW from the reference pins, which the power bench adds. `make power_share` writes these figures to doc/power_share.csv.

More overdrive does not make the pair decide sooner at slow_cold. With 1, 2.5, 5 and 10 mV either side of threshold 9, no valid row rises by the end of the hold phase (1.99 ns), and with 20 mV the rows rise after 1.84 ns (`make overdrive`, doc/decision_overdrive.csv, variants of the pair_decision bench through `signoff sim`).

The drawn slice pair (signoff/slice_pair.toml) has no DRC error in the kit's KLayout deck and matches its schematic in LVS (134 devices, 25 ports). Every part of its N+ Activ lies within 19.72 um of a substrate tie and every part of its P+ Activ within 5.99 um of a well tie, against the 20 um of the kit's latch-up rules LU.b and LU.a; the kit's deck flags only LU.b shapes that lie wholly out of reach, so layout/tie_reach.py measures every part, and `make layout` fails on a miss. The pair covers 18,055 um2 (167 x 108 um) in six rows, and its extraction holds 652 fF of wiring: 21 to 27 fF on each preamp output, 14 fF on each IWG and 8 to 9 fF on each latch input (`signoff run signoff/slice_pair.toml --only drc,lvs,pex` on this revision). With the eight pairs of the converter extracted, the codes bench at slow_cold reads four wrong codes in 18 (-100 mV reads 4, +220 and +260 mV read 12, the +400 mV overrange reads 13) and takes 269 s of analysis time against 125 s on the schematic, because the flat extraction has 342 devices a pair against 134 (`signoff sim` of codes at slow_cold with a scratch configuration that gives slice_pair its layout, on this revision's drawing).

The codes bench takes one conversion a level, and the ramp 121 points at 8 a LSB from half an LSB below transition 1 to half an LSB above transition 15, with points exactly at +-0.25 and +-0.35 LSB of each ideal transition. DNL and transition errors are read over the worst edges of each bracket, so an ideal converter reads 0.125 LSB on both. The transitions bench converts each ideal transition at +0.35, -0.35, +0.25 and -0.25 LSB, each point after one on the other side, and a mismatch sample passes when every conversion is valid and on its own side. sine31 also prints aperture_lag_ns, the shift of the input before the sampling edge that best matches the codes. The open rows and their reasons are listed in signoff/pending, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine (`signoff help`). It runs the benches of signoff/harflash.toml at the typical, slow and fast corners of the locked table signoff/harflash.limits.toml and holds every figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. While rows are open, the last line is SIGNOFF OPEN, and every open row stands in signoff/pending with its reason and measured figure.

## Use

Two commands do all set-up on a fresh machine and need nothing beside the clone:

| command | what it does |
|---|---|
| `make demo` | installs the Python packages, then runs the whole converter on a 31 MHz full-scale sine at the typical corner and prints each input at its sampling edge with the code that the converter gave |
| `make check` | the test command: installs the Python packages, builds the gm/ID tables and the benches from source, runs pytest and then `signoff run` on every configuration in signoff/ |

CI runs `bash .ci/run`, which installs what it uses, calls `make check`, prints the wall and CPU time that it took, and then lists each bench's CPU time as ngspice's own analysis time of its runs (scripts/run_times.py). Every `signoff run` together must stay within 180 core-minutes, so that CI fits on a machine of two cores. The CI run of commit a064e20 on a fresh clone, with nothing else running, took 12,244 s of user and 55 s of system CPU for make check (205 core-minutes) and 32 minutes on 8 cores, over the budget. The same benches ran about a fifth slower than in the run of commit d14c97c, which took 180 core-minutes with more work (model_agreement at +-0.05 and +-0.15 LSB and sine31 at 40 conversions), so the CPU time of this machine moves by about a fifth from run to run. The error model's 21 runs took 43 s of analysis time each and the three model_agreement runs 267 s each (scripts/run_times.py). Eight extracted pairs would about double the converter benches, which is why they are not yet in it (signoff/pending).

Other targets: `make sizing` prints every sized device with its reason, `make layout` draws the slice pair into build/gds and its picture into doc/slice_pair_layout.png, `make benches` writes the generated benches, `make review` runs the design review's block testbenches (doc/design_review.rst), `make plots` draws the datasheet's plots into doc/ and prints its tables (see below), `make model` runs the error model on ten samples at slow_cold, `make logic` and `make flow` run the output logic's benches, and `make crossings` runs each block's shortest testbench at the crossings of the ranges (ff at 1.08 V and 85 C, ss with bcs passives, ff with wcs passives).

## Datasheet plots

`make plots` runs scripts/plots.py, which draws the datasheet's plots as PNG files of 640 x 400 pixels in doc/ and prints its tables in Markdown. You give each input as a path, and a missing or unreadable input stops the script with an error. The footer of every plot names its source and its input. When you call scripts/plots.py by hand, it draws only the plots of the inputs that you give and names the others it left out.

| plot or table | input | make variable | source |
|---|---|---|---|
| electrical characteristics: min, typ and max of each row | spec/values.csv of `signoff run` | VALUES | netlist column of the table |
| doc/transfer.png, doc/dnl.png, doc/sndr_frequency.png, doc/spectrum_100mhz.png | model_results.json of `python3 -m model sweep` | MODEL | error model |
| doc/timing.png: CLK, DCLK and D with the latency | wave.txt of the codes bench at typ | WAVE, WAVE_RUN | schematic |
| doc/decision_overdrive.png | doc/decision_overdrive.csv (`make overdrive`) | | schematic |
| doc/power_share.png | doc/power_share.csv (`make power_share`) | | schematic |

The typical value of a row is its value at typ without mismatch. Where a row has only mismatch samples at typ, their median is given, and a row that is not run at typ has no typical value. The layout entry of the netlist column is printed as extracted.

The error model's results file is the one that `python3 -m model sweep` writes. It holds these keys:

| key | contents |
|---|---|
| samples | the number of mismatch samples |
| yield_035, yield_025 | share of 1000 model draws with all fifteen transitions within 0.35 and 0.25 LSB |
| sndr_vs_frequency | frequency_hz, the input frequencies in Hz, samples, one entry a sample with its file, corner, seed and sndr_db, and worst_db |
| worst_sample | file, corner and seed of the sample that is worst at 100 MHz |
| spectrum_100mhz | frequency_hz and dbfs of each bin, worst sample |
| transfer | vin_v in volts of differential input and code of each point of the slow ramp, worst sample |
| dnl_by_code | code (1 to 14) and dnl_lsb, worst sample |

tests/cases/model_results.json is a synthetic example for the tests, so plots drawn from it must not be committed.

## Error model

The package model/ converts any input through a behavioural copy of the converter, so that you can read SNDR, DNL and the transitions of one corner and mismatch sample without a circuit simulation. Each conversion tracks the input through the single pole of the track-and-hold from the previous held value, adds the pedestal, and disturbs the held value by the droop, the tap kick, the memory of the previous step and the noise. The slices then flag, the latches pick between neighbours, and the Gray words of the rows that rose are ORed into the register. Every figure comes from the JSON parameter file that you give, which holds one corner and one mismatch sample.

| command | output |
|---|---|
| `python3 -m model figures PARAMS.json` | sndr_db (-0.5 dBFS, 100 MHz, 4096 samples), dnl_abs_max_lsb (slow ramp), transitions_ok (0.35 LSB), transition_error_max_lsb and noise_rms_lsb_estimate |
| `python3 -m model transitions PARAMS.json` | the fifteen static transitions in volts |
| `python3 -m model sweep PARAMS.json ... --out DIR` | SNDR from 10 to 125 MHz for each sample, the transition yield at 0.35 and 0.25 LSB over 1000 draws, and DIR/model_results.json for the plots |

The parameter file comes from the model's block benches, which harflash/model_bench.py runs through the corner's header and netlist that signoff gives the `model` command bench. The window and reference currents of every slice come from a DC sweep of the whole converter (benches/model/front_dc.sp), instantiated exactly as in the converter benches, so that each device takes the same mismatch draw for the same seed. The track time constant, aperture delay, pedestal, droop, tap kick and memory come from a step bench of the front end with all fifteen preamps (benches/model/front_step.sp), the comparators' thresholds from sixteen comparators bisected in one transient (benches/model/comparators.sp), and the noise estimate from .noise of the front end in track (benches/model/noise.sp). The unresolved band of a decision latch comes from two comparators and one latch (benches/model/latch.sp): their window diodes are set to the median copy level of the converter's transitions, taken from the DC sweep, and the band's two edges are bisected on the same latch, each conversion read when the ROM starts to evaluate. These four have mismatch draws of their own. The model takes no latch offset, because a latch's offset follows the draws of the converter's own devices and the times at which its two flags rise, which no block bench with draws of its own gives. The `model_agreement` bench then converts each of the model's fifteen transitions at +-0.15 LSB on the transistors of the same sample, so a transition within 0.15 LSB reads 0.15 and any other reads at least 0.5. `make model` runs the model bench on ten samples at slow_cold and then the sweep into build/model.

Note that the pedestal is looked up at the tracked value just before the switch opens, and the next track phase starts from the held value with its pedestal. A record starts from 0 V held and code 0 in the register, and two warm-up conversions are left out of it. The yield draws every transition on its own from its mean and sigma across the samples, so it needs two samples or more. The noise is drawn from the parameter file's seed unless you give `--seed`. An ideal parameter set (tests/cases/model_ideal.json) reads 25.89 dB, a DNL of 1/64 LSB (the ramp step) and transitions within 1 uV of ideal.

The output logic (Gray decoder, hold mux and the four flops of output_register) is also written as RTL in rtl/output_logic.sv. `make logic` runs its self-checking testbench and its reset test in Icarus, then drives the RTL and the transistor register in ngspice with one vector list and counts the conversions where their codes differ. `make flow` takes the RTL through the kit's stock OpenROAD flow to routing in build/flow and times the routed block at the slow and fast Liberty corners. Both print their figures as `name = number`, and signoff runs them as the benches logic_bench and flow.

## Ports

| port | direction | description |
|---|---|---|
| VINP, VINN | analog input | 0.64 to 0.96 V per side, common mode 0.8 V, from a 50 ohm source per side |
| VREFP, VREFN | analog input | 0.96 V and 0.64 V, about 100 uA |
| CLK | input | 250 MHz, 50% duty cycle, the input is sampled on the falling edge |
| RST_B | input | asynchronous reset of the output register, active low |
| D[3:0] | output | binary code, changes just after DCLK rises, two conversions after its sampling edge |
| DCLK | output | data clock, capture D on its falling edge. The power figure holds with 50 fF on DCLK |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block, and the top level harflash.sp |
| benches/ | the ngspice decks that signoff runs. Most are written by scripts/benches.py from harflash/stimulus.py |
| review/ | block testbenches of the design review, run by hand with scripts/run_deck.py |
| harflash/ | the measurements (DNL, transitions, code error, SNDR, decision time), the bench stimuli and the bench post script |
| scripts/ | gm/ID tables, sizing, bench writer, review runner, logic bench |
| model/ | the error model and its command line |
| tests/ | pytest tests, test inputs in tests/cases and planted faults in tests/faults |
| rtl/ | the output logic as synthesisable SystemVerilog |
| tb/ | the Icarus testbenches of the output logic |
| flow/ | the output logic's flow configuration, constraints and timing script |
| layout/ | the gdstk scripts that draw the slice pair from its netlist and measure the tie reach of the drawing |
| doc/ | design notes, the design review record, the layout picture and the datasheet's plots with the tables they are drawn from |

Python 3.11 with NumPy, pytest and gdstk is used, and KLayout generates the kit's device cells. The gm/ID tables come from DC sweeps of sg13_lv_nmos and sg13_lv_pmos at seven lengths and the four corners of the lock, and of rppd, written to build/tables by `make tables`.
