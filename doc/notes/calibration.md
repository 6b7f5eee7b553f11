# Calibration controller design note

## 1. Design

`slicer_cal` (rtl/slicer_cal.sv) finds the trim code whose threshold lies nearest zero while the link holds the slice input at zero differential, and only on a start request. It reads the decision from the load flip-flop's Q and drives trim[4:0] and trimh of the slice. It runs from the slice clock at 500 MHz and is synthesised for sky130_fd_sc_hd.

The search is a successive approximation from the MSB down. Each of the five trials sets one more bit on the result so far and keeps it when the majority of 16 votes says that the threshold lies below zero (q high at zero input). When the search ends at code 0, one more trial at code 0 tells whether the crossing lies below the whole range, in which case code 0 is stored at once. Otherwise the result k is the lower code of the crossing, and a final trial at code k with trimh high and 256 votes asks whether zero lies below or above t(k) + u. Below, k is stored, and above, k + 1, saturated at 31. The residual of the stored code is then bounded by the larger of u and s - u, where s is the step from k to k + 1.

The datapath runs at half rate. Its registers load only at every other edge of the gated clock, the steps, and a path between two of them has two cycles. Thirteen copies of the enable `step` toggle on their own on the gated clock, each driving at most six registers, and each register takes its step through a kit multiplexer (sky130_fd_sc_hd__mux2_1) at its input, so that synthesis cannot fold the enable into the next-state logic. Whatever reaches the datapath from a port or from another clock first passes a stage register that loads at the steps (awake_seen, request_seen, load_seen, load_value, decision), and only those registers and the multiplexers have a one-cycle path. The trial's last step needs only the last vote, because the majority so far, the end of the trial, code + 1 and the zero test of the lower bits are registered one step ahead.

A trial holds its code for 19 steps (38 cycles). The code and trimh leave their registers on the rising edge, so a change reaches the DAC in the clock's high phase, or at the slow library at the latest in the window that follows. A decision read at a step was taken two edges earlier, so of the decisions read after a change the first comes from the window before it and the next from its second window, the two votes that are discarded, and a third, from the window before the change, is the pipeline's own. The first window after the change lies on an edge that no step reads. The 16 votes follow, or 256 in the final trial.

The clock has three nets. The root net `clk` carries only the two clock gates (sky130_fd_sc_hd__dlclkp_1) and the registers of the pd catch and synchroniser and of the gate enable, and the flow builds no tree on it, so the gate enable leaves a register clocked from the gate's own clock net and has nearly a whole period to the gate. `gclk` stops in power-down and clocks the datapath. `lclk` runs whenever reset is low and clocks the start request and busy, which must act in power-down. Its six registers see their edge about 0.3 ns ahead of gclk's at the slow corner, so running and trial reach the request through copies on lclk, and start reaches each lclk register through one or two NAND gates of the kit, because the kit's OR gates take about 0.7 ns at that corner. The registers behind the gates that the root net's registers feed (awake_leaf, awake_link and gate_seen) take nothing else at their inputs, so hold repair can lengthen those crossings alone.

pd reaches the synchroniser through a catch flip-flop (pd_catch, sky130_fd_sc_hd__dfstp_1) on the root net, which pd or reset sets asynchronously. A pulse that starts and ends between two rising edges is therefore held until the synchroniser's second stage has gone low, and the catch clears at the edge after that, or at the first edge after release while pd stays high. A caught pulse holds the second stage low for three cycles, and the calibration treats it as any other power-down. The gate closes only after five such cycles, so gclk runs on through a caught pulse. The shortest pulse that sets the catch is the minimum pulse width of SET_B in the kit's Liberty files, 0.34 ns at ss_100C_1v60, 0.21 ns at tt_025C_1v80 and 0.11 ns at ff_n40C_1v95 for a sharp edge, below the 0.5 ns of the shortest pulse of the bias's start-up deck. The pulse passes the port's buffer and the NOR gate of pd and reset on its way, and no transistor run checks how far they narrow it.

busy rises at the edge that takes start and falls two edges after the code is stored, one after lclk's copy of running falls, when trim and trimh already carry the code, so a link that samples busy on either edge reads the stored code.

## 2. Ports

