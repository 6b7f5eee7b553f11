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

The table gives every row of the specification with its bench, its limit and its figure from the whole sign-off run (`.ci/run` on a clean clone with an empty HOME, 2026-12-19, started 21:26 UTC on commit 155414e, exit 0, SIGNOFF PASS for the core and SIGNOFF OPEN for the slice), the worst over the corners that the row names. The column From says where the figure comes from: "extracted core" is the slice with the drawn core's extraction and the other blocks (bias, clock gate, SR latch) as schematics with junction areas and wire estimates, which signoff's own table labels "schematic" because those blocks are; "schematic" is a bench that simulates no drawn block, "model" is the error model with its parameters from block runs on the extracted core, and "logic" is the controller in Icarus or through the OpenROAD flow.

| Row | Bench | Limit | Figure | Corner of the figure | From |
|---|---|---|---|---|---|
| function_typical | decide | 0 errors | 0 of 127 | tt | extracted core |
| function_corners | decide | 0 errors | 0 of 127 at each corner | all five | extracted core |
| decision_time | decide | 0.8 ns or less | 0.891 ns, NOT met (ss_cold 0.868, tt 0.673) | ss_hot | extracted core |
| offset_sigma | mismatch | 8 mV or less | 7.00 mV over 30 samples | tt | extracted core |
| trim_range_down | trim | 30 mV or more | 30.84 mV | ff_cold | extracted core |
| trim_range_up | trim | 30 mV or more | 31.18 mV | ff_cold | extracted core |
| trim_monotonic | trim | 1 | 1 | all five | extracted core |
| trim_step_min | trim | 0.5 mV or more | 1.72 mV | ff_cold | extracted core |
| trim_step_max | trim | 3 mV or less | 2.82 mV | ss_hot | extracted core |
| trimmed_offset | mismatch | 1.5 mV or less on every sample | 1.336 mV on sample 16 | tt | extracted core |
| wake_time | wake | 100 ns or less | 87.97 ns | ss_hot | extracted core |
| pd_outputs_low | wake | 0.1 V or less | 4.0 mV | ff_hot | extracted core |
| pd_current | pdcurrent | 2 uA or less | 1.58 uA | ff_hot | extracted core |
| active_power | decide | 0.5 mW or less | 0.599 mW, NOT met | tt | extracted core |
| bias_startup | startup | 11000 ns or less | 8477 ns | ss_cold | schematic (bias alone) |
| bias_loop_gain | loop | 0.8 or less | 0.362 | ss_cold | schematic (bias alone) |
| core_resolve (core) | core | 0.8 ns or less | 0.746 ns (tt 0.563) | ss_hot | extracted core |
| model_threshold | trim | 0.5 mV or less | 0.287 mV at code 30 (tt 0.230) | ss_cold | model against extracted core |
| input_noise (stretch) | noise | 0.8 mV rms or less | 0.648 mV rms, a schematic estimate from .noise | ff_hot | schematic |
| sensitivity (stretch) | trim | 20 mVppd or less | 11.50 mVppd (8.85 to 11.50) | ff_hot | model |
| logic_bench | logic | 0 failures | 0 | no corner | logic |
| logic_reset | logic | 0 unknown bits | 0 | no corner | logic |
| flow_routing | flow | 0 violations | 0 | no corner | logic |
| flow_setup_slow | flow | 0 ns or more | -0.589 ns, NOT met | ss_100C_1v60 | logic |
| flow_hold_slow | flow | 0 ns or more | 0.506 ns | ss_100C_1v60 | logic |
| flow_setup_fast | flow | 0 ns or more | 0.484 ns | ff_n40C_1v95 | logic |
| flow_hold_fast | flow | 0 ns or more | 0.190 ns | ff_n40C_1v95 | logic |

