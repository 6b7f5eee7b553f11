# Trim, mismatch and noise benches

## 1. Design

The trim and mismatch benches find thresholds of the whole slice on transistors, with the clocked transient testbench of `uvea.bench`. Each round of a search is one ngspice run, and every code that is still open gets its trial levels in that run, side by side. The search itself is `uvea.sweeps.Search`, which has unit tests against a noise-free slice model in tests/test_sweeps.py. The noise bench is an estimate from `.noise` and is labelled as one in its output.

A round runs its trials in order of rising input, after three warm-up cycles at the first trial. The slice keeps a small share of the previous cycle's input (about 0.5 mV of threshold after a 30 mV cycle at tt), so consecutive cycles are kept close.

The threshold of a code is predicted from the codes already bracketed. Between two bracketed codes it is interpolated, which is the threshold of the code below plus the step between them. Beyond the last bracketed code it is that code's threshold plus the design step of 2.25 mV per code, and with nothing bracketed it is the design line 2.25 mV x (code - 15.5). The codes that a bench names start at once, with a ladder of levels over the prediction and its error. Every other code waits until its predicted error is 0.4 mV or less, so that it starts from a narrow interval. A code is resolved when its bracket is 0.1 mV wide or less, and its threshold is the middle of the bracket.

The search parameters are listed below.

| Parameter | Value | Use |
|---|---|---|
| WAIT | 0.4 mV | predicted error at which a waiting code starts |
| SPACING | 0.3 mV | at most one level per spacing |
| LEVELS, LADDER | 2, 8 | fewest and most levels a code a round |
| DNL | 0.3 mV | allowance added to every prediction |
| BLUR | 0.5 mV | widest contradiction taken whole |
| tolerance | 0.1 mV | bracket width of a resolved code |
| rounds | 16 | at most, then the bench fails |

Two levels of one code that contradict each other (a 0 above a 1) by up to 0.5 mV are taken as the code's bracket and resolve it. A wider contradiction raises an error, so the bench exits non-zero and the sample or corner has no figure.

## 2. Trim bench

`benches/trim.py` starts codes 0, 15, 16 and 31, and every other code follows once its neighbours bracket it. It prints the locked figures from `measure.trim_figures` (range_down_mv, range_up_mv, monotonic, step_min_mv, step_max_mv), with untrimmed_mv, threshold_CODE_mv for each code 0 to 31, and cycles. It also prints the error model's figures, model_error_mv and model_sensitivity_mvpp (error model note).

At tt it took 195 to 246 simulated cycles in 5 or 6 runs on the circuit versions it met, and 246 in 6 runs in the run of section 6. The cycles above 200 go to the ladders of codes 0 and 31, which assume nothing about the step, and to codes whose prediction misses by more than the DNL allowance. On noise-free slice models with offsets of -2 to 2.5 mV, steps of 0.6 to 2.9 mV and group weights 0.5% to 2% off, the search takes 197 to 248 cycles and 5 to 7 runs, and recovers every threshold to 0.05 mV. It does not depend on the step being close to the design step, because the ends and the middle are found first with ladders.

## 3. Mismatch bench

`benches/mismatch.py` searches codes 15 and 16 from the design line with an offset error of 20 mV. Once both are known to 0.5 mV, the best code is predicted from their mean and the design step, and it and its two neighbours are added. When the least threshold magnitude then lies at the edge of the searched codes, the zero crossing is extrapolated with the step beside it and the codes around it are added. It prints offset_mv (the mean of the thresholds at codes 15 and 16), residual_mv (the magnitude of the threshold at `measure.best_code` over the searched codes), best_code and cycles.

A sample keeps its mismatch draw across the runs of one bench run. This was checked in two ways at tt with `signoff sim ... --samples 2` on a scratch bench. First, the model threshold and drain current of four devices (two input-pair halves, a StrongArm input and a DAC unit) were printed from two decks of one sample whose stimuli differ, and they agree to every printed digit, while the two samples differ by up to 10 mV in threshold voltage. Second, the threshold at code 15 was searched twice in one sample with different ladders, and the two results (5.129 and 5.174 mV) agree within the resolution. An identical deck run twice gives identical waveforms.

At tt a sample took 66 to 136 cycles, and 74 to 107 in 5 to 8 runs in the run of section 6. That is above the 40 to 80 aimed at, because codes 15 and 16 are found from 20 mV either side and the best code adds up to three more codes. On noise-free models with an offset sigma of 6 mV it takes 80 cycles on average with the design step and about 150 with a step of 0.63 mV, where the first predicted code is far off and the search has to extend.

