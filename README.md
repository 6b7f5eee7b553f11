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

RESULTS

## 3. Layout

The core (window, sampler, DAC and StrongArm) is drawn as one flat cell by one gdstk script, `layout/slicer_core.py`, on a grid quantized to the poly pitch and the metal tracks with one vertical strap per finger. The input pair is an ABBA strip with end dummies, the DAC groups are interleaved about the centre line with dummies at the ends, and intp and intn are mirror images with their MIM capacitors. `make layout` writes `build/layout/slicer_core.gds`, and `make layout-plot` redraws the picture below. The layout note gives the floorplan and the extracted wiring.

![core layout](doc/plots/core_layout.png)

LAYOUTSTATUS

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

CPUTABLE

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
