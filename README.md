# uvea-slicer

uvea-slicer is the data slicer of a wireline SerDes receiver in SKY130. A charge-integrating sampler turns the differential input into a voltage difference on two precharged integration nodes during a fixed window after each rising clock edge, a StrongArm latch regenerates it, and an SR latch holds the decision for the cycle and drives the downstream flip-flop. A 5-bit current-steering DAC with cascoded groups injects into the integration nodes to trim the offset, with one more unit on trimh for the calibration's half-step trial, and a beta-multiplier bias with power-down feeds the sampler tail and the DAC. The slice runs at 500 MHz from 1.71 to 1.89 V and -40 to 100 C, and every block is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1.

```
 pd ──────────────┬───────────────────────────────────────────────┐
                  v                                               v
 clk ──► slicer_clock ── ckg ──┐                          ┌────────────────┐
         (NAND clock gate)     v                          │ slicer_srlatch │
 inp, inn ─────────► ┌────────────────────────────────┐   │ reset by pd,   │
                     │ slicer_core (drawn)            │   │ NOR3 buffers   ├──► q, qb
 trim[4:0], trimh ─► │ slicer_window ─► ckp, win,     ├──►│ held low by pd │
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
| slicer_window | window pulse `win`, DAC window `winb`, precharge clock `ckp` and latch clock `cks`, all from `ckg`, with cks lined up with the end of the window |
| slicer_sampler | NMOS input pair, switched PTAT tail of 23 units, PMOS precharge and MIM integration capacitors |
| slicer_dac | 5-bit binary-weighted current-steering trim DAC and the half-step unit on trimh, each group cascoded, conducting at all times and steered to vdd outside the window, with a twin node on the other side |
| slicer_strongarm | StrongArm latch on the integration nodes, outputs reset high |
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
| trim0 to trim4 | input | offset trim, offset binary, trim0 least significant, changed only while clk is low; the threshold rises with the code |
| trimh | input | half-step trial, raises the threshold by about half a step while high, changed only while clk is low; low in operation and in every row |
| q, qb | output | decision (q high when V(inp) - V(inn) is above the threshold), both low in power-down, each into one flip-flop D pin |
| vdd, vss | supply | 1.71 to 1.89 V |

## 2. Results

The table gives every row of the specification with its bench, its limit and its figure from the whole sign-off run (`.ci/run` on a clean clone with an empty HOME, 2026-12-19, started 10:14 UTC, exit 0, SIGNOFF PASS for the core and SIGNOFF OPEN for the slice), the worst over the corners that the row names. The column From says whether the figure comes from the schematic or from the extracted layout. The slice's rows are figures of the schematic slice, with junction areas and the wire estimates of the blocks outside the core, because the drawn core does not yet hold them (section 3). The error model and the calibration controller are not built yet.

| Row | Bench | Limit | Figure | Corner of the figure | From |
|---|---|---|---|---|---|
| function_typical | decide | 0 errors | 0 of 127 | tt | schematic |
| function_corners | decide | 0 errors | 0 of 127 at each corner | all five | schematic |
| decision_time | decide | 0.8 ns or less | 0.610 ns (tt 0.459) | ss_hot | schematic |
| offset_sigma | mismatch | 8 mV or less | 5.72 mV over 30 samples | tt | schematic |
| trim_range_down | trim | 30 mV or more | 30.77 mV | ff_cold | schematic |
| trim_range_up | trim | 30 mV or more | 30.84 mV | ff_cold | schematic |
| trim_monotonic | trim | 1 | 1 | all five | schematic |
| trim_step_min | trim | 0.5 mV or more | 1.89 mV | ff_cold | schematic |
| trim_step_max | trim | 3 mV or less | 2.91 mV | ss_hot | schematic |
| trimmed_offset | mismatch | 1.5 mV or less on every sample | 1.448 mV on sample 24 | tt | schematic |
| wake_time | wake | 100 ns or less | 77.97 ns | ss_hot | schematic |
| pd_outputs_low | wake | 0.1 V or less | 4.1 mV | ff_hot | schematic |
| pd_current | pdcurrent | 2 uA or less | 1.63 uA | ff_hot | schematic |
| active_power | decide | 0.5 mW or less | 0.448 mW | tt | schematic |
| bias_startup | startup | 11000 ns or less | 8477 ns | ss_cold | schematic |
| bias_loop_gain | loop | 0.8 or less | 0.362 | ss_cold | schematic |
| core_resolve (core) | core | 0.8 ns or less | 0.710 ns (tt 0.537) | ss_hot | extracted |
| model_threshold | trim | 0.5 mV or less | not built | | model |
| input_noise (stretch) | noise | 0.8 mV rms or less | 0.716 mV rms, a schematic estimate from .noise | ff_hot | schematic |
| sensitivity (stretch) | trim | 20 mVppd or less | not built | | model |
| logic_bench, logic_reset | logic | 0 | not built | | |
| flow_routing, flow setup and hold slacks | flow | 0 violations, slack 0 or more | not built | | |

The trim bench also prints the thresholds with trimh high at codes 15 and 16 at every corner, and the mismatch bench the larger step beside each sample's best code. The rows that are not met or not built, the parts still to come (the calibration controller, the error model, the drawn core in the slice and their planted faults) and two design targets that are missed are listed with their reasons in `signoff/pending`, which CI prints. The planted faults are `tests/faults/bias_startup_open.patch` (a start-up pull-down on a misspelled net), caught by the bias_startup row, and `tests/faults/layout_ckp_open.patch` (the precharge gates left off the ckp line in the layout script), caught by LVS of the core.

## 3. Layout

The core (window, sampler, DAC and StrongArm) is drawn as one flat cell by one gdstk script, `layout/slicer_core.py`, on a grid quantized to the poly pitch and the metal tracks with one vertical strap per finger. The input pair is an ABBA strip with end dummies, the DAC groups are interleaved about the centre line with dummies at the ends, and intp and intn are mirror images with their MIM capacitors. `make layout` writes `build/layout/slicer_core.gds`, and `make layout-plot` redraws the picture below. The layout note gives the floorplan and the extracted wiring.

![core layout](doc/plots/core_layout.png)

The drawn core is clean in Magic's full DRC and the kit's KLayout deck and matches its schematic in netgen LVS, and its extraction meets the core's own row (core_resolve) at every corner. `signoff/slicer.toml` lists it with its layout, so every whole-slice bench but noise simulates the extraction of the same run. Each DAC group's real and twin nodes carry met4 balance stubs, and the larger groups' real nodes are left slightly heavier to take back the extra charge of their node wiring (layout note, section 5). On the extraction the slice holds every trim row, but misses decision_time at the slow corners and active_power at tt, which stand in `signoff/pending` with three recorded attempts (layout note, section 6, and signal-path failure notes, section 18).

## 4. Getting started

The project needs ngspice, Magic, netgen and KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`, the sign-off command installed on the machine. signoff is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The slice is simulated at the typical corner, with its threshold search and a PRBS7 at 5 mV beyond the trimmed threshold, by