The controller has the ports below.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | free-running slice clock |
| reset | input | 1 | asynchronous, active high, acts with pd high and no clock |
| pd | input | 1 | power-down, asynchronous, caught by a flip-flop that it sets and synchronised by two flip-flops on the root net |
| start | input | 1 | one-cycle calibration request |
| busy | output | 1 | high from start until two edges after the code is stored |
| q | input | 1 | decision from the load flip-flop, synchronous to clk |
| load, load_code | input | 1, 5 | writes load_code into the code while idle |
| trim | output | 5 | trim code to the slice, offset binary, changed on the rising edge |
| trimh | output | 1 | half-step trial, high only in the final trial |

## 3. Clocks and registers

The registers are grouped by clock as the table shows. The counts are those of the gate-level netlist that `make gate-sim` synthesises and of the flow's netlist.

| Clock | Registers | Count |
|---|---|---|
| clk, ahead of the trees | pd catch (pd_catch), pd synchroniser (awake_meta, awake_sync), awake_hold[3:0], gate_enable | 8 |
| lclk, in power-down too | request, deferred, busy, running_link, trial_link, awake_link | 6 |
| gclk, every edge | step copies, gate_seen, awake_leaf, load_in, code_in, caught_load, caught_code | 27 |
| gclk, at the steps | stage registers, count, ones, code, half, saved, running, trial, final_phase, zero_phase, mask, look-ahead registers | 57 |

## 4. Sequences

The controller responds to the events below. Cycles are counted from the edge that takes the event.

| Event | Response |
|---|---|
| reset | code 16, trimh low, busy low, idle, the clock gate closed, with pd high and no clock |
| start with pd low | busy high at the start edge, the request accepted at the third or fourth edge, then a 64-cycle wait |
| start with pd high | held with busy high, and acted on at release |
| pd rises | the synchroniser's second stage at the second edge, awake_leaf at the third, staged at the next step, and at the step after it (the sixth or seventh edge after the one before pd rose) any calibration is abandoned, the code held before start restored and trimh low; busy falls two edges later and the gate closes after the seventh edge |
| pd falls | the catch clears at the first edge, the second stage rises at the third, the gate opens at the fifth, a held start begins its 64-cycle wait at the eighth or ninth, and without one the stored code is kept |
| pd during the wait of a held start | the request stays held, and the wait starts again at the next release |
| pd pulse between two edges | caught at once, and from the edge before the pulse the second stage is low from the second edge until the fifth, with the abort as for pd rising, the gate left open, and a start taken while the stage is low held and begun after it |

awake_leaf takes the synchroniser's second stage together with its copy one edge older, so a pd of a single cycle still reaches a step. pd's abort has priority over a trial's last step. awake_leaf on gclk and awake_link on lclk are the only registers behind the gates that the root net's registers feed, apart from the step copies, so hold repair has a pin of its own for the skew between the root net and the trees.

A calibration takes the cycles below at 500 MHz.

| Part | Steps | Cycles |
|---|---|---|
| start to acceptance | 1 or 2 | 3 or 4 |
| wait | 32 | 64 |
| search trial, each of five | 19 | 38 |
| code-0 trial, when the search ends at 0 | 19 | 38 |
| final trial | 259 | 518 |
| store to busy low | | 2 |
| start to busy low | | 777 or 778 (1.56 us), 815 or 816 (1.63 us) with the code-0 trial |

## 5. Timing

The flow (flow/config.mk, flow/slicer_cal.sdc) takes the controller through the stock OpenROAD flow on sky130hd with a 2.0 ns clock, a 5% derate early and late, and the slow (ss_100C_1v60) and fast (ff_n40C_1v95) libraries. The constraints that the half rate needs are listed below.

| Constraint | Reason |
|---|---|
| two-cycle setup and one-cycle hold multicycle between the registers loaded at the steps, each named in the SDC beside the step copies step_enable[*].toggle | they change only at steps and load only at steps |
| two-cycle multicycle from code and half to trim and trimh, with a 1.2 ns output delay | the threshold at a new code is read from the second window after the change, which opens 3 ns after the step, and the slice's bit buffers need 0.2 ns ahead of it |
| clock trees on gclk and lclk only (CTS_ARGS) | the root net keeps the gate enable's register at the gate's own clock pin |

pd and reset keep a one-period bound on their wiring and no hold check. The flow times the set of the catch against that bound as a recovery check and checks no removal, because pd has no clock relation and the two stages behind the catch resolve a release at any phase. The catch adds no register to the step set, which still holds 57.

