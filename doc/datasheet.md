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

The slice is specified over the conditions below and characterised at the five corners of the table that follows. The main function is run as well at every crossing of 1.71 and 1.89 V with -40 and 100 C, with typical, slow and fast transistors and the passives of the tt, ss_hot and ff_hot corners (section 4.1).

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
| decision time at 5 mV (ns) | 0.8 or less | 0.434 | 0.582 | 0.568 | 0.339 | 0.371 | extracted |
| decision time at 5 mV (ns) | | 0.432 | 0.585 | 0.567 | 0.338 | 0.370 | model |
| supply power (mW) | 0.5 or less at tt | 0.492 | 0.417 | 0.455 | 0.536 | 0.598 | extracted |
| core alone, ckg to decision (ns) | 0.8 or less | 0.306 | 0.401 | 0.405 | 0.238 | 0.268 | extracted |

The supply power is the slice's alone. It excludes slicer_cal, whose clocks run whenever pd is low and whose power is not measured.

The same bench runs at each crossing of 1.71 and 1.89 V with -40 and 100 C, with the transistors and passives of the tt, ss_hot and ff_hot corners, and on 8 mismatch samples at ff_hot, each sample at its own trimmed threshold. After the PRBS7 it reads a staircase of 0.5 mV steps up and down about the threshold, whose first 1 on the way up less its first 0 on the way down is the band over which the slice keeps its previous decision, one step where it keeps none.

| Parameter | Limit | Typical | Slow | Fast | From |
|---|---|---|---|---|---|
| wrong decisions of 127 at the four crossings | 0 | 0 | 0 | 0 | extracted |
| decision time at 5 mV, worst crossing (ns) | 0.8 or less | 0.486 (1.71 V, 100 C) | 0.582 (1.71 V, -40 C) | 0.458 (1.71 V, 100 C) | extracted |
| wrong decisions of 127 on 8 mismatch samples at ff_hot | 0 | | | 0 on each | extracted |
| band on 8 mismatch samples at ff_hot (mV) | 1 or less (design row) | | | 0 to 0.5 | extracted |
| band on the nominal die at the five corners (mV) | | 1.0 (tt) | 0 (ss_cold), 0.5 (ss_hot) | 0.5 (ff_cold), 0.5 (ff_hot) | extracted |

The decision time meets 0.8 ns at every corner and crossing, with 0.218 ns to spare at slow transistors, 1.71 V and -40 C. The power meets 0.5 mW at tt by 8 uW, short of the design margin of 0.45 mW (section 4.6).

### 4.2 Trim

The trim bench searches the threshold at every code to 0.1 mV or better from its predicted value, so a step is known to about 0.2 mV.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | From |
|---|---|---|---|---|---|---|---|
| range below the untrimmed threshold (mV) | 30 or more | 35.56 | 36.75 | 35.11 | 36.57 | 34.49 | extracted |
| range above the untrimmed threshold (mV) | 30 or more | 35.84 | 37.89 | 35.52 | 36.89 | 34.55 | extracted |
| monotonic | yes | yes | yes | yes | yes | yes | extracted |
| smallest step (mV) | 0.5 or more | 2.05 | 2.16 | 2.15 | 2.19 | 2.12 | extracted |
| largest step (mV) | 3 or less | 2.47 | 2.91 | 2.64 | 2.61 | 2.34 | extracted |
| mean step (mV) | | 2.30 | 2.41 | 2.28 | 2.37 | 2.23 | extracted |
| 15 to 16 step (mV) | | 2.24 | 2.33 | 2.20 | 2.37 | 2.27 | extracted |
| untrimmed threshold (mV) | | +2.37 | +3.93 | +3.11 | +1.64 | +0.74 | extracted |
| half step at codes 15 and 16 (mV) | | 1.09, 0.91 | 1.10, 1.06 | 1.15, 1.06 | 1.14, 1.11 | 1.09, 1.03 | extracted |
| model threshold error, worst code (mV) | 0.5 or less | 0.211 (2) | 0.347 (10) | 0.373 (30) | 0.195 (5) | 0.163 (30) | model |

### 4.3 Offset, noise and sensitivity

The mismatch bench draws 30 fixed-seed samples at tt and finds each sample's untrimmed threshold and the residual at its best code.

