# uvea-slicer datasheet

Data slicer for a wireline SerDes receiver, SKY130, 500 MHz, 1.71 to 1.89 V, -40 to 100 C.

## 1. Description

The slicer decides one bit on every rising clock edge. The window is the clock's low phase: while clk is low a charge-integrating sampler discharges two precharged integration nodes through an NMOS input pair with a PTAT tail, at the rising edge a StrongArm latch regenerates the difference, and an SR latch with CMOS output buffers holds the decision for the cycle and drives the downstream flip-flop. The integration gain is the tail's transconductance over the node capacitance times the low phase, so it follows the clock's period and duty: a longer low phase integrates longer. A 5-bit binary-weighted current-steering DAC, each summing node divided 1 to 2 by cascodes, injects into the integration nodes in the same window to trim the offset, with one more unit on trimh that raises the threshold by about half a step for the calibration's final trial. A beta-multiplier bias with a start-up branch feeds the sampler tail with a PTAT current and the DAC with a current of three gate-source voltages over a poly resistor plus a PTAT share, drives the DAC's cascode bias, and in power-down stops the clock inside the slice. The calibration controller slicer_cal finds the trim code nearest zero offset on request.

The slice contains the blocks below. Each analog block is one hand-written SPICE subcircuit on the PDK's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1.

| Block | Function |
|---|---|
| slicer_clock | NOR clock gate, so ckg is the low phase of clk, its enable set only while clk is high |
| slicer_core | window generator, sampler, trim DAC and StrongArm, drawn as one cell (section 8) |
| slicer_srlatch | SR latch reset by pd, NOR3 output buffers held low by pd |
| slicer_bias | weak-inversion beta multiplier with start-up and power-down switches |
| slicer_cal | calibration controller, SystemVerilog on sky130_fd_sc_hd (section 7) |

## 2. Ports

The slice is the subcircuit `slicer inp inn clk pd trim0 trim1 trim2 trim3 trim4 trimh q qb vdd vss`, with the ports below.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | data, common mode 1.2 V, 5 to 300 mV differential, from 50 ohm per side |
| clk | input | CMOS clock, 50% duty, decision on the rising edge |
| pd | input | power-down while high, asynchronous |
| trim0 to trim4 | input | offset trim, offset binary, trim0 least significant, changed only while clk is high, threshold rising with the code |
| trimh | input | half-step trial, low in operation |
| q, qb | output | decision (q high when V(inp) - V(inn) lies above the threshold), each into one flip-flop D pin, both low in power-down |
| vdd, vss | supply | one supply |

## 3. Operating conditions

The slice is specified over the conditions below and characterised at the five corners of the table that follows.

| Parameter | Value |
|---|---|
| supply vdd | 1.71 to 1.89 V |
| temperature | -40 to 100 C |
| clock | 500 MHz, 30 ps edges, 50 ohm source |
| input | 1.2 V common mode, 50 ohm per side, 30 ps edges |
| load | sky130_fd_sc_hd__dfxtp_1 D pin on q and on qb |

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_cold | slow | 1.71 V | -40 C | high |
| ss_hot | slow | 1.71 V | 100 C | high |
| ff_cold | fast | 1.89 V | -40 C | low |
| ff_hot | fast | 1.89 V | 100 C | low |

## 4. Electrical characteristics

Every figure below comes from the sign-off run of section 9. The column From says where it comes from: "extracted" is the whole slice with the drawn core's extraction and the bias, clock gate and SR latch as schematics with junction areas and estimated wire loads, "schematic" is a bench on schematics alone, and "model" is the error model of section 6 with its parameters from block runs on the extracted core.

### 4.1 Decision and power

The decide bench searches the trim code nearest zero, then drives a PRBS7 at 5 mV beyond that code's threshold and times each change of decision from the clk pin to the later of q and qb.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | From |
|---|---|---|---|---|---|---|---|
| wrong decisions of 127 | 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| decision time at 5 mV (ns) | 0.8 or less | 0.673 | 0.869 | 0.891 | 0.516 | 0.555 | extracted |
| decision time at 5 mV (ns) | | 0.671 | 0.872 | 0.890 | 0.513 | 0.553 | model |
| supply power (mW) | 0.5 or less at tt | 0.599 | 0.513 | 0.551 | 0.652 | 0.713 | extracted |
| core alone, ckg to decision (ns) | 0.8 or less | 0.563 | 0.699 | 0.746 | 0.434 | 0.476 | extracted |

The decision time misses 0.8 ns at both slow corners and the power misses 0.5 mW at tt. Both met the limits on the schematic (0.610 ns at ss_hot and 0.448 mW at tt, decide bench on the schematic, signal-path failure notes, section 18), and the extraction adds about 75 fF of switching wiring. They are open items (section 10).

### 4.2 Trim

