# harflash

harflash is a 4-bit, 250 MS/s flash ADC hard macro on IHP SG13G2 for the baseband of a low-IF receiver, where it serves as the fast coarse converter for RSSI, the AGC loop or FSK demodulation. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C, with no trim. It selects the nearest level in the current domain: each of sixteen slices turns the held input and its two ladder thresholds into a window current that is high only while the input lies in the slice's code window, a clocked current comparator flags the slice whose current exceeds a mirrored reference, and a decision latch between neighbours keeps the larger current. The one-hot row drives a Gray-coded NOR ROM directly, with no thermometer code or encoder.

This is the revised slice. Every analog block is transistors, and on the schematic the converter converts every code centre, the slow ramp and the 31 MHz sine within its limits at all four corners. The rows that depend on mismatch and on the extracted pair are still open (see the results below and signoff/pending). The slice pair is drawn (layout/slice_pair.py) in six rows and passes DRC and LVS. With eight extracted pairs the converter still reads one wrong code at slow_cold and takes 2.2 times the CPU time, so the converter benches still simulate the schematic pair.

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

Every figure below is from the schematic with estimated wire loads, from `signoff sim signoff/harflash.toml BENCH` at the corners of the locked table: typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C) and fast_cold (ff, 1.32 V, -40 C), with the configuration's options (`klu method=trap xmu=0.49 reltol=1e-3 rshunt=1e11 trtol=20`). The transitions figure, the bias start-up and the power agree with the CI run of commit d842a37 (`signoff run`, the same options), which read transition_yield 0.3 and transition_yield_tight 0.1 over ten samples at slow_cold, bias start-up 410 to 828 ns and 5.458 mW. The row pair_decision_extracted comes from signoff/slice_pair.toml. No figure is from the model yet.

| row | limit | typ | slow_cold | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|
| function_typ, function: wrong codes over the centres and overranges (codes) | 0 | 0 | 0 | 0 | 0 | met |
| dnl: largest DNL on the slow ramp (ramp) | 0.5 LSB | 0.250 | 0.250 | 0.250 | 0.375 | met |
| missing_codes (ramp) | 0 | 0 | 0 | 0 | 0 | met |
| worst transition error on the ramp, no mismatch (ramp) | | 0.250 LSB | 0.126 LSB | 0.251 LSB | 0.250 LSB | printed |
| transition_yield: samples with all transitions within 0.35 LSB (transitions, 10 samples) | 95% | | 3 of 10 (within 0.25 LSB: 1 of 10) | | | open |
| sine_error: largest code error, 31 MHz full-scale sine (sine31) | 1 LSB | 1 | 1 | 1 | no value (time step too small at 66.6 ns); 2 with gear integration | open at fast_cold |
| aperture lag of the sine codes (sine31) | | 0.54 ns | 0.62 ns | 0.47 ns | 0.555 ns with gear | printed |
| pair_decision: sampling edge to a valid row, 5 mV apart (pair_decision) | 1.6 ns | | 1.99 | 2.00 | | open |
| pair_decision_extracted (signoff/slice_pair.toml, the extracted six-row pair among schematic blocks) | 1.6 ns | | 2.00 | 2.00 | | open |
| power at 250 MS/s (power) | 5.5 mW | 5.46 | | | | met |
| bias_startup: ramp end to bias within 5% (startup) | 1000 ns | 610 | 786 | 828 | 410 | met |
| function_swing_typ (project row): wrong codes after full-scale steps (codes_swing) | 0 | 0 | | | | met |
| sndr, model_agreement: error model | | | | | | not built |
| logic rows: RTL bench, reset test and flow | | | | | | not built |