| Parameter | Limit | Value | From |
|---|---|---|---|
| offset sigma before trim, 30 samples | 8 mV or less | 6.18 mV | extracted |
| largest offset after trim, 30 samples | 1.5 mV or less | 1.111 mV (sample 6) | extracted |
| larger step beside the best code | | 1.87 to 2.79 mV | extracted |
| input-referred noise, estimate from .noise over the window, worst corner | 0.8 mV rms or less | 0.593 mV rms (ss_hot, 0.389 to 0.593 over the corners) | schematic |
| sensitivity at an error rate of 1e-12, worst corner | 20 mVppd or less | 10.68 mVppd (ss_hot, 7.96 to 10.68 over the corners) | model |

The draws of this core and its bias have read 7.69, 5.64, 6.08 and 6.18 mV on the sign-off's seeds. A second draw of 30 (`--seed 2`) read 6.30 mV with a worst trimmed residual of 1.181 mV on the core before its capacitors moved onto cks (`signoff sim signoff/slicer.toml mismatch --corner tt --samples 30 --seed 2 -j 6`, from 23:34 UTC on 2026-12-21, commit aae4353), and it was not run on this core. A sigma from 30 samples is known to about 13%, and the offset split of the sampler design note, section 3, gives 6.46 mV at tt on the previous core.

### 4.4 Power-down and wake-up

pd sets the bias's start-up arm and the one-shot kicks of ndac and vgs directly, so every pd pulse, however short, restarts the bias. The wake bench finds the code-31 threshold, then drives a PRBS7 at 5 mV either side of it through two releases, one from an operating point taken with pd high, as a long sleep leaves the slice, and one after a pd pulse of one clock period that ends 0.85 ns after a rising edge, late in the high phase. Each release is timed to the first load flip-flop sample after which 127 samples are correct, and the wake-up figure is the later of the two.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | From |
|---|---|---|---|---|---|---|---|
| wake-up from a settled power-down (ns) | 100 or less | 28.66 | 46.66 | 28.66 | 14.66 | 26.66 | extracted |
| wake-up after a one-period pd pulse (ns) | 100 or less | 22.31 | 30.31 | 30.31 | 22.31 | 22.31 | extracted |
| q and qb in power-down (mV) | 100 or less | 3.6 | 2.8 | 3.5 | 3.8 | 4.0 | extracted |
| supply current in power-down, clock running (uA) | 2 or less at ff_hot | | | | | 1.46 | extracted |
| bias start-up to 5% of its operating point (ns) | 11000 or less | 8229 | 8501 | 8129 | 8487 | 8133 | schematic |
| bias mirrors to 2% after release (ns) | | 83.0 | 52.7 | 98.3 | 93.6 | 108.4 | schematic |
| slowest bias restart to 2% after pd pulses of 0.5 to 20 ns (ns) | 400 or less | 163.5 | 174.6 | 164.2 | 126.8 | 160.1 | schematic |
| bias loop gain | 0.8 or less | 0.348 | 0.360 | 0.342 | 0.356 | 0.337 | schematic |

### 4.5 Window, gain and headroom

The window is the clock's low phase: ckg, the gated clock, is high while clk is low, the tail and the DAC integrate while it is high, and cks starts the StrongArm one gate after ckg falls. The integration capacitors' bottom plates sit on cks, so its rising edge lifts both nodes by about the charge that the StrongArm's inputs draw as its tail turns on. The integration gain is A = gm T / C, the tail's transconductance times the window over the node capacitance, so it follows the clock's low phase: at 500 MHz and 50% duty the window lasts about 0.70 to 0.83 ns over the corners, a duty of 45% or 55% moves the low phase by 0.1 ns, and a lower clock rate lengthens it and raises A and the common-mode drop in proportion. The core bench reads the figures below on the drawn core alone, driven through the schematic clock gate and bias and loaded by the SR latch, from the core's sign-off run of section 9. The margins are read at cks at codes 0, 16 and 31, for each side on its own, and the worst is given.

