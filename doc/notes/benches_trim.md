# Trim, mismatch and noise benches

## 1. Design

The decide, trim and mismatch benches find thresholds of the whole slice on transistors, with the clocked transient testbench of `uvea.bench`. Each round of a search is one ngspice run, and every code that is still open gets its trial levels in that run, side by side. Every decision is read through the load flip-flop, and a code is resolved when its bracket between a 0 and a 1 is 0.1 mV wide or less, its threshold being the middle of the bracket. The noise bench is an estimate from `.noise` and is labelled as one in its output.

These three benches search with `uvea.sweeps.Timed`, which starts each code from a prediction. Beside its decision, every trial times the StrongArm's regeneration, the delay s from cks rising to the outputs half a supply apart. For an input x within about 12 mV of the threshold t it follows

s = c - tau ln|x - t|,

with the same c and tau at every code of a corner. On the drawn core at tt, codes 15 and 16 gave tau of 58.5 and 58.3 ps and c within 1 ps of each other over inputs 0.1 to 3 mV from their thresholds. A ladder of trials across a code therefore places its threshold to a few hundredths of a millivolt, and once one code is resolved a single trial at any other code places that code's threshold to a few percent of the trial's distance from it, on the side that its decision gives. In the trim search at tt the law fitted the timed trials within 4.2 ps rms, and it placed half of them within 3.7% of their distance and nine in ten within 14%, the worst of these at 0.15 to 0.3 mV, where the timing's own scatter sets the error. A trial within about 0.07 mV of the threshold regenerates too slowly for its outputs to part within half a period, and it is taken to lie within CLOSE of the threshold. Each round places its levels across the predicted interval no more than 0.098 mV apart, so a code whose prediction holds is resolved in that round, and a prediction that misses is widened two times and tried again. The regeneration time is used only to place trials.

The wake, core and power benches and calsim keep `uvea.sweeps.Search`, the bisection of section 1.1.

A Timed round runs code by code in rising order of code, each code's trials in order of rising input, after two warm-up cycles at the first trial, and every change of code is held one window before it is read (`sweeps.held`). The first evaluated window after the preroll reads the nodes 0.35 mV off the input, and the second within 0.02 mV of the third, so two warm-up cycles serve. The parameters of Timed are listed below.

| Parameter | Value | Use |
|---|---|---|
| tolerance | 0.1 mV | bracket width of a resolved code |
| MARGIN | 0.98 | levels at most 0.98 of the tolerance apart |
| LADDER | 8 | most levels a code a round |
| SPAN | 12 mV | farthest trial that the regeneration law places |
| SHARE | 0.06 | predicted error as a share of the nearest trial's distance |
| NEAREST | 0.049 mV | least predicted error, so that two levels span it |
| CLOSE | 0.15 mV | where a trial whose outputs never part lies |
| BLUR | 0.5 mV | widest contradiction taken whole |
| rounds | 16 | at most, then the bench fails |

A code with no timed trial starts from the prior that its bench gives it. Where a prediction is too wide for a ladder of 8 to resolve, one timed trial is placed at it instead, since its time narrows the prediction more than a coarse ladder does.

### 1.1 Bisection

A Search round runs its trials in order of rising input, after three warm-up cycles at the first trial. The slice keeps a small share of the previous cycle's input (about 0.5 mV of threshold after a 30 mV cycle at tt), so consecutive cycles are kept close.

The threshold of a code is predicted from the codes already bracketed. Between two bracketed codes it is interpolated, which is the threshold of the code below plus the step between them. Beyond the last bracketed code it is that code's threshold plus the design step of 2.25 mV per code, and with nothing bracketed it is the design line 2.25 mV x (code - 15.5). The codes that a bench names start at once, with a ladder of levels over the prediction and its error. Every other code waits until its predicted error is 0.4 mV or less, so that it starts from a narrow interval.

The Search parameters are listed below.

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

