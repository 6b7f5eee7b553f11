# uvea-slicer

uvea-slicer is the data slicer of a wireline SerDes receiver in SKY130. A charge-integrating sampler turns the differential input into a voltage difference on two precharged integration nodes during the clock's low phase, a StrongArm latch regenerates it at the rising clock edge that ends the window, and an SR latch holds the decision for the cycle and drives the downstream flip-flop. A 5-bit current-steering DAC divided by cascodes injects into the integration nodes in the same window to trim the offset, with one more unit on trimh for the calibration's half-step trial, and a beta-multiplier bias with power-down feeds the sampler's PTAT tail and the DAC. The slice runs at 500 MHz from 1.71 to 1.89 V and -40 to 100 C, and every block is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. The calibration controller slicer_cal (SystemVerilog on sky130_fd_sc_hd) finds the trim code nearest zero offset on request, and a Python error model gives the threshold at every code, the noise, the decision time and the error rate from block runs. The datasheet is `doc/datasheet.md`.

```
 pd ──────────────┬───────────────────────────────────────────────┐
                  v                                               v
 clk ──► slicer_clock ── ckg ──┐                          ┌────────────────┐
         (NOR clock gate)      v                          │ slicer_srlatch │
 inp, inn ─────────► ┌────────────────────────────────┐   │ reset by pd,   │
                     │ slicer_core (drawn)            │   │ NOR3 buffers   ├──► q, qb
 trim[4:0], trimh ─► │ slicer_window ─► ckgb, ckgd,   ├──►│ held low by pd │
                     │                  ends, cks, ckp│   └────────────────┘
 pd ──► slicer_bias ►│ slicer_sampler ─► intp, intn   │    outp, outn
   ntail, ndac, vcas │ slicer_dac ─► intp, intn       │
                     │ slicer_strongarm ─► outp, outn │
                     └────────────────────────────────┘
```

The slice contains the following blocks, one SPICE subcircuit a file under `circuit/`.

