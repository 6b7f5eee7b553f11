# Active power by block

## 1. Design

The power bench (`benches/power.py`) takes the slice testbench of `uvea.bench` as it is and opens the slice into its blocks, each on its own supply source at the corner's vdd. The clock, input, trim and power-down sources and the two load flip-flops on their own supply are those of the decide bench. The bench drives a PRBS7 of 127 bits at 5 mV either side of a threshold at code 16, after three warm-up cycles, and averages each supply's power over the same 127 cycles as the decide bench. Every decision is checked against the pattern, and a wrong one fails the run.

The design configuration holds the bench twice, as listed below.

| Entry | Make target | Core | Figures |
|---|---|---|---|
| power | `make power` | opened into slicer_window, slicer_sampler, slicer_dac and slicer_strongarm from their schematics, with the wire estimates of `circuit/slicer_core_estimated.sp` | bias_uw, clock_uw, window_uw, sampler_uw, dac_uw, strongarm_uw, srlatch_uw, total_mw, and core_uw as the sum of the core's four blocks |
| power_extracted | `make power-extracted` | one block, the extraction of the layout that the slice's sign-off lists | bias_uw, clock_uw, core_uw, srlatch_uw, total_mw, threshold_mv |

The schematic entry runs at a fixed threshold of 0.5 mV, which holds for the schematic core only. The extracted entry first searches the threshold at code 16 and prints it. The bias, the clock gate and the SR latch are schematics with their own wire estimates in both entries.

The blocks are wired from the instance lines of `circuit/slicer.sp` and `circuit/slicer_core.sp`, so a port change in either file reaches the bench without an edit. The estimated core repeats the four instance lines of `slicer_core.sp` with its capacitors beside them, because the capacitors sit on nets inside the core. The bench fails where the two files differ in their ports or instances, and each capacitor keeps its leading c once the core is opened.

Power is booked to the supply through which it enters. A driver pays for the gates and the wiring it switches, so the window block carries the tail switch, the DAC's clocked switches and the latch clock, and the clock gate carries ckg. Charge that the tail and the DAC take from the integration nodes during the window is restored by the precharge devices, so it falls to the sampler. The SR latch carries its two buffers and the flip-flop D pins they drive.

## 2. Split at tt

The figures come from one run of each make target at tt on 2026-12-21, on the circuits and layout of commit c4d520c with the bench of section 5.1: `make power` (131 cycles, 234 s of CPU, run folder build/design/power) and `make power-extracted` (162 cycles with its threshold search, 371 s of CPU, run folder build/design/power_extracted, threshold 2.31 mV at code 16). Each line is set against the budget of the Slicer architecture, section 5.3, schematic against schematic and extraction against extraction. Both targets were run again at tt from 19:45 UTC the same day on commit 10cfc65, with the bias armed by pd, and gave the same split: the bias 63.16 uW, the schematic total 0.447 mW and the extracted total 0.494 mW (267 and 402 s of CPU), since the added start-up devices draw no current once the arms are reset. The bias line and the totals below come from a third run of both targets at tt on commit 7bef0a3, with the DAC reference on six diode units (bias design note, section 4.1), which gave 46.83 uW for the bias, a schematic total of 0.431 mW and an extracted total of 0.478 mW (run folders build/design/power and build/design/power_extracted in the worktree of branch biaspower-a1, 71 and 104 s of CPU). Every other line read as in the table within 0.1 uW.

| Budget line | Schematic | Schematic budget | Extracted | Extracted budget |
|---|---|---|---|---|
| clock gate | 48.7 uW | 35 uW | 53.8 uW | 45 uW |
| window drivers | 139.4 uW | 55 uW | | 80 uW |
| sampler | 40.3 uW | 20 uW | | 25 uW |
| DAC | 60.2 uW | 75 uW | | 80 uW |
| StrongArm | 53.1 uW | 45 uW | | 55 uW |
| core, the four lines above | 292.9 uW | 195 uW | 334.1 uW | 240 uW |
| SR latch, buffers and flip-flop inputs | 42.7 uW | 40 uW | 42.8 uW | 45 uW |
| bias | 46.8 uW | 35 uW | 46.8 uW | 35 uW |
| total | 431.2 uW | 305 uW | 477.7 uW | 365 uW |