The flow bench run on commit 605ffc9 (2026-12-21 from 16:37 UTC), the first with the catch, gave the slacks below on the routed netlist and its extraction. The recovery slacks of pd_catch come from an OpenSTA session on the same netlist, extraction and SDC, one corner at a time.

| Figure | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|
| worst setup slack | 0.0852 ns | 0.8305 ns |
| worst hold slack | 0.2886 ns | 0.1229 ns |
| recovery slack of pd_catch from pd | 1.793 ns | 1.905 ns |
| recovery slack of pd_catch from reset | 1.623 ns | 1.841 ns |

The route left 0 violations. The worst setup path at the slow corner runs from running_link to deferred on lclk, and none of the ten worst endpoints of the clock group lies on the root net. The paths from pd_catch keep at least 0.41 ns of setup and 0.28 ns of hold slack at either corner. The routed block holds 703 cells and 5859 um2 on a die of 14560 um2, and the flow's synthesised netlist 490 cells and 4928 um2, with 98 flip-flops (8 on the root net, 6 on lclk, 84 on gclk). The figures of the sign-off run are in section 6 of the datasheet and in the README.

## 6. Verification

The self-checking testbench (tests/logic/slicer_cal_tb.sv) wraps the controller around a model of the slice, whose decision at each rising edge is the sign of the input less the threshold of the current code and trimh, plus a Gaussian noise from a fixed seed, delayed by the two stages of the real path. Its cases are listed below.

| Case | What is checked | Review finding |
|---|---|---|
| reset | code 16, trimh and busy low with pd high and no clock, and no output change with the clock running in power-down | R18 |
| start | busy at the start edge, the first change 67 or 68 cycles after it, 38 cycles a search trial and 518 in the final trial, the stored code against a noise-free search | |
| abort | pd during the wait, each of the five search trials, the code-0 trial, the final trial, and at the last step of the first trial and of the final trial: the abort on the sixth or seventh edge, the code before start restored and trimh low at it, busy still high one edge later and low the next, the last gated edge the seventh, nothing resumed at release | R6, R12b, R18, R28 |
| keep | a release without start keeps a loaded code | R12b |
| held | a start with pd high is held with busy high and runs after release, also across a second power-down during the wait | minor finding of the second round |
| pulse | pd pulses of 0.5 ns in the third search trial and of 1.4 ns in the final trial, each between two rising edges: the abort, the restored code, trimh and busy as in the abort case, gclk left running, and nothing resumed | R6, R12b, R18, minor finding of the sixth round |
| pulse idle | a 0.5 ns pulse after a load and after a calibration reaches the second stage and keeps the code, with busy and running low throughout | R12b, minor finding of the sixth round |
| pulse held | a start taken at the fourth edge after a 0.5 ns pulse is held, and its first change comes 74 or 75 cycles after the edge before the pulse, with the reference codes | minor finding of the sixth round |
| offset | +34.6, -34.6, +40, -40 and +33.1 mV end at codes 0, 31, 0, 31 and 1 | R11 |
| edge | the code and trimh change only on rising edges | R10, R28 |
| discard | inverting the four decisions that reach the controller after every change, which hold the two discarded votes, moves no calibration | R10 |
| first error | inverting the decision of the first window after every change moves no calibration | R28 |
| phase | a start on an edge with the enable low and one with it high, each with its own wait and the reference codes | R28 |
| tie | thresholds of -1.0 and +1.8 mV with 0.6 mV of noise keep the smaller | R12, R13 |
| load | codes 0, 31 and 5 loaded while idle, and loads during a calibration ignored | |
| samples | the 30 mismatch samples at tt with 0.65 mV rms of noise: the stored code within max(u, s - u) of zero, and the residual against the specification's 1.5 mV | R13, R17 |

The per-code thresholds of the samples are in tests/cases/cal_thresholds.csv, written by tests/cases/make_cal_cases.py from the slice's sign-off run on commit 614f443 (2026-12-21 from 02:45 UTC): the mismatch bench's searched thresholds at tt for each sample, and the trim bench's thresholds at tt for the codes that a sample's search did not reach, shifted by the sample's offset. u is the trim bench's mean trimh step at codes 15 and 16, 1.040 mV. The filled values are estimates, and the CSV marks each one. The code-0 cases take the offset that puts the crossing midway between codes 0 and 1 from those thresholds, because the fixed 30.2 mV of the previous core's cases left the crossing above code 1 on them.

