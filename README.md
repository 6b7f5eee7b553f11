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
| slicer_bias | weak-inversion beta multiplier on res_high_po with power-down, `ntail` (PTAT tail current), `ndac` (DAC unit current, 3 Vgs/R plus a PTAT share), `vcas` (DAC cascode bias); a start-up armed by pd or by a zero-state detector that holds pgate at a set level until the diode side catches up, and one-shot kicks of ndac and vgs armed by pd |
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

The table gives every row of the specification with its bench, its limit and its figure from the last sign-off runs, the worst over the corners that the row names. Every figure comes from the clean-clone CI run of commit 5c3114f from 11:58 UTC on 2026-12-22 (`.ci/run`, exit 0), whose `signoff run signoff/core.toml` and `signoff run signoff/slicer.toml` both ended SIGNOFF PASS, the slice with all 28 of its rows and all four of its faults. The commits after 5c3114f change documents, the project's own rows of the pending list, comments, the text of one error message of the core bench and the form of the decide bench's staircase levels, which are the same levels, only. The column From says where the figure comes from: "extracted core" is the slice with the drawn core's extraction and the other blocks (bias, clock gate, SR latch) as schematics with junction areas and wire estimates, which signoff's own table labels "schematic" because those blocks are; "schematic" is a bench that simulates no drawn block, "model" is the error model with its parameters from block runs on the extracted core, and "logic" is the controller in Icarus or through the OpenROAD flow.

| Row | Bench | Limit | Figure | Corner of the figure | From |
|---|---|---|---|---|---|
| function_typical | decide | 0 errors | 0 of 127 | tt | extracted core |
| function_corners | decide | 0 errors | 0 of 127 at each corner | all five | extracted core |
| function_crossings | decide | 0 errors | 0 of 127 at each of the 12 crossings | 1.71 and 1.89 V with -40 and 100 C at tt, ss_hot and ff_hot | extracted core |
| function_mismatch_fast | decide | 0 errors | 0 of 127 on each of 8 samples | ff_hot | extracted core |
| decision_time | decide | 0.8 ns or less | 0.582 ns (ss_hot 0.568, tt 0.434) | ss_cold | extracted core |
| decision_time_crossings | decide | 0.8 ns or less | 0.582 ns (fast, 1.71 V, 100 C 0.458) | slow, 1.71 V, -40 C | extracted core |
| offset_sigma | mismatch | 8 mV or less | 6.18 mV over 30 samples | tt | extracted core |
| trim_range_down | trim | 30 mV or more | 34.49 mV | ff_hot | extracted core |
| trim_range_up | trim | 30 mV or more | 34.55 mV | ff_hot | extracted core |
| trim_monotonic | trim | 1 | 1 | all five | extracted core |
| trim_step_min | trim | 0.5 mV or more | 2.05 mV | tt | extracted core |
| trim_step_max | trim | 3 mV or less | 2.91 mV | ss_cold | extracted core |
| trimmed_offset | mismatch | 1.5 mV or less on every sample | 1.111 mV on sample 6 | tt | extracted core |
| wake_time | wake | 100 ns or less | 46.66 ns, the later of the settled release (46.66) and the one-period pulse (30.31) | ss_cold | extracted core |
| pd_outputs_low | wake | 0.1 V or less | 4.0 mV | ff_hot | extracted core |
| pd_current | pdcurrent | 2 uA or less | 1.46 uA | ff_hot | extracted core |
| active_power | decide | 0.5 mW or less | 0.492 mW | tt | extracted core |
| bias_startup | startup | 11000 ns or less | 8501 ns, with every restart after the pd pulses within 0.4 us | ss_cold | schematic (bias alone) |
| bias_loop_gain | loop | 0.8 or less | 0.360 | ss_cold | schematic (bias alone) |
| core_resolve (core) | core | 0.8 ns or less | 0.405 ns (tt 0.306) | ss_hot | extracted core |
| model_threshold | trim | 0.5 mV or less | 0.373 mV (tt 0.211) | ss_hot | model against extracted core |
| input_noise (stretch) | noise | 0.8 mV rms or less | 0.593 mV rms, a schematic estimate from .noise | ss_hot | schematic |
| sensitivity (stretch) | trim | 20 mVppd or less | 10.68 mVppd (7.96 to 10.68) | ss_hot | model |
| logic_bench | logic | 0 failures | 0, with 1 listed miss (tie) | no corner | logic |
| logic_reset | logic | 0 unknown bits | 0 | no corner | logic |
| flow_routing | flow | 0 violations | 0 | no corner | logic |
| flow_setup_slow | flow | 0 ns or more | 0.085 ns | ss_100C_1v60 | logic |
| flow_hold_slow | flow | 0 ns or more | 0.289 ns | ss_100C_1v60 | logic |
| flow_setup_fast | flow | 0 ns or more | 0.831 ns | ff_n40C_1v95 | logic |
| flow_hold_fast | flow | 0 ns or more | 0.123 ns | ff_n40C_1v95 | logic |