`benches/trim.py` searches every code with `uvea.sweeps.Every`. Code 15 gets a ladder of 8 levels over 3 mV either side of the design line, and codes 0, 1, 2, 4, 8, 16 and 31 one timed trial each on the same line. Codes 1 to 16 then give the five group weights, and every other code gets one timed trial at the sum of its groups' weights, with the misfit at code 31 spread along the range in proportion to the code (sweeps.binary_line). The round after searches every code from its own prediction and reads codes 0, 15, 16 and 31 3 mV either side of theirs for the model's gain. The half-step thresholds (trimh high at codes 15 and 16) get one timed trial each at half the 15 to 16 step above the plain thresholds, with the regeneration law of the main search, and are then searched from that trial. Every trial's node readings are kept, and the error model is fitted from them (error model note, section 2), with one short run of its own for the decision times.

It prints the locked figures from `measure.trim_figures` (range_down_mv, range_up_mv, monotonic, step_min_mv, step_max_mv), with untrimmed_mv, threshold_CODE_mv for each code 0 to 31, the half-step thresholds, cycles (the search, the half-step search and the decision run), search_cycles and cpu_s. It also prints the error model's figures, model_error_mv and model_sensitivity_mvpp (error model note).

At tt the bench took 214 cycles against the budget of 240 (run /tmp/counts/trim_new5, 2026-12-21), 196 for the search in 4 runs, 11 for the half-step search in 2 runs and 7 for the decision run, and 544 s of CPU. The bisection and the model's block runs of the sign-off run's commit took 399 and 64 cycles (run /tmp/counts/trim_base, the same day, which gives the sign-off run's figures). The figures are compared below.

| Figure | Bisection and block runs | Timed search and its readings |
|---|---|---|
| range_down_mv | 34.173 | 34.136 |
| range_up_mv | 34.289 | 34.265 |
| monotonic | 1 | 1 |
| step_min_mv | 2.087 | 2.089 |
| step_max_mv | 2.395 | 2.383 |
| model_error_mv (code) | 0.232 (0) | 0.123 (4) |
| model_sensitivity_mvpp | 9.065 | 9.046 |
| untrimmed_mv | 1.230 | 1.199 |
| threshold_15h_mv, threshold_16h_mv | 1.192, 3.347 | 1.212, 3.313 |
| cycles | 399 and 64 | 214 |

The two searches agree within 0.081 mV at every code (0.040 mV rms).

The bench was checked once at ff_hot and once at ss_cold (runs /tmp/counts/trim_ff_hot and /tmp/counts/trim_ss_cold, 2026-12-21), where it is not yet within its count. The figures are compared below with the sign-off run's (datasheet, section 4.2).

| Figure | ff_hot, sign-off run | ff_hot, timed | ss_cold, sign-off run | ss_cold, timed |
|---|---|---|---|---|
| range_down_mv | 32.05 | 31.87 | 35.79 | 35.90 |
| range_up_mv | 32.54 | 32.13 | 36.67 | 36.45 |
| monotonic | 1 | 1 | 1 | 1 |
| step_min_mv | 1.31 | 1.30 | 2.09 | 2.11 |
| step_max_mv | 2.76 | 2.73 | 2.89 | 2.85 |
| model_error_mv (code) | 0.442 (17) | 0.470 (12) | 0.262 (3) | 0.295 (31) |
| model_sensitivity_mvpp | 9.07 | 9.04 | 9.07 | 8.98 |
| untrimmed_mv | 0.33 | 0.16 | 2.51 | 2.53 |
| half step at codes 15 and 16 (mV) | 1.54, 0.33 | 1.39, 1.29 | 1.11, 1.03 | 0.94, 1.07 |
| cycles | 399 to 481 and 64 | 368 | 399 to 481 and 64 | 297 |
| cpu_s | | 837 | | 661 |

At both corners the round that searched every code from its own prediction left about half the codes open, against one code in thirty at tt. At ss_cold the regeneration law fits the timed trials to 32 ps rms against 4.2 ps at tt (tau 132 against 58 ps), and trials up to 0.6 mV from their thresholds have outputs that never part, against 0.07 mV at tt, so SHARE and CLOSE, chosen at tt, are too narrow there. At ff_hot the half-step search took 5 runs, and the end codes and the half steps moved by up to 0.4 mV and 1 mV from the sign-off run's, which is the slice's memory of its previous cycles at the ends of the range (section 8.3) read in another order.


## 3. Mismatch bench

`benches/mismatch.py` searches code 15 with a ladder of 8 levels over 20 mV either side of the design line and gives code 16 one timed trial on the same line (`uvea.sweeps.Beside`). Once both are predicted, the code of least predicted magnitude and its two neighbours get one timed trial each, and the round after searches every one of them from its own prediction. When the least searched magnitude then lies at an end of the searched codes, the next code outwards is searched as well. It prints offset_mv (the mean of the thresholds at codes 15 and 16), residual_mv (the magnitude of the threshold at `measure.best_code` over the searched codes), best_code, step_beside_mv (the larger step beside the best code), each searched threshold and cycles.

A sample keeps its mismatch draw across the runs of one bench run. This was checked in two ways at tt with `signoff sim ... --samples 2` on a scratch bench. First, the model threshold and drain current of four devices (two input-pair halves, a StrongArm input and a DAC unit) were printed from two decks of one sample whose stimuli differ, and they agree to every printed digit, while the two samples differ by up to 10 mV in threshold voltage. Second, the threshold at code 15 was searched twice in one sample with different ladders, and the two results (5.129 and 5.174 mV) agree within the resolution. An identical deck run twice gives identical waveforms.

The two samples of `signoff sim signoff/slicer.toml mismatch --corner tt --samples 2` (run /tmp/counts/mm_new4, 2026-12-21) took 47 and 51 cycles against the budget of 60, in 3 and 4 runs, and 274 s of user time for both. The sign-off run's bisection took 119 cycles a sample on average, about 290 s. The figures are compared below with the same samples of that run (tests/cases/cal_thresholds.csv).

| Sample | Figure | Sign-off run | Timed search |
|---|---|---|---|
| 1 | offset_mv | 5.624 | 5.680 |
| 1 | residual_mv, best_code | 0.100, 13 | 0.060, 13 |
| 1 | step_beside_mv | 2.262 | 2.318 |
| 1 | thresholds at codes 12 to 16 (mV) | -2.103, 0.100, 2.363, 4.499, 6.749 | -2.126, 0.060, 2.378, 4.554, 6.806 |
| 2 | offset_mv | -15.264 | -15.267 |
| 2 | residual_mv, best_code | 0.548, 22 | 0.527, 22 |
| 2 | step_beside_mv | 2.336 | 2.276 |
| 2 | thresholds at codes 15, 16, 21, 22, 23 (mV) | -16.474, -14.055, -2.805, -0.548, 1.788 | -16.440, -14.094, -2.803, -0.527, 1.723 |

Every threshold agrees within 0.07 mV, the reach of the slice's memory of its previous cycles (section 8.3), and so the steps beside the best code within 0.06 mV.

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

`benches/decide.py` takes the code predicted nearest zero and searches that code alone (`uvea.sweeps.Nearest`). Code 15 is searched with a ladder of 8 levels over 3 mV either side of the design line, and codes 14 and 16 get one timed trial each on the same line. Once code 15 is predicted, the code of least predicted magnitude among the timed codes is taken, after one more timed code outwards for as long as that code is an end of the timed codes and every prediction has the same sign. Its threshold is then searched from its prediction, and the PRBS7 runs at 5 mV either side of it. It prints the chosen code as code, and the trim bench prints the untrimmed threshold (the mean of codes 15 and 16) as untrimmed_mv.

At tt the search took 18 cycles in two runs (run /tmp/counts/decide_final, 2026-12-21), 14 for the ladder and the two timed codes and 4 for the bracket, and the bench 148 cycles with the PRBS against the budget of 160. The bisection of the sign-off run's commit took 88 cycles for the same search (run /tmp/counts/decide_base, the same day, which reproduces the sign-off run's figures). The figures are compared below.

