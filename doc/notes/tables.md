# Sizing tables

## 1. Design

The circuits of the slicer are sized from gm/ID and delay tables that `python3 -m uvea.tables build/tables` generates from ngspice sweeps. The tables are build output and are never committed. The corners are read from the locked corner list, so process, supply, temperature and resistor and capacitor spread are never retyped. Each deck carries the same model includes as the sign-off header (the continuous parameter files of the corner, the model files, the corner and specialized-cell files, and the matching rescap pair), and `.temp` of the corner.

Every corner, device and length is one ngspice run, and the delay corners are one calibration and one delay run each. The runs go through a pool of two processes with one thread each. A run counts as failed when ngspice exits non-zero, when its log holds an error, a failed analysis or a missing vector, or when the end marker of its control block is absent. A sweep with the wrong number of points, a missing column, a non-numeric or non-finite value, or a crossing that is absent or repeated also fails. Nothing is written until every run has passed. The decks and logs of the last build stay under build/tables/runs.

`uvea.tables` also serves as the designers' loader. The calls are listed below.

| Call | Returns |
|---|---|
| `load(folder, corner, device, length, vds=None)` | the table's columns as numpy arrays, at Vds = VDD/2, or at the tail sweep with `vds=0.3` |
| `lookup(table, column, at_column, value)` | `column` interpolated linearly where `at_column` equals `value`. ValueError outside the table |
| `delay(folder, corner, gate, fanout, edge)` | delay in ps of `inv`, `nand2_a` or `nand2_b` at fan-out 1, 2, 4 or 8, for output edge `rise` or `fall` |
| `input_cap(folder, corner, clk=None, edge=None)` | D-pin capacitance of sky130_fd_sc_hd__dfxtp_1 in fF, the largest of the four cases unless narrowed |

Note that `lookup` uses only the last monotonic stretch of `at_column`. A gm/ID lookup is therefore always on the strong-inversion side of the peak, and a value above the peak raises.

## 2. gm/ID tables

Each table is one device of W = 5 um, nf = 1, with ad = as = 0.29 W and pd = ps = 2 (W + 0.29), swept in Vgs from 0 to VDD in 10 mV steps. The lengths are 0.15, 0.2, 0.25, 0.5, 1 and 2 um. Each file holds two sweeps, the first at Vds = VDD/2 and the second at Vds = 0.3 V for tail devices. The pfet is swept with source and bulk at ground and negative gate and drain, and every pfet column holds magnitudes. The files are named CORNER_DEVICE_lLENGTH.csv (for example ss_hot_nfet_01v8_l0.15.csv).

The columns are given below. Every per-um figure is divided by the drawn width.

| Column | Unit | Source |
|---|---|---|
| vds | V | drain source voltage of the sweep |
| vgs | V | gate source voltage |
| vth | V | BSIM4 `vth` of the instance at each bias point |
| vov | V | vgs less vth |
| id_per_um | A/um | BSIM4 `id` |
| gm_id | S/A | BSIM4 `gm` over `id` |
| gds_per_um | S/um | BSIM4 `gds` |
| gm_gds | | BSIM4 `gm` over `gds` |
| cgg_per_um | F/um | gate terminal current during a 0.1 V/ns gate ramp, over the ramp rate |
| ioff_per_um | A/um | drain terminal current at Vgs = 0 and Vds = VDD, repeated on every row |

The kit's devices are subcircuits around one BSIM4 instance, so a parameter of instance Xm1 is read as `@m.xm1.msky130_fd_pr__nfet_01v8[gm]` (and `..._pfet_01v8[...]`). Vth is the model's own value at each bias point. It therefore contains the DIBL of the sweep's Vds and is not an extrapolated or fitted threshold. At tt and Vds = VDD/2 it is 0.708 V for the nfet at L = 0.15 um and 0.671 V at L = 0.2 um.

BSIM4 `gm` is taken at the intrinsic nodes and leaves out the series resistance of source and drain. Where gm/ID is 8 S/A or more, the slope of the drain current against the terminal Vgs is within 4% of it in every table. In strong inversion at Vds = 0.3 V the slope is up to 14% lower.

The gate capacitance comes from the terminal because BSIM4 `cgg` leaves out the overlap capacitance. For the nfet at W = 5 um, L = 0.15 um, Vgs = Vds = 0.9 V and tt, `cgg` reads 3.91 fF, the overlap `cgso` and `cgdo` add 2.46 fF, and both the ramp and an AC analysis at that point give 6.31 fF.

## 3. Delay tables

