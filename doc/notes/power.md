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

The figures come from one run of each make target at tt on 2026-12-21, on the circuits and layout of commit c4d520c with the bench of section 4.1: `make power` (131 cycles, 234 s of CPU, run folder build/design/power) and `make power-extracted` (162 cycles with its threshold search, 371 s of CPU, run folder build/design/power_extracted, threshold 2.31 mV at code 16). Each line is set against the budget of the Slicer architecture, section 5.3, schematic against schematic and extraction against extraction. Both targets were run again at tt from 19:45 UTC the same day on commit 10cfc65, with the bias armed by pd, and gave the same split: the bias 63.16 uW, the schematic total 0.447 mW and the extracted total 0.494 mW (267 and 402 s of CPU), since the added start-up devices draw no current once the arms are reset. The bias line and the totals below come from a third run of both targets at tt on commit 7bef0a3, with the DAC reference on six diode units (bias design note, section 4.1), which gave 46.83 uW for the bias, a schematic total of 0.431 mW and an extracted total of 0.478 mW (run folders build/design/power and build/design/power_extracted in the worktree of branch biaspower-a1, 71 and 104 s of CPU). Every other line read as in the table within 0.1 uW.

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

## 3. The core's lines

The window drivers take 139.4 uW against 55 uW and are the largest overrun. They switch the tail switch, the DAC's window switches, vdd paths and equaliser, the latch's tail and resets and the precharge every cycle. The estimates of `slicer_core_estimated.sp` put 37 fF on ckg, ckgb, ends, cks and ckp, about 59 uW at 1.6 uW a femtofarad, so the drivers' own gate and diffusion loads carry the rest. The sampler's 40.3 uW against 20 uW is mostly its tail, whose units conduct at all times into the pair, its replica or the precharged nodes, so it draws Itail from vdd through the whole cycle and not only the charge 2 C dVcm on which the budget line was set. The precharge also restores the charge that the DAC takes from the nodes. The DAC's 60.2 uW is under its line: its 40 units conduct at all times, and two thirds of their current flows through the divider's wide branches to vdd. The StrongArm is 8 uW over, and the bias, with 10 I0 in its branches, is 11.8 uW over.

The lines to cut are therefore the window drivers' sizes against their loads and the switching nets' wiring on the drawn core. The bias's DAC reference feed has been cut from 6.5 to 3 I0, and the wake from a settled power-down stayed at 46.7 ns or less at every corner (bias design note, section 4.1).

## 4. Failures met

### 4.1 The schematic split did not run

`make power` stopped in ngspice with `unknown subckt: xcore_cw_intp xcore_intp 0 7.5f`. Opening the estimated core put the instance's name ahead of each capacitor's, so every wire estimate began with x and ngspice read it as an instance. An opened capacitor now keeps its leading c (cxcore_cw_intp), and the unit tests of the power bench check the capacitor lines of the opened core.