| Figure | Bisection | Timed search |
|---|---|---|
| errors | 0 | 0 |
| decision_time_ns | 0.44768 | 0.44833 |
| power_mw | 0.49391 | 0.49391 |
| threshold_mv, code | 0.14338, 15 | 0.20356, 15 |
| changes | 63 | 63 |
| cycles | 218 | 148 |
| cpu_s | 460.3 | 303.9 |

The two searches read code 15 0.06 mV apart, and the decision time at 5 mV beyond each differs by 0.65 ps.

The bench was also run once at ss_cold and at ff_hot (runs /tmp/counts/decide_ss_cold and /tmp/counts/decide_ff_hot, 2026-12-21), and the figures are compared below with the sign-off run's (datasheet, section 4.1).

| Figure | ss_cold, sign-off run | ss_cold, timed | ff_hot, sign-off run | ff_hot, timed |
|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 |
| decision_time_ns | 0.546 | 0.546 | 0.475 | 0.476 |
| power_mw | 0.414 | 0.414 | 0.599 | 0.599 |
| code, threshold_mv | | 14, -0.890 | | 15, -0.329 |
| cycles | 204 to 218 | 155 | 204 to 218 | 158 |
| cpu_s | 455 to 530 | 319 | 455 to 530 | 338 |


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