## 4. Noise bench

`benches/noise.py` needs only the bias, window, sampler, DAC and StrongArm. It first runs a transient of the core and the bias at code 15, with three cycles at zero input and one each at +5 and -5 mV. The core is clocked on `ckg` with 30 ps edges through 50 ohm in place of the clock gate, and the StrongArm outputs carry only their wire estimates, because the SR latch is not part of the bench. It reads the window (`win` at half supply), the latch clock `cks`, the integration nodes and the StrongArm's inner nodes, with a 5 ps step. The same figures from a transient of the whole slice differed by less than 0.001 mV in input_mv.

The StrongArm takes its decision when `cks` rises, which in this circuit is before the window closes. The integration that counts therefore runs from the rising `win` to the rising `cks`, and the integration gain A is the difference of `intp - intn` between the +5 and -5 mV cycles at that moment, over 10 mV. The parts of the estimate are listed below.

| Part | Method |
|---|---|
| sampler_mv | `.noise` of the sampler, DAC and bias with the tail switch on, the precharge off and the DAC steering in its window state. The integration nodes are held at their voltage halfway through the integration by DC sources, and the current through those sources, read differentially through two current-controlled voltage sources, is the output. ngspice refers it to the input source, which divides by the pair's transconductance. The input-referred density is averaged over the integration as a boxcar (sinc squared weighting, noise bandwidth 1/(2T)), from 1 kHz to 1 THz. |
| pair_mv | the part of sampler_mv that comes from the four input-pair halves |
| precharge_mv | kT/C of each node at precharge release, sqrt(2 kT / C) / A, with C = gm T / A from the transconductance of the noise run |
| latch_mv | `.noise` of the StrongArm alone with `cks` high, its inputs at their voltage when `cks` rises, its outputs at the reset level and `dp`, `dn` held at 0.75 of the supply. The input-referred density is averaged over the input phase, from `cks` rising to the mean of `dp` and `dn` falling through half supply, and divided by A. |
| input_mv | root sum of squares of sampler_mv, precharge_mv and latch_mv |

The integration nodes are held by sources, not by inductors or large resistors, because the current into a node held at AC ground is the short-circuit current that the integration capacitors collect. The pair's output resistance is far above the capacitor's impedance at the noise bandwidth, so the short-circuit current is what the node integrates. The 50 ohm source resistors are kept with `noisy=0`, because the source's own noise is not the slice's.

The noise runs use the Sparse solver, because KLU gives wrong `.noise` results, and the bench fails if the log names another solver. The bias contains res_high_po, and the bench fails unless every resistor shows thermal noise in the summary. At tt the two resistors of the bias do. Flicker noise adds little, because starting the integral at 1 MHz instead of 1 kHz lowers sampler_mv by 0.01 mV.

The sampler, DAC, bias and StrongArm are instantiated with their ports read from the netlist by name, so a new port on a leaf cell is picked up, and a port that the bench does not know how to drive fails the bench. The bench takes 7 simulated cycles and three ngspice runs.

## 5. Decide, core and power benches

`benches/decide.py` searches codes 15 and 16 as the mismatch bench does, and then adds the next code outwards for as long as the code of least threshold magnitude is an end of the searched codes and every searched threshold has the same sign (`uvea.sweeps.Outward`). The thresholds rise with the code, so zero then lies beyond that end. A new code is predicted from the step beside the end with an error of 0.5 mV and costs two rounds of about 8 trials, or 14 cycles with the warm-up. The search stops at code 0 or 31, and the bench allows 64 rounds. It prints the chosen code as code, and the trim bench prints the untrimmed threshold (the mean of codes 15 and 16) as untrimmed_mv.

The core bench prints the figures below beside resolve_ns, each taken over the 8 evaluations on which resolve_ns is timed, with every crossing at half supply. No row judges them, but the bench fails if any of them cannot be measured.

| Figure | Start | End | Worst |
|---|---|---|---|
| window_start_ns | ckg falling | win rising | largest |
| window_ns | win rising | win falling | largest |
| dac_window_ns | win rising | winb rising | largest |
| dac_window_ratio | dac_window_ns over window_ns of one evaluation | | farthest from 1 |
| latch_ns | cks rising | outp and outn half a supply apart | largest |