The power divides as follows at typ (review/power_share.sp on the committed blocks, the configuration's options, 5.43 mW from VDD): slices 4.45 mW, clock generation 0.60 mW, track-and-hold 0.11 mW, bias 0.07 mW, register 0.07 mW, ROM 0.06 mW, reference 0.03 mW and latches 0.01 mW. The ladder draws about 0.03 mW from the reference pins, which the power bench adds. `make power_share` writes these figures to doc/power_share.csv.

More overdrive does not make the pair decide sooner at slow_cold. With 1, 2.5, 5 and 10 mV either side of threshold 9, no valid row rises by the end of the hold phase (1.99 ns), and with 20 mV the rows rise after 1.84 ns (`make overdrive`, doc/decision_overdrive.csv, variants of the pair_decision bench through `signoff sim`).

The drawn slice pair (signoff/slice_pair.toml) has no DRC error in the kit's KLayout deck and matches its schematic in LVS (134 devices, 25 ports). It covers 17,787 um2 (167 x 107 um) in six rows, and its extraction holds 642 fF of wiring: 21 to 27 fF on each preamp output, 14 fF on each IWG and 8 to 9 fF on each latch input. With the eight pairs of the converter extracted, the codes bench at slow_cold reads one wrong code (the +400 mV overrange reads 13) and takes 273 s of CPU against 125 s on the schematic, because the flat extraction has 342 devices a pair against 134.

The codes bench takes one conversion a level, and the ramp 121 points at 8 a LSB from half an LSB below transition 1 to half an LSB above transition 15, with points exactly at +-0.25 and +-0.35 LSB of each ideal transition. DNL and transition errors are read over the worst edges of each bracket, so an ideal converter reads 0.125 LSB on both. The transitions bench converts each ideal transition at +0.35, -0.35, +0.25 and -0.25 LSB, each point after one on the other side, and a mismatch sample passes when every conversion is valid and on its own side. sine31 also prints aperture_lag_ns, the shift of the input before the sampling edge that best matches the codes. The open rows and their reasons are listed in signoff/pending, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine (`signoff help`). It runs the benches of signoff/harflash.toml at the typical, slow and fast corners of the locked table signoff/harflash.limits.toml and holds every figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. While rows are open, the last line is SIGNOFF OPEN, and every open row stands in signoff/pending with its reason and measured figure.

## Use

Two commands do all set-up on a fresh machine and need nothing beside the clone:

| command | what it does |
|---|---|
| `make demo` | installs the Python packages, then runs the whole converter on a 31 MHz full-scale sine at the typical corner and prints each input at its sampling edge with the code that the converter gave |
| `make check` | the test command: installs the Python packages, builds the gm/ID tables and the benches from source, runs pytest and then `signoff run` on every configuration in signoff/ |

CI runs `bash .ci/run`, which installs what it uses, calls `make check`, prints the wall and CPU time that it took, and then lists each bench's CPU time as ngspice's own analysis time of its runs (scripts/run_times.py). Every `signoff run` together must stay within 180 core-minutes, so that CI fits on a machine of two cores. The CI run of commit d842a37 took 114 core-minutes on the schematic converter (18 minutes on 8 cores); eight extracted pairs would about double the converter benches, which is why they are not yet in it (signoff/pending).

Other targets: `make sizing` prints every sized device with its reason, `make layout` draws the slice pair into build/gds and its picture into doc/slice_pair_layout.png, `make benches` writes the generated benches, `make review` runs the design review's block testbenches (doc/design_review.rst), `make plots` draws the datasheet's plots into doc/ and prints its tables (see below), and `make crossings` runs each block's shortest testbench at the crossings of the ranges (ff at 1.08 V and 85 C, ss with bcs passives, ff with wcs passives).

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

The error model's results file must hold these keys:

| key | contents |
|---|---|
| samples | the number of mismatch samples |
| yield_035, yield_025 | share of samples with all fifteen transitions within 0.35 and 0.25 LSB |
| sndr_vs_frequency | frequency_hz, a list of input frequencies in Hz, and sndr_db, one list a sample in dB |
| spectrum_100mhz | frequency_hz and power_dbfs of each bin |
| transfer | vin in volts of differential input and code of each point of the slow ramp |
| dnl_by_code | 16 values in LSB |

tests/cases/model_results.json is a synthetic example for the tests, so plots drawn from it must not be committed.

## Error model

The package model/ converts any input through a behavioural copy of the converter, so that you can read SNDR, DNL and the transitions of one corner and mismatch sample without a circuit simulation. Each conversion tracks the input through the single pole of the track-and-hold from the previous held value, adds the pedestal, and disturbs the held value by the droop, the tap kick, the memory of the previous step and the noise. The slices then flag, the latches pick between neighbours, and the Gray words of the rows that rose are ORed into the register. Every figure comes from the JSON parameter file that you give, which holds one corner and one mismatch sample.

| command | output |
|---|---|
| `python3 -m model figures PARAMS.json` | sndr_db (-0.5 dBFS, 100 MHz, 4096 samples), dnl_abs_max_lsb (slow ramp), transitions_ok (0.35 LSB), transition_error_max_lsb and noise_rms_lsb_estimate |
| `python3 -m model transitions PARAMS.json` | the fifteen static transitions in volts |
| `python3 -m model sweep PARAMS.json ... --out DIR` | SNDR from 10 to 125 MHz for each sample, the transition yield at 0.35 and 0.25 LSB over 1000 draws, and DIR/model_results.json for the plots |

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
| DCLK | output | data clock, capture D on its falling edge |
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
| layout/ | the gdstk script that draws the slice pair from its netlist |
| doc/ | design notes, the design review record, the layout picture and the datasheet's plots with the tables they are drawn from |

Python 3.11 with NumPy, pytest and gdstk is used, and KLayout generates the kit's device cells. The gm/ID tables come from DC sweeps of sg13_lv_nmos and sg13_lv_pmos at seven lengths and the four corners of the lock, and of rppd, written to build/tables by `make tables`.