| Block | Function |
|---|---|
| slicer_bias | weak-inversion beta multiplier on res_high_po with start-up and power-down, `ntail` (PTAT tail current), `ndac` (DAC unit current, 3 Vgs/R plus a PTAT share), `vcas` (DAC cascode bias), with one-shot kicks of ndac at release |
| slicer_clock | NOR clock gate, so ckg is the low phase of clk; its enable is set only while clk is high |
| slicer_window | from `ckg`: `ckgb` (the DAC's window), `ckgd`, a four-stage delay to `ends`, the latch clock `cks` from the end of the window to ends, and the precharge clock `ckp` |
| slicer_sampler | NMOS input pair, a PTAT tail of six units steered to the pair in the window and the precharge and to a dump replica in the evaluation, PMOS precharge and MIM integration capacitors |
| slicer_dac | 5-bit binary-weighted current-steering trim DAC and the half-step unit on trimh, conducting at all times, each summing node divided 1 to 2 by cascodes on vcas, with only the narrow branch switched onto its integration node by PMOS switches on ckgb |
| slicer_strongarm | StrongArm latch on the integration nodes, clocked by cks, outputs reset high |
| slicer_core | window, sampler, DAC and StrongArm, with the single clock input `ckg`, drawn by `layout/slicer_core.py` |
| slicer_srlatch | SR latch reset by pd, NOR3 output buffers held low by pd |
| slicer | the slice |

## 1. Ports

The top subcircuit is `slicer inp inn clk pd trim0 trim1 trim2 trim3 trim4 trimh q qb vdd vss`, with the ports below.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | data at a common mode of 1.2 V, from 50 ohm per side |
| clk | input | CMOS clock, a decision on every rising edge, 500 MHz |
| pd | input | power-down while high, asynchronous |
| trim0 to trim4 | input | offset trim, offset binary, trim0 least significant, changed only while clk is high; the threshold rises with the code |
| trimh | input | half-step trial, raises the threshold by about half a step while high, changed only while clk is high; low in operation and in every row |
| q, qb | output | decision (q high when V(inp) - V(inn) is above the threshold), both low in power-down, each into one flip-flop D pin |
| vdd, vss | supply | 1.71 to 1.89 V |

## 2. Results

The table gives every row of the specification with its bench, its limit and its figure from the last sign-off runs, the worst over the corners that the row names. The slice's rows come from `signoff run signoff/slicer.toml` from 07:45 UTC on 2026-12-21, on commit 85397e1 of the half-rate controller, SIGNOFF PASS with every row and all three of its faults, except the four flow rows, which come from the flow bench of CI's clean-clone run of commit de1855f (2026-12-21 from 09:56 UTC) after the SDC stopped matching lclk's copies as step registers (calibration controller note, section 7, failure 9); that run's slice sign-off also gave SIGNOFF PASS. The 07:45 run's analog figures equal those of the slice's previous run on commit 614f443 (02:45 UTC), whose circuits, layout script and analog benches it shares. The core's row comes from `signoff run signoff/core.toml` from 02:34 UTC on commit 614f443, SIGNOFF PASS, and the core has not changed since. Later commits change documents, one testbench task, which merged two cases without changing what they check, the synthetic waveform of one parsing test, and calsim's time guard. The column From says where the figure comes from: "extracted core" is the slice with the drawn core's extraction and the other blocks (bias, clock gate, SR latch) as schematics with junction areas and wire estimates, which signoff's own table labels "schematic" because those blocks are; "schematic" is a bench that simulates no drawn block, "model" is the error model with its parameters from block runs on the extracted core, and "logic" is the controller in Icarus or through the OpenROAD flow.

| Row | Bench | Limit | Figure | Corner of the figure | From |
|---|---|---|---|---|---|
| function_typical | decide | 0 errors | 0 of 127 | tt | extracted core |
| function_corners | decide | 0 errors | 0 of 127 at each corner | all five | extracted core |
| decision_time | decide | 0.8 ns or less | 0.574 ns (ss_cold 0.546, tt 0.448) | ss_hot | extracted core |
| offset_sigma | mismatch | 8 mV or less | 7.69 mV over 30 samples | tt | extracted core |
| trim_range_down | trim | 30 mV or more | 32.05 mV | ff_hot | extracted core |
| trim_range_up | trim | 30 mV or more | 32.54 mV | ff_hot | extracted core |
| trim_monotonic | trim | 1 | 1 | all five | extracted core |
| trim_step_min | trim | 0.5 mV or more | 1.31 mV | ff_hot | extracted core |
| trim_step_max | trim | 3 mV or less | 2.89 mV | ss_cold | extracted core |
| trimmed_offset | mismatch | 1.5 mV or less on every sample | 1.134 mV on sample 16 | tt | extracted core |
| wake_time | wake | 100 ns or less | 80.67 ns | ss_hot | extracted core |
| pd_outputs_low | wake | 0.1 V or less | 4.0 mV | ff_hot | extracted core |
| pd_current | pdcurrent | 2 uA or less | 1.46 uA | ff_hot | extracted core |
| active_power | decide | 0.5 mW or less | 0.494 mW | tt | extracted core |
| bias_startup | startup | 11000 ns or less | 9982 ns | ss_cold | schematic (bias alone) |
| bias_loop_gain | loop | 0.8 or less | 0.360 | ss_cold | schematic (bias alone) |
| core_resolve (core) | core | 0.8 ns or less | 0.410 ns (tt 0.317) | ss_hot | extracted core |
| model_threshold | trim | 0.5 mV or less | 0.442 mV at code 17 (tt 0.232) | ff_hot | model against extracted core |
| input_noise (stretch) | noise | 0.8 mV rms or less | 0.593 mV rms, a schematic estimate from .noise | ss_hot | schematic |
| sensitivity (stretch) | trim | 20 mVppd or less | 10.56 mVppd (7.82 to 10.56) | ss_hot | model |
| logic_bench | logic | 0 failures | 0, with 1 listed miss (tie) | no corner | logic |
| logic_reset | logic | 0 unknown bits | 0 | no corner | logic |
| flow_routing | flow | 0 violations | 0 | no corner | logic |
| flow_setup_slow | flow | 0 ns or more | 0.128 ns | ss_100C_1v60 | logic |
| flow_hold_slow | flow | 0 ns or more | 0.286 ns | ss_100C_1v60 | logic |
| flow_setup_fast | flow | 0 ns or more | 0.839 ns | ff_n40C_1v95 | logic |
| flow_hold_fast | flow | 0 ns or more | 0.122 ns | ff_n40C_1v95 | logic |

Every row of the specification is met. flow_setup_slow, which the full-rate controller missed by 0.589 ns, is met by the half-rate controller (calibration controller note, section 7). The design targets that are missed, a fault found and not fixed, and two listed misses of the calibration testbench are listed in `signoff/pending` with their figures, which CI prints: the mean step's spread over the corners (11% against 7%), the step band of 1.94 to 3 mV (1.31 mV at ff_hot, 2.89 mV at ss_cold), the offset budget (7.69 mV against 5.5 mV), the wake time against 60 ns (80.7 ns at ss_hot), vcas's return after release (55.7 to 68.7 ns at four corners against 30 ns), the gain floor (4.65 at ss_cold against 5.5), the narrow cascodes' margin at ff_hot (74.4 mV against 100 mV), the untrimmed threshold (+0.33 to +2.51 mV against 0.5 mV), the StrongArm outputs' and switching nets' wiring, the DAC's window against the tail's, CI's time, a bias that does not restart after a pd pulse of one cycle at ss_cold, and the testbench's tie and +33.1 mV cases, whose final-trial boundary lies within the noise of 256 votes on this core's thresholds. The signal-path failure notes open with a table of the topologies tried and why each stopped; this core is the second attempt of the last (section 27 of those notes). The trim bench also prints the thresholds with trimh high at codes 15 and 16 at every corner, the mismatch bench the larger step beside each sample's best code (1.98 to 2.50 mV), and the core bench the window's start and length, the DAC window against the tail's, the latch time from cks, the DAC's headroom margins, vcas after release and the threshold at 45% and 55% clock duty. The planted faults are `tests/faults/bias_startup_open.patch` (a start-up pull-down on a misspelled net), caught by the bias_startup row, `tests/faults/layout_ckp_open.patch` (the precharge gates left off the ckp line in the layout script), caught by LVS of the core, `tests/faults/dac_group3_seven_units.patch` (the 8-unit DAC group netlisted with 7 units), caught by the error model's fast test at tt (`make model-check`), and `tests/faults/cal_final_inverted.patch` (the controller's final choice inverted), caught by logic_bench. All four were caught in the runs above.