win, winb and cks are nets of slicer_core, so they are named xcore.win, xcore.winb and xcore.cks in the schematic and in the flat extraction alike. The bench looks each one up in the netlist of the run and fails if it is missing. A net inside an instance would be xwindow.dly in the schematic and xwindow_dly in the extraction, and `uvea.core.net_name` accepts either form. Every evaluation must show exactly one rising and one falling edge of win, one rising edge of winb after the rising win and one rising edge of cks with the outputs still in reset.

The power bench has two entries in the design configuration, which are listed below.

| Bench | Core | Figures |
|---|---|---|
| power | opened into its four blocks from their schematics | bias_uw, clock_uw, window_uw, sampler_uw, dac_uw, strongarm_uw, srlatch_uw, total_mw, and core_uw as the sum of the core's four blocks |
| power_extracted | one block, as the netlist of the run gives it | bias_uw, clock_uw, core_uw, srlatch_uw, total_mw, threshold_mv |

The extraction is one flat subcircuit, so power_extracted cannot split the core. It first searches the threshold at code 16 with an offset error of 20 mV, because the fixed 0.5 mV of the power entry holds for the schematic only, and prints it as threshold_mv. `make power-extracted` builds the layout and sets the design configuration's core_layout to build/layout/slicer_core.gds, the layout that the slice's sign-off configuration lists, so the extraction is the one that the slice is signed off on. Without core_layout, power_extracted runs the schematic core as one block.

On the present drawn core at tt the core bench read the window 0.149 ns after the falling ckg, 0.215 ns long, the DAC window 0.381 ns long (a ratio of 1.77) and the latch 0.201 ns from cks to its outputs apart, beside a resolve time of 0.563 ns (`signoff sim signoff/core.toml core --corner tt`, 2026-12-19, 85 cycles). power_extracted read 0.599 mW in all, 470 uW of it in the extracted core, 44.5 uW in the clock gate, 44.0 uW in the SR latch and 39.8 uW in the bias, and power read 0.457 mW with 338 uW in the core's schematic blocks (the same day, `make power-extracted` and `make power` with their own output folders).

## 6. Results at tt

The figures below come from one run of each command at tt on 2026-12-19, from 03:33 to 03:43 UTC, with the real bias and the circuit files as they stood at 03:32 UTC, which are also the committed ones. No other corner was run. The configuration was a scratch file (build/scratch/benches_trim.toml) with the cell lists of the sign-off configuration, seven leaf cells and the load flip-flop for trim and mismatch and five leaf cells for noise. The commands and their wall times are listed below.

| Command | Runs | Wall time |
|---|---|---|
| `signoff sim CONFIG trim --corner tt` | 6 | 3 min 1 s |
| `signoff sim -j 2 CONFIG mismatch --corner tt --samples 3` | 5 to 8 a sample | 2 min 28 s |
| `signoff sim CONFIG noise --corner tt` | 3 | 15 s |

The trim bench gave the figures below.

| Figure | Value | Limit | Verdict |
|---|---|---|---|
| range_down_mv | 38.62 | 30 or more | met |
| range_up_mv | 38.52 | 30 or more | met |
| monotonic | 1 | 1 | met |
| step_min_mv | 2.06 (code 15 to 16) | 0.5 or more | met |
| step_max_mv | 2.69 | 3 or less | met |
| untrimmed_mv | 0.05 | | |
| cycles | 246 | | |

The mismatch bench gave the figures below, one sample a row.

| Sample | offset_mv | residual_mv | best_code | cycles |
|---|---|---|---|---|
| 1 | -7.06 | 0.44 | 18 | 100 |
| 2 | -2.79 | 0.10 | 17 | 74 |
| 3 | -14.86 | 0.08 | 21 | 107 |

The sigma of the three offsets is 6.12 mV against 8 mV, and every residual is under 1.5 mV. Three samples are not the 30 of the rows, so these are not the rows' figures.

The noise bench gave the figures below.

| Figure | Value |
|---|---|
| input_mv | 0.714 (limit 0.8, stretch) |
| sampler_mv | 0.623 |
| pair_mv | 0.549 |
| precharge_mv | 0.188 |
| latch_mv | 0.294 |
| window_ps | 217 |
| integration_ps | 125 |
| latch_window_ps | 26 |
| gain | 2.36 |
| capacitance_ff | 42.2 |