The supply power is the slice's alone. It excludes slicer_cal, whose clocks run whenever pd is low and whose power is not measured.

Every row of the specification is met. The integration capacitors' bottom plates sit on cks, whose rising edge lifts both integration nodes by about the charge that the StrongArm's inputs draw as its tail turns on, so the latch resolves at the lowest node level that the stated ranges give, at fast transistors, 1.71 V and 100 C, where it had missed 57 of 127 decisions (signal-path failure notes, section 29). The decide bench also reads, after its PRBS7, a staircase of 0.5 mV steps up and down about the threshold, and the project's own row latch_band holds the band over which the slice keeps its previous decision to 1 mV on 8 samples at ff_hot: it reads 0 to 0.5 mV there, one step or less, against up to 3 mV before. The datasheet, section 4.7, sets every row against the design margins of the Slicer architecture, section 5.5. The design targets and margins that are missed and two listed misses of the calibration testbench are listed in `signoff/pending` with their figures, which CI prints: the active power against 0.45 mW (0.492 mW), the largest step against 2.7 mV (2.91 mV at ss_cold), the step beside a sample's best code against 2.6 mV (2.789 mV), the mean step's spread over the corners (7.8% against 7%), the offset budget (6.18 mV against 5.5 mV), the second mismatch draw, not run on this core, the bias mirrors' settling to 2% against 50 ns (52.7 to 174.6 ns), vcas's return after release (back within 30 ns at no corner), the gain floor (4.72 at ss_cold against 5.5), the narrow cascodes' margin at ff_hot (90.2 mV against 100 mV), the untrimmed threshold (+0.74 to +3.93 mV against 0.5 mV), the core's wiring, the DAC's window against the tail's, CI's time (3763 s and 403.5 CPU minutes against 45 and 200 minutes), and the testbench's tie and +33.1 mV cases, whose final-trial boundary lies within the noise of 256 votes. The signal-path failure notes open with a table of the topologies tried and why each stopped, and record the attempts at the margins that did not land (section 28) and the three attempts at the latch's drive (section 29, branches kick-a1, kick-a2 and kick-a3, the last landed). The trim bench also prints the thresholds with trimh high at codes 15 and 16 at every corner, the mismatch bench the larger step beside each sample's best code (1.87 to 2.79 mV), and the core bench the window's start and length, the DAC window against the tail's, the latch time from cks and its margin to the fall of cks, the DAC's headroom margins, vcas after both releases and the threshold at 45% and 55% clock duty. The planted faults are `tests/faults/bias_startup_open.patch` (the zero-state detector's nfet on a misspelled net), caught by bias_startup, `tests/faults/bias_pd_arm_open.patch` (the start-up arm's pd input tied to vss), caught by bias_startup through the restarts after the pd pulses, `tests/faults/layout_ckp_open.patch` (the precharge gates left off the ckp line in the layout script), caught by LVS of the core, `tests/faults/dac_group3_seven_units.patch` (the 8-unit DAC group netlisted with 7 units), caught by the error model's fast test at tt (`make model-check`), and `tests/faults/cal_final_inverted.patch` (the controller's final choice inverted), caught by logic_bench. All five were caught in the run above.