Three rows are open, each in `signoff/pending` with its reason, which CI prints. decision_time and active_power are missed on the drawn core in the project, because its window opens on a delay chain after the rising edge, so the window and the chain sit inside the decision time and the chain's fast stages cost about 150 uW. Three later designs, in seven attempts drawn and extracted but not signed off, are recorded in the signal-path failure notes, whose opening table gives each one's best figures and why it stopped. The latest, with the window on the clock's low phase and the tail at its gain floor, met both rows on its extraction and missed the trim range at ff_hot (section 26 of those notes). flow_setup_slow is missed by 0.589 ns, because at the slow library a reset flip-flop's clock-to-output leaves about three gate levels a period for the full-rate controller (calibration controller note, section 5). The design targets that are missed are listed in `signoff/pending` too. The trim bench also prints the thresholds with trimh high at codes 15 and 16 at every corner (a half step of 0.47 to 0.57 of the mean step), the mismatch bench the larger step beside each sample's best code (2.06 to 3.15 mV), the core bench the window's start, its length, the DAC window's length against the tail's and the latch time from cks, and the trim bench the nominal die's untrimmed threshold (+2.84 to +3.63 mV). The planted faults are `tests/faults/bias_startup_open.patch` (a start-up pull-down on a misspelled net), caught by the bias_startup row, `tests/faults/layout_ckp_open.patch` (the precharge gates left off the ckp line in the layout script), caught by LVS of the core, `tests/faults/dac_group3_seven_units.patch` (the 8-unit DAC group netlisted with 7 units), caught by the error model's fast test at tt (`make model-check`), and `tests/faults/cal_final_inverted.patch` (the controller's final choice inverted), caught by logic_bench. All four were caught in the run above.

## 3. Layout

The core (window, sampler, DAC and StrongArm) is drawn as one flat cell by one gdstk script, `layout/slicer_core.py`, on a grid quantized to the poly pitch and the metal tracks with one vertical strap per finger. The input pair is an ABBA strip with end dummies, the DAC groups are interleaved about the centre line with dummies at the ends, and intp and intn are mirror images with their MIM capacitors. `make layout` writes `build/layout/slicer_core.gds`, and `make layout-plot` redraws the picture below. The layout note gives the floorplan and the extracted wiring.

![core layout](doc/plots/core_layout.png)

The drawn core is clean in Magic's full DRC and the kit's KLayout deck and matches its schematic in netgen LVS, and its extraction meets the core's own row (core_resolve) at every corner. `signoff/slicer.toml` lists it with its layout, so every whole-slice bench but noise simulates the extraction of the same run. Each DAC group's real and twin nodes carry met4 balance stubs, and the larger groups' real nodes are left slightly heavier to take back the extra charge of their node wiring (layout note, section 5). On the extraction the slice holds every trim row, but misses decision_time at the slow corners and active_power at tt, which stand in `signoff/pending` with three recorded attempts (layout note, section 6, and signal-path failure notes, section 18).

## 4. Calibration and error model

slicer_cal (`rtl/slicer_cal.sv`) runs a 64-cycle wait after start, five successive-approximation trials of 16 votes, a trial at code 0 where the search ends there, and a final trial at the lower code of the crossing with trimh high and 256 votes. Its code changes on the falling edge through latches, pd aborts a calibration and restores the code held before it, and a start with pd high is held. The self-checking testbench `tests/logic/slicer_cal_tb.sv` runs it around a slice model whose per-code thresholds come from the 30 mismatch samples (`tests/cases/cal_thresholds.csv`, written by `tests/cases/make_cal_cases.py`), and gives a worst calibrated residual of 1.462 mV with no sample over 1.5 mV. `flow/` takes it through the stock OpenROAD flow on sky130hd with a 2.0 ns clock (`make flow`, also a bench of the sign-off). The calibration note gives its sequences and the attempts at the slow corner's setup slack.

The whole circuit with the logic acting is `make calsim`: at tt, the controller in ngspice's d_cosim (Icarus) drives the slice with the extracted core from reset through start to the stored code with the input held at zero, and a threshold search then reads that code's threshold. It takes about 480 cycles and 660 to 920 s of CPU, too long for CI's budget, so it is a make target whose result is recorded here. Its run of 2026-12-19 on the committed controller stored code 14, whose threshold is -0.046 mV.

The error model (`uvea/model.py`, error model note) takes its parameters from three block runs that the trim bench makes at each corner on the extracted core, and the trim bench compares its thresholds with the transistors' at all 32 codes. Its fast test at tt is `make model-check`.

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

Each ngspice run uses one thread and a fixed seed, with a relative tolerance of 1e-4 (see the signal-path failure notes, section 8). In the sign-off run of section 2, with every core busy, one simulated cycle of the whole slice with the extracted core cost 2.2 to 3.0 s of CPU (decide, 459 to 624 s for 194 to 208 cycles; 2.6 s a cycle at tt). That is about 2.3 times the cost of the earlier run of 18:10 UTC on the same decks (1.11 s a cycle at tt), and the core bench, whose deck did not change, took 204 to 224 s against 85 to 96 s there, so the machine set the difference. The table gives each bench's cycle count in the run of section 2 and, where the bench does not print its CPU time, its cost at that run's tt rate.

| Bench | Runs | Cycles a run | CPU a run |
|---|---|---|---|
| decide | 5 corners | 194 to 208 (the best code is searched outwards from 15 and 16) | 459 to 624 s (measured) |
| trim | 5 corners | 226 to 252, and 66 to 68 for the model's block runs | about 590 to 660 s for the search, 154 to 190 s for the block runs and their .noise (measured) |
| mismatch | tt, 30 samples | 2492 in all | about 6500 s in all |
| wake | 5 corners | 256 | about 670 s |
| core (drawn core) | 5 corners | 85 | 204 to 224 s (measured) |
| noise, startup, loop, pdcurrent | 5 corners, ff_hot for pdcurrent | a few cycles of the core and bias, or the bias alone | not derived, smaller netlists |
| logic | once | Icarus, about 1 s | |
| flow | once | synthesis to routing and two timing sessions | not measured in this run |
| faults | startup deck at 5 corners, LVS of the core, the model's fast test at tt twice, the logic bench | | not derived |

CI took 2776 s on 8 cores in that run, over the 30 minutes aimed at, and 1383 s in the run of 18:10 UTC. At this run's rate a run on 2 cores would take about 170 to 190 minutes, over the 120 minutes allowed, and at the earlier run's rate about 75 to 85 minutes. Both figures are derived from the CPU time, not measured.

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
