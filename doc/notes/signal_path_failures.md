# Signal-path design failures

The slice went through four topologies, and the table gives for each the sections below that record it, its best figures and why it stopped, so that the design's present form can be read before the detail. Only the last is in the project.

| Topology | Sections | Best figures | Why it stopped |
|---|---|---|---|
| delay-chain window after the rising edge, group-cascoded DAC, 23-unit tail | 1 to 19 | every trim row met on the extraction, 0.891 ns at ss_hot and 0.599 mW at tt (sign-off run of 2026-12-19) | the window and its chain sit inside the decision time and cost about 150 uW, three attempts |
| shared-cascode DAC with a shorter delay-chain window | 20 to 22 | 0.684 ns at ss_hot and 0.625 mW at tt on the extraction | power over 0.5 mW, searches lost after code changes, three attempts |
| window on the clock's low phase, PTAT tail above the gain floor | 23 to 25 | 0.331 to 0.532 ns and 0.469 mW at tt on the extraction | trim range, error model and wake time at ff_hot, where the drop took the DAC's headroom, three attempts |
| window on the clock's low phase, tail at the gain floor, PMOS-switched divider DAC (the drawn core in the project, with its integration capacitors on cks since section 29) | 26, 27, 29 | every row met but the controller's flow_setup_slow on the extraction, 0.574 ns at ss_hot and 0.494 mW at tt (sign-off run of 2026-12-21) | the first attempt missed the trim range at ff_hot; the second landed |

## 1. DAC side switches held the integration nodes at vdd

The first DAC chose each group's side with static PMOS switches and steered the group to vdd through a window-gated PMOS on the group node. Outside the window that PMOS connected the chosen integration node to vdd, so the nodes recharged during regeneration (they rose from 1.35 V back towards 1.75 V within 0.5 ns in the scratch core deck at tt) and the StrongArm decided on moving inputs. The fix gates both side switches with NAND(win, bit) and turns the vdd switch on only once both side switches are open. Each group also has a twin node with off units, steered to the other side by the same gates, so each integration node sees one switching device a group at every code.

## 2. SR latch loading gave several millivolts of hysteresis

The first SR latch pulled its nodes up with PMOS devices gated straight by outp and outn and pulled them down through diode devices into the falling StrongArm output. The gate charge of a PMOS depends on its drain voltage once it turns on, and the diode devices conducted while both StrongArm outputs fell together, so the StrongArm was loaded differently in the two latch states. The decide bench at tt read a threshold of +2.9 mV when approached from below and under -2.1 mV from above, and a PRBS7 at 5 mV beyond the threshold stuck at one level (57 errors). The fix places one inverter on each StrongArm output, which is reset to the same state every cycle, and drives the latch from the inverters. An up and down sweep in 0.5 mV steps then flipped at the same level both ways.

## 3. Slow rising latch node

With the inverters in place the rising latch node was pulled up only through a pass device and a diode-connected device, which reached 0.9 V about 180 ps after the falling node, so the later of q and qb came 0.72 ns after the clock at tt. Cross-coupled PMOS pull-ups, ratioed against W=2 pull-downs, now finish the rising node, and the NAND clock gate and the window NOR were widened because ckg fell in 100 ps. The scratch core deck at tt then gave the later output 0.51 ns after the clock.

## 4. DAC charge arrived after the decision

With side gates made by one NAND a group from a window that peaked at 1.55 V, the side switches closed 0.1 to 0.2 ns into the window and the MSB group node sat 0.1 V below vdd, so at tt the DAC moved the threshold by only 0.8 mV a code and the 15 to 16 step was negative. Three changes fixed it. The delay chain has five inverters, so the window reaches full swing. The window block makes winb in parallel with win from ckp and d4, and every window switch is on winb. The vdd path of each group has one device on win and one on win2, so it opens before the side path closes and closes only after the side path has opened again. A scratch search at tt then gave thresholds of -38.6 mV at code 0 and +38.7 mV at code 31.

## 5. MSB switch size sets the mid-scale step

