# Error model note

## 1. Design

The error model (uvea/model.py) gives the slice's threshold at every trim code, its input-referred noise, its decision time against input amplitude and, from these, its bit error rate against input amplitude. Its parameters come from the node readings of the trim bench's threshold search and from one short block run of that bench at each corner, on the same netlist (the drawn core's extraction with the schematic bias, clock gate and SR latch). The trim bench then compares the model's thresholds with the transistors' at all 32 codes (model_threshold) and prints the sensitivity at an error rate of 1e-12 (the stretch row sensitivity).

### 1.1 Threshold

Each DAC group i takes a differential voltage V_i off the integration nodes when its bit is set, and the integration gain A turns an input v into a differential voltage A g(v) at the moment the StrongArm samples, where g(v) = v + a v^2 + b v^3 is the input pair's transfer relative to its small-signal gain. The threshold t(k) at code k, with bits b_i(k), then solves

g(t(k)) = g(t_u) + sum_i w_i (b_i(k) - 1/2),    w_i = V_i / A,

where t_u is the untrimmed threshold, midway between codes 15 and 16. With a = b = 0 this is t(k) = t_u + sum_i w_i (b_i(k) - 1/2).

### 1.2 Noise, decision time and error rate

The noise sigma is the root sum of squares of the sampler's, the precharge's and the StrongArm's input-referred parts, each from .noise at the integration operating point over the window (the noise bench's method, uvea/noise.py). ngspice has no periodic noise analysis, so sigma is an estimate, and because the integration nodes must be held apart from the latch it is taken on the core's schematics.