## 3. Layout

The core (window, sampler, DAC and StrongArm) is drawn as one flat cell by one gdstk script, `layout/slicer_core.py`, on a grid quantized to the poly pitch and the metal tracks with one vertical strap per finger. The DAC's 40 units stand in ten rows interleaved about the centre line with dummies at the row ends, the input pair is an ABBA strip with end dummies between the halves of its dump replica, the tail, its switches, the precharge and the DAC's drain switches share one band, and the StrongArm and the window drivers face each other across one channel. intp and intn are mirror images with their MIM capacitors. `make layout` writes `build/layout/slicer_core.gds`, and `make layout-plot` redraws the picture below. The layout note, section 8, gives the floorplan and the extracted wiring.

![core layout](doc/plots/core_layout.png)

The drawn core is clean in Magic's full DRC and the kit's KLayout deck and matches its schematic in netgen LVS (142 devices and 17 ports in signoff's count, 3033 um2), and its extraction meets the core's own row (core_resolve) at every corner. The integration capacitors' bottom plates reach cks on a met4 strap through the centre line (layout note, section 8.7). `signoff/slicer.toml` lists it with its layout, so every whole-slice bench but noise simulates the extraction of the same run. On the extraction intp and intn carry 8.24 and 8.20 fF of wiring against the 8 fF of the Slicer architecture, section 8, tl 4.94 fF against 5 fF, and the StrongArm's outputs 5.55 and 5.36 fF against 3 fF (layout note, sections 8.6 and 8.7).

## 4. Calibration and error model

slicer_cal (`rtl/slicer_cal.sv`) runs a 64-cycle wait after start, five successive-approximation trials of 16 votes, a trial at code 0 where the search ends there, and a final trial at the lower code of the crossing with trimh high and 256 votes. Its datapath runs at half rate: copies of one enable load its registers at every other edge of one clock tree, two-cycle constraints cover the paths between them, and a trial holds its code for 38 cycles, so a calibration takes 777 or 778 cycles (1.56 us at 500 MHz) from start to busy low, or 815 or 816 with the code-0 trial. The code leaves its register on the rising edge, so it reaches the DAC in the clock's high phase, and the two votes after a change are discarded. The pd synchroniser and the clock gate's enable sit on the gates' own clock net, ahead of the trees. pd aborts a calibration and restores the code held before it, and a start with pd high is held. The self-checking testbench `tests/logic/slicer_cal_tb.sv` runs it around a slice model whose per-code thresholds come from 30 mismatch samples of the core before its capacitors moved onto cks, from its sign-off run on commit 614f443 (`tests/cases/cal_thresholds.csv`, written by `tests/cases/make_cal_cases.py`), and gives a worst calibrated residual of 1.134 mV (sample 16) with no sample over 1.5 mV. Two cases whose final-trial boundary lies within the noise of 256 votes on these thresholds are listed misses, which the bench prints and counts apart from its failures (calibration controller note, section 6). `make gate-sim` runs both testbenches on the netlist that Yosys synthesises, with no failure and no unknown output bit (as a test of CI's clean-clone runs of commits c33a786 and de1855f); it takes about 6 s and runs in CI through pytest. `flow/` takes the controller through the stock OpenROAD flow on sky130hd with a 2.0 ns clock (`make flow`, also a bench of the sign-off). The calibration note gives its sequences, its constraints and the attempts at the slow corner's setup slack. pd sets a catch flip-flop asynchronously ahead of the synchroniser, so a pd pulse shorter than a clock period is seen as a power-down, and the calibration testbench drives pulses of 0.5 and 1.4 ns between two rising edges during trials and while idle (calibration controller note, sections 2 and 6).

The whole circuit with the logic acting is `make calsim`: at tt, the controller in ngspice's d_cosim (Icarus) drives the slice with the extracted core from reset through start to the stored code with the input held at zero, and a threshold search then reads that code's threshold. It takes 871 cycles and 949 s of CPU, too long for CI's budget, so it is a make target whose result is recorded here. Its run from 17:02 UTC on 2026-12-22, on commit 02c59cc with the controller with the pd catch, the bias armed by pd and the core with its capacitors on cks, stored code 15, whose threshold is +1.146 mV, and busy fell 780 cycles after the start cycle.