The extracted total of the second run agreed with the 0.494 mW of active_power in the slice's sign-off run of commit 4a3ecd3, and that of the third with the 0.478 mW of the clean-clone CI run of commit aff7b94. Only the SR latch meets its line. The extraction adds 41.2 uW to the core and 5.1 uW to the clock gate over the schematic with its estimates, the equivalent of about 29 fF of full-swing net at 1.6 uW a femtofarad beyond the estimates.

Both targets were run again at tt on 2026-12-22 on commit 9f6dd29, with the integration capacitors' bottom plates on cks (signal-path failure notes, section 29), from run folders build/design/power and build/design/power_extracted (131 and 162 cycles, 291 and 295 s of CPU). The window drivers read 148.5 uW on the schematic, 9.1 uW more, the StrongArm 54.2 uW, the core 303.2 uW and the schematic total 0.441 mW; on the extraction the core reads 348.8 uW, 14.7 uW more, and the total 0.492 mW, equal to active_power in the clean-clone CI run of commit 5c3114f. The other lines read as in the table within 0.2 uW.

## 3. The core's lines

The window drivers take 139.4 uW against 55 uW and are the largest overrun. They switch the tail switch, the DAC's window switches, vdd paths and equaliser, the latch's tail and resets and the precharge every cycle. The estimates of `slicer_core_estimated.sp` put 37 fF on ckg, ckgb, ends, cks and ckp, about 59 uW at 1.6 uW a femtofarad, so the drivers' own gate and diffusion loads carry the rest. The sampler's 40.3 uW against 20 uW is mostly its tail, whose units conduct at all times into the pair, its replica or the precharged nodes, so it draws Itail from vdd through the whole cycle and not only the charge 2 C dVcm on which the budget line was set. The precharge also restores the charge that the DAC takes from the nodes. The DAC's 60.2 uW is under its line: its 40 units conduct at all times, and two thirds of their current flows through the divider's wide branches to vdd. The StrongArm is 8 uW over, and the bias, with 10 I0 in its branches, is 11.8 uW over.

The lines to cut are therefore the window drivers' sizes against their loads and the switching nets' wiring on the drawn core. The bias's DAC reference feed has been cut from 6.5 to 3 I0, and the wake from a settled power-down stayed at 46.7 ns or less at every corner (bias design note, section 4.1).

## 4. Cuts tried on the landed DAC window timing

Two cuts were tried with the DAC's window switches kept on ckgb, and neither has landed, because each moved the trim bench's figures at ff_hot past a limit of the specification (sections 5.3 and 5.4). The first sized the window drivers' untimed edges to their loads, as listed below. ckgb's inverter, the delay inverters, the cks NOR and xckpb, whose edges open or close a window or start the latch, kept their sizes.

| Device | Landed | Tried | Edge it drives |
|---|---|---|---|
| xe4na, xe4nb (ends NAND pull-downs) | W=1.68 | W=0.84 | ends falling, which only has to come before ckg falls |
| xe4pa (ends NAND pull-up on e3) | W=1.68 | W=1.26 | ends rising, which ends the evaluation and starts the precharge |
| xckna (ckp NAND pull-down on ends) | W=1 | W=0.64 | ckp falling, the start of the precharge |
| xckpa (ckp NAND pull-up on ends) | W=1 | W=0.42 | none, xckpb raises ckp at the window's start |

The second added the DAC units at two thirds of their current (section 5.3). The extraction of the landed core carries 46.94 fF of wiring on the six switching nets (`signoff extract signoff/core.toml slicer_core`, total capacitance of each net), and the sized drivers 46.51 fF.