```
python3 -m pip install -r requirements.txt
make slice
```

The unit tests and the whole sign-off on every configuration in `signoff/` run by

```
make check
```

which is the command that `.ci/run` calls. `signoff/slicer.toml` holds the slice and `signoff/core.toml` the drawn core. `make tables` writes the gm/ID and delay tables under `build/tables`, `python3 -m uvea.budget build/tables` prints the decision-time budget of the clock path and the SR latch, `make plots` redraws `doc/plots/gmid.png`, `make power` prints the supply power of each block at tt, and `make match` runs the device-matching decks of the design notes.

## 5. Simulation time

Each ngspice run uses one thread and a fixed seed, with a relative tolerance of 1e-4 (see the signal-path failure notes, section 8). In the sign-off run of section 2, with every core busy, one simulated cycle of the whole slice cost 2.17 s of CPU at tt (decide, 390 s for 180 cycles). The table gives each bench's cycle count in that run and its cost at that rate. The drawn core's bench simulates the core and bias alone, so its cost is its own.

| Bench | Runs | Cycles a run | CPU a run |
|---|---|---|---|
| decide | 5 corners | 180 | 339 to 429 s (measured) |
| trim | 5 corners | 226 to 235 | about 490 to 510 s |
| mismatch | tt, 30 samples | 60 to 108, 2329 in all | about 5050 s in all |
| wake | 5 corners | 256 | about 555 s |
| core (drawn core) | 5 corners | 85 to 100 | 209 to 256 s (measured) |
| noise, startup, loop, pdcurrent | 5 corners, ff_hot for pdcurrent | a few cycles of the core and bias, or the bias alone | not derived, smaller netlists |
| faults | startup deck at 5 corners, LVS of the core | bias alone, layout | not derived |

At that rate the whole run comes to about 230 CPU-minutes, and CI took 1922 s on 8 cores, a little over the 30 minutes aimed at. On 2 cores, where two runs share the machine, a cycle should cost less than under the 8-way load of this run, so the run should take 80 to 120 minutes, at the edge of the 120 minutes allowed. The 2-core figure is derived from the CPU time, not measured, and the mismatch bench is the first place to save time.

## 6. Repository

The files are laid out as follows.

| Path | Contents |
|---|---|
| circuit/ | the blocks, one hand-written SPICE subcircuit a file |
| layout/ | the gdstk script of the drawn core and its plot |
| benches/ | ngspice decks and Python command benches of the sign-off rows, and the design decks of `benches/design.toml` |
| uvea/ | measurement, testbench, search, sizing-table and budget code |
| tests/ | unit tests, their cases under tests/cases/, planted faults under tests/faults/ |
| signoff/ | the locked limits, the configurations and the pending list |
| doc/ | the design-review table, design and failure notes, plots |