## 3. Layout

The core (window, sampler, DAC and StrongArm) is drawn as one flat cell by one gdstk script, `layout/slicer_core.py`, on a grid quantized to the poly pitch and the metal tracks with one vertical strap per finger. The DAC's 40 units stand in ten rows interleaved about the centre line with dummies at the row ends, the input pair is an ABBA strip with end dummies between the halves of its dump replica, the tail, its switches, the precharge and the DAC's drain switches share one band, and the StrongArm and the window drivers face each other across one channel. intp and intn are mirror images with their MIM capacitors. `make layout` writes `build/layout/slicer_core.gds`, and `make layout-plot` redraws the picture below. The layout note, section 8, gives the floorplan and the extracted wiring.

![core layout](doc/plots/core_layout.png)

The drawn core is clean in Magic's full DRC and the kit's KLayout deck and matches its schematic in netgen LVS (144 devices, 3033 um2), and its extraction meets the core's own row (core_resolve) at every corner. `signoff/slicer.toml` lists it with its layout, so every whole-slice bench but noise simulates the extraction of the same run. On the extraction intp and intn carry 7.98 and 7.97 fF of wiring against the 8 fF of the Slicer architecture, section 8, tl 4.94 fF against 5 fF, and the StrongArm's outputs 5.55 and 5.36 fF against 3 fF (layout note, section 8.6).