| Net | Landed core | Window drivers sized |
|---|---|---|
| ckg | 6.29 fF | 6.60 fF |
| ckgb | 8.22 fF | 8.38 fF |
| ckgd | 7.56 fF | 7.54 fF |
| ends | 10.00 fF | 9.30 fF |
| cks | 8.38 fF | 8.29 fF |
| ckp | 6.50 fF | 6.39 fF |

Both make targets were run at tt on 2026-12-22 from 00:00 UTC. The landed core's schematic split was read again on commit aff7b94 (run folder build/work/power_base, 69 s of CPU) and agreed with section 2 within 0.1 uW, and its extracted lines are those of section 2, not run again. The sized drivers were run on the circuits of commit 9c8cbf5 in a copy of the tree under build/wintree (`make power`, run folder build/wintree/build/design/power, 78 s of CPU, and `make power-extracted`, run folder build/wintree/build/design/power_extracted, 123 s of CPU, threshold 2.57 mV at code 16). The DAC cut on top of them was run on commit 6dff904 (`make power-extracted`, run folder build/design/power_extracted, 101 s of CPU, threshold 2.66 mV). The table gives the lines.

| Budget line | Schematic, landed | Schematic, drivers sized | Extracted, landed | Extracted, drivers sized | Extracted, with the DAC cut |
|---|---|---|---|---|---|
| clock gate | 48.7 uW | 48.7 uW | 53.8 uW | 53.2 uW | 53.2 uW |
| window drivers | 139.4 uW | 130.8 uW | | | |
| sampler | 40.3 uW | 40.3 uW | | | |
| DAC | 60.3 uW | 60.3 uW | | | |
| StrongArm | 53.1 uW | 53.0 uW | | | |
| core | 293.0 uW | 284.3 uW | 334.1 uW | 324.1 uW | 302.6 uW |
| SR latch, buffers and flip-flop inputs | 42.7 uW | 42.7 uW | 42.8 uW | 42.8 uW | 42.8 uW |
| bias | 46.8 uW | 46.8 uW | 46.8 uW | 46.8 uW | 46.9 uW |
| total | 431.2 uW | 422.5 uW | 477.7 uW | 467.0 uW | 445.5 uW |

The window drivers' sizing takes 10.7 uW off the extraction and the DAC cut a further 21.5 uW, which would meet the design margin of 450 uW (Slicer architecture, section 5.5). The levers left beside these are the sampler's tail, which conducts at all times and draws about 29 uW, the cks NOR's series pull-ups and the clock gate's NOR, whose edges time the latch and the window, and the SR latch's output buffers.

## 5. Failures met

### 5.1 The schematic split did not run

`make power` stopped in ngspice with `unknown subckt: xcore_cw_intp xcore_intp 0 7.5f`. Opening the estimated core put the instance's name ahead of each capacitor's, so every wire estimate began with x and ngspice read it as an instance. An opened capacitor now keeps its leading c (cxcore_cw_intp), and the unit tests of the power bench check the capacitor lines of the opened core.

### 5.2 Minimum pull-downs on the cks NOR

The cks NOR's pull-downs were cut from W=0.84 to W=0.42, since cks falling only resets the latch. `make power` at tt (commit 83f1015, log build/work/power_v1.log) read 2.3 uW more in the StrongArm, because its tail stays on into the reset as cks falls more slowly, against about 1 uW saved in the NOR. The lighter ckg and ckgb (xcknb at W=0.64 as well) also opened the window 8 ps earlier at ff_hot and lengthened it from 0.834 to 0.841 ns (core bench, run folder build/work/core_v1_ff_hot). Both pull-downs and xcknb keep their widths.

### 5.3 DAC units at two thirds of their current

The DAC's 40 units draw about 37 uA from vdd at tt (0.92 uA each), two thirds of it through the divider's wide branches. With nine DAC reference diode units in place of six, the units ran at two thirds of their current, and a divider of one narrow W=2 and one wide W=2.08 cascode a side kept the step and the cascodes' current density. rdet was made 1.5 times longer, so that the ndac kick tripped at the same share of the running unit current. The extracted total fell to 445.5 uW at tt (`make power-extracted`, commit 6dff904, run folder build/design/power_extracted), and the core bench at ff_hot kept its margins (run folder build/work/core_v3_ff_hot). An even 1 to 1 divider had deepened the drop at ff_hot by 7 mV and cut the narrow cascodes' margin from 66.7 to 58.4 mV (run folder build/work/core_v2_ff_hot), probably because the narrow branch loses less of its share to its lower drain voltage at 1 to 1 than at 1 to 2. The wide branch at W=2.08 brought the drop and the margin back.