The unit inverter has an nfet of W = 0.65 um and a pfet of W = 1.0 um, both at L = 0.15 um, the sizes of the kit's inv_1, whose pfet is the hvt device. The unit NAND2 has two series nfets of 0.65 um and two parallel pfets of 1.0 um. `nand2_a` switches the nfet next to the output and `nand2_b` the nfet next to ground, with the other input at VDD. Each gate drives 1, 2, 4 or 8 unit inverters. Delay is taken from 50% of the gate's input to 50% of its output, and the edge is named by the output.

Every input comes from a driver inverter fed by a 30 ps ramp. The driver is sized per corner so that the 10% to 90% time at the input of an inverter at FO4 is 30 ps on both edges. Its pfet is one device of width driver_wp, and its pull-down is two stacked nfets of width driver_wn each. A first pass scales both devices together, and a second pass trims each device with the other held. The input edges of all 72 rows lie between 28.4 and 31.8 ps. delays.csv holds the measured input and output transition times of every row and the driver widths.

The D-pin capacitance of sky130_fd_sc_hd__dfxtp_1 is the charge drawn from an ideal source on D over a full 100 ps edge, settled, divided by VDD. The kit's SPICE netlist of the cell is used, with CLK held low and held high and Q open. The four cases agree within 0.1 aF, because the stage behind D swings rail to rail in both clock states. inputcap.csv holds them.

## 4. Key figures

The figures below come from `python3 -m uvea.tables build/tables`, run on 2026-12-19 at 02:23 UTC. It took 24.9 s of wall time with two ngspice processes. The first table gives ID/W of nfet_01v8 at Vds = VDD/2 for three values of gm/ID, with the peak gm/ID of the sweep.

| Corner | L (um) | ID/W at 10 S/A (uA/um) | at 13 S/A | at 16 S/A | peak gm/ID (S/A) |
|---|---|---|---|---|---|
| tt | 0.15 | 28.33 | 14.07 | 5.97 | 24.4 |
| tt | 0.2 | 23.23 | 12.83 | 6.53 | 25.3 |
| ss_cold | 0.15 | 32.36 | 18.80 | 10.58 | 31.7 |
| ss_cold | 0.2 | 26.68 | 15.86 | 9.44 | 32.9 |
| ss_hot | 0.15 | 21.54 | 8.62 | 1.61 | 19.8 |
| ss_hot | 0.2 | 17.03 | 8.00 | 2.63 | 20.5 |

The unit inverter delays are listed below, with 30 ps input edges.

| Corner | FO1 rise (ps) | FO1 fall (ps) | FO4 rise (ps) | FO4 fall (ps) |
|---|---|---|---|---|
| tt | 31.0 | 23.1 | 66.1 | 43.0 |
| ss_cold | 41.2 | 25.8 | 84.8 | 45.4 |
| ss_hot | 35.7 | 29.8 | 74.5 | 56.1 |

The rising edge is slower cold and the falling edge slower hot, so a budget at the slow corners must take each edge at its own worse corner. The same holds for the NAND2 (nand2_b at FO4 rises in 100.9 ps at ss_cold and falls in 99.6 ps at ss_hot).

The off current at ff_hot (1.89 V, 100 C) is given below, per um of width at Vgs = 0 and Vds = VDD.

| Device | L = 0.15 um | L = 0.5 um |
|---|---|---|
| nfet_01v8 | 168 pA/um | 10.1 pA/um |
| pfet_01v8 | 46.6 nA/um | 1.56 pA/um |

The short pfet leaks far more than the rest because its threshold falls to 0.39 V at ff_hot. At L = 0.2 um it leaks 36.9 pA/um. A pfet that must hold off in power-down is therefore drawn at 0.2 um or longer.

The D-pin capacitance of sky130_fd_sc_hd__dfxtp_1 is 1.091 fF at tt, 1.015 fF at ss_cold and 1.061 fF at ss_hot. The kit's Liberty gives 1.678 fF at tt, 25 C and 1.80 V. The difference is the layout parasitics that the SPICE netlist does not carry, so a load budget that must hold after layout uses the Liberty figure.

## 5. Problems met

The problems below were met while building the tables, each with its fix.

| Problem | Cause | Fix |
|---|---|---|
| A deck that printed `Error: no such vector` returned exit code 0 | ngspice keeps going after a failed command in a control block | the log is scanned for errors and the control block ends with a marker that must appear |
| Gate capacitance 38% low in strong inversion | BSIM4 `cgg` leaves out overlap capacitance | cgg is taken from the gate terminal current during a slow ramp |
| The driver could not make a 30 ps falling edge at tt | nfet_01v8 at L = 0.15 um has no bin below W = 0.42 um, and that width is still too strong | the driver's pull-down is two stacked nfets |
| Input edges of 26 to 34 ps at ss_cold after the first calibration | the pfet and nfet of the driver load each other's edge | a second pass trims each device with the other held |
| Key figures were wanted at L = 0.2 um | the first length list lacked it | 0.2 um was added to the sweeps |