## 4. Calibration and error model

slicer_cal (`rtl/slicer_cal.sv`) runs a 64-cycle wait after start, five successive-approximation trials of 16 votes, a trial at code 0 where the search ends there, and a final trial at the lower code of the crossing with trimh high and 256 votes. Its datapath runs at half rate: copies of one enable load its registers at every other edge of one clock tree, two-cycle constraints cover the paths between them, and a trial holds its code for 38 cycles, so a calibration takes 777 or 778 cycles (1.56 us at 500 MHz) from start to busy low, or 815 or 816 with the code-0 trial. The code leaves its register on the rising edge, so it reaches the DAC in the clock's high phase, and the two votes after a change are discarded. The pd synchroniser and the clock gate's enable sit on the gates' own clock net, ahead of the trees. pd aborts a calibration and restores the code held before it, and a start with pd high is held. The self-checking testbench `tests/logic/slicer_cal_tb.sv` runs it around a slice model whose per-code thresholds come from the 30 mismatch samples of this core's sign-off run (`tests/cases/cal_thresholds.csv`, written by `tests/cases/make_cal_cases.py`), and gives a worst calibrated residual of 1.134 mV (sample 16) with no sample over 1.5 mV. Two cases whose final-trial boundary lies within the noise of 256 votes on these thresholds are listed misses, which the bench prints and counts apart from its failures (calibration controller note, section 6). `make gate-sim` runs both testbenches on the netlist that Yosys synthesises, with no failure and no unknown output bit (as a test of CI's clean-clone runs of commits c33a786 and de1855f); it takes about 6 s and runs in CI through pytest. `flow/` takes the controller through the stock OpenROAD flow on sky130hd with a 2.0 ns clock (`make flow`, also a bench of the sign-off). The calibration note gives its sequences, its constraints and the attempts at the slow corner's setup slack.

The whole circuit with the logic acting is `make calsim`: at tt, the controller in ngspice's d_cosim (Icarus) drives the slice with the extracted core from reset through start to the stored code with the input held at zero, and a threshold search then reads that code's threshold. It takes 871 cycles and 2420 s of CPU, too long for CI's budget, so it is a make target whose result is recorded here. Its run from 07:45 UTC on 2026-12-21, on commit 85397e1 with the half-rate controller and this core, stored code 15, whose threshold is +0.138 mV, and busy fell 779 cycles after the start cycle.

The error model (`uvea/model.py`, error model note) takes its parameters at each corner from block runs that the trim bench makes on the extracted core (the integration nodes read at the StrongArm's sampling moment at balanced states, and decision times beyond the code-16 threshold), from the trim search's own thresholds at codes 15 and 16, and from a .noise estimate on the schematic, and the trim bench compares its thresholds with the transistors' at all 32 codes. Its fast test at tt is `make model-check`.

## 5. Getting started

The project needs ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`, the sign-off command installed on the machine. signoff is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The slice is simulated at the typical corner, with its threshold search and a PRBS7 at 5 mV beyond the trimmed threshold, by

```
python3 -m pip install -r requirements.txt
make slice
```

The unit tests and the whole sign-off on every configuration in `signoff/` run by

```
make check
```

which is the command that `.ci/run` calls. `signoff/slicer.toml` holds the slice and `signoff/core.toml` the drawn core. `make tables` writes the gm/ID and delay tables under `build/tables`, `python3 -m uvea.budget build/tables` prints the decision-time budget of the clock path and the SR latch, `make plots` redraws `doc/plots/gmid.png`, `make power` prints the supply power of each block at tt on the schematic and `make power-extracted` that of the bias, clock gate, SR latch and extracted core, `make match` runs the device-matching decks of the design notes, `make model-check` runs the error model's fast test, `make flow` the controller's flow, `make calsim` the calibration of the transistor slice, and `make datasheet-plots` redraws the datasheet's curves from the sign-off run in `build/signoff/slicer`.

## 6. Simulation time

Each ngspice run uses one thread and a fixed seed, with a relative tolerance of 1e-4 (see the signal-path failure notes, section 8). In the slice's sign-off run on commit 614f443 (2026-12-21 from 02:45 UTC), with every core busy, one simulated cycle of the whole slice with the extracted core cost 2.1 to 2.4 s of CPU (decide, 455 to 530 s for 204 to 218 cycles; 2.43 s a cycle at tt). The table gives each bench's cycle count in that run and, where the bench does not print its CPU time, its cost at that run's tt rate.

| Bench | Runs | Cycles a run | CPU a run |
|---|---|---|---|
| decide | 5 corners | 204 to 218 (the best code is searched outwards from 15 and 16) | 455 to 530 s (measured) |
| trim | 5 corners | 399 to 481 for the search, each new code held one window, and 64 for the model's block runs | about 970 to 1170 s for the search; 139 to 176 s for the block runs and their .noise (measured) |
| mismatch | tt, 30 samples | 3565 in all | about 8700 s in all |
| wake | 5 corners | 256 | about 620 s |
| core (drawn core) | 5 corners | 253, and 473 at ss_cold, whose release run went on to 200 cycles because vcas still moved after 80, the bias not having restarted (slicer_pd_short_pulse in `signoff/pending`) | 378 to 627 s (measured) |
| noise, startup, loop, pdcurrent | 5 corners, ff_hot for pdcurrent | a few cycles of the core and bias, or the bias alone | not derived, smaller netlists |
| logic | once | Icarus, about 3 s for the half-rate controller | |
| flow | once | synthesis to routing and two timing sessions | 300 s of stage time for the half-rate controller (run from 07:45 UTC) |
| faults | startup deck at 5 corners, LVS of the core, the model's fast test at tt twice, the logic bench | | 169 s of wall time for the slice's three (measured) |

The core's sign-off took 642 s of wall time and 2287 s of user CPU, and the slice's spec benches 2616 s of wall time, on 8 cores; in the slice's run from 07:45 UTC, which shared the cores with the calsim run, they took 2418 s. CI aims at 30 minutes. The clean-clone run of the previous core took 3131 s on 8 cores (2026-12-20), that of the core's landing 3138 s (commit 918607f, 2026-12-21 from 03:34 UTC, exit 0), and those of the half-rate controller's landing 3974 s (commit c33a786, 2026-12-21 from 08:41 UTC) and 4273 s (commit de1855f, from 09:56 UTC), each exit 0 with SIGNOFF PASS for the core and the slice and 470 tests passed. The benches above add to about 23000 s of CPU, so a run on 2 cores would take over three hours, beyond the 120 minutes allowed; that figure is derived from the CPU time, not measured (slicer_ci_time in `signoff/pending`).

## 7. Repository

The files are laid out as follows.

| Path | Contents |
|---|---|
| circuit/ | the blocks, one hand-written SPICE subcircuit a file |
| layout/ | the gdstk script of the drawn core and its plot |
| rtl/ | the calibration controller |
| flow/ | the controller's OpenROAD flow settings, constraints and timing script |
| benches/ | ngspice decks and Python command benches of the sign-off rows, and the design decks of `benches/design.toml` |
| uvea/ | measurement, testbench, search, error model, noise, sizing-table, budget and plotting code |
| tests/ | unit tests, their cases under tests/cases/, planted faults under tests/faults/ |
| signoff/ | the locked limits, the configurations and the pending list |
| doc/ | the datasheet, the design-review table, design and failure notes, plots |