Two cases are listed misses, printed as MISS and counted in the figure misses, which no row judges. Both come from the new thresholds, on which the final trial's boundary t(k) + u lies within the spread of the mean of 256 votes (about 0.05 mV) of zero.

| Case | Cause |
|---|---|
| tie | with u of 1.040 mV, t(k) + u lies 0.04 mV above zero, so 2 to 5 of the 20 calibrations store the +1.8 mV code, depending on the noise draw |
| offset +33.1 mV | t(0) + u lies 0.03 mV below zero, so the final trial stores code 0 (-1.07 mV) as well as code 1 (+1.28 mV) |

The pulse cases read the second stage (awake_sync) at each falling edge to see that the pulse reached it, and fail on a controller without the catch, where no edge samples pd high. The window of the held cases allows for the edge at which the catch clears after release, as the sequences of section 4 give it.

The reset test (tests/logic/slicer_cal_reset_tb.sv) holds pd high with no clock, asserts reset with the clock resting low and resting high and q unknown, and counts every unknown output bit during and after reset, with the clock then running and after release.

`make gate-sim` (benches/gates.py) synthesises the controller with Yosys onto the kit's cells, keeps the nets that the testbench reads by name (gclk, running, step, awake_sync, deferred), and runs both testbenches on that netlist with the kit's functional models and no timing. It takes about 13 s and also runs in CI, as a test of tests/test_gates.py.

`make calsim` (benches/calsim.py) runs the controller in ngspice's d_cosim with Icarus against the transistor slice at tt. Two workarounds are needed there. d_cosim loses a reset edge at time zero on some always blocks, so the reset pulse runs from 1 to 4 ns, and the XSPICE bridges' default 1 ns delays are replaced by 1 ps on the inputs and 0.3 ns on the controller's outputs for its clock-to-Q. XSPICE also forces trtol to 1, so a cycle costs about 1.6 s of CPU rather than the 1.2 s of the plain slice.

benches/logic.py compiles and runs both testbenches with Icarus and the kit's functional models and prints failures, misses and reset_unknown for the logic_bench and logic_reset rows. The planted fault tests/faults/cal_final_inverted.patch inverts the final choice and must be caught by logic_bench.

## 7. Design failures

1. A held start was lost at a second power-down. The request was cleared when its wait began, so a pd during the wait after release dropped busy and no calibration ran at the next release. A request that has waited through power-down now stays set until its search begins (the `deferred` flip-flop).
2. Setup slack at the slow corner of a full-rate controller. At ss_100C_1v60 the reset flip-flops take 0.81 to 0.88 ns from clock to Q and the OR3 and OR4 gates 0.8 to 0.9 ns, so a 2.0 ns period leaves about three gate levels between flip-flops. Four attempts are recorded, each with the flow bench.

   | Attempt | Change | Worst setup slack at ss_100C_1v60 |
   |---|---|---|
   | 1 | first cut, with the kit's adder map and without it | -4.60 ns, -2.50 ns |
   | 2 | synchroniser held as "awake", vote flags set one edge ahead, the majority taken on the votes before the last one, output latches open while the clock is low | -2.007 ns |
   | 3 | controller on every other edge of clk, behind a tick gate and the power-down gate in cascade | -2.37 ns, with hold misses of -0.69 ns, because the two gates in cascade put the controller's clock 1.7 ns behind the clk registers that the port delays are referred to |
   | 4 | shift-register edge counter, Johnson vote counters with registered outcomes, registered pick flags, q, load and start through at most two kit multiplexers, kit flip-flop copies for fan-out | -0.589 ns |

   The fourth attempt's clock-gate enable also missed by 0.29 to 0.37 ns on its own, because the balanced tree put the enable flip-flop about 1.1 ns behind the gate's clock pin. The half-rate controller of section 1 replaced it.