| Parameter | Target | tt | ss_cold | ss_hot | ff_cold | ff_hot | From |
|---|---|---|---|---|---|---|---|
| window, ckg high (ns) | | 0.785 | 0.698 | 0.730 | 0.828 | 0.834 | extracted |
| DAC window against the tail's | 1 within 2% | 1.22 | 1.33 | 1.31 | 1.17 | 1.17 | extracted |
| integration gain A | 5.5 or more | 6.29 | 4.72 | 5.27 | 7.26 | 7.68 | extracted |
| common-mode drop at cks (V) | | 0.575 | 0.366 | 0.490 | 0.672 | 0.848 | extracted |
| DAC units' margin above saturation (mV) | 100 or more | 125.2 | 101.3 | 118.2 | 112.4 | 155.4 | extracted |
| narrow cascodes' margin above saturation (mV) | 100 or more | 426.5 | 676.1 | 336.6 | 519.2 | 90.2 | extracted |
| latch inputs above their threshold after the kick (mV) | 100 or more | 470.1 | 508.1 | 531.7 | 404.6 | 368.4 | extracted |
| latch resolved before cks falls, least (ns) | | 0.305 | 0.417 | 0.424 | 0.232 | 0.226 | extracted |
| threshold at 45% clock duty (mV) | | -1.55 | -0.17 | -0.82 | +0.12 | -0.65 | extracted |
| threshold at 55% clock duty (mV) | | -0.49 | +1.79 | +0.77 | +1.08 | +0.17 | extracted |
| vcas back within 10 mV after a one-cycle pd pulse (ns) | 30 or less | 33.6 | not within 41.4 | not within 41.4 | not within 41.4 | not within 41.4 | extracted |
| vcas back within 10 mV after a settled power-down (ns) | 30 or less | not within 41.4 | 41.1 | not within 41.4 | not within 41.4 | not within 41.4 | extracted |

The latch row is the least time from the StrongArm's outputs parting by half a supply to the fall of cks that resets it, over the bench's evaluations. At ss_cold the core decided 1 at 0.286 mV and 0 at 0.430 mV at code 14, so it keeps its previous decision over about 0.14 mV there, and the bench's search takes that crossing whole. The duty rows give the threshold at the best code, found at 50% duty, with the clock's duty changed. The gain at the slow corners, the narrow cascodes' margin at ff_hot, the DAC's window and vcas's return are under their targets of the Slicer architecture and stand in section 10. The bench reads codes 0 and 31 at inputs extrapolated from the searched codes, so its margins there can differ from the previous bench's within the search's resolution.

### 4.6 Power by block

The power bench opens the slice into its blocks, each on its own supply, and averages each supply's power at tt over the decide bench's 127 cycles at code 16. The table gives the split on the schematic with its wire estimates (`make power`) and with the drawn core's extraction (`make power-extracted`), both run at tt on commit 9f6dd29, whose circuits equal those of the sign-off run, against the budget of the Slicer architecture, section 5.3 (power design note, section 2).

| Block | Schematic (uW) | Extracted (uW) | Extracted budget (uW) |
|---|---|---|---|
| bias | 46.8 | 46.8 | 35 |
| clock gate | 48.7 | 53.8 | 45 |
| core: window drivers, sampler, DAC, StrongArm | 303.2 | 348.8 | 240 |
| SR latch, buffers and flip-flop inputs | 42.6 | 42.8 | 45 |
| total | 441.3 | 492.3 | 365 |

The extracted total equals the 0.492 mW of active_power in the sign-off run. On the schematic the core's 303.2 uW divides into the window drivers' 148.5 uW, the sampler's 40.3 uW, the DAC's 60.2 uW and the StrongArm's 54.2 uW. The integration capacitors on cks added 9.1 uW to the window drivers on the schematic and 14.7 uW to the extracted core.

### 4.7 Design margins

The Slicer architecture, section 5.5, asks every row to be met with a design margin, since the rest of the slice drawn adds wiring, a capacitance-only extraction reads delays about 10% fast, and a sigma from 30 samples is known to about 13%. The table sets each row's figure from the sign-off run of section 9 against its limit and its design margin. Each margin that is not held stands in section 10.