## 6. Cost of a cycle

A cycle of the whole slice with the extracted core costs its Newton iterations, and most of each iteration is the evaluation of the transistor models. The decide bench's PRBS deck at tt (131 cycles after the preroll, from run /tmp/counts/decide_base) was run on its own with ngspice's `rusage all` and gave 132 accepted time points a cycle over the PRBS, 1666 rejected points in the run, and 73346 iterations, 4.1 an accepted point. Of every cycle's 132 points 88 are steps of 15 to 25 ps, held at TSTEP, through the quiet integration and the high phase after the SR latch has switched. The model evaluation (matrix load) took 78% of the analysis, the factorisation 11% and the solution 3%.

The slice holds 344 transistors, shared among its blocks as listed below. Every one is a BSIM4 instance of similar cost, so each block's share of the model evaluation follows its count, an estimate from the netlist and not a measurement.

| Block | Transistors | Share |
|---|---|---|
| slicer_core (extracted, with 521 wiring capacitors) | 175 | 51% |
| slicer_bias | 86 | 25% |
| load flip-flops, two sky130_fd_sc_hd__dfxtp_1 | 40 | 12% |
| slicer_srlatch | 23 | 7% |
| slicer_clock | 20 | 6% |

The bias and the flip-flops hold a third of the transistors and are quiet for most of every cycle. Device bypass skips the model evaluation of a device whose terminal voltages have not moved beyond the tolerances, and KLU factors the matrix in less time than Sparse. The same deck was run with each setting on its own and with both, and with a tmax above TSTEP, and the table below gives the cost and every figure that the bench prints, from the same waveform code as the bench. User times were taken with other simulations sharing the machine, so the iterations are the firmer measure.

| Setting | Iterations | Accepted, rejected points | User time | errors | decision_time_ns | power_mw | changes |
|---|---|---|---|---|---|---|---|
| as signed off (TSTEP 20 ps) | 73346 | 17876, 1666 | 258 s and 279 s | 0 | 0.447682 | 0.493908 | 63 |
| KLU | 73350 | 17868, 1674 | 230 s | 0 | 0.447682 | 0.493909 | 63 |
| bypass | 73917 | 17908, 1662 | 233 s | 0 | 0.447926 | 0.493945 | 63 |
| KLU and bypass | 74007 | 17931, 1650 | 201 s and 213 s | 0 | 0.447929 | 0.494000 | 63 |
| tmax 50 ps | 69915 | 13768, 4079 | 267 s | 0 | 0.447050 | 0.494222 | 63 |
| tmax 100 ps | 69864 | 13407, 4228 | 226 s | 0 | 0.447138 | 0.494191 | 63 |
| tmax 200 ps | 68051 | 12879, 4058 | 259 s | 0 | 0.447223 | 0.494328 | 63 |