The slice benches then missed on the same commit, which also held the window drivers of section 4, as the table shows against the landed core (trim bench at ff_hot of commit aff7b94, run folder build/basetree/build/work/trim_ff_hot, the largest step at ss_cold of the README, the wake of the bias design note, section 4.1, and the core bench of commit aff7b94 at ff_hot, run folder build/basetree/build/work/core_ff_hot).

| Figure | Landed core | Units at two thirds |
|---|---|---|
| largest step, ff_hot | 2.52 mV | 3.04 mV, code 3 to 4 |
| smallest step, ff_hot | 1.64 mV | 1.14 mV, code 2 to 3 |
| model error, ff_hot | 0.32 mV | 0.76 mV |
| largest step, ss_cold | 2.85 mV | 2.90 mV, code 30 to 31 |
| wake, ss_hot, settled power-down | 28.7 ns | 70.7 ns |
| wake, ss_cold, one-cycle pulse | 30.3 ns | 54.3 ns |
| second window after 16 to 31, ff_hot | 0.21 mV | 0.67 mV |

The runs were `signoff sim signoff/slicer.toml trim` at ff_hot and ss_cold (run folders build/work/trim_ff_hot and build/work/trim_ss_cold) and the wake bench at ss_hot and ss_cold (build/work/wake_ss_hot and build/work/wake_ss_cold). The steps into codes 2, 4, 8 and 12 moved the most, and the untrimmed threshold at ss_cold read 3.02 mV. The DAC change alone on the landed window drivers read a largest step of 2.93 mV, a smallest of 1.17 mV and a model error of 0.56 mV at ff_hot (run folder build/dactree/build/work/trim_ff_hot). The slower wake was not split between the lower unit current and the longer rdet (bias failure 26), and the cause of the steps was not isolated. The DAC divider, the reference's six diode units and rdet stay as landed, and the cut is open.

### 5.4 Window drivers sized against the model's error at ff_hot

The window drivers of section 4 on the landed DAC read the trim figures below at ff_hot, against the landed core (`signoff sim signoff/slicer.toml trim --corner ff_hot`, 2026-12-22, each in a copy of the tree: build/basetree for commit aff7b94, build/wintree for commit 9c8cbf5, build/e4tree with only the ends NAND changed, build/ckptree with only the ckp NAND changed, run folder build/work/trim_ff_hot in each). Each of the two NANDs alone took the model's error past 0.5 mV.

| Window drivers | Model error | Largest step | Smallest step | Range down, up |
|---|---|---|---|---|
| landed | 0.32 mV | 2.52 mV | 1.64 mV | 31.61, 31.95 mV |
| ends and ckp NANDs sized | 0.55 mV | 2.72 mV | 1.65 mV | 32.04, 32.07 mV |
| ends NAND only | 0.57 mV | 2.90 mV | 1.34 mV | 32.26, 31.92 mV |
| ckp NAND only | 0.52 mV | 2.66 mV | 1.48 mV | 31.27, 32.10 mV |

The decide bench at ss_hot on commit 9c8cbf5 gave 0 errors and 0.573 ns (run folder build/wintree/build/work/decide_ss_hot), and the core was clean in DRC and LVS at 3060 um2, since xckna and xcknb at unequal widths take two diffusions. The steps at codes 0 to 15 moved by up to 0.48 mV against the landed core, and most of those from 16 to 31 by 0.02 mV or less (0.21 mV at most), so the model's error at ff_hot on the landed core sits close to its limit for reasons that were not traced. The window drivers stay as landed, and the cut is open until the trim's low codes at ff_hot hold against the window's edges.