The total is close to the 0.6 mV budget of Slicer architecture, section 5.1, and its split is similar (0.5, 0.3 and 0.15 mV there). It is higher mainly because the integration ends at `cks`, after 125 ps, with a gain of 2.4 rather than 4 or more. The noise figures were repeated with the final bench code, with a copy of the committed window as the window cell, and agree to every digit. A run on the window revised at 03:43 UTC gave 0.736 mV with a window of 193 ps, an integration of 119 ps and a gain of 2.23.

## 7. Failures met

### 7.1 A step of a third of the predicted one on earlier circuits

With the bias stand-in and the first DAC, the trim bench measured a step of 0.63 mV at tt (1.22 mV from 15 to 16), and with the real bias and the first revision of the DAC 0.81 mV, a range of about 12.5 mV each way. Trim step tracking, section 2, predicts 2.27 mV at tt from the current ratio. The DAC and window revisions of 03:16 to 03:21 UTC brought the step to 2.06 to 2.61 mV, which shows that the early figure came from the DAC's charge delivery and timing, not from the bias.

### 7.2 The latch decides before the window closes

At tt, `cks` rose about 110 ps before `win` fell on the first window and still 92 ps before it in the run of section 6 (Slicer architecture, section 4, allows 40 ps). At the moment the StrongArm takes its decision the integration gain was 1.5 to 3 (2.4 in section 6), not the 4 or more of Slicer architecture, section 5.1, so the StrongArm's own offset and noise weigh more. The noise bench integrates up to `cks` for this reason, and its estimate rises with any further shift of `cks`.

### 7.3 Decisions that depend on the previous cycle

At the ends of the trim range the slice repeats its previous decision over a band of inputs. With the bias stand-in at tt, code 30 gave 9.575 mV after some preceding cycles and 9.825 mV after others, and code 31 a band of more than 0.3 mV. Within the band, decisions are not even monotonic in the input. A threshold there is known only to about half the band, and the search takes contradictions of up to 0.5 mV whole.

With mismatch the effect is much larger. On the circuits of 03:05 UTC with the bias stand-in, sample 1 at tt gave a threshold at code 15 of -1 mV after a cycle at +30 mV and +9 mV after a cycle at -30 mV, and sample 2 3.5 and 6.5 mV. At a constant input the decision of sample 1 followed a pattern of period three, and its StrongArm outputs stayed near 0.85 V for about 150 ps before resolving. The mismatch bench fails for such a sample with a contradiction wider than 0.5 mV, which is the correct outcome, because the sample has no threshold to 0.1 mV. The cause lies in the StrongArm and its timing (section 7.2) and is left to its design. On the circuits of section 6 the three samples resolved without such a contradiction.

### 7.4 A step of -0.3 mV from code 15 to 16

On the circuits of 03:25 UTC, where the DAC's switches had been made narrower, the trim bench gave +0.15 mV at code 15 and -0.15 mV at code 16, so monotonic 0 and step_min_mv -0.30, while the range was 37.2 mV each way. The largest group then delivered less than the other four together. The DAC revision of 03:32 UTC, with wider switches in the largest group, gave the monotonic result of section 6.

### 7.5 Timestep too small at a 2 ps step

The noise bench's transient of the whole slice first used a maximum step of 2 ps, and ngspice stopped at the first clock edge with a timestep too small at `vtrim4#branch`. A maximum step of 5 ps runs and resolves the window edges to about 1 ps, so the bench uses 5 ps.

### 7.6 Noise bench cells

The sign-off configuration gives the noise bench only the bias, window, sampler, DAC and StrongArm, so its first transient of the whole slice could not run there. The transient now covers the core and the bias alone (section 4).

### 7.7 A run broken by a circuit change

A mismatch run failed with "Too many parameters for subcircuit type slicer_dac", because slicer_core.sp changed its DAC instance while the run was in progress. `bench.slice_deck` includes slicer_core.sp and slicer.sp from the working tree, while the leaf cells come from the copy that signoff makes at the start of the run. The run was repeated once the circuits had settled.

### 7.8 First search schedules

A bisection from the design prediction took about 300 cycles and 10 runs on the noise-free models, and about 390 cycles when the step was far from 2.25 mV, because the codes far from the middle were galloping towards a wrong prediction. Starting the ends and the middle first and holding the other codes until their neighbours predict them to 0.4 mV brought it to about 200 cycles in 5 or 6 runs at any step.