| Row | Limit | Figure | Left to the limit | Design margin | Held |
|---|---|---|---|---|---|
| active_power | 0.5 mW at tt | 0.492 mW | 8 uW, 1.6% | 0.45 mW or less | no |
| offset_sigma | 8 mV | 6.18 mV | 1.82 mV, 23% | 6.5 mV or less, and 8 mV or less on a second draw | yes on the sign-off's draw; the second draw was not run on this core |
| trim_step_max | 3 mV | 2.91 mV (ss_cold) | 0.09 mV, 3.0% | 2.7 mV or less at every corner | no |
| trim_range_down | 30 mV | 34.49 mV (ff_hot) | 4.49 mV, 15% | 32 mV or more at every corner | yes |
| trim_range_up | 30 mV | 34.55 mV (ff_hot) | 4.55 mV, 15% | 32 mV or more at every corner | yes |
| model_threshold | 0.5 mV | 0.373 mV (ss_hot) | 0.127 mV, 25% | 0.4 mV or less at every corner | yes |
| wake_time | 100 ns | 46.66 ns (ss_cold) | 53.3 ns, 53% | 80 ns or less after both releases | yes |
| decision_time | 0.8 ns | 0.582 ns (ss_cold) | 0.218 ns, 27% | 12% or more | yes |
| decision_time_crossings | 0.8 ns | 0.582 ns (slow, 1.71 V, -40 C) | 0.218 ns, 27% | 12% or more | yes |
| trim_step_min | 0.5 mV | 2.05 mV (tt) | 1.55 mV | 12% or more | yes |
| trimmed_offset | 1.5 mV | 1.111 mV | 0.389 mV, 26% | 12% or more | yes |
| pd_outputs_low | 0.1 V | 4.0 mV (ff_hot) | 96 mV | 12% or more | yes |
| pd_current | 2 uA at ff_hot | 1.46 uA | 0.54 uA, 27% | 12% or more | yes |
| bias_startup | 11000 ns | 8501 ns (ss_cold) | 2499 ns, 23% | 12% or more | yes |
| bias_loop_gain | 0.8 | 0.360 (ss_cold) | 0.44, 55% | 12% or more | yes |
| core_resolve | 0.8 ns | 0.405 ns (ss_hot) | 0.395 ns, 49% | 12% or more | yes |
| input_noise | 0.8 mV rms | 0.593 mV rms (ss_hot) | 0.207 mV, 26% | 12% or more | yes |
| sensitivity | 20 mVppd | 10.68 mVppd (ss_hot) | 9.32 mVppd, 47% | 12% or more | yes |

The rows of wrong decisions (at the corners, the crossings and the fast mismatch samples), monotonicity, the logic bench and the flow's routing are counts met at zero, and the flow's four slack rows (0.085, 0.289, 0.831 and 0.123 ns) are margins of their own. Section 5.2 of the Slicer architecture adds two trim margins: the step beside each sample's best code reads 2.789 mV at tt against 2.6 mV, and the mean step spreads 7.8% over the corners against 7%.

## 5. Trim and calibration

The code is offset binary: code 16 sets only the 16-unit group to the side that raises the threshold, and codes 15 and 16 lie either side of the untrimmed threshold. The figure below gives the threshold against the code at the five corners from the transistors (points) and the model (lines), with the model's error beneath.

![threshold against code](plots/threshold_code.png)

The calibration runs while the link holds the input at zero differential. After start and a 64-cycle wait, the controller makes five successive-approximation trials of 16 votes at half rate, a trial at code 0 when the search ends there, and a final trial at the lower code k of the crossing with trimh high and 256 votes, which keeps k when zero lies below t(k) + u and takes k + 1 otherwise. The residual is then bounded by the larger of u and s - u, where u is the half step and s the step from k to k + 1. Section 7 gives the controller's ports and sequences.

The table below gives the calibration results.

| Parameter | Value | From |
|---|---|---|
| calibrated code, controller driving the transistor slice at tt, input at zero | code 15, threshold +1.146 mV, busy low 780 cycles after the start cycle | extracted, with the controller in d_cosim (`make calsim`, run from 17:02 UTC on 2026-12-22, commit 02c59cc, on the core with its capacitors on cks) |
| worst calibrated residual over the 30 mismatch samples, 0.65 mV rms of seeded noise | 1.134 mV (sample 16) | logic bench on per-code thresholds of a mismatch draw of the core before its capacitors moved onto cks (sign-off run of 2026-12-21 from 02:45 UTC) |
| samples over 1.5 mV after calibration | 0 of 30 | logic bench |

## 6. Error model