3. Duplicate flip-flops written in the RTL to cut fan-out were merged by Yosys, keep attribute or not. The copies are instances of the kit's flip-flop.
4. A copy of the synchroniser's first stage could resolve a changing pd differently from the original, so that two halves of the controller would disagree about power-down. No copy of either stage exists now.
5. The minimum input delay of 0.05 ns on load and load_code led hold repair to insert delay buffers of 0.35 to 0.5 ns on those inputs, which took setup margin from their paths.
6. The fourth attempt's step and span-end flags read the synchroniser's first stage. In the half-rate controller nothing reads it but the second stage, and the abort's priority at a step is part of the next-state logic.
7. The half-rate controller took eleven flow runs. The table gives the fault that each run showed, with the worst setup slack at ss_100C_1v60 that it left, and the fix taken into the next.

   | Run | Fault | Fix |
   |---|---|---|
   | 1 | `set_cts_config -skip_nets clk`, meant to keep the root net bare, stopped the tree builder on every net (CTS-0083), so gclk drove 70 flip-flops directly; -2.40 ns. The tie cell that held lclk's gate open also left its LO pin without parasitics, which the flow bench refuses | trees named by `-clk_nets {gclk lclk}` in CTS_ARGS, and lclk's gate on !reset |
   | 2 | synthesis folded step into the next-state logic, four gates ahead of the code registers on a one-cycle path; -0.804 ns | a kit multiplexer at each register input |
   | 3 | the majority at a trial's last step, an adder and compare with a 1.15 ns OR4, left two-cycle paths short; -1.020 ns | majority, end of trial, code + 1 and the lower bits' zero test registered one step ahead |
   | 4 | lclk's tree of five registers led gclk's by 0.29 ns, so start to busy, running to request and load to its catch missed; -0.362 ns | copies of running and trial on lclk, start through one kit gate, load and load_code registered at the pins, and a clock buffer ahead of lclk's tree |
   | 5 | the flow removed that buffer before placement, so the tree builder found no lclk (CTS-0056) | an AND gate with both inputs on the clock in its place |
   | 6 | two kit OR gates from running to busy (0.92 ns), and a step copy driving eleven multiplexers through a buffer; -0.101 ns, and -0.013 ns of hold at ff_n40C_1v95 | start, request and lclk's copy of running into busy through one NAND, the request and deferred gates as NANDs, six registers a step copy, 0.10 ns of hold margin in the repair |
   | 7 | hold repair could not lengthen the root net's path into awake_seen, because that register's input multiplexer also carries the one-cycle step path; +0.004 ns, and -0.012 ns of hold | awake_leaf and awake_link, registers with a pin of their own for the crossing, and one more stage in the hold chain |
   | 8 | the AND gate put lclk 0.2 ns behind gclk, so busy missed its output delay; -0.047 ns | the AND gate removed, since the NAND gates no longer need it, and the step copies as sky130_fd_sc_hd__dfrtp_4 |
   | 9 | the stronger flip-flop took 1.18 ns from clock to Q at the slow corner; -0.097 ns | the copies back to dfrtp_1, inverting multiplexers (sky130_fd_sc_hd__mux2i_1, 0.36 ns from the select against 0.6 ns), and gate_seen, a gclk copy of the gate enable, for the copies' toggle |
   | 10 | a kit OR gate (0.74 ns) in each stage of the root net's hold chain; +0.023 ns | the hold chain as NANDs of inverted inputs |
   | 11 | none by the constraints of that run, but see failure 9 | |

8. In the gate-level run the step copies went unknown at reset release in the testbench whose clock rests high, because the clock gate's latch had never been open, so gclk was unknown and a copy's D differed from its Q. The RTL run had passed, because its inferred registers treat an unknown enable as no load. The copies now toggle only while gate_enable is high, which is always so when a gated edge comes, and so hold still in power-down.
9. The SDC's register patterns (running*, trial*) also matched lclk's copies running_link and trial_link, so the paths from running and trial to those copies were timed over two cycles, although the copies load at every edge. Timed over one cycle, the routed netlist of the eleventh run missed by 0.098 ns there. Each name is now matched as name$... or name[bit]..., the SDC fails unless the scalars match one register each and the set holds exactly the 57 registers that the step multiplexers feed, and the flow run with those constraints meets every slack (setup 0.128 ns at ss_100C_1v60).
10. The held cases missed their window on the first run with the catch, with the first change 72.8 cycles after release against 70 to 72. The catch clears only at the first edge after release, where the first stage still samples it high, so a release takes one edge more than a rise of pd to reach the second stage, and the step phase made that two cycles in that run. The sequences of section 4 and the window of the held cases now count that edge.