The decision time at an input v beyond the threshold is t_d(v) = t_0 + tau ln(V_ref / (A v)), with V_ref half the supply, and tau and t_0 fitted to the decision times of three amplitudes. The load flip-flop samples q one period after the decision's edge, so a decision that takes longer than 2.0 ns less the flip-flop's largest D setup (0.301 ns, from the kit's ss_n40C_1v76 Liberty of sky130_fd_sc_hd__dfxtp_1) is wrong. The slowest amplitude decided in time is v_slow = (V_ref / A) exp(-(T - t_0) / tau).

For an NRZ input of Vpp peak to peak differential, with the threshold r away from zero, the error rate is

BER(Vpp) = 1/2 [Q((Vpp/2 - r - v_slow) / sigma) + Q((Vpp/2 + r - v_slow) / sigma)].

The residual r is half the model's own largest step at that corner, the worst that a step-wise calibration leaves. The sensitivity is the Vpp at which BER falls to 1e-12, found by bisection between 0 and 0.6 V.

## 2. Block runs

The trim bench takes the model's node figures from its own threshold search, which reads the integration nodes in every trial beside the decision (Trim, mismatch and noise benches note, section 2). Those readings are block runs of the extracted core at the corner in every sense that the model needs, and they cost no cycle of their own. Decision times come from one short run, and the StrongArm's own offset from the searched thresholds. The sources are listed below.

| Source | States | What it gives |
|---|---|---|
| search trials | codes 0, 7, 11, 13, 14, 15, 16, 17, 18, 20, 24 and 31, each at its trial nearest its searched threshold | V_i by least squares over the twelve codes |
| search trials | codes 0, 15, 16 and 31 at the trials nearest 3 mV either side of their thresholds | A and the bend (a, b) from the local gains |
| decision run | code 16 at 2 mV below its searched threshold, then 2, 5 and 10 mV beyond it, the sign alternating | tau and t_0 |
| middle | the trim search's thresholds at codes 15 and 16 | the StrongArm's own offset, which the integration nodes cannot show, and with it t_u |

The integration nodes are read in every cycle when the mean of the StrongArm's inner nodes has fallen to 1.0 V above vss, 44 to 81 ps after cks rises on the core with its capacitors on cks (ff_cold earliest, ss_cold latest, trim bench, run trim_k3 of branch kick-a3). A reading is used only within 0.5 mV of the input that it stands for, and the searched codes' own trials lie within about 0.1 mV of their thresholds, closer to balance than the predicted thresholds of the earlier balanced block run. The noise parts come from two .noise runs on the core's schematics with wire estimates. `trim.fit_readings` has known-answer tests on synthetic readings in tests/test_model.py.

The model is fitted on these readings and on the trim search's thresholds at codes 15 and 16, so the model agrees with the transistors at those two codes by construction, and the other 30 codes of the comparison enter the model only through their node readings, never through their thresholds. The level of 1.0 V was chosen on replays of the trim bench's saved search rounds at tt, ss_cold and ff_hot (signal-path failure notes, section 29), so the agreement at those corners is not an independent check of it, and ss_hot and ff_cold, which were not used, are.

## 3. Fast test and planted fault

benches/modelcheck.py (`make model-check`, on the core's schematics at tt, about 45 s of CPU) makes the two block runs of `trim.fit_blocks` (codes 0, 15, 16 and 31 on the design line, then the twelve balanced codes at their predicted thresholds), fits the model and fails with "model DAC weight error" when the model's own thresholds are not monotonic, a step lies outside 0.5 to 3 mV, or a group's weight is more than 5% off its binary share of the five groups. On the clean design every group lies within 1.0% of its share. The planted fault tests/faults/dac_group3_seven_units.patch leaves one unit out of the 8-unit group, and the fast test fails on it with a step of -0.05 mV at the 7 to 8 transition and group 3 at 0.905 of its binary weight. With the trim bench searching by its timed search, the fast test was run again on a clean and on a patched copy of the tree (`make model-check`, 2026-12-21). The clean copy passed in 59 cycles with every group within 0.13% of its share, and the patched copy failed with "model DAC weight error", a step of -0.002 mV and group 3 at 0.904 of its binary weight.

## 4. Design failures

1. Read at the rising cks, the DAC weights came out about 16% light, because the DAC keeps steering current into the integration nodes for about 165 ps after the input pair's window closes and the StrongArm still integrates that charge. The nodes are read at the latch's own sampling moment instead.
2. Readings far from balance were off by up to 0.4 mV, because the latch's kickback is not linear once it regenerates. The second run sets every code at its predicted threshold.
3. After a long jump of the input, readings moved by up to 0.3 mV, because the slice keeps a small share of the previous cycle. A lead-in cycle is placed before every jump of more than 5 mV.
4. Single-group code changes added up to a 15 to 16 step of 2.56 mV against 2.17 mV on the transistors. The weights are fitted by least squares over twelve codes about the middle.
5. A linear model ended 0.63 mV short at code 30 at ss_cold (trim bench at ss_cold, first model), because the steps are about 2% larger at the top of the range than at the bottom. The input pair's bend a v^2 + b v^3, fitted from the local gains at codes 0, 15, 16 and 31, brought that corner to 0.287 mV.

## 5. Results

The table gives the model's agreement and its figures at each corner from the sign-off run (`.ci/run` on a clean clone, 2026-12-19, started 18:10 UTC, commit 0e358c4). The error is the largest difference between the model's threshold and the trim bench's over the 32 codes.

| Corner | Largest error (code) | A | w_0 | tau | Noise (estimate) | Residual | Sensitivity at 1e-12 |
|---|---|---|---|---|---|---|---|
| tt | 0.230 mV (0) | 3.53 | 2.37 mV | 33.8 ps | 0.563 mV | 1.21 mV | 10.24 mVppd |
| ss_cold | 0.287 mV (30) | 4.48 | 2.31 mV | 64.1 ps | 0.464 mV | 1.21 mV | 8.85 mVppd |
| ss_hot | 0.198 mV (16) | 3.55 | 2.68 mV | 45.6 ps | 0.584 mV | 1.40 mV | 10.91 mVppd |
| ff_cold | 0.131 mV (30) | 3.52 | 2.06 mV | 24.7 ps | 0.518 mV | 1.08 mV | 9.34 mVppd |
| ff_hot | 0.163 mV (31) | 3.05 | 2.40 mV | 20.5 ps | 0.648 mV | 1.25 mV | 11.50 mVppd |

The model's decision time at 5 mV beyond the threshold is 0.671, 0.872, 0.890, 0.513 and 0.553 ns in the order of the table, against 0.673, 0.869, 0.891, 0.516 and 0.555 ns from the decide bench, which the model does not see. The slowest amplitude decided within the period is under 0.02 uV at every corner, so the error rate is set by the noise and the residual. The block runs cost 88 to 98 s of CPU a corner. The trim bench's threshold search resolves each threshold to about 0.1 mV and reads the same code up to 0.27 mV apart when it reaches it in another order (error model study, scratch searches at tt and ss_cold), which bounds the agreement that any model can show.

With the model fitted from the timed search's own readings, the trim bench at tt gave a largest error of 0.123 mV at code 4 and a sensitivity of 9.046 mVppd (run /tmp/counts/trim_new5, 2026-12-21), against 0.232 mV at code 0 and 9.065 mVppd from the block runs on the same commit.
5. On the low-phase core the old moment, a fall of 0.74 V below the supply, read the thresholds at ff_hot up to 2.14 mV off, with the model's weights about 6% heavy, because the input pair goes on passing its source node's charge after the window and the StrongArm follows the nodes for longer than that moment (signal-path failure notes, section 27). The nodes are now read at a fixed level of the inner nodes, 0.7 V above vss.
6. The middle run's own search at codes 15 and 16 read code 15 at ff_hot 0.43 mV from the trim search's figure, with the history of its runs, and moved every code of the model by about 0.3 mV. The model now takes the trim search's thresholds at those codes.
7. Decision times placed about the nodes' prediction of the code-16 threshold never changed the decision at ss_hot, where the searched threshold lay more than 2 mV from the prediction. They now have a run of their own about the searched threshold.
8. With a cubic term of about -35 per V^2 at ss_cold, the input transfer turned over at 97 mV, inside the ±0.1 V over which it was asked to rise, and the fit stopped. It is now asked to rise over ±60 mV, half again beyond the fitted range of about ±40 mV.
9. With the integration capacitors' bottom plates on cks, the 0.7 V level read the thresholds at ss_cold up to 0.514 mV off, at code 0 (trim bench, run trim_k1 of branch kick-a1). Replays of that run's saved rounds at levels of 0.3 to 1.2 V gave 0.36 mV at ss_cold at 1.0 V, and the nodes are now read there (signal-path failure notes, section 29).