The error model (uvea/model.py, error model note) computes the threshold at every code from the untrimmed threshold and the differential voltage that each DAC group delivers, over the integration gain and through the input pair's bend. Its noise is the estimate from .noise, its decision time t_0 + tau ln(V_ref / (A v)), and its error rate the Gaussian tail of the margin left by half the model's largest step. The parameters below come from block runs on the extracted core at each corner and from the trim search's thresholds at codes 15 and 16; the integration gain is read at the StrongArm's sampling moment, when its inner nodes have fallen to 1.0 V, and so differs from the core bench's gain of section 4.5.

| Parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| integration gain A at the sampling moment | 6.18 | 4.75 | 5.20 | 7.01 | 7.29 |
| LSB weight w_0 (mV) | 2.14 | 2.18 | 2.13 | 2.25 | 2.13 |
| regeneration time constant tau (ps) | 28.6 | 48.7 | 42.8 | 22.4 | 22.9 |
| t_0 (ps) | 336 | 411 | 418 | 264 | 296 |
| noise sigma, estimate (mV rms) | 0.483 | 0.464 | 0.593 | 0.389 | 0.496 |
| residual, half the largest step (mV) | 1.26 | 1.38 | 1.23 | 1.28 | 1.19 |
| sensitivity at 1e-12 (mVppd) | 9.22 | 9.19 | 10.68 | 7.96 | 9.27 |
| cycles of the model's own run, the node readings coming from the trim search | 7 | 7 | 7 | 7 | 7 |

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
| pd | input | 1 | power-down, caught by a flip-flop that it sets asynchronously, then synchronised by two flip-flops |
| start | input | 1 | one-cycle calibration request |
| busy | output | 1 | high from start until two edges after the code is stored |
| q | input | 1 | decision from the load flip-flop |
| load, load_code | input | 1, 5 | writes a code while idle |
| trim, trimh | output | 5, 1 | code and half-step trial to the slice, changed on the rising edge |

The datapath runs at half rate. Copies of one enable load its registers at every other edge of one gated clock tree, and the paths between those registers have two cycles. A trial holds its code for 19 of these steps (38 cycles). The code leaves its register on the rising edge and reaches the DAC in the clock's high phase, or at the slow library in the window that follows, so the two votes after a change are discarded and the first vote comes from the fourth window after it. The pd synchroniser and the clock gate's enable are clocked from the gates' own clock net, ahead of the trees, and the start request and busy from a second gate that stays open in power-down.

A calibration takes the cycles below.

| Part | Cycles | At 500 MHz |
|---|---|---|
| start to the first code | 67 or 68 | 134 to 136 ns |
| five search trials | 5 x 38 | 380 ns |
| code-0 trial, when the search ends at 0 | 38 | 76 ns |
| final trial | 518 | 1036 ns |
| start to busy low | 777 or 778, 815 or 816 with the code-0 trial | 1.56 us, 1.63 us |

The controller responds to the events below.

| Event | Response |
|---|---|
| reset | code 16, trimh and busy low, with pd high and no clock |
| start, pd low | busy high at the start edge, 64-cycle wait, calibration |
| start, pd high | held with busy high, acted on at release |
| pd rises | calibration abandoned at the sixth or seventh edge after pd, the code before start restored and trimh low, busy low two edges later, the clock gate closed after the seventh edge |
| pd falls | the clock gate opens at the fifth edge, a held start begins its 64-cycle wait at the eighth or ninth edge, otherwise the stored code is kept |
| pd pulse between two rising edges | caught and treated as a power-down, the clock gate left open |

The controller was taken through the stock OpenROAD flow on sky130hd with a 2.0 ns clock and a 5% derate, with the results below (flow bench of the clean-clone CI run of commit 4a3ecd3, 2026-12-21 from 20:01 UTC).

| Parameter | Limit | Value |
|---|---|---|
| routing violations | 0 | 0 |
| setup slack at ss_100C_1v60 | 0 or more | 0.085 ns |
| hold slack at ss_100C_1v60 | 0 or more | 0.289 ns |
| setup slack at ff_n40C_1v95 | 0 or more | 0.831 ns |
| hold slack at ff_n40C_1v95 | 0 or more | 0.123 ns |
| calibration testbench failures | 0 | 0, with 1 listed miss |
| unknown output bits after reset | 0 | 0 |
| gate-level run of both testbenches | 0 failures, 0 unknown bits | 0 and 0 (`make gate-sim`) |

