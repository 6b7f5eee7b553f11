# uvea-slicer

uvea-slicer is the data slicer of a wireline SerDes receiver in SKY130. A charge-integrating sampler turns the differential input into a voltage difference on two precharged integration nodes during a fixed window after each rising clock edge, a StrongArm latch regenerates it, and an SR latch holds the decision for the cycle and drives the downstream flip-flop. A 5-bit current-steering DAC injects into the integration nodes to trim the offset, and a beta-multiplier bias with power-down feeds the sampler tail and the DAC. The slice runs at 500 MHz from 1.71 to 1.89 V and -40 to 100 C, and every block is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1.

```
 pd ──────────────┬───────────────────────────────────────────────┐
                  v                                               v
 clk ──► slicer_clock ── ckg ──┐                          ┌────────────────┐
         (NAND clock gate)     v                          │ slicer_srlatch │
 inp, inn ─────────► ┌────────────────────────────────┐   │ reset by pd,   │
                     │ slicer_core                    │   │ NOR3 buffers   ├──► q, qb
 trim[4:0] ────────► │ slicer_window ─► ckp, win,     ├──►│ held low by pd │
                     │                  winb, cks     │   └────────────────┘
 pd ──► slicer_bias ►│ slicer_sampler ─► intp, intn   │    outp, outn
        ntail, ndac  │ slicer_dac ─► intp, intn       │
                     │ slicer_strongarm ─► outp, outn │
                     └────────────────────────────────┘
```

The slice contains the following blocks, one SPICE subcircuit a file under `circuit/`.

| Block | Function |
|---|---|
| slicer_bias | weak-inversion beta multiplier on res_high_po with start-up and power-down, `ntail` (PTAT tail current) and `ndac` (DAC unit current, flat voltage over R) |
| slicer_clock | one NAND2 clock gate whose enable opens only in a low phase of clk |
| slicer_window | window pulse `win` and its complement `winb`, precharge clock `ckp`, latch clock `cks`, all from `ckg` |
| slicer_sampler | NMOS input pair, switched PTAT tail of 23 units, PMOS precharge and MIM integration capacitors |
| slicer_dac | 5-bit binary-weighted current-steering trim DAC, groups that conduct at all times and are steered to vdd outside the window |
| slicer_strongarm | StrongArm latch on the integration nodes, outputs reset high |
| slicer_core | window, sampler, DAC and StrongArm, with the single clock input `ckg` |
| slicer_srlatch | SR latch reset by pd, NOR3 output buffers held low by pd |
| slicer | the slice |

## 1. Ports

The top subcircuit is `slicer inp inn clk pd trim0 trim1 trim2 trim3 trim4 q qb vdd vss`, with the ports below.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | data at a common mode of 1.2 V, from 50 ohm per side |
| clk | input | CMOS clock, a decision on every rising edge, 500 MHz |
| pd | input | power-down while high, asynchronous |
| trim0 to trim4 | input | offset trim, offset binary, trim0 least significant, changed only while clk is low; the threshold rises with the code |
| q, qb | output | decision (q high when V(inp) - V(inn) is above the threshold), both low in power-down, each into one flip-flop D pin |
| vdd, vss | supply | 1.71 to 1.89 V |

## 2. Results

The table gives every row of the specification with its bench, its limit and the figure of the whole sign-off run (`.ci/run` on a clean clone, 2026-12-19, started 05:25 UTC), the worst over the corners that the row names. Every figure comes from the schematic with junction areas and labelled wire estimates. No layout is drawn yet, and the error model is not built yet.