The switches of the 16-unit group set how closely its node follows the integration node. At W=0.84 the 15 to 16 step was -0.26 mV (non-monotonic), at W=1.68 it was 3.2 mV (over the specification's 3 mV), and at W=1.26 it is 2.0 mV against 2.6 mV for the LSB, in the same scratch search at tt. This step must be checked at every corner by the trim bench.

## 6. Active power over the limit

With the full-swing window and the real bias the decide bench at tt read 0.514 mW. A supply split at tt gave 192 uW in the window block, 102 uW in the DAC and 63 uW in the StrongArm. Narrower DAC switches, a W=2 tail switch, a W=6 StrongArm tail, a W=4 window NOR and lighter output buffers brought the decide bench at tt to 0.465 mW.

## 7. Four stages to the later output

With NOR2 output buffers on the latch nodes, the output that fell waited for its latch node to rise through the cross-coupled pull-up, four stages after the StrongArm output. A scratch core deck at ss_cold with 10 mV inputs read that output 0.70 ns after the clock, 0.35 ns after the StrongArm output. The buffers are now NOR3 gates that also take the opposite inverter output, so the falling output follows the inverter directly, and the pass-device pull-ups of the latch were removed. The same deck then read 0.57 ns, and the decide bench at ss_cold 0.579 ns.

## 8. Thresholds that depended on the next input

The first whole run of the sign-off gave no threshold on 18 of 30 mismatch samples, because decisions near the threshold were not monotonic over about 1.5 mV. A sample that decided 1 at a level during a run of alternating inputs decided 0 at the same level in the last cycle of the run, where no later input step followed, so the decision depended on where ngspice placed its time steps. With the default relative tolerance of 1e-3 the node error is about 1 mV, as large as the signal on the integration nodes near the threshold. The configuration now sets reltol=1e-4 for every simulation, which made the decisions of that sample independent of the input history and of the cycle's place in the run, at 1.46 times the CPU time (decide bench at tt, 177 s against 121 s).

## 9. StrongArm outputs carried the previous decision

A comparison of every node at the start of a cycle after a decision of 1 and after a decision of 0 showed outp and outn 2.3 mV apart, in the direction of the previous decision, because cks falls about 0.2 ns after clk and the W=0.5 reset devices had only 0.8 ns. Equalisers between outp and outn and between the inner nodes, on cks, brought the difference under 0.2 mV in the same comparison.

## 10. Trim step over 3 mV at the slow corners

The first whole run gave a largest step of 3.87 mV at ss_cold and 3.42 mV at ss_hot, against 2.67 mV at ff_cold, because the share of the DAC charge that arrives before the decision differs between corners more than the static tracking of the bias predicts. The tail was raised from 20 to 23 units, which lowers every step by about 13%. The trim bench then gave a largest step of 2.91 mV at ss_hot and a range of 34.7 mV each way at ff_cold. The spread between corners is still about 20%, against the 12% of the plan.

## 11. Trimmed offset just over the limit on one sample

With the 23-unit tail the mismatch bench over 30 samples at tt gave an offset sigma of 7.55 mV and a largest residual of 1.533 mV (sample 10) against the specification's 1.5 mV, with the next worst at 1.15 mV. A tail of 25 units, which shrinks every step by about 8%, gave 7.63 mV and 1.565 mV (sample 27, whose step between codes 13 and 14 is over 3 mV), so the step size is not the cause. The DAC units are nfet W=0.5 L=2, whose current mismatches by about 5% against the 1.25% that the plan's DNL budget needs, so some codes of some samples have steps near 3 mV. The tail stays at 23 units and the row stays open. The fix is a larger DAC unit, together with the DAC reference units of the bias, whose larger drain capacitance must then be checked against the DAC timing.

## 12. DAC group nodes on the integration nodes

The first cut reached an integration gain of only 2.3 to 2.8, because every DAC group node, with the drains of its units, hung on an integration node through the window. The noise bench at tt read 43 fF on each node. A cascode nfet with its gate at vdd now sits between each group's units and its switches, and the switches of the three small groups went to minimum width. The node capacitance fell to 36.8 fF and the gain rose to 2.99 (noise bench, tt, signoff sim of 2026-12-19). A 1 um2 MIM in place of 4 um2 then gave 30.3 fF and a gain of 3.62 in the same bench.

## 13. Latch clock ahead of the window end

cks was taken from the d4 tap and rose 22 to 32 ps before the window closed, so about a sixth of the integration came after the decision. cks now comes from d3 through a first stage of L=0.3, which lines it up with the end of the window at every corner. The noise bench read the gain as 4.0 to 5.7 and the common-mode drop at cks as 0.44 to 0.48 V over the five corners (signoff sim of 2026-12-19, before the bias rework), and decide at ss_hot read 0.610 ns.

## 14. Large groups short of charge behind the cascodes

With one W=0.42 L=0.15 cascode per group, the 8 and 16 unit groups delivered about 20% less charge per unit by the decision than the small groups, so the 15 to 16 step was 0.61 of the mean step at tt and 0.40 at ss_cold (four-code threshold search on the slice, scratch copies of the DAC). The cascodes of the large groups ran at eight times the current density of the LSB's, so their sources moved with the group node and the unit drains took back part of the charge, and their switches dropped more. Each cascode is now as wide as its group's units need at one density (0.42 um a unit, L=0.5), and the switches of groups 3 and 4 are 0.7 and 1.4 um wide. The trim bench then gave a 15 to 16 step within 7% of the mean step at every corner.

Two other attempts were measured on the way and not kept. A tail of 27 units cut the mean step to 1.76 mV at tt and the 15 to 16 ratio to 0.69 (0.40 at ss_cold), because the faster drop of the integration nodes made the cascode loss larger. A DAC window that opened with the precharge, so that the group nodes settled before the integration, halved the 15 to 16 step (ratios of 0.50 to 0.58 at tt, ss_hot and ff_cold).

## 15. Slow vdd-path driver

While the DAC was rewritten, the win2 inverter was drawn at half its old width by mistake. It then took about 120 ps to close the vdd paths after the window, so the group nodes of groups 3 and 4 floated down to 0.73 V and their cascodes left saturation until the next precharge. The inverter is back at nfet W=0.84 and pfet W=1.68.

## 16. Faster window opening, DAC left behind

The window NOR carries the tail switch and the twelve vdd-path gates of the DAC, so it opens the window 125 ps after ckg falls at ss_cold on the schematic, and about 100 ps later than that with the first extracted core. A second NOR for the DAC's vdd paths, with the tail's NOR on its own and a three-inverter chain to keep the window at 124 ps at tt, opened the window earlier. The DAC window, which comes from ckp through a NAND, then started a full gate after the tail, and the mean step fell to 1.72 mV at tt and 1.40 mV at ff_cold, a range of 21.7 mV (four-code search on the slice). The change was taken back. The DAC window and the tail window start one gate apart by their polarity, so their start can only be matched by sizing, which the single NOR does.

## 17. Core bench trial that never resolved

The first sign-off of the drawn core failed the core bench at ss_cold: one threshold-search trial lay so close to the threshold that the extracted StrongArm's outputs never parted by half the supply before the next evaluation, and the bench stopped with a measurement error. During the search a trial now takes the sign of outp - outn where the outputs come furthest apart, because that sign is all the bracket needs. The resolve time at 5 mV beyond the threshold is still timed strictly, and a cycle that does not resolve there still fails the bench. The core bench then gave 0.707 ns at ss_cold on the same layout (signoff sim, 2026-12-19).

## 18. Decision time and power of the extracted core, third attempt

The first two cuts of the drawn core missed decision_time at the slow corners (0.880 and 0.841 ns at ss_cold, 0.860 and 0.850 ns at ss_hot) and active_power at tt (0.590 and 0.583 mW), layout note, section 6. The third attempt changed the circuit around the fixed floorplan. Each variant was redrawn by the layout script, extracted, and run in a 54 ns deck of the slice testbench (24 decisions of a PRBS-like pattern at 5 mV beyond the threshold at code 15) at ss_hot, some also at ss_cold and tt; the decision time is the worst over the decision changes of that deck, which reads within 10 ps of the decide bench. These decks and the scripts that wrote them were run outside the project and are not committed. Figures marked with a star come from copies of the extraction with device widths or capacitors scaled in the netlist, not from a redrawn layout.

| Variant | ss_hot (ps) | ss_cold (ps) | Power at ss_hot (mW) |
|---|---|---|---|
| balanced layout, no change | 858 | 844 | 0.544 |
| cks inverter twice as wide | 870 | | 0.556 |
| window NOR series pfets 2.5 to 4 um | 866 | | 0.572 |
| NOR pfets 4 um, d1 and d2 twice as wide | 816 | | 0.573 |
| the same and the latch clock stage at L = 0.2 um | 782 | 765 | 0.570 |
| NOR pfets 3.2 um, d1 and d2 twice as wide, latch clock stage L = 0.25 um | 791 | 783 | 0.557 |
| SR input inverters 0.65/1.3 um | 870 | | 0.540 |
| SR output pfets 4.5 um | 859 | 848 | 0.550 |
| StrongArm cross-coupled pair 1.5 times as wide (*) | 844 | | 0.551 |
| StrongArm tail and input pair 1.5 times as wide (*) | 840 | | 0.560 |
| outp and outn wiring halved (*) | 817 | | 0.537 |

The StrongArm and SR latch variants gain 15 to 40 ps between them, not the 60 to 80 ps needed with margin. Only the window variants reach 0.8 ns, by starting the window earlier and firing the latch earlier against its end, and every such variant moved the trim steps out of their limits, because it changes how much of the DAC's charge, which starts one gate after the tail's, counts by the decision. The full trim bench on the 782 ps variant (a copy of the project with the change, 2026-12-19) read a range of 25.65 mV at ff_cold, under the specification's 30 mV, with a 15 to 16 step of 4.65 mV against a mean of 2.29 mV at ss_hot; threshold searches on the 791 ps variant read a mean step of 1.94 mV at ff_cold (a range of about 30.1 mV) and 2.73 mV at ss_hot, a 40% spread. A shorter delay chain alone (d1 and d2 twice as wide) read 834 ps and raised the mean step at ss_hot to 3.49 mV.

Power did not come down in any variant. The extraction adds about 76 fF of wiring to the nets that switch every cycle (the window's clocks and chain, ckp, cks, the StrongArm's outputs, inner nodes and tail) and about 30 fF of integration-node wiring that swings by the window's drop. At C V^2 f alone that is about 120 and 12 uW, against the 131 uW by which the decide bench's power at tt rises from the schematic to the extraction (0.448 to 0.580 mW, before the window was lengthened in section 19, after which it reads 0.599 mW). The schematic itself spends 0.448 mW against the 0.42 mW of the architecture's split, 72 uW of it the DAC's static current, which the twins and vdd paths need at all times. The row stays open with three recorded attempts (layout note, section 6): meeting it needs a floorplan whose switching wiring is about a third of the present one, or a DAC with fewer clocked gates, and meeting decision_time needs the window retimed together with the DAC's window, with the trim steps checked at every corner after each change.

## 19. Offset sigma on the extracted core

With the drawn core in the slice the mismatch bench over 30 samples at tt read an offset sigma of 8.50 mV against the specification's 8 mV (2026-12-19 12:38 UTC, rb at 163 kohm), against 5.72 mV on the schematic. The integration nodes carry about 15 fF of wiring each, so the gain at the latch clock fell to about 3.0 at tt (15.2 mV at the latch's inputs for 5 mV at the slice's, scratch deck of section 18), against 4.4 on the schematic, and the StrongArm's own offset counts for more at the input. Taking the pair's 5.6 mV as it is, the StrongArm's share must fall by about a fifth. Starting the window earlier (window NOR pfets at 3.2 or 4 um) raised the gain but cut the mean trim step by 15 to 28% and left it 35 to 36% apart between ss_hot and ff_cold (threshold searches on the extraction). Lengthening the window at both ends, with d1 and d2 of the delay chain at L = 0.2 um, raised the gain by 29% at tt (19.6 mV for 5 mV) and kept that spread near 30%, at 41 ps more decision time at ss_hot and about 14 uW. rb went to 143 kohm to bring the range back over 30 mV at ff_cold, and the compensation stubs were set again (layout note, section 5). The mismatch bench then read 7.00 mV, with the largest residual at 1.590 mV on sample 16, whose 15 to 16 step of 3.18 mV lies across zero, against 1.5 mV. Group 4's real node was made 0.2 fF heavier to lower the 15 to 16 step by about 0.2 mV at every corner.

## 20. Shared-cascode DAC and a shorter window, first attempt on the schematic

The fourth attempt at decision_time and active_power changes the DAC's clocking and the window (Slicer architecture, sections 4, 5.2 and 5.3). The groups join one summing node per side through static NMOS side switches, one cascode per side carries that node's current, and only the two cascode drains are switched. It was simulated on the schematic at tt in a scratch deck outside the project, the slice testbench of `uvea.bench` run through `signoff sim` with the core's schematics and wire estimates added to the netlist (8 fF on each integration node, 5 fF on win and tl, 4 fF on winb, ckp and cks, 3 fF on outp and outn, 1.5 fF on each chain node, 2026-12-19 from 21:05 UTC). Two cycles at each of codes 0, 15, 16 and 31 with zero input, and at code 16 with 4 mV either way, gave the integration gain and the input-referred step from the integration nodes at the rising cks. Its circuit files and layout script are not in the project. The failures met on the way were these.

1. **Cascode gate from a pfet diode.** One DAC unit into a pfet diode (W=0.42 L=2) put the shared cascodes' gate at 0.48 V, because pfet_01v8 needs about 1.0 V of gate-source voltage at 1.26 uA (1.37 V at this size, 1.0 V at W=2 L=0.5, operating points at tt). The summing nodes sat at 0 V and the DAC was off. A W=4 L=0.15 diode gives 0.99 V at -40 C and 1.32 V at 100 C, which leaves the cold summing node near 0.1 V. The cascode gates are at vdd, and the cascodes are narrow (W=1 L=0.5), so that their gate-source voltage of about 0.7 to 1.0 V holds the summing nodes at 0.63 to 1.06 V.
2. **The old window on the lighter nodes.** With the group nodes off the integration nodes, each node carries about 13 fF on the schematic, and the old 193 ps window dropped them by 1.5 V, so the input pair and the latch's inputs left saturation (gain 0.34). A delay chain of three inverters brought the window to about 130 ps.
3. **The tail's charge.** The tail switch delivers about 30 to 38 fC a window to both nodes together against about 17 fC from Itail over the window, because tl falls to vss between windows and its drain capacitance (23 units of W=3 L=1.5) is charged from the integration nodes at every opening. The DAC's share per code step is therefore about 0.7% of the integration charge, and the input-referred step is 1.30 to 1.46 mV at tt in every variant below, a range of about 20 to 22 mV against the specification's 30 mV. Raising Iu by about 1.5 times (rb near 95 kohm or a three-unit DAC reference) or holding tl near its running level between windows is needed, and either changes the bias or the tail.
4. **DAC window from NAND(ckp, d2).** With the three-stage chain sped up, d2 fell about 40 ps after ckp rose, so winb was a runt and the step fell to 0.29 mV. A window switch drive can rise only an odd number of stages after the falling ckg and win falls an even number, so winb either ends a stage early or a stage late. winb is now NAND(ckp, dlyb), one stage behind win at both edges, and the vdd paths have a second device on w2 = NOT winb, with the equaliser on w2, so that no vdd path conducts while a window switch does (seven clocked gates).
5. **Window switch lagging its node.** A W=0.84 pfet window switch, with winb falling 46 ps after win, left the drain of the side with no current at 1.52 V while its integration node was at 1.30 V at cks, since pfet_01v8 at about 1.3 V with its body at vdd conducts through about 8 kohm (7 mV at 1 uA, 0.27 V at 40 uA, operating points at tt). That drain's own charge then stays out of the differential, and the step fell to 0.42 mV. W=2 switches and a NAND that falls 23 ps after win restored 1.30 mV.

The best variant at tt with the wire estimates opens the window 71 ps after the clock edge, fires cks 86 ps into the window with a common-mode drop of 0.50 V and a gain of 3.83, and parts the StrongArm's outputs by half the supply about 230 to 260 ps after cks for 4 mV. It draws 534 uW with the wire estimates and 428 uW without them, against the 342 uW that the Slicer architecture, section 5.3, asks of the schematic, because the wider clock gate, ckp driver, NOR and NAND that the faster edges need cost more than the 29 DAC gates saved.

The layout script drew a first cut of this circuit in the floorplan of the Slicer architecture, section 8, clean in DRC and LVS through `signoff run signoff/core.toml --only drc,lvs,pex` (2438 um2). Its extraction carried 7.5 and 7.7 fF of wiring on intp and intn, 54.9 fF on the switching nets against 35 fF, 5.4 fF on each StrongArm output and 16.5 fF on tl. The slice on that extraction read the figures below at tt (`signoff sim signoff/slicer.toml decide` and the scratch deck above, 2026-12-19 from 21:07 UTC).

| Extracted attempt at tt | Figure |
|---|---|
| decide bench, MIM 1 um, rb 143 kohm | 1.470 ns, 0.586 mW, 0 errors |
| scratch deck, MIM 1.8 um, rb 110 kohm | drop 0.53 V and gain 3.58 at cks, step 1.41 mV, 4.3 mV of untrimmed offset (integration-node difference at cks over the gain, codes 15 and 16), 631 uW after the second cycle |

The extraction's window ran 148 ps with cks 108 ps into it, against 127 and 86 ps on the schematic with estimates, and the outputs took 250 to 450 ps after cks to part at that common mode. The attempt misses the trim range by about a third, the systematic offset by eight times and the power by a quarter on the extraction, so it was not taken into sign-off. Two more scratch runs on that extraction located the causes. The integration nodes part by 12 mV at code 16 with no input within the first 70 ps around the opening of the window, from 40 ps before win rises, when ckp rises and the precharge devices turn off, so most of the offset is the precharge release and the ckp wiring, which runs right of the centre line with the window, the tail switch and tl; the cascode drains also enter the window 5 to 7 mV apart, because the W=0.42 equaliser does not pull them together against the vdd paths' drops. At ss_hot the same extraction opened the window 97 ps after the clock edge, fired cks 53 ps before win fell and let winb rise 142 ps after it, so the integration nodes kept falling through the regeneration, and the outputs parted 435 ps after cks for 27 mV at the latch's inputs, against about 270 ps on the first drawn core. A shorter rb does not raise the step: the DAC reference carries 0.5 I0 plus rb's share of the 2 I0 feed of the flat node, so Iu cannot pass 2.5 I0 / 4, about 1.6 uA at tt, and rb at 55 kohm gave a step of 1.53 mV against 1.41 mV at 110 kohm. Each of these needs its own change before the next attempt: a larger DAC unit current through the reference's unit count or the feed ratios, or a tail node held near its running level (failure 3), a ckp line and precharge drawn as mirror images about the centre line with the window and tail placed symmetrically, a stronger drain equaliser, and shorter switching wiring from a window whose wide devices are folded.

## 21. Shared-cascode DAC, second attempt: the window ends on cks

The second attempt at the shared-cascode topology kept its DAC and floorplan and changed the window. The NOR that drives the tail switch takes cks instead of the end of a delay chain, so win falls one NOR delay after the latch clock at every corner, and dlyb, the end of the DAC window, is an inverter on cks. Two chain inverters (d2 and dly) left the circuit. Every figure below comes from scratch decks outside the project (the probe decks of section 20, the threshold at codes 0 to 31 from the integration-node difference at cks over the gain at code 16) and from the project's decide, trim and power benches through `signoff sim`, run from 23:10 UTC on 2026-12-19 to 00:15 UTC on 2026-12-20. Neither the circuit files nor the layout of this attempt are in the project.

| Variant | Run | Decision time | Power at tt |
|---|---|---|---|
| first attempt (section 20) | decide, schematic, ss_hot | 0.746 ns | |
| window on cks, NOR pull-down W=6, DAC reference of three units | decide, schematic, ss_hot and tt | 0.554 ns ss_hot, 0.459 ns tt | 0.511 mW |
| the same, drawn (2557 um2, DRC and LVS clean) | decide, extracted, ss_hot, ss_cold, tt | 0.638, 0.689, 0.484 ns | 0.626 mW |
| lighter window, side switches scaled, two reference units (below) | decide, extracted, tt and ss_cold | 0.489 ns tt, 0.717 ns ss_cold, threshold search failed at ss_hot | 0.549 mW |

The layout script drew the window's new device list in the floorplan of section 20, clean in DRC and LVS through `signoff run signoff/core.toml --only drc,lvs,pex`. A layout pass on it (window order, the cks route near the centre line, each DAC clock on one met2 track) took the switching nets from 56.5 to 54.7 fF against 35 fF. About 26 fF of that sum is coupling between switching nets, counted on both, mostly li tracks under other nets' drain straps in the window's gate band, and folding the window's wide devices added more straps and pads than it saved (59.0 fF against 58.2 fF unfolded at that stage). tl kept 17 fF, most of it the tail array's own straps.

The window on cks fixed the latch. In the first attempt the integration nodes kept falling for 49 ps after cks at ss_hot and reached 0.8 V, so the StrongArm took about 400 ps from cks for 4 mV, with a regeneration time constant near 120 ps. With the window on cks the outputs part 0.20 to 0.25 ns after cks on the schematic. Both slow corners of the drawn core then met the specification's 0.8 ns and the issue's 0.70 ns target, and the tt power split on the schematic (power bench) read 511 uW: window 185, DAC 109, clock gate 55, StrongArm 50, SR latch 43, bias 40 and sampler 30 uW. Narrower window devices (NOR 1.5, 3, 3 and 4 um, cks 2/4, cksb 1/2, ckp 1.5/3, the DAC window NAND 2 and 1.5 um, d1 0.5/1) brought the window to 134 uW and the clock gate to 46 uW, 452 uW in all. The attempt failed on the trim, as the entries below show.

1. **Group 4 on a lower node.** The trim bench at ss_hot on the schematic read a 15 to 16 step of 1.16 mV against a mean of 2.45 mV (step_min_mv and step_mid_mv, with step_max_mv at 3.22 mV against 3 mV and model_threshold at 1.33 mV against 0.5 mV). An operating point showed why: the side switches were all W=0.42, so group 4's 25 uA dropped 0.26 V across its switch and its units sat at 0.45 V against 0.68 V for group 0, and gave 1.545 uA each against 1.607 uA. Side switches whose width follows the group's current (0.42 to 6.72 um) made the 15 to 16 step 3.47 mV against neighbours of 3.38 to 3.48 mV in the probe at ss_hot.

2. **The tail node's charge sets the DAC's share.** The DAC's step per unit current fell with the window. The tail node charges from the integration nodes at every opening (section 20, failure 3), and with the latch fired 80 to 100 ps into the window that charge is most of the integration. In the first attempt's probe at tt the tail switch passed 32 fC in the 86 ps from the opening to cks, about 370 uA on average against an Itail of 115 uA. The input-referred step is then about 4 Iu / (gm/ID x I_avg), so a shorter window raises the DAC current needed for the same step. At tt this attempt needed 1.84 uA a unit for a step of about 2.0 mV, where the landed core gives 2.25 mV with 1.29 uA (operating points of the slice at code 16), and the DAC drew 109 uW on the power bench.

3. **The gain follows the tail node.** The gain at cks was 4.56 at ff_cold and 2.61 at ss_hot, because the tail node's charge and its rate depend on the pair's threshold and the switch's drive. With the DAC reference of section 20 (2.5 I0 feed, three units) the probe's steps spread from 1.97 mV at ff_cold to 3.40 mV at ss_hot, a ratio of 1.73 against the 1.55 that the limits of 1.94 and 3 mV allow. A feed of 1.5 I0 against a 2 I0 flat feed into two reference units, so that the DAC current carries a negative share of I0, cut the spread to 1.72 to 2.34 mV (ratio 1.36). Reference units of L=6.2 raised the mean steps by about 1.25 times, to 2.09 to 2.90 mV on the schematic, but the end steps at ss_cold grew to 4 to 6 mV (failure 4).

4. **Drains entering the window low.** At ss_cold the drain that carries 31 units sat at 0.86 V before the window, with intn at 1.75 V, because the two W=0.84 vdd-path pfets in series drop 0.85 V at 57 uA there and the W=0.42 equaliser cannot hold the drains together. The charge that intn gave up to that drain made the end steps 4 to 6 mV in the probe at ss_cold, against 2.9 mV in the middle. A W=2 equaliser behind a 1/2 um w2 inverter brought the end steps at ss_cold to 1.36 to 1.96 mV, and it also showed that about 38% of the step at tt had come from that drop, since the step fell from 2.65 to 1.65 mV at the same current. Without the drop the DAC needs about 1.6 times its current, about 65 uW more. W=2 vdd-path pfets instead, which load win, lowered the gain at tt from 3.33 to 2.33.

5. **Late decisions near the threshold.** The last variant, drawn and extracted, failed the decide bench's threshold search at ss_hot (code 15 decided 0 at +5.44 mV and 1 at +1.76 mV) and the trim bench's at ss_cold. A probe on that extraction at ss_cold parted the StrongArm's outputs 780 ps after the clock edge for 2 mV, with 2.2 mV between the integration nodes at cks, and win fell 48 ps after cks there. The likely cause is the lighter NOR, which lets the nodes fall further after cks, so trials near the threshold resolve after the load flip-flop has sampled. The earlier variant with the W=6 pull-down passed the decide bench's search on its extraction at ss_hot, ss_cold and tt, and the trim bench's on the schematic at ss_hot.

6. **Half the tail.** With 12 tail units, a 1 um MIM and the tail switch at W=1, 1.5 and 2, the step per unit current rose by 1.2 to 1.6 times at tt, but the gain fell to 1.95 at ss_hot with W=1, and with W=2 the drop of about 0.6 V left the latch 1174 ps after the edge at ss_cold for 4 mV. W=1.5 gave a gain of 2.76 to 4.95 and still 636 ps at ss_cold, since the StrongArm's kickback is a larger share of the lighter node's charge.

7. **The process spread.** With the strong equaliser of failure 4 on the first tail, the probe's steps were 1.32 mV at ff_hot, 1.53 at ff_cold, 1.78 at tt, 1.84 at ss_hot and 2.31 at ss_cold, with gains of 4.50 at ff_cold and 2.51 at ss_hot. At the same unit current the fast corners give about half the step of the slow ones, because the tail node's charge and its rate at the opening follow the pair's threshold and the switch's drive. No choice of the DAC reference's feeds removes a spread that follows the process, since the bias currents track temperature and the resistor, not the threshold.

8. **Tail switch below the tail units.** With the switch between the tail units' sources and vss, so that the tail node no longer falls between windows, the drop at cks was 0.09 to 0.15 V over the corners and the gain under 0.2. The units' steady 115 uA carries about a quarter of the charge that this window needs, so that arrangement needs about four times the tail current, and the units' gate-source capacitance would then couple every edge of the switch into ntail.

9. **A compact tail.** Eight tail units of W=3 L=0.5, mirrored from a W=0.42 L=0.5 reference, are set by that ratio to about 2.6 times the tail current with 8/23 of the array's drain capacitance (schematic only, with the strong equaliser of failure 4), and the drop at cks at tt was 0.34 V against 0.42 V. The probe's gain fell to 2.19 at ss_hot and 3.71 at ff_cold, and the steps still spread from 1.56 mV at ff_hot to 2.67 mV at ss_cold, a ratio of 1.71. The step per unit current is 1.86 times as large at ss_cold as at ff_cold, where I0 is 26% lower at ss_cold and the window to cks lasts 81 ps there against 61 ps at ff_cold.

No variant met the decision time, the step limits and the range at every corner, and a power under the landed core's 0.599 mW together. A short window leaves the integration to the tail node's charge, so the DAC's unit current and its static power grow as the window shrinks. The unit arrays conduct at all times, so that current cannot be gated. The trade is set by the average integration current, and the plan's 24 fF a node (Slicer architecture, section 5.1) with a tail node to match is what would lower it. The third attempt therefore needs the integration carried by the tail current itself: the switch below the tail units (failure 8), a tail of about four times today's current from shorter units, so that their gate charge stays small against ntail's decoupling, a window starved from ntail, so that tail current times window holds over the corners (failure 9 shows that the compact tail alone leaves the spread), and the 24 fF node with the input pair and its offset kept. The DAC is sized again only after that.

## 22. Shared-cascode DAC, third attempt: integration carried by the tail current

The third attempt at the shared-cascode topology changed how the sampler integrates, as section 21 asked. The tail units stood between two switches on win, one between the pair's source and the units and one between the units and vss, so the nodes tl and ts held their last values between windows instead of falling to vss, and the integrating current was the tail current itself. Eight units (W=3 L=0.5, from 2 I0 into a W=0.42 L=0.5 diode) carried about 150 uA in the window, and an nfet of W=10 L=5 on ntail held the mirror against the units' gate charge at the switch edges. The MIM capacitors were gone. The latch clock's falling stage was starved by a copy of the tail unit on ntail, so the window lasted a fixed multiple of C / Itail, and the tail charge to cks was 28 to 29 fC at every corner on the schematic. A second NOR of ckg and cks, vg, turned the DAC's vdd paths off before winb opened the window switches, with winb one inverter behind vg. The equaliser was two series pairs in opposite order on w2 and vg, the window switches were W=6, the side switches 0.42 to 1.68 um, and the DAC reference was fitted again (3.5 I0 of feed against 3 I0 into the flat node, rb of l=338, six reference units). The layout script drew it in the floorplan of section 20, DRC and LVS clean, 2529 um2, with intp and intn at 8.00 and 8.05 fF of wiring, tl at 5.46 fF and 57.0 fF on the switching nets.

Every figure below comes from `signoff sim` runs of the project's benches on that extraction, or from the probe decks of section 20 (one ngspice thread a run, 2026-12-20 from 02:05 to 04:15 UTC). Neither the circuit files nor the layout of this attempt are in the project.

| Run | Corner | Figure |
|---|---|---|
| decide, extracted (runs df and dk) | ss_cold, ss_hot, tt, ff_cold, ff_hot | 0.710 to 0.720, 0.684, 0.538, 0.443, 0.445 ns, 0 errors |
| decide, extracted (run df) | tt | 0.625 mW |
| power bench, schematic | tt | 504 uW, window 222, DAC 69, StrongArm 55, clock gate 51, bias 49, SR latch 43, sampler 15 |
| probe decks, extracted (runs e_b6) | five corners | mean steps 2.13 to 2.23 mV, a spread of 4.6%, every step 1.40 to 2.36 mV |
| mismatch, extracted, 30 samples (run mm_ext) | tt | 28 samples gave an offset sigma of 5.95 mV and residuals up to 1.201 mV, 2 failed their search |
| wake, extracted (run wk_ssh) | ss_hot | 77.97 ns |
| noise (run nz_tt) | tt | 0.597 mV rms |

The attempt met the decision time at every corner and tracked the trim step far better than the landed core, but it drew 0.625 mW at tt against the landed core's 0.599 mW, and its threshold searches failed on the extraction. Its failures are listed below.

1. **Integration after the window.** With one switch below the units, the units kept drawing from the pair's source after the window closed until ts had charged to the units' cut-off, and the integration nodes fell another 0.19 V after cks at tt. A second switch above the units stopped that flow.

2. **ntail pulled by the tail units.** With the switch below the units, ts fell about 0.2 V at each opening and the units' gate-source capacitance pulled ntail down by 0.1 V at tt, so the tail current sagged through the window. The decoupling nfet cut the dip to 25 mV.

3. **Window switches too narrow.** With W=2 window switches a drain carrying 31 units sat 0.26 V below its integration node at ff_cold, and most of the DAC's differential charge stayed on the drains rather than reaching intp and intn by cks. The share that reached them followed the PMOS drive, so the probe's mean steps spread from 1.09 mV at ss_cold to 1.77 mV at ff_cold. W=6 switches left only the temperature term, which the refit of the reference then removed.

4. **Equaliser on through the opening.** With the equaliser on w2 alone it stayed on for the first 30 to 50 ps of the window. One series device on vg turned it off at the opening, but a single series pair put its middle node on one drain only and read an offset of 11 mV at ff_cold. Two series pairs in opposite order fixed it.

5. **Charge of the side switches.** The group-scaled side switches of section 21 (up to W=6.72) put several femtocoulombs on the summing nodes at every code change, and the decide bench's search on the schematic at ss_hot failed (code 15 decided 0 at -0.34 mV and 1 at -0.86 mV). Side switches of W=0.42 to 1.68, with the unit current near 1 uA, removed it on the schematic.

6. **The DAC window from a NAND.** A DAC window made as a NAND of ckp and cksb ended before cks at the slow corners (winb rose 26 ps before cks at ss_hot), and the steps fell to 1.31 mV at ss_cold against 2.26 mV at ff_cold. A tail gated by ckp below and cksb above, without a window NOR, throttled the tail current through the whole window, since cksb starts to fall as the window opens. Both were dropped.

7. **Integration nodes too low for the latch.** On the first extraction at ss_cold, and on the schematic without wire loads there, the integration nodes fell from about 1.15 V at cks to 0.85 V within 50 ps, because the tail still conducts for one NOR delay after cks and the StrongArm's tail pulls its input gates down as it turns on. The StrongArm's inputs were then too low to regenerate before the clock fell (decide at ss_cold: the decision never changes). A shorter window and faster vg, winb and cks stages brought the drop at cks to 0.43 to 0.46 V at the slow corners.

8. **A summing node with no group.** At codes 0 and 31 every group sits on one summing node, and the other floated under its cascode. The trim bench's search at ff_hot failed at code 31 (0 at +34.47 mV and 1 at +32.03 mV). A keeper unit on each summing node cured the float, but with W=0.42 L=5 keepers the first window after a change from code 16 to 31 still read a node difference 7 mV smaller than the windows after it, because sn, left with 1 uA, took about 2.7 ns to reach its new level. Keepers of L=1.25 let that search pass at ff_hot.

9. **Power-down current.** The faster window stages put the power-down current at ff_hot at 2.12 uA against 2 uA, mostly through the off PMOS devices of the cks inverter (350 nA), the vg NOR (345 nA), the window NOR (235 nA), the ckp inverter (200 nA), the SR latch's input inverters and the DAC's w2 inverter (an operating point of the pdcurrent deck). Narrower vg, w2 and SR latch devices brought it to 1.82 uA, but with them and the stronger keepers the decision time at ss_cold rose to 0.789 ns (0.861 ns with the cks pull-up narrowed too), against 0.720 ns before.

10. **Thresholds that move after a code change.** On the extraction at tt the first window after a change between codes 15 and 16 read the node difference 3.6 to 4.1 mV more negative than the windows after it, about 1.4 mV at the input, in both directions, and the summing nodes were still 3 to 6 mV from their settled values at the clock edge. The schematic with the wire estimates of section 20 read 0.1 mV, so the cause is in the layout. The extraction coupled trim4 to sn by 0.35 fF and each bit buffer's tb line to ndac by about 0.1 fF, but guard lines that cut every coupling of the trim and bit-buffer lines to sp, sn and ndac to 0.018 fF or less left the error as it was (4.9 mV at the nodes for 15 to 16). Wider cascodes, narrower side switches and larger keepers did not change it either. On copies of the extraction with groups of capacitors removed (probe runs dr), the error vanished only when the capacitors on the group nodes c0 to c4 went (0.1 to 0.2 mV), and removing those on the bit-buffer lines changed its sign. The group node of a group that moves towards sp floats for one buffer delay, because its side switch to sn opens before the one to sp closes, and its units discharge it meanwhile. A make-before-break drive of the side switches (two NAND2 and an inverter a bit, at L=0.5), wired into a copy of the extraction, made the error larger (7 to 8 mV at the nodes), so the float alone does not explain it. Guard lines that cut the group nodes' coupling to the trim and bit-buffer lines to 0.05 to 0.09 fF, and to each other by about two thirds, halved the error (2.6 mV at the nodes for 15 to 16, 1.5 mV for 16 to 15, run m3h), and with those the error no longer changed when only the couplings were removed, but it still vanished when every capacitor on the group nodes went, most of which is their 15 to 32 fF to vss. The mechanism was not found. Two of the 30 mismatch samples failed their threshold search by this (code 15 decided 0 at +4.71 mV and 1 at +3.70 mV on sample 6, code 11 on sample 28, run mm_ext before the keepers), so the mismatch rows could not be signed.

The attempt meets the decision time and the step tracking, but not the power, and its extraction does not yet hold the threshold searches that the trim and mismatch rows need. A further circuit of this topology would need the group nodes' code-change error found and removed, and a power cut of about 130 uW from the window and the DAC together, which the window stages that the decision time needs at ss_cold do not leave. This was the topology's third recorded attempt.

## 23. Window on the clock's low phase, first attempt

The first attempt at the low-phase topology of the Slicer architecture, sections 1 to 5 and 8, puts the integration window on the low phase of clk. The clock gate is a NOR2 of clk and enb, so ckg is high while clk is low and is itself the window on the sampler's two tail switches and the DAC's NMOS window switches. cks is a NOR2 of ckg and ends, where ends is ckgb delayed by two stages whose L=0.3 devices slow only its rising edge, ORed with pd. cks rises one stage after the rising clk edge and falls about 0.35 ns later at tt, and the precharge (ckp, a NAND2 of ends and ckgb) starts on that same edge and ends two stages after ckg rises. The tail is eight units of the bias reference device (W=3 L=1.5) at I0 each, about 21 uA at tt, between two switches on ckg. The StrongArm's inputs are W=2. The DAC has 31 binary units, four keepers on each summing node, a half-step unit and a vcas source, all W=0.52 L=10, static side switches, a divider of five W=1 L=1 cascodes a side on a resistor-biased vcas, and NMOS window switches and vdd followers. Its reference in the bias is 15 units fed by 3 Vgs/rb plus 2 I0 (16 units before failure 14). The layout script drew the whole core in the floorplan of section 8, clean in Magic's and the kit's KLayout DRC and matched in netgen LVS (`signoff run signoff/core.toml --only drc,lvs,pex -j 1`, 09:53 UTC), 4524 um2.

Every figure below comes from `signoff sim` runs of the project's benches or of scratch probe decks built on `uvea.bench`, one ngspice thread a run, on 2026-12-20 from 08:40 to 10:15 UTC. Schematic runs carry scratch wire estimates on the core (8 fF on each integration node, 8 fF on ckg, 6 fF on cks, 4 fF on ckp, 5 fF on tl and vcas, 3 fF on outp and outn). Neither the circuit files nor the layout of this attempt are in the project.

| Run | Corner | Figure |
|---|---|---|
| decide, schematic (run d2) | ss_cold, ss_hot | 0.483 and 0.507 ns, 0 errors |
| probe of 31 bits and block split, schematic (run p9) | tt | 0.391 ns, 0 errors, 422 uW: window 105, DAC 86, bias 65, clock gate 60, StrongArm 46, SR latch 36, sampler 23 |
| mismatch, schematic, 30 samples (run mm1) | tt | offset sigma 5.27 mV, trimmed residual 1.167 mV at worst, step beside the best code 2.03 to 2.51 mV |
| trim search, schematic (runs tro_ssc, tro_ffh) | ss_cold, ff_hot | range 30.06 and 30.33 mV, 35.51 and 36.55 mV, steps 1.59 to 2.60 and 1.89 to 2.76 mV, mean step 1.95 and 2.32 mV |
| core bench, schematic (runs core_wired) | five corners | gain at cks 6.27 (ss_hot) to 9.72 (ff_cold), drop 0.34 to 0.80 V, latch time 0.16 to 0.26 ns, DAC window equal to the tail window |
| wake, schematic (runs wk1, wk2) | ss_hot | 124.7 ns, then 82.7 ns with the faster vcas of failure 6 |
| pdcurrent, schematic (run pd2) | ff_hot | 1.24 uA |
| startup and loop, bias alone on the new stand-in loads (runs su2, lo1) | ss_hot, ss_cold | 7990 ns, loop gain 0.362, release_ns 143 |
| noise, schematic (run noise_tt) | tt | 0.476 mV rms |
| error model, schematic (runs final_trim_tt, final_trim_ss_hot) | tt, ss_hot | 0.435 and 0.467 mV at worst |
| decide, extracted (run dx1) | tt, ss_cold, ss_hot | 0.495, 0.533 and 0.605 ns, 0 errors, 0.455 mW at tt |
| trim search, extracted, 16 reference units (run xt_ssc) | ss_cold | range 29.15 and 29.89 mV, steps 1.60 to 2.35 mV, untrimmed threshold -0.95 mV |
| trim search, extracted, 15 reference units (run xt2) | ss_cold, ss_hot | range 31.26 and 31.38 mV, 31.41 and 31.42 mV, steps 1.71 to 2.33 mV, untrimmed threshold -0.80 and -0.85 mV |
| wake, extracted (runs xw_ssh, xw2) | ss_hot | 98.7 ns with 16 and with 15 reference units |
| wake, extracted, 15 reference units (run xw3) | tt, ss_cold, ff_hot | 92.7 and 96.7 ns, and at ff_hot a code-31 threshold of -10.5 mV, 4 errors while awake and 356.7 ns |
| trim bench, extracted, 15 reference units (run xtr_ffh) | ff_hot | stopped, the decision of one run never changed |
| mismatch, extracted, 16 reference units, 30 samples (run xm) | tt | sample 27 failed its search (code 18 decided 0 at +2.58 mV and 1 at +1.86 mV), so neither row was measured |
| noise with the drawn core's wiring as estimates (runs xn_tt, xn_ffh) | tt, ff_hot | 0.513 and 0.515 mV rms |

The core bench, pdcurrent and error-model runs and the noise run noise_tt were made on the DAC's cut before the vcas change of failure 6, and every run before xt2 on the DAC reference of 16 units. The drawn core's extraction (`signoff extract signoff/core.toml slicer_core`, 09:52 UTC) carried 24.88 fF on the switching nets against 25 fF, 6.96 fF of wiring on each integration node against 8 fF with intn within 0.004% of intp, 2.41 and 2.50 fF on outp and outn against 3 fF, and 4.43 fF on tl against 5 fF.

The failures met on the way were these.

1. **Precharge chain too slow.** A first precharge delay of four stages at L=1 took about 0.9 ns from cks, so the precharge never came within the high phase, the nodes fell to vss and stayed there, and the slice decided the same bit every cycle (probe run p2). Shorter stages fixed it.
2. **Reset kick after the precharge.** With cks high for the whole high phase, the latch reset on the falling clk edge took about 250 ps, and the precharge ended one stage after cks fell. The reset then lifted the nodes 10 mV above vdd and left 5.5 mV of the previous decision between them at the window's start. cks now falls a fixed delay after it rises, once the decision is in the SR latch, and the precharge starts on that same edge, so the reset happens under the precharge.
3. **Short window.** The clock gate's slow rise and a precharge release two stages later left 0.77 ns of the 1 ns low phase and a gain of 5.9 at tt (probe run p3). Wider clock-gate pull-ups, a stronger ckgb inverter and ckp pull-up and eight tail units in place of seven gave 7.6 at tt with a capacitance-only DAC (probe run p4).
4. **Summing node at one unit.** With one keeper on each summing node, the node that carries one unit settled too slowly and the first step fell to 1.29 mV. Four keepers a node fixed it and put the DAC at about 45 uA.
5. **Cascode headroom.** A vcas from vdd or from a diode stack left the narrow cascode about 60 mV of drain headroom at ss_cold and halved the step there. A unit's current through a cascode diode over a res_high_po resistor holds sp and sn at 0.42 to 0.72 V at every corner.
6. **Slow vcas after release.** vcas was one unit's current of about 1 uA into about 100 fF, so it took about 150 ns to rise after power-down, and the wake bench read 124.7 ns at ss_hot against the specification's 100 ns. Four units of current into a cascode diode four times as wide over a quarter of the resistor gave 82.7 ns.
7. **DAC reference against the start-up overshoot.** The start-up kick takes pgate about 0.34 V below its running level at ss_hot, and the flat node of the DAC reference, from which three copies of its diode are subtracted from 8 I0, stays up to 70 mV above its running level for tens of nanoseconds (0.653 V against 0.583 V 30 ns after release, scratch wake deck), so ndac rises slowly and the mirrors settle to 2% in 143 ns against the architecture's 50 ns (startup run su2). Smaller flat-node diodes did not change it. It is open.
8. **ntail moved by the tail switches.** Between two switches the units' sources still move by about 80 mV at each window edge, and their gate charge holds ntail about 14 mV above its static level in operation. After the first window ntail takes about six cycles to settle, and the model's block runs read the first codes 3.5 mV off with three warm-up cycles (scratch replays of the block runs at tt). A W=10 L=5 nfet on ntail cut the shift to about 5 mV but slowed the settling further (probe runs p7 and p8) and was not kept. The block runs now take ten warm-up cycles, and the trim search's codes 0 and 1 still read 0.4 to 0.7 mV high with three.
9. **Drop and gain at the corner ends.** The PTAT tail and the DAC together drop the nodes by 0.80 V at ff_hot against 0.7 V, while the gain at ss_hot is 6.27, so no capacitance change meets both.
10. **Step spread.** The mean step runs from 1.95 mV at ss_cold to 2.32 mV at ff_hot on the trim search, a spread of about 17% against the 7% target, and the range at ss_cold was 30.06 mV on the schematic, with no margin, before failure 14.
11. **Power.** The window block draws 105 uW against its 55 uW line, about 60 fF of switched capacitance by an estimate of its nets, most of it on cks, on ends, which drives the W=4 top device of the cks NOR and the ckp NAND, and on ckp. The bias draws 65 uW against 35 uW, because the DAC reference now carries about 25 uA against 11 uA. The schematic total of 422 uW is over the architecture's 305 uW before wiring.
12. **Error model at ff_hot.** The model held within 0.5 mV at tt and ss_hot but read 1.01 mV at code 0 at ff_hot, where the upper half of the range comes out about 2% steep. Its noise part also stopped at ff_hot, and at tt on the final DAC, until the fix of failure 13. It is open.
13. **Bare schematic core in the noise window.** The noise bench's transient of the core's schematics, which carries no wiring, dropped the nodes by more than 1 V, and the StrongArm's inner nodes never fell to half supply within the cks pulse. The transient now carries the drawn core's extracted wiring as estimates.
14. **Trim range on the extraction.** The extraction read a range of 29.15 and 29.89 mV at ss_cold against 30.06 and 30.33 mV on the schematic, and the wake bench's code-31 threshold at ss_hot fell from 32.9 to 28.6 mV. A DAC reference of 15 units in place of 16 raised the unit current by a fifteenth and gave 31.26 to 31.42 mV at both slow corners (run xt2).
15. **Code 31 at ff_hot on the extraction.** The wake bench's search at code 31 on the extraction at ff_hot found a threshold of -10.5 mV where about +35 mV belongs, and the slice erred 4 times while awake, and the trim bench on the extraction at ff_hot (run xtr_ffh) stopped on a run whose decision never changed, so the DAC's code ends do not work there. At ff_hot the nodes already drop by about 0.8 to 0.87 V at mid code, and at code 31 the narrow branch of one side adds about 7 uA, so that node falls further and the latch's input common mode is too low. The cause was read from these figures and not simulated further. A later replay traced it to the first cycles after the operating point instead (section 24, failure 1).
16. **A mismatch search lost on the extraction.** One of the 30 samples (sample 27) decided 0 at +2.58 mV and 1 at +1.86 mV at code 18 on the extraction with the 16-unit reference, so the mismatch rows were not measured there. Its cause was not traced. The search warms up for three cycles, which failure 8 shows to be too few for the first codes of a run. It is open.

The layout script met twelve failures of its own while drawing this core, each fixed before the figures above: two gates with L=0.3 on one side only whose drain contacts merged into one cut, StrongArm outputs of 4.1 fF while the cross-coupled devices shared rows with the inputs (2.5 fF on a band of their own), a cks line across the whole latch (the reset row now faces the input row), four poly and npc spacing faults between facing rows, under the dividers and beside the cascode resistor, one row object for two wells whose select layers shorted vdd and vss through the substrate in LVS, switching nets of 27.9 fF with the window complement at the row's end (24.9 fF in the gaps beside the window switches, with narrower clocked tracks), two ckg contacts 115 nm apart, unit rows with taps only at their ends (LU.2), and trim input pads under the met1 area rule.

This attempt meets the decision time and the active power of the specification on its extraction at the corners run, and the offset, residual and wake rows on the schematic, but its full code fails at ff_hot on the extraction, a mismatch sample lost its search there, the error model misses 0.5 mV at ff_hot, the wake bench leaves 1.3 to 7.3 ns to its limit at the other corners, and the step spread and the power stay over their targets, so it was not taken into sign-off. It is the first of this topology's three recorded attempts.

## 24. Window on the clock's low phase, second attempt: a steered tail

The second attempt keeps the first one's clock gate, window block, DAC and floorplan and changes how the tail is switched. The tail units' sources sit on vss, and the units conduct at all times: through the pair into the integration nodes while ckg is high (xswt), through the pair into the precharge while ends is high (xswe), and into a dump to vdd while cks is high (xswd), the latch's evaluation. cs and tl therefore hold their running levels when the precharge lets go, the window integrates the tail current alone, and ntail takes no kick from the units. The tail has six units of W=3 L=1.5 at I0 each (about 16 uA at tt), the StrongArm's inputs and tail are W=3, the precharge NAND is lighter (W=1 pull-downs, W=1.5 pull-up on ckgb), and the DAC reference is 18 units on the 8 I0 feed. The benches start from an operating point with the clock gate's enable reset. The layout script draws it in the floorplan of section 8 with the three tail switches in a row of their own under the window (layout note, section 8).

Every figure below comes from `signoff sim` and `signoff run` on the project's benches, or from scratch probe decks built on `uvea.bench`, one ngspice thread a run, on 2026-12-20 from 11:10 to 14:05 UTC, each run in a folder of its name under build/scratch/a2 of the attempt's worktree (so its su2 is not section 23's). Neither the circuit files nor the layout of this attempt are in the project. The final cut, with the StrongArm drawn as a mirror image of itself, was extracted at 13:32 UTC (`signoff extract signoff/core.toml slicer_core` after `signoff run signoff/core.toml --only drc,lvs,pex -j 1`, DRC clean in Magic and KLayout, LVS matched, 153 devices), 4604 um2. It carries 24.43 fF on the switching nets against 25 fF, 6.88 and 6.89 fF on intp and intn, 2.41 and 2.42 fF on outp and outn, 4.55 fF on tl and 3.51 and 3.52 fF on the StrongArm's inner nodes.

| Run | Corner | Figure |
|---|---|---|
| decide, final cut (run x4) | five corners | 0 errors, 0.386 ns at tt to 0.500 ns at ss_hot, 0.453 mW at tt |
| mismatch, final cut, 30 samples (run x4m) | tt | offset sigma 6.34 mV, trimmed residual 1.167 mV at worst, step beside the best code 1.94 to 2.67 mV |
| trim, final cut (run x3t) | tt, ss_hot, ff_cold | range 34.55 to 35.92 mV, steps 2.03 to 2.57 mV, model 0.25, 0.24 and 0.40 mV, untrimmed +0.61 to +0.76 mV |
| trim, final cut (run x3t) | ff_hot, ss_cold | ff_hot range 28.12 and 28.76 mV, steps 1.17 to 2.53 mV, model 0.80 mV; ss_cold stopped in the model fit |
| core bench, final cut (run x3c) | tt, ss_cold | gain 6.82 and 4.04, drop 0.53 and 0.28 V, untrimmed +0.68 and +1.01 mV, first window after the 15 to 16 change -1.29 and -2.27 mV, second -0.02 mV |
| core bench, cut before the mirroring (runs xc2, xc3) | ss_hot, ff_cold, ff_hot | gain 5.52, 7.97 and 8.47, drop 0.44, 0.63 and 0.85 V |
| wake, final cut (run x4) | tt, ss_cold, ss_hot, ff_hot | 82.7, 88.7, 108.7 and 82.7 ns, ff_cold stopped (failure 14) |
| pdcurrent, final cut (run x4p) | ff_hot | 1.18 uA |
| sign-off run of the slice, cut before the mirroring (run so2, 13:12 to 13:31 UTC) | as the rows name | 16 of 24 rows met, startup 8479 ns, loop gain 0.362, noise 0.597 mV, wake 106.7 ns at ss_hot, the trim rows not measured |
| probe and block split, schematic with wire estimates (run wr5_tt) | tt | 426 uW: window 104, DAC 74, bias 68, clock gate 58, StrongArm 53, SR latch 36, sampler 33 |

The failures met on the way were these.

1. **The first attempt's code ends at ff_hot.** Failure 15 of section 23 read the cause from figures. A scratch replay on that attempt's extraction at ff_hot (run d31, 2026-12-20) showed the threshold at code 31 near +33 mV once the slice had settled, with decisions that changed between +30 and +40 mV. The first four decisions of the run were wrong, because the first window after the operating point kicked ntail from its operating-point level of 0.629 V (schematic) to 0.679 V and the nodes fell to 0.42 V, where the StrongArm could not resolve. The wake bench's search had run inside those cycles. The steered tail removes the kick.
2. **Tail charge between two switches.** In the first attempt the units kept conducting between windows, so tl fell from 0.50 to 0.16 V and ts rose to 0.11 V at ff_hot (schematic diag run s31), and that charge was delivered into the nodes at each opening. Part of that attempt's gain and drop came from the tail node's charge, not from Itail over the window, against the architecture's 10% of Itail T.
3. **A dump that parks tl at 0.84 V.** With the tail steered into a dump whenever ckg was low, tl sat at 0.84 V and cs at 0.59 V between windows at tt, and the first 0.3 ns of the window went into pulling them down. The gain at code 31 fell to about 2 (schematic diag runs s2, 2026-12-20). The tail now feeds the pair during the precharge too, so it is steered to the dump only while cks is high.
4. **StrongArm outputs stuck at ff_hot.** With the whole tail current in the window, the nodes at ff_hot on the schematic ended at 1.07 V with eight units and the latch's evaluation took them to 0.82 V. The W=2 inputs left the outputs at 0.94 and 1.54 V when the cks pulse ended, so the SR latch never moved (probe run p3). W=4 inputs and a W=4.5 tail resolved 0.3 mV but put the tail row and the power up, and the drawn core still failed at ff_hot, where the nodes dropped 0.95 V (decide bench on the extraction, sign-off run so1, started at 12:35 UTC and stopped after its decide bench, "the decision never changes"). Six tail units bring the drop at ff_hot to 0.85 V on the extraction (core bench, run xc2), where W=3 inputs decide with 0 errors (decide bench, run x4).
5. **Hysteresis at ff_hot.** With eight units and W=3 inputs the threshold at code 16 switched at +1.4 mV going up and +0.7 mV going down at ff_hot (diag runs hy), because inputs within that band did not resolve within the cks pulse and the SR latch kept the previous decision. The trim search read steps of 1.54 and 2.91 mV either side of code 16 there (run t5). Evaluation delay devices of L=0.5 removed it on the schematic (run hy5), but on the extraction at ss_cold the cks pulse then reached the falling clock edge, the precharge ran into the window and the gain fell to 2.8 (core bench, run xc1). With six units the L=0.3 delay shows no hysteresis at ff_hot on the schematic (run hyl3), so L=0.3 was kept.
6. **The DAC's cascode gate after a window held open.** When the operating point left the clock gate's enable set with clk low, the window stayed open, the nodes and narrow drains discharged to 0.32 V, and vcas then took some 20 ns to recover through its degenerated diode, so the first four decisions at code 31 were wrong (diag runs st, ss_hot). The benches now start from the enable's reset state, which pd leaves. The slow recovery of vcas after a long low clock is not changed.
7. **Power with the tail on at all times.** The steered tail draws its current all cycle. With eight units, W=4 inputs and the first precharge NAND the decide bench read 0.505 mW at tt on the extraction (run so1). Six units, W=3 latch devices and the lighter NAND brought the schematic to 426 uW (probe run wr5_tt and its block split).
8. **Range at ss_hot.** With eight tail units and 14 reference units on the 8 I0 feed the range at ss_hot was 29.89 mV on the schematic (trim search, run t5). A feed of 8.5 I0 raised every step, but the one at ss_cold most, to a mean of 2.39 mV against 2.18 mV at ss_hot (run t6). The feed is back at 8 I0, and the reference has 18 units for the six-unit tail.
9. **Unbalanced StrongArm inner nodes.** On the extraction xlatch.dn carried 4.03 fF of wiring against 3.42 fF on xlatch.dp, a latch offset of about 10 mV that the integration gain divides into a systematic offset of -1.5 mV at tt and -3.2 mV at ss_cold (core bench on the extraction, run xc2).
10. **Wake at ss_hot.** The wake bench on the extraction read 106.7 ns at ss_hot against the specification's 100 ns (sign-off run so2), and 108.7 ns once the StrongArm was mirrored (run x4), while tt, ss_cold and ff_hot read 82.7, 88.7 and 82.7 ns on the mirrored cut. On the bias alone the mirrors settle to 2% in 123 to 148 ns after release (startup bench, release_ns, schematic runs su). A copy of the startup deck at ss_hot and tt with each current timed on its own (scratch run su2, on the final bias) shows Itail last, 2% at 143 and 134 ns, Iu at 109 and 66 ns, and Iu/Itail within 10% of its running value at 99 and 81 ns against the architecture's 50 ns. The tail mirror follows pgate, which now carries 28 mirror units with the DAC reference's 16, so the multiplier's own settling sets the wake time. Whether a lighter pgate would shorten it was not run, and the deck's stand-in still carries eight tail units. It is open.
11. **DAC cascodes at ff_hot.** On the extraction the nodes at ff_hot drop 0.85 V (core bench, run xc2), against 0.66 V on the schematic, so the narrow cascodes lose their headroom. The steps of the lower half then alternate between 1.17 and 2.53 mV, and the range is 28.1 and 28.8 mV against the specification's 30 mV (trim bench, run x3t). The architecture's drop limit of 0.7 V exists for this. It is open.
12. **Gain at ss_cold and the error model.** Six units leave a gain of 4.04 at ss_cold on the extraction (run x3c), against the architecture's 6. The trim bench's model fit stopped there ("transfer target outside +-0.05 V"), and at ff_hot the model missed the transistors by 0.80 mV at code 30 against 0.5 mV (run x3t). tt, ss_hot and ff_cold read 0.25, 0.24 and 0.40 mV. It is open.
13. **No tail size meets both ends.** On the extraction the drop runs from 0.28 V at ss_cold to 0.85 V at ff_hot, 3.1 times, against about 2.2 in the architecture. With eight units the StrongArm failed at ff_hot (failure 4), and with six the gain at ss_cold is 4.04. A tail current that follows C/R less steeply over the corners is needed, and it is not in this attempt.
14. **Code-31 search at ff_cold.** On the mirrored cut the wake bench's search at code 31 at ff_cold decided 0 at +36.67 mV and 1 at +35.95 mV (run x4), a crossing 0.72 mV wide against the search's 0.5 mV, so that corner's wake time was not measured. It read 60.7 ns on the cut before (run so2). Its cause was not traced. It is open.

The layout script met ten failures of its own while drawing this attempt's cuts, each fixed before the figures above and recorded with its cause and fix in the layout note, section 8.4, on the attempt's branch: tail switches at the end of the tail row, where one poly sat 190 nm from a DAC gate (they now form a row under the window), ckp's track crossing the drops to those switches, switching nets of 29.3 fF in the first cut (24.43 fF with minimum-width clocked tracks, li-only columns and a band of four li tracks), cks over ckp's li track, intn 0.57% heavier than intp where tl and cs ran under its capacitor strap, stepped poly between two li tracks, mcons at the ends of li-only columns (ct.1_b, ct.4), the W = 4 input row running into the reset row, the window's vss rail over the ckp exit, and the unbalanced StrongArm inner nodes of failure 9, now drawn as a mirror image. A further set of routes was tried and not kept because each raised the switching nets or unbalanced intp and intn.

This attempt meets the decision time and the active power of the specification on its extraction, with the offset, residual, power-down current and function rows, but its wake time at ss_hot, its trim range at ff_hot and its error model miss, so it was not taken into sign-off. It is the second of this topology's three recorded attempts.

## 25. Window on the clock's low phase, third attempt: a dump replica and a kicked DAC reference

The third attempt keeps the second one's steered tail, window, StrongArm and floorplan and changes four things. The tail's dump during cks runs through a replica of the input pair (xrpa on inp and xrna on inn, each W=4 L=0.2, drains on vdd, sources on a new node cd that feeds xswd), so tl stays near its running level while the latch evaluates. The bias kicks ndac from vdd through a pd-gated pair of W=1 L=0.15 PMOS devices while start is high. The DAC reference is 3 Vgs/rb plus 2.5 I0, from 20 feed units less three copies of the flat node's diode, whose feed is 2.5 I0 and whose rb is 307 um long. The eleven divider cascodes of the DAC are W=2. The layout script draws the replica beside the tail switches and the cascodes at their new width (layout note, section 8, on the attempt's branch).

Every figure below comes from `signoff sim` or `signoff run` on the project's benches, or from scratch decks, one ngspice thread a run, on 2026-12-20 from 14:50 to 17:30 UTC, each run in a folder of its name under build/scratch/a3 of the attempt's worktree. Neither the circuit files nor the layout of this attempt are in the project. The final cut was drawn at 16:43 UTC and signed off on its own (`signoff run signoff/core.toml -j 4`, 16:56 to 17:01 UTC, SIGNOFF PASS, DRC clean in Magic and KLayout, LVS matched with 155 devices, the layout fault caught), 4604 um2, with 24.82 fF on the switching nets, 6.96 fF on each integration node, 2.41 and 2.42 fF on outp and outn and 4.71 fF on tl.

The final cut's figures are in the table below.

| Run | Corner | Figure |
|---|---|---|
| decide (run f3d) | five corners | 0 errors, 0.331 ns at ff_cold to 0.532 ns at ss_hot, 0.469 mW at tt |
| trim (run f3t) | tt, ss_cold, ss_hot, ff_cold | range 30.21 to 32.62 mV, steps 1.85 to 2.39 mV, model 0.255 to 0.459 mV, untrimmed +0.57 to +0.76 mV |
| trim (run f3t) | ff_hot | range 28.78 mV down and 29.78 mV up, steps 1.66 to 2.25 mV, model 0.711 mV, untrimmed +1.47 mV |
| wake (runs f3w1, f3w2) | tt, ss_cold, ss_hot, ff_cold | 66.7, 66.7, 72.7 and 66.7 ns |
| wake (run f3w1) | ff_hot | 132.7 ns |
| pdcurrent (run f3p) | ff_hot | 1.22 uA |
| core bench in the core's sign-off run | five corners | gain 6.28 at ss_cold to 9.11 at ff_cold, drop 0.41 V at ss_cold to 0.90 V at ff_hot, latch 0.16 to 0.30 ns |
| mismatch, 30 samples (run f3m) | tt | offset sigma 6.90 mV, trimmed residual 1.031 mV at worst, step beside the best code 1.79 to 2.21 mV |

The failures met on the way were these.

1. **A dump that parks tl high.** With the dump on vdd, tl rose to vdd less a threshold during cks and the tail spent the next phase pulling cs and tl back down. At ss_cold on the second attempt's extraction the pair carried 0.36 uA of its side's 5.4 uA in the first 100 ps after the precharge let go, and cs and tl started the window 0.15 and 0.19 V above their running levels (scratch diag runs dge_ss_cold and dg_ss_cold). That was failure 12 of section 24, a gain of 4.04 at ss_cold. The replica holds cd within n kT/q ln 2 of the pair's source level. It raised the gain at ss_cold from 5.18 to 5.85 on the schematic with wire estimates (core bench, runs c0 and c1) and to 6.28 on the final cut's extraction.
2. **Wake at ss_hot.** A scratch deck of the bias with 41 DAC units on ndac (biasop) showed the start-up kick taking pgate to 0.22 V against 0.55 V, Itail at 2.4 times its value 15 ns after release, and ndac settling with about 30 ns through its diode, so Iu/Itail came within 10% only 98.5 ns after release at ss_hot. That was failure 10 of section 24. The ndac kick brought the wake time on the second attempt's extraction at ss_hot from 108.7 ns to 66.7 ns (run wx1), and the wake at the four other corners of the final cut reads 66.7 to 72.7 ns.
3. **A kick that overshoots at ff_hot.** With W=2 kick devices ndac rose to 1.14 V against 1.007 V at ff_hot, vcas reached 1.636 V against 1.371 V and took some 100 ns to come back, the code-31 threshold sat low and the wake bench read 142.7 ns (run y1w2, and a replay of its deck with the bias nodes saved, wk_ffh). W=1 devices cut the vcas overshoot in the bias deck from 0.17 to 0.07 V, but the final cut still reads 132.7 ns at ff_hot (run f3w1). It is open.
4. **Steps after the replica.** The replica raised the gain at every corner, and on the first cut's extraction the range fell to 30.61 mV at tt, 30.10 mV at ss_hot and 29.05 mV at ff_hot (run y1t). A DAC reference of 3 Vgs/rb plus 2.5 I0 with the flat node fed by 2.5 I0, so that mn4 no longer starves at ss_cold, gave 32.7 to 35.3 mV on the schematic with wire estimates (run t3) and 30.2 to 32.6 mV on the final cut outside ff_hot (run f3t). On the schematic the error model at ss_cold then read 0.61 mV, where the pair's tanh bends most at the ends of the range, against 0.47 mV before (runs t3 and t1).
5. **DAC at ff_hot.** On the first cut at ff_hot the steps ranged from 0.63 to 3.21 mV, the LSB's weight came to about 0.7 of its value in the lower half of the code, and the model missed the transistors by 2.10 mV (run y1t). At code 31 at ff_hot the heavy summing node sat at 0.47 V against the light one's 0.65 V (replay wk_ffh), and by their square law the L=10 units need about 0.4 V of drain voltage there. Copies of that extraction with device sizes edited and the wiring kept gave a model error at ff_hot of 0.79 mV with W=2 cascodes (run yc2), 0.95 mV with W=3 (run yc3), 1.44 and 1.11 mV with L=0.4 and L=0.5 evaluation delay devices (runs yL0.4 and yL0.5) and 1.40 mV with both W=2 and L=0.4 (run yc2L), and a cascode-bias resistor 19% longer moved ss_hot to a range of 29.2 mV and a model error of 0.71 mV (run z2t). W=2 was drawn. The final cut reads a range of 28.78 mV and a model error of 0.711 mV at ff_hot (run f3t). It is open.
6. **More DAC current stops ff_hot.** A reference of 3 Vgs/rb plus 3.5 I0 from 19 feed units, with the flat node back on 2 I0, put the range at 32.4 to 34.1 mV at the other corners but stopped the trim search at ff_hot ("the decision never changes") and the wake bench there ("the slice never woke") (runs z1t and z1w). The reference went back to 3 Vgs/rb plus 2.5 I0.
7. **Drop over the corners.** On the final cut the drop runs from 0.41 V at ss_cold to 0.90 V at ff_hot, 2.2 times against the second attempt's 3.1, and every corner's gain is 6.28 or more. The drop at ff_cold (0.74 V) and ff_hot (0.90 V) is over the architecture's 0.7 V. At ff_hot the tail current, PTAT over a resistor at its low corner, and the DAC's share of common-mode current take the nodes to about 1.0 V at cks and the latch to 0.30 ns, and any DAC current added for the range adds to that drop (failure 6). It is open.

This attempt meets the decision time (0.532 ns at ss_hot) and the active power (0.469 mW at tt) of the specification on its extraction, with the function and power-down rows at every corner, the offset and residual rows at tt and the wake row at the other four corners, but at ff_hot its trim range (28.78 mV), its error model (0.711 mV) and its wake time (132.7 ns) miss, so it was not taken into sign-off. It is the third of this topology's three recorded attempts. A drop under 0.7 V at ff_hot with a gain of 6 at ss_cold needs tail and DAC currents whose spread over the corners follows the window's length over the integration capacitance rather than kT/q over a resistor, and no size in this topology gave that, so the Slicer architecture has to change before another attempt.

## 26. Window on the clock's low phase, tail at the gain floor, first attempt

This attempt follows the Slicer architecture as changed after the third low-phase attempt (sections 1, 3, 5.1 to 5.3 and 9): the tail is set at the gain floor of its lowest corner, and the DAC's headroom and the latch's input level are budgeted at the end of the window. The files of sections 23 to 25 were not in the project, so every block was written again from those sections and changed where the runs below showed a need. The attempt is committed on branch `floor-a1`, whose last commit holds the circuits, the redrawn core, the benches on the new phases and the core bench's new figures.

The blocks of the attempt are these:
- **slicer_clock:** ckg is a NOR of clk and enb (W=2 and W=1 pull-downs, W=4 series pull-ups), so ckg is the low phase of clk. The enable latch is set through a NAND of clk and pdb while clk is high and reset by pd.
- **slicer_window:** ckgb from ckg, ckgd from ckgb, two more inverters (e2, e3) and a NAND of e3 and pdb (W=1.68) that makes ends. cks is a NOR of ckg and ends (W=3 series pull-ups), and ckp a NAND of ends and ckgb.
- **slicer_sampler:** the input pair of four W=4 L=0.2 halves in ABBA, a dump replica of two W=4 L=0.2 devices on cd, three tail switches (xswt W=2 on ckg, xswe W=1 on ends, xswd W=1 on cks), six tail units of W=3 L=1.5 at 1.25 I0 each, the W=1 precharge and W=0.5 equaliser, and 1 um by 1 um MIM capacitors.
- **slicer_dac:** 40 units of W=0.42 L=8 on ndac (the 31 of the code, four keepers on each summing node and the half-step unit), NMOS side switches and bit buffers, a divider of one narrow and two wide W=2 L=1 cascodes on vcas on each summing node, PMOS window switches on ckgb, and PMOS vdd paths and a drain equaliser on ckgd, all W=0.42.
- **slicer_strongarm:** W=3 inputs and tail, W=2 and W=1 cross-coupled pairs, resets and equalisers on cks.
- **slicer_bias:** the landed multiplier and start-up with mirror units of W=0.5 L=1, the tail reference of five units into two tail units, the DAC reference of 3 Vgs/rb plus 1.5 I0 (three flat-node units, 12 feed units, rb 512 um long, 13 reference units), a one-shot kick of ndac that pd arms and that a detector of two units against a 940 um resistor ends, and vcas from a W=1 L=1 replica cascode over a 452 um resistor that carries I0.

Every figure below comes from `signoff sim` runs on 2026-12-20 between 20:00 and 22:30 UTC, one ngspice thread a run, in folders of build/ of the attempt's checkout, on the last commit of the branch unless a row names an earlier cut. Runs marked schematic simulate the core's schematic with the wire estimates of `circuit/slicer_core_estimated.sp`, and runs marked extracted simulate the drawn core's extraction inside the slice. The trim figures come from the trim bench's own search rounds, read again by a scratch script, because the bench stopped in its model fit before it printed them.

| Bench | From | Corner | Figure |
|---|---|---|---|
| decide | extracted | five corners | 0 errors, 0.347 ns at ff_cold to 0.564 ns at ss_hot, 0.485 mW at tt |
| wake | extracted | five corners | 48.7 ns at ff_cold to 86.7 ns at ss_hot (tt 68.7, ss_cold 80.7, ff_hot 62.7 ns), outputs 4.0 mV or less in power-down |
| core bench | extracted | tt, ss_hot, ff_hot | resolve 0.308, 0.400 and 0.342 ns, gain 6.32, 5.23 and 7.74, drop 0.55, 0.46 and 0.83 V, code-16 offset +1.44, +1.73 and +0.38 mV |
| core bench margins | extracted | ff_hot | unit 193 mV (heavy side, codes 0 and 31), narrow cascode 136 mV (heavy side), latch input 130 mV (code 31), vcas back within 10 mV 67 ns after release |
| core bench margins | extracted | tt, ss_hot | unit 155 and 157 mV, narrow cascode 458 and 377 mV, latch input 252 and 277 mV, vcas back 74 and 62 ns after release |
| core bench | extracted | ff_cold | stopped, 34 evaluations counted in 33 windows |
| trim search | extracted | ss_cold | range 32.47 and 32.98 mV, steps 1.85 to 2.46 mV, untrimmed +2.74 mV |
| trim search | extracted | ss_hot | range 30.00 and 30.16 mV, steps 1.80 to 2.07 mV, untrimmed +1.70 mV |
| trim search | extracted | ff_hot | range 28.43 and 28.48 mV, steps 1.60 to 2.12 mV, untrimmed +0.33 mV |
| startup, loop, pdcurrent | bias schematic | ss_cold, ss_cold, ff_hot | 10562 ns, 0.360, 1.46 uA |
| wake | schematic, DAC reference at 16 units | ff_hot, ss_hot, ss_cold | 34.7, 56.7 and 48.7 ns |
| decide | extracted, divider 1 to 3 | five corners | 0 errors, 0.350 to 0.565 ns, 0.531 mW at tt |
| core bench | schematic, divider 1 to 3 | tt, ff_hot | gain 6.85 and 9.20, drop 0.50 and 0.89 V, narrow-cascode margin at ff_hot 3.4 mV (p side, code 31) and 5.7 mV (n side, code 0), unit margin 112.8 mV at ff_hot |

The drawn core of the last commit (`signoff run signoff/core.toml --only drc,lvs,pex -j 2`, 22:16 UTC) is DRC clean in Magic and KLayout and matches in LVS, 3033 um2. Its extraction at 21:27 UTC carried 7.98 and 7.97 fF of wiring on intp and intn, 4.45 and 4.42 fF on the DAC's narrow drains, 4.93 fF on tl, 5.55 and 5.36 fF on outp and outn against 3 fF, and 41.5 fF on the switching nets against 25 fF (layout note, section 8, on the branch).

The failures met on the way were these.

1. **Gain under the floor at 0.875 I0 a unit.** Six tail units at 0.875 I0, the plan's 12% under the third attempt's tail, gave a gain of 4.28 at ss_cold and 4.40 at ss_hot on the schematic (node probe at ±20 mV, runs p1), against the floor of 5.5. This circuit's nodes are lighter and its window shorter than the third attempt's, so the floor sits at 1.25 I0 a unit, where the schematic read 5.60 at ss_cold and 5.72 at ss_hot (runs q4).
2. **NMOS window switches at ss_hot.** With their gates at vdd the switches held the narrow drains at vdd less a body-raised threshold, 0.13 V above the summing nodes at ss_hot, and the code ends reached only ±27 mV there against ±36 mV at the other corners (runs q2). PMOS switches on ckgb gave ±39 to ±40 mV at all five corners (runs q3).
3. **Hysteresis at ff_hot.** With the evaluation delay at L=0.3, a 1 mV input at ff_hot did not resolve within the cks pulse and the SR latch kept the previous decision over a band of 1.8 mV (runs h_sch). L=0.45 removed it on the schematic (runs h_sch_L45).
4. **Slow pgate after release.** With mirror units of W=1 L=2, the 37 units on pgate held it for a time constant of about 40 ns after the start-up kick, the DAC unit current against the tail's stayed off for about 100 ns, and the wake bench read 114.7 ns at ff_hot (schematic, run s1). Units of W=0.5 L=1 put the last wrong decision after release at 24.7 ns at ss_hot and 36.7 ns at ff_hot (runs wD).
5. **A kick that ended above the running level.** The first trip resistor (150 um at W=0.35, about 137 kohm) ended the ndac kick only at several times the running unit current, and ndac reached 1.5 to 1.6 V against about 1.0 V (runs w1). 940 um ends it near the running level.
6. **Trim range at ss_hot.** The schematic's range at ss_hot was 28.3 mV with a 1 to 4 divider (trim bench, run s2). The divider went to 1 to 3, and then to 1 to 2 with a lighter reference (failure 10).
7. **Precharge lost on the extraction.** On the first cut the ends net, driven by the L=0.45 device through 9.9 fF of wiring, rose so slowly that the precharge barely came, and the nodes started the high phase near 1.0 V at tt (node probe on the extraction, run e5). ends is now a NAND of the delay, W=1.68, and the slow devices moved off it. On the next cut, L=0.45 and then L=0.3 devices on e2 and e3 still held cks high to 1.006 to 1.167 ns after the rising edge at the slow corners (probe runs e8 and e10), past the falling clock edge, so the delay is now four plain stages. cks then falls at 0.839 and 0.850 ns at ss_cold and ss_hot, and the hysteresis band at ff_hot is 0.25 mV (runs f_ext_v1).
8. **Narrow drains parked at 0.9 V.** NMOS followers held dp and dn near 0.9 V between windows. On the first cut each drew about 4 fC from its integration node as it charged up at the window's start, with the two drains 0.1 V apart when the window opened, and the threshold at code 16 read +8.8 mV at tt, with the short precharge of failure 7 in the same cut (node probe on the extraction, run e2). PMOS vdd paths and a PMOS equaliser on ckgd hold them at vdd, and the next cut read +1.6 mV at code 16 (run e6).
9. **A bare schematic core.** Without wire estimates the schematic core's nodes drop about 0.9 V at tt and the StrongArm does not resolve, so the power bench's split and the error model's fast test failed on it. Design decks now use `circuit/slicer_core_estimated.sp`, the core with the drawn core's wiring as estimates.
10. **Power on the extraction.** With the 1 to 3 divider the decide bench read 0.531 mW at tt on the extraction (sign-off run started at 21:34 UTC and stopped after its decide bench). A 1 to 2 divider and a DAC reference at 0.6 of its current (3 Vgs/rb plus 1.5 I0 on 13 units) brought it to 0.485 mW. The wake time at ss_hot then read 86.7 ns on the extraction, against 56.7 ns on the schematic with the 16-unit reference (runs s3).
11. **Trim range at ff_hot.** On the schematic of the 1 to 3 divider the core bench showed the heavy side's narrow cascode at the edge of saturation at ff_hot (3.4 mV of margin). On the last cut's extraction, with the 1 to 2 divider and the lighter reference, every headroom margin at ff_hot is above the 0.1 V budget (unit 193 mV, narrow cascode 136 mV, latch input 130 mV), but the range at ff_hot is 28.43 mV, because the step there is the smallest of the five corners (mean 1.84 mV against 2.11 mV at ss_cold). The DAC reference's share that follows temperature is too small for ff_hot, and more DAC current in all would raise the power at tt over its 15 uW of margin. It is open.
12. **Error model.** The trim bench's model fit stopped at three corners on the last cut: at ss_cold the input transfer did not rise over ±0.1 V, at ss_hot the decision-time states beyond the code-16 threshold never changed the decision, and at ff_hot the noise part's transient saw dp and dn of the StrongArm never fall to half supply after cks. No model_threshold figure exists. The noise part's transient at ff_hot included the bare schematic core of failure 9, which does not decide, and it now includes the core with wire estimates, which was not run again. It is open.
13. **Core bench at ff_cold.** On the extraction at ff_cold the core bench counted 34 evaluations in 33 windows and stopped, so no resolve time or margin was read there. Its cause was not traced. It is open.

A what-if run after the attempt, with one more feed unit in the DAC reference (2 I0 plus 3 Vgs/rb, a scratch copy of the bias, not committed), read on the same extraction a range of 31.24 and 31.05 mV at ff_hot with steps of 1.22 to 2.56 mV (trim bench, 23:40 UTC), 33.43 and 33.71 mV at ss_hot and 35.03 and 35.91 mV at ss_cold (the bench's search rounds read again), and 0.494 mW at tt (decide bench). Its error model, whose noise part now runs on the core with wire estimates, missed the transistors by 2.14 mV at code 31 at ff_hot, and its fits stopped again at ss_hot and ss_cold, so the model's block runs need work on this core before a second attempt can be signed off.

This attempt meets the decision time (0.564 ns at ss_hot), the active power (0.485 mW at tt), the function and the wake time (86.7 ns at ss_hot) of the specification on its extraction at every corner, and the DAC headroom budget at ff_hot, but its trim range misses 30 mV at ff_hot and its error model gives no figure, so it was not taken into sign-off. The offset, residual, noise and fault rows were not run on it. It is the first of this plan's three recorded attempts.

## 27. Window on the clock's low phase, tail at the gain floor, second attempt

This attempt starts from the first (section 26, branch `floor-a1`) and changes three things, on branch `floor-a2`: the DAC's drain equaliser moves from ckgd to ckp, the DAC reference gains a thirteenth feed unit (3 Vgs/rb plus 2 I0, the what-if of section 26), and the trim bench's error model reads the integration nodes at a fixed level of the StrongArm's inner nodes, takes its decision times about the searched code-16 threshold in a block run of its own, and asks its input transfer to rise over ±60 mV. The core was drawn again by the same script, whose only change is that xeqd's gate now lands on the ckp track of the precharge row.

The cause of the error model's miss at ff_hot was read from the trim bench's own block runs on the first attempt's extraction with the heavier reference (scratch replays of run g13, 2026-12-20), which save the integration nodes and the StrongArm's inner nodes. At the balanced state of code 31 the nodes' differential implied a threshold of 38.1 mV 100 ps before cks, 34.3 mV at cks and 32.3 mV at the old moment, 60 ps after it, while the search found 31.38 mV; the other codes moved alike, so the model's weights came out about 6% heavy against the transistors, and moments between 0.3 and 1.0 V of fall of the StrongArm's inner nodes below the supply read 1.44 to 2.62 mV at worst. Three effects were found on the way:

- **The equaliser on ckgd.** ckgd falls one inverter after ckgb rises, and on the first attempt's extraction at ff_hot the narrow drains began to move about 100 ps after cks rose, while the StrongArm was deciding (node probe of a trim round of the what-if with 13 feed units, 2026-12-21). xeqd then pulled the heavy side's drain, which sits lowest, towards the light side's, and each drain couples about 1.2 fF into its own integration node, so the kick followed the code. On ckp the equaliser comes on with the precharge, after the evaluation. The probes did not separate the equaliser's kick from the vdd paths' rise, which stays on ckgd, so the mechanism is read from the couplings and from the what-if runs below, where moving xeqd alone took the model's error at ff_hot from 2.04 to 1.51 mV by the old moment (replays of the block runs).
- **The StrongArm's sampling moment.** The input pair goes on passing the charge of its source node after the window, and the StrongArm follows the nodes for longer than the old moment, a fall of its inner nodes' mean to 0.74 V below the supply. The bench now reads the nodes when that mean has fallen to 0.7 V above vss. The level was chosen on the searched thresholds of the replays below, so the model's agreement there is not an independent check of it.
- **The middle search's history.** The model's latch offset came from a search of its own at codes 15 and 16. On the drawn core at ff_hot that search read code 15 at -0.36 mV against the trim search's -0.79 mV (the sign-off run's search rounds read again), and moved every code of the model by about 0.3 mV. The model now takes the trim search's own thresholds at those two codes, which also saves the middle search's runs.


The figures below come from `signoff sim` and `signoff run` on 2026-12-21, one ngspice thread a run. "What-if" rows simulate a copy of the first attempt's extraction with the gates of the named devices moved by an edit of the netlist, the wiring kept, and the DAC reference of 13 feed units, and their model figures were read again from the trim bench's saved block runs by a scratch script. "Drawn" rows come from the sign-off run of this attempt's last circuit commit, 614f443 (`signoff run signoff/core.toml` from 02:34 UTC, SIGNOFF PASS, and `signoff run signoff/slicer.toml` from 02:45 UTC, every row met but flow_setup_slow, which main misses too).

| Run | From | Corner | Figure |
|---|---|---|---|
| vdd paths and equaliser on ckp | what-if | ff_hot | range 27.25 and 39.62 mV, steps 1.71 to 3.09 mV, untrimmed -3.49 mV (search rounds read again) |
| vdd paths and equaliser on ckp | what-if | tt | 0 errors, 0.457 ns, 0.494 mW (decide) |
| equaliser removed | what-if | ff_hot | range 31.81 and 32.04 mV, steps 1.12 to 3.82 mV (search rounds read again) |
| equaliser on ckp | what-if | ff_hot | range 32.19 and 32.54 mV, steps 1.50 to 2.76 mV; model 1.51 mV at code 30 by the old moment, 0.405 mV at code 3 at the 0.7 V level |
| first attempt with 13 feed units | what-if of section 26 | ff_hot | model 2.14 mV by the old moment (trim bench), 0.611 mV at the 0.7 V level with the trim search's middle thresholds |
| decide | drawn | five corners | 0 errors, 0.356 ns at ff_cold to 0.574 ns at ss_hot, 0.494 mW at tt |
| trim | drawn | five corners | range 32.05 and 32.54 mV at ff_hot, 34.14 mV or more elsewhere, steps 1.31 to 2.89 mV, mean steps 2.08 to 2.34 mV, untrimmed +0.33 to +2.51 mV |
| trim, model | drawn | five corners | 0.232 (tt), 0.262 (ss_cold), 0.161 (ss_hot), 0.119 (ff_cold) and 0.442 mV (ff_hot) at worst; sensitivity 7.82 to 10.56 mVppd |
| mismatch | drawn | tt, 30 samples | offset sigma 7.69 mV, largest trimmed residual 1.134 mV (sample 16), larger step beside the best code 1.98 to 2.50 mV |
| wake | drawn | five corners | 48.7 ns at ff_cold to 80.7 ns at ss_hot, outputs 4.0 mV or less in power-down |
| noise | schematic with wire estimates | five corners | 0.389 to 0.593 mV rms, an estimate from .noise |
| core bench | drawn | five corners | resolve 0.252 to 0.410 ns, gain 4.65 (ss_cold) to 7.71 (ff_hot), drop 0.36 to 0.86 V, unit margins 102.9 mV or more, narrow-cascode margins 74.4 mV at ff_hot and 332 mV or more elsewhere, latch margins 104 mV or more |
| core bench, release | drawn | five corners | vcas back within 10 mV 55.7 to 68.7 ns after release at four corners; at ss_cold it settled at 0.56 V against 1.29 V before the pulse and did not come back (failure 6) |
| startup, loop, pdcurrent | bias schematic | five corners, ff_hot | 9982 ns at ss_cold, 0.360 at ss_cold, 1.46 uA |

The failures met on the way were these.

1. **Floating narrow drains.** With the vdd paths on ckp as well, the narrow drains floated through the evaluation and fell at rates set by their currents, and each kicked its integration node through about 1.2 fF of wiring: at ff_hot the range split into 27.25 and 39.62 mV and the untrimmed threshold moved to -3.49 mV. The vdd paths stay on ckgd.
2. **No equaliser.** Without xeqd the steps at ff_hot spread from 1.12 to 3.82 mV, over the specification's 3 mV. The equaliser stays, on ckp.
3. **Model at ff_hot.** The three effects above: the equaliser on ckp took the old moment's model error from 2.04 to 1.51 mV (replays), the 0.7 V level took it to about 0.4 mV, and the trim search's own middle thresholds took the remaining 0.3 mV shift out of it.
4. **Core bench at ff_cold.** The 34 evaluations in 33 windows of section 26 were a ckg edge in the preroll: the operating point left the clock gate's enable latch halfway, with ckg at 1.39 V in spite of its nodeset, until it fell 0.9 ns into the preroll. The core bench now counts evaluations from the first rising clock edge.
5. **vcas's running level.** The core bench read vcas's running level in the third cycle from the operating point, where at ff_cold vcas sat 34 mV above the level it settles to, so its release runs of 80 and 200 cycles never came back within 10 mV and the bench ran a 500-cycle run past its 30 minutes. The running level is now the settled end of the release run; at ff_cold vcas comes back within 10 mV of it about 58 ns after release, with an excursion of about 0.41 V. The bench prints the level before the pulse beside it, since at ss_cold the settled end is the level of a bias that did not restart (failure 6).
6. **No restart after a short pd pulse.** The core bench's release run at ss_cold, a pd pulse of one cycle, left vcas at 0.56 V against 1.29 V. A probe of that run showed the cause: in 2 ns the clamps raised pgate only from 0.46 to 0.66 V while ngate fell to vss, so at release pgate sat 0.63 V above ngate, under the 0.9 V at which the start-up fires, and the multiplier crept back from near zero current (ntail 0.19 V against 0.71 V 62 ns after release). The wake bench's longer power-down restarts it. It is open (slicer_pd_short_pulse in `signoff/pending`).

This attempt meets every row of the specification that main met before it, and decision_time (0.574 ns at ss_hot) and active_power (0.494 mW at tt) with them, on its extraction in a sign-off run, so it landed on main as the drawn core. It is the second of this plan's three recorded attempts. Its own design targets that stay open are listed in `signoff/pending` with their figures: the gain floor (4.65 at ss_cold), the narrow cascodes' margin at ff_hot (74.4 mV), the mean step's spread (11%), the untrimmed threshold (up to +2.51 mV), the wake and vcas release times, the StrongArm outputs' wiring and the DAC's window.

## 28. Margins of the Slicer architecture, section 5.5: attempts that did not land

Two changes of the drawn core were tried for the design margins, each on a branch of its own, and neither has landed, because each moved a row of the specification off its limit at one corner. Their full notes, with every run, stand on the branches.

The first cut the offset (branch offset-a1). The offset split (sampler note, section 3) put 89% of the variance in the input pair and 9% in the StrongArm's inputs, so both were scaled with W and L together.

| Pair halves | StrongArm inputs | Split at tt | Mismatch bench, sign-off seeds, second draw | Error model, worst |
|---|---|---|---|---|
| W=5 L=0.25 | W=4 L=0.2 | 4.59 mV | 5.11 mV, 3.24 mV | 0.537 mV at ss_hot |
| W=4.5 L=0.25 | W=4 L=0.2 | 4.89 mV | 5.18 mV, 4.22 mV | 0.661 mV at ff_hot |

Both sizes met the offset margins, the largest step's 2.7 mV and the narrow cascodes' 100 mV at every corner, and missed the specification's 0.5 mV on the error model. The model's thresholds lay 0.2 to 0.3 mV above the transistors' at most codes at ff_hot, and the two sizes moved the error in opposite directions at different corners, so the model's fit of the pair's bend from local gains near the threshold does not carry to the end codes of a resized pair. The cause was not isolated. It is open, and the fit must hold at every corner before the cut can land.

The second brought the DAC's window to the tail's (branch window-a1). The DAC's window switches moved to a NAND of ckg and ckp, and the core bench now times each window at its switch's threshold. The ratio came to 0.984 to 1.018 over the corners, but the DAC's charge then counted over a whole window, the common-mode drop at ff_hot deepened from 0.866 to 0.932 V, and the narrow cascodes' margin there fell to -4.2 mV. On the bias of this landing the trim bench read mean steps of 1.98 to 2.49 mV (23% spread), a largest step of 3.40 mV and a model error of 0.80 mV at ss_cold (run build/work/trim_m1 of branch margins-a1). The DAC reference was then fitted again to the steps of that run and the bias's own currents (a PTAT share of 1.6 I0 and 0.6 of the flat current on six diode units, branch refit-a1). The four corners other than ff_hot came to mean steps of 2.10 to 2.28 mV with the largest step 2.61 mV and model errors of 0.453 mV or less, but at ff_hot the search placed most codes on its design line in 898 cycles and the model missed by 1.95 mV, since the heavier DAC current at ff_hot deepened the drop further (run build/work/trim_r1 of that branch). The trim search's gain readings, which missed code 31 at ss_cold on the first of those runs, are now taken again about the found threshold when a prediction misses. It is open, and the DAC's window needs the drop at ff_hot brought back, by the DAC reference's own law or by a tail that follows the capacitance (Slicer architecture, section 5.1), before it can land.

Two more changes were tried and did not land. The window drivers' untimed edges sized to their loads, and the DAC's units at two thirds of their current behind a 1 to 1 divider, took the extraction at tt to 0.467 and 0.446 mW, but each moved the trim bench's model error at ff_hot past 0.5 mV (power design note, sections 4 and 5, branch power-a1). The error model was then read again on the saved trim runs (branch model-a1). At ff_hot the StrongArm remembers its previous decision: one boundary in the node difference, the input and the previous decision separates every trial within 2 mV of the thresholds, with a memory of 0.80 mV at the input on the landed core and 0.38 mV on the offset cut. A threshold search that brackets some codes after a 0 and others after a 1 therefore reads them up to half the memory apart, which is why small changes of the core move the model's error at ff_hot by 0.2 mV or more. A model with the latch's tilt and memory fitted from the search's decisions met 0.4 mV at every corner on the offset cut, but read 0.444 mV at ff_hot on the landed core, and it takes the latch's offset from the decisions of every code rather than from codes 15 and 16 alone, which leaves less of the comparison independent, so it has not landed. The latch's memory at ff_hot, or a search that reads every code after the same previous decision, is the next thing to mend, before any of the changes above.

The DAC's window on the NAND was last tried with the offset cut's larger devices, whose capacitance takes part of the drop at ff_hot back, and two refits of the DAC reference (branch window2-a1, its section 30). The narrow cascodes' margin at ff_hot came to 50.9 mV and the DAC window ratio to 0.990 to 1.037. The step followed the DAC's unit current within 0.9% at every corner, but the slow corners sat 13% (hot) and 18% (cold) above the fast ones at the same temperature, tracking the drop, so no blend of I0 and vgs/rb brings the mean step's spread under about 17%, and the largest step at ss_cold reached 2.97 to 3.10 mV. That spread needs a current that follows the node capacitance (Slicer architecture, section 5.1), not a refit of the reference.

## 29. StrongArm short of drive at fast transistors, 1.71 V and 100 C

The sign-off corners paired fast transistors with 1.89 V only, so the lowest level of the integration nodes that the stated ranges give, at fast transistors, 1.71 V and 100 C, had never been simulated. The decide bench there (`signoff sim signoff/slicer.toml decide --corner ff_hot --at vdd=1.71`, commit d871221, 2026-12-22) read 57 of 127 wrong decisions at code 16, whose searched threshold was 9.76 mV, and the same bench at ff_hot on 8 mismatch samples read bands of 0.5 to 3 mV over which the slice keeps its previous decision (run decide_ffhot_base on commit a4d119b).

A probe of the PRBS deck at code 15 (scratch deck from the bench's sources, extracted core) showed the cause. The nodes sat at 0.96 V at the clock edge, the StrongArm's inputs drew them down a further 0.13 V as its tail turned on, and at about 0.8 V an input device of W = 3 um and L = 0.15 um carries some 50 uA at that corner (DC sweep of the device, 84 uA at a gate of 0.8 V against 288 uA at 1.0 V). The lower output had reached only 0.75 to 0.77 V when cks fell 0.44 ns after rising, so the SR latch saw no set or reset and kept the previous decision. At ff_hot the same mechanism, with the nodes 0.14 V higher, left the losing output at 1.5 V and read as the memory of section 28.

Three changes were tried, each on a branch of its own.

| Branch | Change | Result |
|---|---|---|
| kick-a1 | integration capacitors' bottom plates on cks, so that its rising edge lifts both nodes by about the latch's own kick; cks reaches them on a met4 strap from the x = 0 lane | 0 errors at every crossing of tt, ss_hot and ff_hot and on the 8 samples at ff_hot, band 0 to 0.5 mV, 0.458 ns at fast, 1.71 V and 100 C; trim at ff_hot 34.49 mV of range and steps of 2.12 to 2.34 mV; but the error model read 0.514 mV at code 0 at ss_cold (run trim_k1) |
| kick-a2 | capacitors back on vss, an NMOS of W = 2 um and L = 0.6 um on each node with its gate on cks in the StrongArm's n row, whose channel forms only where the node sits low | on its extraction intp and intn carried 9.85 and 9.75 fF and outn 0.6 fF more than outp, and a PRBS deck at code 15 about 0 mV read 0.62 ns at tt and no change of decision at ss_cold, whose code-15 threshold had moved below -5 mV (scratch probes of the bench's sources); the devices on the previous extraction without their wiring read the error model 0.548 mV at ss_cold (scratch netlist, trim bench) |
| kick-a3 | kick-a1's circuit, the model reading the nodes when the StrongArm's inner nodes have fallen to 1.0 V, and the core bench's latch search fixed twice | landed |

On kick-a1 the 0.7 V reading level of the model, chosen on the previous core, read the ss_cold thresholds up to 0.51 mV off. Replays of that run's saved search rounds at levels from 0.3 to 1.2 V (a scratch script outside the project) gave 0.36, 0.21 and 0.18 mV at 1.0 V at ss_cold, tt and ff_hot, and the level was taken there, so only ss_hot and ff_cold check it independently (trim bench, run trim_k3: 0.373 and 0.195 mV).

The core bench's latch search then stopped at ss_cold in two ways, each a fault of the search that the capacitors on cks exposed.

1. **A family bound passed by the condition's own reads.** At 55% duty the latch input at the threshold lay 3.5 mV above the codes' at ss_cold, so the duty condition's own decisions of 0 passed the codes' upper bound, and the search kept reading between two bounds that both lay below the offset. A family bound that the condition's own reads pass is now dropped, and the side opens by the search span from the condition's own bound.
2. **A blurred crossing wider than the tolerance.** At ss_cold code 14 decided 1 at 0.286 mV and 0 at 0.430 mV, and repeated reads at 0.358 mV gave both decisions, so the slice keeps its previous decision over about 0.14 mV there. The search took the crossing whole but kept it open, and read the same input until its rounds ran out. It now resolves a crossing blurred by less than its BLUR, as the trim search does.

The capacitors add 3.4 fF of wiring to cks, most of it the met4 strap over the lanes, and 0.26 and 0.23 fF to intp and intn, and the supply power at tt rose from 0.478 to 0.492 mW (decide bench on branch kick-a1). The untrimmed threshold moved up by about 1.2 mV at every corner, and the largest step at ss_cold from 2.85 to 2.91 mV.

The clean-clone CI run of commit 5c3114f from 11:58 UTC on 2026-12-22 (`.ci/run`, exit 0) ended SIGNOFF PASS on both configurations, the slice with all 28 of its rows. The table gives the figures of this section's repair from that run.

| Bench | Corners | Figure |
|---|---|---|
| decide | 12 crossings of tt, ss_hot and ff_hot | 0 errors at each, 0.339 to 0.582 ns, 0.458 ns at fast, 1.71 V and 100 C |
| decide | ff_hot, 8 samples | 0 errors on each, bands of 0 to 0.5 mV |
| decide | five corners | 0 errors, 0.339 ns at ff_cold to 0.582 ns at ss_cold, 0.492 mW at tt, bands of 0 to 1 mV |
| trim | five corners | range 34.49 and 34.55 mV at ff_hot and 35.1 mV or more elsewhere, steps 2.05 to 2.91 mV, mean steps 2.23 to 2.41 mV, untrimmed +0.74 to +3.93 mV, model 0.163 to 0.373 mV |
| mismatch | tt, 30 samples | offset sigma 6.18 mV, largest trimmed residual 1.111 mV (sample 6) |
| core bench | five corners | resolve 0.238 to 0.405 ns, latch margin to the fall of cks 0.226 to 0.424 ns, latch inputs 368.4 mV or more above their threshold, narrow cascodes 90.2 mV at ff_hot |

This third attempt landed on main. It meets every row that main met before it, at the corners where it met them, and the three new rows of the specification.