The flow's synthesised controller holds 98 flip-flops, the pd catch (sky130_fd_sc_hd__dfstp_1) among them, and two clock gates in 490 cells and 4928 um2, and the routed block 703 cells and 5859 um2 on a die of 14560 um2 (calibration controller note, section 5). Eight of the flip-flops run on the root net and six on the ungated clock, so only their clock load is drawn in power-down.

## 8. Layout

The core (window, sampler, DAC and StrongArm) is drawn by one gdstk script on a grid quantized to the poly pitch and the metal tracks, with one vertical strap per finger, an ABBA input pair with end dummies, the DAC's units interleaved about the centre line, and the StrongArm and the window drivers facing each other across one channel. It measures 58.4 um by 51.9 um (3033 um2), is clean in Magic DRC and the PDK's KLayout deck, and matches its schematic in netgen LVS (144 devices). On its extraction intp and intn carry 8.24 and 8.20 fF of wiring, intn 0.53% under intp, and the integration capacitors' bottom plates reach cks on a met4 strap.

![core layout](plots/core_layout.png)

## 9. Verification

The figures of this datasheet come from the clean-clone CI run of commit 5c3114f from 11:58 UTC on 2026-12-22 (`.ci/run`, exit 0), whose `signoff run signoff/core.toml` and `signoff run signoff/slicer.toml` both ended SIGNOFF PASS, the slice with all 28 of its rows, apart from the calibration results of section 5, the power split of section 4.6 and the second mismatch draw of section 4.3, which name their own runs. The planted faults below were each caught in that run.

| Fault | Slip | Caught by |
|---|---|---|
| bias_startup_open | the zero-state detector's nfet on a misspelled net | bias start-up row, on the supply ramp |
| bias_pd_arm_open | the start-up arm's pd input tied to vss | bias start-up row, through the restarts after the pd pulses |
| layout_ckp_open | precharge gates left off the ckp line in the layout script | LVS of the core |
| dac_group3_seven_units | the 8-unit DAC group netlisted with 7 units | the error model's fast test at tt (`make model-check`) |
| cal_final_inverted | the controller's final choice inverted | calibration testbench |

## 10. Open items

The following are not met. Each stands in signoff/pending with its reason and attempts.

| Item | Figure | Limit or target |
|---|---|---|
| active power at tt | 0.492 mW | 0.45 mW (design margin; the specification's 0.5 mW is met) |
| largest trim step | 2.91 mV at ss_cold | 2.7 mV (design margin; the specification's 3 mV is met) |
| step beside each sample's best code at tt | 2.789 mV | 2.6 mV (design margin) |
| mean trim step spread over the corners | 7.8% (2.23 mV at ff_hot to 2.41 mV at ss_cold) | 7% (architecture target and design margin) |
| offset sigma before trim | 6.18 mV | 5.5 mV (architecture budget; the specification's 8 mV and the design margin of 6.5 mV are met) |
| offset sigma on a second draw | not run on this core | 8 mV (design margin) |
| bias mirrors to 2% after release | 52.7 to 108.4 ns, and up to 174.6 ns after the pd pulses | 50 ns (architecture target; the wake-up's 60 ns target is met) |
| vcas back within 10 mV after release | 33.6 ns at tt after the pulse, 41.1 ns at ss_cold from the settled power-down, not within 41.4 ns otherwise | 30 ns (architecture target) |
| integration gain | 4.72 at ss_cold, 5.27 at ss_hot | 5.5 or more (architecture target) |
| narrow cascodes' margin at ff_hot | 90.2 mV | 100 mV (architecture target) |
| untrimmed threshold of the nominal die | +0.74 to +3.93 mV | 0.5 mV (architecture target) |
| integration node and StrongArm output wiring | 8.24 and 8.20 fF, 5.55 and 5.36 fF | 8 fF and 3 fF (architecture target) |
| DAC window against the tail's | 1.17 to 1.33 | 1 within 2% (architecture target) |
| CI time | 3763 s and 403.5 minutes of user CPU on 8 cores | 45 minutes and 200 minutes (architecture target) |
| calibration testbench cases tie and offset +33.1 mV | listed misses: the final trial's boundary lies 0.03 to 0.04 mV from zero on the per-code thresholds of the testbench, which come from the core before its capacitors moved onto cks | a unique stored code |