The trim bench searches the threshold at every code to about 0.1 mV, so a step is known to about 0.2 mV.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | From |
|---|---|---|---|---|---|---|---|
| range below the untrimmed threshold (mV) | 30 or more | 35.10 | 34.63 | 40.40 | 30.84 | 35.69 | extracted |
| range above the untrimmed threshold (mV) | 30 or more | 35.60 | 35.05 | 40.81 | 31.18 | 35.89 | extracted |
| monotonic | yes | yes | yes | yes | yes | yes | extracted |
| smallest step (mV) | 0.5 or more | 1.93 | 1.78 | 2.31 | 1.72 | 2.04 | extracted |
| largest step (mV) | 3 or less | 2.59 | 2.57 | 2.82 | 2.26 | 2.60 | extracted |
| mean step (mV) | | 2.28 | 2.25 | 2.62 | 2.00 | 2.31 | extracted |
| 15 to 16 step (mV) | | 2.17 | 1.78 | 2.44 | 1.99 | 2.26 | extracted |
| half step at codes 15 and 16 (mV) | | 1.27, 1.12 | 1.15, 1.23 | 1.49, 1.41 | 1.11, 0.96 | 1.32, 1.09 | extracted |
| untrimmed threshold (mV) | | 3.30 | 2.84 | 2.98 | 3.39 | 3.63 | extracted |
| model threshold error, worst code (mV) | 0.5 or less | 0.230 (0) | 0.287 (30) | 0.198 (16) | 0.131 (30) | 0.163 (31) | model |

### 4.3 Offset, noise and sensitivity

The mismatch bench draws 30 fixed-seed samples at tt and finds each sample's untrimmed threshold and the residual at its best code.

| Parameter | Limit | Value | From |
|---|---|---|---|
| offset sigma before trim, 30 samples | 8 mV or less | 7.00 mV | extracted |
| largest offset after trim, 30 samples | 1.5 mV or less | 1.336 mV (sample 16) | extracted |
| larger step beside the best code | | 2.06 to 3.15 mV | extracted |
| input-referred noise, estimate from .noise over the window, worst corner | 0.8 mV rms or less | 0.648 mV rms (ff_hot) | schematic |
| sensitivity at an error rate of 1e-12, worst corner | 20 mVppd or less | 11.50 mVppd (ff_hot, 8.85 to 11.50 over the corners) | model |

### 4.4 Power-down and wake-up

The wake bench finds the code-31 threshold, then drives a PRBS7 at 5 mV either side of it through power-down entry and release, and times release to the first load flip-flop sample after which 127 samples are correct.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | From |
|---|---|---|---|---|---|---|---|
| wake-up from release (ns) | 100 or less | 65.97 | 71.97 | 87.97 | 49.97 | 63.97 | extracted |
| q and qb in power-down (mV) | 100 or less | 3.6 | 2.7 | 3.4 | 3.9 | 4.0 | extracted |
| supply current in power-down, clock running (uA) | 2 or less at ff_hot | | | | | 1.58 | extracted |
| bias start-up to 5% of its operating point (ns) | 11000 or less | 8083 | 8477 | 7996 | 8315 | 7815 | schematic |
| bias loop gain | 0.8 or less | 0.351 | 0.362 | 0.345 | 0.358 | 0.344 | schematic |

## 5. Trim and calibration

The code is offset binary: code 16 sets only the 16-unit group to the side that raises the threshold, and codes 15 and 16 lie either side of the untrimmed threshold. The figure below gives the threshold against the code at the five corners from the transistors (points) and the model (lines), with the model's error beneath.

![threshold against code](plots/threshold_code.png)

The calibration runs while the link holds the input at zero differential. After start and a 64-cycle wait, the controller makes five successive-approximation trials of 16 votes, a trial at code 0 when the search ends there, and a final trial at the lower code k of the crossing with trimh high and 256 votes, which keeps k when zero lies below t(k) + u and takes k + 1 otherwise. The residual is then bounded by the larger of u and s - u, where u is the half step and s the step from k to k + 1. Section 7 gives the controller's ports and sequences.

The table below gives the calibration results.

| Parameter | Value | From |
|---|---|---|
| calibrated code, controller driving the transistor slice at tt, input at zero | code 14, threshold -0.046 mV, 413 cycles from start | extracted, with the controller in d_cosim (`make calsim`, run of 2026-12-19 on the committed controller) |
| worst calibrated residual over the 30 mismatch samples, 0.65 mV rms of seeded noise | 1.462 mV (sample 22) | logic bench on per-code thresholds of the mismatch samples |
| samples over 1.5 mV after calibration | 0 of 30 | logic bench |

## 6. Error model

The error model (uvea/model.py, error model note) computes the threshold at every code from the untrimmed threshold and the differential voltage that each DAC group delivers, over the integration gain and through the input pair's bend. Its noise is the estimate from .noise, its decision time t_0 + tau ln(V_ref / (A v)), and its error rate the Gaussian tail of the margin left by half the model's largest step. The parameters below come from block runs on the extracted core at each corner.

| Parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| integration gain A | 3.53 | 4.48 | 3.55 | 3.52 | 3.05 |
| LSB weight w_0 (mV) | 2.37 | 2.31 | 2.68 | 2.06 | 2.40 |
| regeneration time constant tau (ps) | 33.8 | 64.1 | 45.6 | 24.7 | 20.5 |
| t_0 (ps) | 538 | 638 | 714 | 414 | 469 |
| noise sigma, estimate (mV rms) | 0.563 | 0.464 | 0.584 | 0.518 | 0.648 |
| residual, half the largest step (mV) | 1.21 | 1.21 | 1.40 | 1.08 | 1.25 |
| sensitivity at 1e-12 (mVppd) | 10.24 | 8.85 | 10.91 | 9.34 | 11.50 |
| block-run cycles | 66 | 66 | 68 | 66 | 66 |

The decision time against the input beyond the threshold, from the model, is drawn below with the decide bench's figure at 5 mV.

![decision time against amplitude](plots/decision_time.png)

The error rate against the input amplitude, from the model, is drawn below. The decision is ready well within the period at every amplitude that the noise allows, so the error rate is set by the noise and the residual offset.

![error rate against amplitude](plots/error_rate.png)

## 7. Calibration controller

slicer_cal is the controller of section 5, on sky130_fd_sc_hd. Its ports are listed below.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | free-running slice clock |
| reset | input | 1 | asynchronous, active high |
| pd | input | 1 | power-down, synchronised by two flip-flops |
| start | input | 1 | one-cycle calibration request |
| busy | output | 1 | high from start until the code is stored |
| q | input | 1 | decision from the load flip-flop |
| load, load_code | input | 1, 5 | writes a code while idle |
| trim, trimh | output | 5, 1 | code and half-step trial to the slice, changed on the falling edge |

The controller responds to the events below.

| Event | Response |
|---|---|
| reset | code 16, trimh and busy low, with pd high and no clock |
| start, pd low | busy high, 64-cycle wait, calibration |
| start, pd high | held with busy high, acted on at release |
| pd rises | calibration abandoned at the first edge that sees the synchronised pd, the code before start restored, trimh and busy low, the clock gate closed one cycle later |
| pd falls | a held start begins its 64-cycle wait, otherwise the stored code is kept |

The controller was taken through the stock OpenROAD flow on sky130hd with a 2.0 ns clock and a 5% derate, with the results below.

| Parameter | Limit | Value |
|---|---|---|
| routing violations | 0 | 0 |
| setup slack at ss_100C_1v60 | 0 or more | -0.589 ns, NOT met |
| hold slack at ss_100C_1v60 | 0 or more | 0.506 ns |
| setup slack at ff_n40C_1v95 | 0 or more | 0.484 ns |
| hold slack at ff_n40C_1v95 | 0 or more | 0.190 ns |
| calibration testbench failures | 0 | 0 |
| unknown output bits after reset | 0 | 0 |

The setup slack at the slow corner is an open item (section 10).

## 8. Layout

The core (window, sampler, DAC and StrongArm) is drawn by one gdstk script on a grid quantized to the poly pitch and the metal tracks, with one vertical strap per finger, an ABBA input pair with end dummies and DAC groups interleaved about the centre line. It measures 38.4 um by 67.0 um (2573 um2), is clean in Magic DRC and the PDK's KLayout deck, and matches its schematic in netgen LVS.

![core layout](plots/core_layout.png)

## 9. Verification

The figures of this datasheet come from one run of `.ci/run` on a clean clone with an empty HOME, 2026-12-19, started 18:10 UTC on commit 0e358c4, exit 0 after 1383 s on 8 cores, with SIGNOFF PASS for the core and SIGNOFF OPEN for the slice. It simulates every bench at the five corners of section 3, with 30 fixed-seed mismatch samples at tt for the mismatch bench, and judges every row against the specification's limits. The planted faults below were caught in the same run.

| Fault | Slip | Caught by |
|---|---|---|
| bias_startup_open | start-up pull-down on a misspelled net | bias start-up row |
| layout_ckp_open | precharge gates left off the ckp line in the layout script | LVS of the core |
| dac_group3_seven_units | the 8-unit DAC group netlisted with 7 units | the error model's fast test at tt (`make model-check`) |
| cal_final_inverted | the controller's final choice inverted | calibration testbench |

## 10. Open items

The following are not met. Each stands in signoff/pending with its reason and attempts.

| Item | Figure | Limit or target |
|---|---|---|
| decision time at the slow corners | 0.891 ns at ss_hot, 0.869 ns at ss_cold | 0.8 ns |
| active power at tt | 0.599 mW | 0.5 mW |
| controller setup slack at ss_100C_1v60 | -0.589 ns | 0 or more |
| mean trim step spread over the corners | 27% | 12% (architecture target) |
| larger step beside the best code at tt | 3.15 mV | 2.6 mV (architecture target) |
| 15 to 16 step at ss_cold | 0.79 of the mean step | 0.8 |
