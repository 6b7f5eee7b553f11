# Calibration controller design note

## 1. Design

`slicer_cal` (rtl/slicer_cal.sv) finds the trim code whose threshold lies nearest zero while the link holds the slice input at zero differential, and only on a start request. It reads the decision from the load flip-flop's Q and drives trim[4:0] and trimh of the slice. It runs on the slice clock, 500 MHz, and is synthesised for sky130_fd_sc_hd.

The search is a successive approximation from the MSB down. Each of the five trials sets one more bit on the result so far and keeps it when the majority of 16 votes says that the threshold lies below zero (q high at zero input). When the search ends at code 0, one more trial at code 0 tells whether the crossing lies below the whole range, in which case code 0 is stored at once. Otherwise the result k is the lower code of the crossing, and a final trial at code k with trimh high and 256 votes asks whether zero lies below or above t(k) + u. Below, k is stored, above, k + 1, saturated at 31. The residual of the stored code is then bounded by the larger of u and s - u, where s is the step from k to k + 1.

The code and trimh reach the slice through latches (sky130_fd_sc_hd__dlrtn_1) that are open while the controller's clock is low, so they change on the falling edge, while the slice's integration nodes are precharged, and the steering edges never land in a regeneration. A falling-edge flip-flop fed from the rising-edge code register would have left half a period for its clock-to-Q and setup, 1.1 ns at the slow corner. A decision made at one rising edge is held by the SR latch and reaches the controller through the load flip-flop two edges later, so the first two votes after every change of code or trimh are discarded.

## 2. Ports

The controller has the ports below.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | free-running slice clock |
| reset | input | 1 | asynchronous, active high, acts with pd high and no clock |
| pd | input | 1 | power-down, asynchronous, synchronised by two flip-flops on clk |
| start | input | 1 | one-cycle calibration request |
| busy | output | 1 | high from start until the code is stored |
| q | input | 1 | decision from the load flip-flop, synchronous to clk |
| load, load_code | input | 1, 5 | writes load_code into the code while idle |
| trim | output | 5 | trim code to the slice, offset binary |
| trimh | output | 1 | half-step trial, high only in the final trial |

## 3. Sequences

The controller responds to the events below.

| Event | Response |
|---|---|
| reset | code 16, trimh low, busy low, idle, the clock gate closed, with pd high and no clock |
| start with pd low | busy high, a 64-cycle wait, then the search |
| start with pd high | held with busy high, and acted on at release |
| pd rises | at the first edge of the controller's clock that sees the synchronised pd, any calibration is abandoned, the code held before start is restored, trimh and busy go low; the kit's clock-gate cell (sky130_fd_sc_hd__dlclkp_1) closes one cycle later |
| pd falls | the clock gate opens two cycles after the synchroniser sees it; a held start begins its 64-cycle wait, and without one the stored code is kept |
| pd during the wait of a held start | the request stays held, and the wait starts again at the next release |

Only the synchroniser, the request flip-flops, the gate's enable and their copies (nine flip-flops) run on the free-running clock. Every other register is on the gated clock, so the controller draws only their clock load in power-down.

## 4. Verification

The self-checking testbench (tests/logic/slicer_cal_tb.sv) wraps the controller around a model of the slice, whose decision at each rising edge is the sign of the input less the threshold of the current code and trimh, plus a Gaussian noise from a fixed seed, delayed by the two stages of the real path. Its cases are listed below.

| Case | What is checked | Review finding |
|---|---|---|
| reset | code 16, trimh and busy low with pd high and no clock, and no output change with the clock running in power-down | R18 |
| start | busy, the 64-cycle wait, 16 votes after two discarded a search trial and 256 in the final trial, the stored code against a noise-free search | |
| abort | pd during the wait, each of the five search trials, the code-0 trial, the final trial and its last vote: the code before start restored, trimh and busy low, the gated clock stopped one cycle after the abort edge, nothing resumed at release | R6, R12b, R18 |
| keep | a release without start keeps a loaded code | R12b |
| held | a start with pd high is held with busy high and runs after release, also across a second power-down during the wait | minor finding of the second round |
| offset | +34.6, -34.6, +40, -40 and +33.1 mV end at codes 0, 31, 0, 31 and 1 | R11 |
| edge | the code and trimh change only on falling edges | R10 |
| discard | inverting the two stale decisions after every change moves no calibration | R10 |
| tie | thresholds of -1.0 and +1.8 mV with 0.6 mV of noise keep the smaller | R12, R13 |
| load | codes 0, 31 and 5 loaded while idle | |
| samples | the 30 mismatch samples at tt with 0.65 mV rms of noise: the stored code within max(u, s - u) of zero, and the residual against the specification's 1.5 mV | R13, R17 |

The per-code thresholds of the samples are in tests/cases/cal_thresholds.csv, written by tests/cases/make_cal_cases.py from a mismatch run at tt on the extracted core (`signoff sim signoff/slicer.toml mismatch --corner tt`, 2026-12-19) and the trim bench's thresholds at tt of the sign-off run of 2026-12-19 started 14:18 UTC. The codes that a sample's own search did not reach are filled from the trim bench's thresholds shifted by the sample's offset, and u is the trim bench's half step at tt (1.197 mV), so those values are estimates and the CSV marks each one.