| Row | Bench | Limit | Figure | Corner of the figure | From |
|---|---|---|---|---|---|
| function_typical | decide | 0 errors | 0 of 127 | tt | schematic |
| function_corners | decide | 0 errors | 0 of 127 at each corner | all five | schematic |
| decision_time | decide | 0.8 ns or less | 0.600 ns (tt 0.460) | ss_hot | schematic |
| offset_sigma | mismatch | 8 mV or less | 7.55 mV over 30 samples | tt | schematic |
| trim_range_down | trim | 30 mV or more | 34.77 mV | ff_cold | schematic |
| trim_range_up | trim | 30 mV or more | 34.71 mV | ff_cold | schematic |
| trim_monotonic | trim | 1 | 1 | all five | schematic |
| trim_step_min | trim | 0.5 mV or more | 1.21 mV | ss_cold | schematic |
| trim_step_max | trim | 3 mV or less | 2.94 mV | ss_cold | schematic |
| trimmed_offset | mismatch | 1.5 mV or less on every sample | 1.533 mV on sample 10, not met | tt | schematic |
| wake_time | wake | 100 ns or less | 19.97 ns | ss_cold | schematic |
| pd_outputs_low | wake | 0.1 V or less | 4.0 mV | ff_hot | schematic |
| pd_current | pdcurrent | 2 uA or less | 1.62 uA | ff_hot | schematic |
| active_power | decide | 0.5 mW or less | 0.472 mW | tt | schematic |
| bias_startup | startup | 11000 ns or less | 8314 ns | ss_cold | schematic |
| bias_loop_gain | loop | 0.8 or less | 0.361 | ss_cold | schematic |
| model_threshold | trim | 0.5 mV or less | not built | | model |
| input_noise (stretch) | noise | 0.8 mV rms or less | 0.782 mV rms, an estimate from .noise | ff_hot | schematic |
| sensitivity (stretch) | trim | 20 mVppd or less | not built | | model |
| logic_bench, logic_reset | logic | 0 | not built | | |
| flow_routing, flow setup and hold slacks | flow | 0 violations, slack 0 or more | not built | | |

The rows that are not met or not built, and the parts still to come (the calibration controller, the error model, the drawn core and their planted faults), are listed with their reasons in `signoff/pending`, which CI prints. The one planted fault so far (`tests/faults/bias_startup_open.patch`, a start-up pull-down on a misspelled net) is caught by the bias_startup row.

## 3. Getting started

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`, the sign-off command installed on the machine. signoff is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The slice is simulated at the typical corner, with its threshold search and a PRBS7 at 5 mV beyond the trimmed threshold, by

```
python3 -m pip install -r requirements.txt
make slice
```

The unit tests and the whole sign-off on every configuration in `signoff/` run by

```
make check
```

which is the command that `.ci/run` calls. `make tables` writes the gm/ID and delay tables under `build/tables`, `python3 -m uvea.budget build/tables` prints the decision-time budget of the clock path and the SR latch, and `make plots` redraws `doc/plots/gmid.png`.

## 4. Simulation time

Each ngspice run uses one thread and a fixed seed, with a relative tolerance of 1e-4 (see the signal-path failure notes, section 8). One simulated cycle of the whole slice costs 0.93 s of CPU at tt, from the decide bench of the run above (168 s for 180 cycles in four ngspice runs). The table derives each bench's cost from that figure and its cycle count in the same run.

| Bench | Runs | Cycles a run | CPU a run |
|---|---|---|---|
| decide | 5 corners | 180 | 168 s |
| trim | 5 corners | 219 to 249 | 204 to 232 s |
| mismatch | tt, 30 samples | 60 to 108 | 56 to 101 s |
| wake | 5 corners | 256 | 238 s |
| noise | 5 corners | 7 cycles of the core and bias, then .noise | not derived, a smaller netlist |
| startup, loop | 5 corners each | bias alone, 15 us and an operating point | not derived, a smaller netlist |
| pdcurrent | ff_hot | 20 cycles in power-down | not derived, nothing switches |
| fault bias_startup_open | 5 corners, startup deck | bias alone | not derived, a smaller netlist |

The whole run comes to about 100 CPU-minutes. CI took 858 s on 8 cores, and on 2 cores it should take about 50 minutes, within the 120 minutes allowed. The 2-core figure is derived from the CPU time, not measured.

## 5. Repository

The files are laid out as follows.

| Path | Contents |
|---|---|
| circuit/ | the blocks, one hand-written SPICE subcircuit a file |
| benches/ | ngspice decks and Python command benches of the sign-off rows |
| uvea/ | measurement, testbench, search, sizing-table and budget code |
| tests/ | unit tests, their cases under tests/cases/, planted faults under tests/faults/ |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | the design-review table, design and failure notes, plots |