KLU with bypass cost 2.7 to 2.9 ms an iteration against 3.5 to 3.8 ms, 22% and 24% less than the plain run that shared the machine alike, and it left every figure of this deck at its printed resolution (0 errors, 0.448 ns, 0.494 mW, 63 changes). It failed on the threshold searches, so neither setting is used (sections 8.13 and 8.14). A tmax above TSTEP cut the accepted points by a quarter, but the rejected points rose 2.5 times and the iterations fell only 5% to 7%, and the decision time moved by 0.5 ps, to 0.447 ns at that resolution. The slice decks therefore keep Sparse, no bypass and tran's TSTEP without a tmax, with reltol at 1e-4. No setting tried made the cycle cheaper while leaving every figure in place, and the benches' cost falls with their cycles alone.

The clean-clone CI run of commit aff7b94 (2026-12-21 from 23:38 UTC) ran on a faster machine, where the decide bench's five runs cost 0.57 to 0.73 s of CPU a cycle, about a quarter of the figures above, with the cycle counts unchanged within a few cycles. The trim bench at ss_cold on the circuits of commit bd33247 cost 211 s for 295 cycles on that machine (branch offset-a1, run build/work/trim_landed), so the fall is the machine's and not the circuits'.

## 7. Results at tt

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

## 8. Failures met

### 8.1 A step of a third of the predicted one on earlier circuits

With the bias stand-in and the first DAC, the trim bench measured a step of 0.63 mV at tt (1.22 mV from 15 to 16), and with the real bias and the first revision of the DAC 0.81 mV, a range of about 12.5 mV each way. Trim step tracking, section 2, predicts 2.27 mV at tt from the current ratio. The DAC and window revisions of 03:16 to 03:21 UTC brought the step to 2.06 to 2.61 mV, which shows that the early figure came from the DAC's charge delivery and timing, not from the bias.

### 8.2 The latch decides before the window closes

At tt, `cks` rose about 110 ps before `win` fell on the first window and still 92 ps before it in the run of section 6 (Slicer architecture, section 4, allows 40 ps). At the moment the StrongArm takes its decision the integration gain was 1.5 to 3 (2.4 in section 6), not the 4 or more of Slicer architecture, section 5.1, so the StrongArm's own offset and noise weigh more. The noise bench integrates up to `cks` for this reason, and its estimate rises with any further shift of `cks`.

### 8.3 Decisions that depend on the previous cycle

At the ends of the trim range the slice repeats its previous decision over a band of inputs. With the bias stand-in at tt, code 30 gave 9.575 mV after some preceding cycles and 9.825 mV after others, and code 31 a band of more than 0.3 mV. Within the band, decisions are not even monotonic in the input. A threshold there is known only to about half the band, and the search takes contradictions of up to 0.5 mV whole.

With mismatch the effect is much larger. On the circuits of 03:05 UTC with the bias stand-in, sample 1 at tt gave a threshold at code 15 of -1 mV after a cycle at +30 mV and +9 mV after a cycle at -30 mV, and sample 2 3.5 and 6.5 mV. At a constant input the decision of sample 1 followed a pattern of period three, and its StrongArm outputs stayed near 0.85 V for about 150 ps before resolving. The mismatch bench fails for such a sample with a contradiction wider than 0.5 mV, which is the correct outcome, because the sample has no threshold to 0.1 mV. The cause lies in the StrongArm and its timing (section 8.2) and is left to its design. On the circuits of section 7 the three samples resolved without such a contradiction.

### 8.4 A step of -0.3 mV from code 15 to 16