The reset test (tests/logic/slicer_cal_reset_tb.sv) holds pd high with no clock, asserts reset with the clock resting low and resting high and q unknown, and counts every unknown output bit during and after reset, with the clock then running and after release.

`make calsim` (benches/calsim.py) runs the controller in ngspice's d_cosim with Icarus against the transistor slice at tt. Two workarounds are needed there. d_cosim loses a reset edge at time zero on some always blocks, so the reset pulse runs from 1 to 4 ns, and the XSPICE bridges' default 1 ns delays are replaced by 1 ps on the inputs and 0.3 ns on the controller's outputs for its clock-to-Q. XSPICE also forces trtol to 1, so a cycle costs about 1.6 s of CPU rather than the 1.2 s of the plain slice.

benches/logic.py compiles and runs both with Icarus and the kit's functional models and prints failures and reset_unknown for the logic_bench and logic_reset rows. The planted fault tests/faults/cal_final_inverted.patch inverts the final choice and must be caught by logic_bench.

## 5. Design failures

1. A held start was lost at a second power-down. The request was cleared when its wait began, so a pd during the wait after release dropped busy and no calibration ran at the next release. A link waiting on busy would have gone on with the old code. A request that has waited through power-down now stays set until its search begins (the `deferred` flip-flop).
2. Setup slack at the slow corner. Through the stock flow on sky130_fd_sc_hd with the 2.0 ns clock and the 5% derate, the controller misses setup at ss_100C_1v60 (the slow library nearest the slice's slow corners, at 1.60 V), while routing, hold at both corners and setup at ff_n40C_1v95 are met. At that corner the reset flip-flops take 0.81 to 0.88 ns from clock to Q and the OR3 and OR4 gates 0.8 to 0.9 ns, so a 2.0 ns period leaves about three gate levels between flip-flops, while the vote counter, its majority and the search step took six or seven. Three attempts are recorded, each with the flow bench.

   | Attempt | Change | Worst setup slack at ss_100C_1v60 |
   |---|---|---|
   | 1 | first cut, with the kit's adder map and without it | -4.60 ns, -2.50 ns |
   | 2 | synchroniser held as "awake" so that no set flip-flop drives the gate enable, vote flags set one edge ahead, the majority taken on the votes before the last one, output latches open while the clock is low in place of falling-edge flip-flops | -2.007 ns (kept) |
   | 3 | controller on every other edge of clk, behind a tick gate and the power-down gate in cascade | -2.37 ns, with hold misses of -0.69 ns, because the two gates in cascade put the controller's clock 1.7 ns behind the clk registers that the port delays are referred to |
   | 4 | edge counter as a 9-bit XNOR shift register with its span ends compared two edges ahead, votes in two small Johnson counters with registered near-half, at-half and over-half outcomes, registered pick flags for the next code, q, load and start through at most two kit multiplexers, kit flip-flop copies to cut the fan-out of the busy and request controls, the code held with bit 4 inverted; six flow runs from -0.74 to -0.59 ns | -0.589 ns (kept) |

   The row stays open with attempt 4, whose worst path runs from a pick flag through four gates to the `moving` register. Every register-to-register path has about 0.7 ns for logic once clock-to-Q (0.8 to 1.0 ns), setup (about 0.3 ns) and the derate are taken, and 95 endpoints still need three or four gates and a fan-out buffer. The clock-gate enable misses by 0.29 to 0.37 ns on its own, because the balanced tree puts the enable flip-flop about 1.1 ns behind the gate's clock pin. Meeting the row needs either a half-rate controller whose tree is balanced with the free-running registers or clock gates placed near the leaves.

   Attempt 4 costs area and clock load. The synthesised controller grew from 3014 to 5914 um2 (49 to 147 flip-flops), and the free-running domain from 5 to 9 flip-flops, which stay clocked in power-down. Yosys merges duplicate flip-flops written in the RTL even with a keep attribute, so the copies are instances of the kit's sky130_fd_sc_hd__dfrtp_1.
3. Duplicate flip-flops written in the RTL to cut fan-out were merged by Yosys, keep attribute or not. The copies are instances of the kit's flip-flop.
4. A copy of the synchroniser's first stage could resolve a changing pd differently from the original, so that two halves of the controller would disagree about power-down. Only the second stage is copied.
5. The minimum input delay of 0.05 ns on load and load_code led hold repair to insert delay buffers of 0.35 to 0.5 ns on those inputs, which took setup margin from their paths.
6. Open hazard: the step and span-end flags read the synchroniser's first stage (awake_meta) so that no step falls on the edge before an abort, which the timing of attempt 4 needs. A first stage that resolves late leaves those flags only the rest of the period, about 1 ns less their gates, to settle, against a full period for the second stage. A wrong flag lasts one edge, because the abort at the next edge restores the code and clears the flags. It stays as it is until the controller is restructured for the slow corner, and a version that reads only the second stage must give the abort priority at a step edge.