The error model (`uvea/model.py`, error model note) takes its parameters at each corner from the trim search's own runs on the extracted core (the integration nodes read in every trial when the StrongArm's inner nodes have fallen to 1.0 V, and a short run of its own for the decision times beyond the code-16 threshold), from the trim search's thresholds at codes 15 and 16, and from a .noise estimate on the schematic, and the trim bench compares its thresholds with the transistors' at all 32 codes. Its fast test at tt is `make model-check`.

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

which is the command that `.ci/run` calls. `signoff/slicer.toml` holds the slice and `signoff/core.toml` the drawn core. `make tables` writes the gm/ID and delay tables under `build/tables`, `python3 -m uvea.budget build/tables` prints the decision-time budget of the clock path and the SR latch, `make plots` redraws `doc/plots/gmid.png`, `make power` prints the supply power of each block at tt on the schematic and `make power-extracted` that of the bias, clock gate, SR latch and extracted core, `make match` runs the device-matching decks of the design notes, `make offset-split` splits the untrimmed offset by device group on the extraction at tt (sampler design note, section 3), `make model-check` runs the error model's fast test, `make flow` the controller's flow, `make calsim` the calibration of the transistor slice, and `make datasheet-plots` redraws the datasheet's curves from the sign-off run in `build/signoff/slicer`.

## 6. Simulation time

Each ngspice run uses one thread and a fixed seed, with a relative tolerance of 1e-4 (see the signal-path failure notes, section 8). Every threshold search starts from a prediction and places its next trials by the time the StrongArm takes to regenerate (trim bench note), while each threshold is still a bracket of decisions 0.1 mV wide or less, read through the load flip-flop. In the clean-clone CI run of commit 5c3114f, one simulated cycle of the whole slice with the extracted core cost 1.8 to 2.5 s of CPU with every core busy (decide, 10102 s for 4857 cycles over its 25 runs, 2.08 s a cycle), against 0.57 to 0.73 s in the CI run of commit aff7b94 of 2026-12-21, whose core had its capacitors on vss. The table gives each bench's cycle count in the run of 5c3114f and its CPU where the bench prints it, and otherwise its cost at the decide bench's rate.

| Bench | Runs | Cycles a run | CPU a run |
|---|---|---|---|
| decide | 5 corners, 12 crossings (3 of them equal to corners) and 8 samples at ff_hot | 181 to 234, the staircase's 33 cycles included | 332 to 576 s (measured) |
| trim | 5 corners | 205 to 319 (278 at tt, 319 at ss_cold, 205 at ff_hot), the model's node readings taken from the search | 542 to 734 s (measured) |
| mismatch | tt, 30 samples | 28 to 90, 1391 in all | about 2900 s in all |
| wake | 5 corners | 394 to 400, two releases of 177 cycles each | about 820 to 830 s |
| core (drawn core) | 5 corners | 116 to 160 | 230 to 282 s (measured) |
| noise, startup, loop, pdcurrent | 5 corners, ff_hot for pdcurrent | a few cycles of the core and bias, or the bias alone | not derived, smaller netlists |
| logic | once | Icarus | |
| flow | once | synthesis to routing and two timing sessions | |
| faults | startup deck at 5 corners twice, LVS of the core, the model's fast test at tt twice, the logic bench | | 234 s of wall time for the slice's four (measured) |

The core's spec benches took 291 s of wall time and the slice's 3155 s, on 8 cores. The whole CI run took 3763 s of wall time and 403.5 minutes of user CPU (printed by `.ci/run`), over the 45 minutes and 200 minutes of the Slicer architecture, section 5.4 (slicer_ci_time in `signoff/pending`). The crossing and fast-mismatch rows add 20 decide runs. On a machine of 2 cores the same CPU would take about 200 minutes of wall time, over CI's 120 minutes; that figure is derived from the CPU time, not measured.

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