On the circuits of 03:25 UTC, where the DAC's switches had been made narrower, the trim bench gave +0.15 mV at code 15 and -0.15 mV at code 16, so monotonic 0 and step_min_mv -0.30, while the range was 37.2 mV each way. The largest group then delivered less than the other four together. The DAC revision of 03:32 UTC, with wider switches in the largest group, gave the monotonic result of section 7.

### 8.5 Timestep too small at a 2 ps step

The noise bench's transient of the whole slice first used a maximum step of 2 ps, and ngspice stopped at the first clock edge with a timestep too small at `vtrim4#branch`. A maximum step of 5 ps runs and resolves the window edges to about 1 ps, so the bench uses 5 ps.

### 8.6 Noise bench cells

The sign-off configuration gives the noise bench only the bias, window, sampler, DAC and StrongArm, so its first transient of the whole slice could not run there. The transient now covers the core and the bias alone (section 4).

### 8.7 A run broken by a circuit change

A mismatch run failed with "Too many parameters for subcircuit type slicer_dac", because slicer_core.sp changed its DAC instance while the run was in progress. `bench.slice_deck` includes slicer_core.sp and slicer.sp from the working tree, while the leaf cells come from the copy that signoff makes at the start of the run. The run was repeated once the circuits had settled.

### 8.8 First search schedules

A bisection from the design prediction took about 300 cycles and 10 runs on the noise-free models, and about 390 cycles when the step was far from 2.25 mV, because the codes far from the middle were galloping towards a wrong prediction. Starting the ends and the middle first and holding the other codes until their neighbours predict them to 0.4 mV brought it to about 200 cycles in 5 or 6 runs at any step.

### 8.9 Outputs that never part near the threshold

A trial within about 0.07 mV of its threshold regenerates so slowly that the StrongArm's outputs are not half a supply apart when it resets, although the SR latch still takes the decision. On the second mismatch sample at tt the three timed trials of codes 21 to 23 all fell that close, and the search had no time to place them by. Such a trial is now taken to lie within CLOSE (0.15 mV) of the threshold on the side of its decision.

### 8.10 A schedule that stopped on codes it could not place

The first mismatch schedule searched only the codes whose timed trial gave a prediction. With the three codes of section 8.9 unplaced, it searched codes 15 to 17 and stopped, and the second sample reported code 17 at -11.8 mV as its best code. Every code about the predicted best code is now searched from its prior, whatever its timed trial gave, and that sample reads code 22 at -0.49 mV, as the sign-off run did.

### 8.11 A timed trial repeated at one input

A code of the decide bench's 4 mV test case, whose only usable trial lay 4 mV off, was probed at the same input round after round until the round limit, because its outputs never parted there (section 8.9) and that trial was not counted. Such trials now place the code, and no timed trial is repeated at an input already tried.

### 8.12 Gain readings left out while their code was open

The trim bench's readings 3 mV either side of codes 0, 15, 16 and 31 were dropped in a round where their code was still searched, and the model's fit stopped with "no reading within 0.5 mV of 32.471 mV at code 31". Every requested reading now runs in its round.

### 8.13 KLU and the clock gate's enable

With KLU the slice deck's operating point set the clock gate's enable (xclock.en at 1.8 V against 0.56 uV on Sparse), the state that the deck's nodeset is there to avoid, so the window stood open through the preroll. A trim run that began at code 1 then read its threshold 0.6 mV above the Sparse run of the same deck (-29.97 against about -30.59 mV, trim bench at tt, run /tmp/counts/trim_new3, round 5 replayed on each solver). The PRBS deck at code 15 and 5 mV beyond the threshold showed nothing, because a threshold near the middle of the range barely moves with the DAC's state. KLU is not used in the slice decks.

### 8.14 Bypass and the regeneration time

The same replay with bypass alone took the same decisions as Sparse in every read cycle, but the StrongArm's regeneration times moved by 5 to 10 ps, as much as the timing's own scatter in the law of section 1. Bypass is not used, because the searches place their trials by those times and the decisions near the threshold need the full tolerance of reltol 1e-4.
