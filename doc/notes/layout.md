# Core layout note

## 1. Design

The core (window, sampler, trim DAC and StrongArm) is drawn as one flat cell, `slicer_core`, by one gdstk script, `layout/slicer_core.py`. The script reads every device size from the five circuit files at run time and places each device by its instance name, so a change of width, length or unit count needs no second entry. It stops with an error if a device of the circuit is not drawn, if a port has no label, or if two shapes of different nets on one layer come closer than that layer's spacing. `make layout` writes `build/layout/slicer_core.gds` and `make layout-plot` redraws `doc/plots/core_layout.png`.

Devices are drawn as strips of fingers on one diffusion. Every source and drain column has its own contact column, li strap and met1 strap, and the straps run vertically to horizontal met2 tracks. Gates of one net in a run of fingers share a poly bar, and runs next to each other sit on different bar levels, 460 nm apart. Rows of strips are joined by met3 lines. The MIM top plates and the cascode drains of the DAC, which rise over the bit buffers and S2 to S1, are on met4.

## 2. Floorplan

The rows follow from the bottom up as the table lists. The core is 38.4 um wide and 67.0 um tall (2573 um2), the unit array setting the width. The rows that carry the switching nets and the integration nodes (S1, the window, the input pair and the StrongArm) lie next to one another, and the rows whose nodes move little (tail units, DAC units and cascodes) lie further out.

| Rows | Contents | Notes |
|---|---|---|
| tail | 23 tail units in two facing rows of 12 and 11 fingers with aligned columns | every strap runs through both rows, tl rises in the group 3 slot and through the unit array between the g2 and d3 lines |
| DAC units | 32 units in eight rows of four, a dummy at each row end, a tap column on the centre line | four pairs of facing rows, one ndac gate band between each pair |
| cascodes | cascode and twin cascode of each group, folded in fingers of at most 1.68 um, packed in group order | g and d on channel tracks, then on met4 up to S1 |
| bit buffers | both inverters of each group, p below and n above one channel | trim labels on their met3 lines |
| S2 | side switches of each group, `intp sg intn` and `intn sd intp` | gate bars face the buffers, intp and intn on end columns only |
| S1 | vdd paths and window switches of each group, `sg g vg vdd vd d sd`, one column of 3.32 um a group | gate levels win, win2, an empty level and winb, from the diffusion up towards the window |
| jogs | met3 bridges of intp, intn and tl | |
| window | one row of CMOS pairs with shared poly, gate contacts on five li tracks in the band | right of the intn line, its exits clear of the tl line at x = 4.13 um and of the MIM at x = 5.7 um |
| input pair | `dummy | xpa xpa xna xna xnb xnb xpb xpb | dummy | xsw` | vss, intp, cs, intn, vss tracks over the diffusion |
| precharge | `xprp | xeq | xprn`, MIM capacitors outward of x = -5.7 and +5.7 um | |
| StrongArm | n row `xnp | xinp xinp xtail xtail xinn xinn | xnn`, p row `xpp | resets | xpn`, one channel between them | channel tracks tail, vss, dp and dn, outn, outp, dp and dn again, vdd |

The DAC switch stack is laid out from S1 upwards and then turned over, so that the S1 clock tracks lie directly below the window. win, winb and win2 drop 4 to 5 um to them, against about 24 um past the tail, the bit buffers and S2 in the first cut. The window order is `ckp | cksb | cks | d1 d2 d3 d4 dly | win NOR | dlyb | winb NAND | win2`.

Groups are ordered h, 0, 1, 2, 3, 4 from left to right, with the half-step group 4.47 um left of group 0 (section 5), and the groups right of the centre line are drawn mirrored. Each group keeps one free met3 slot 1.525 um from its edge, through which the intp and intn lines reach S2 (groups 1 and 2) and tl passes the DAC rows (group 3).

## 3. Grid

Every coordinate is an integer number of nanometres on the 5 nm grid. The poly pitch is L + 310 nm (460 nm at L = 0.15 um), and the met1 straps of the fingers therefore fall on the same pitch. met2 tracks and gate bar levels are 460 nm apart, met3 lines at least 640 nm. The window uses a 440 nm li pitch in its gate band, which leaves room for the poly pads of neighbouring gates on adjacent tracks.

## 4. Matching

The input pair is an ABBA strip of eight fingers of W = 2 um (xpa, xna, xnb, xpb, two fingers each) with shorted dummies of the same finger at both ends. Since a dummy's gate, source and drain are all on vss, it sits on a diffusion of its own. intp and intn lie on tracks of equal length, each between the cs track and a vss track. The common centroid holds in x for both sides, and the drain columns of both sides are inner columns of equal area.

The DAC units are placed about the centre line as the table shows. Each row is read from left to right as the outer left, inner left, inner right and outer right positions, and every group is mirrored about the centre line. The two units of group 1 are placed on a diagonal, which centres that group in both x and y.

| Row | Outer left | Inner left | Inner right | Outer right |
|---|---|---|---|---|
| 0 | 4 | 3 | 3 | 4 |
| 1 | 3 | 4 | 4 | 3 |
| 2 | 4 | 2 | 2 | 4 |
| 3 | 1 | 4 | 4 | 0 |
| 4 | h | 4 | 4 | 1 |
| 5 | 4 | 2 | 2 | 4 |
| 6 | 3 | 4 | 4 | 3 |
| 7 | 4 | 3 | 3 | 4 |

Every unit has a diffusion of its own, all in the same orientation within a half, so every unit sees the same neighbours. The MSB group takes the outer positions in four rows and the inner positions in the other four.

intp and intn are drawn as mirror images about x = 0: their met3 lines at -1.38 and +1.38 um, the precharge, MIM and latch connections, and the jogs to the DAC slots at -1.765 and +1.765 um. cks rises on x = 0 between them. The StrongArm's input pair, cross-coupled pairs and reset strip are mirror images too, and a second dp and dn track above the outputs gives outp and outn the same neighbours. Two measures keep the two nodes' loads equal:
- the side switches are drawn with intp and intn on end columns only;
- the cks track from the window reaches 640 nm past the intp line, so that it crosses both lines alike.

## 5. Extraction

The table gives the wiring capacitance of the key nets in the netlists that `signoff extract signoff/core.toml slicer_core` wrote on 2026-12-19, for the first cut of the floorplan (09:10 UTC) and for the present one (09:46 UTC, run x4). Each figure is the sum of every extracted capacitor that touches the net, coupling capacitors included. The last column gives the target of each net.

| Net | First cut (fF) | Present (fF) | Target (fF) |
|---|---|---|---|
| win | 13.0 | 10.8 | 5 or less |
| winb | 13.6 | 10.2 | 5 or less |
| win2 | 12.1 | 9.7 | 5 or less |
| cks | 7.5 | 6.9 | 4 or less |
| ckp | 7.2 | 7.2 | 4 or less |
| ckg | 3.4 | 3.4 | 3 or less |
| d1, d2, d3, d4 | 1.6, 1.5, 2.9, 1.8 | 1.6, 1.5, 2.9, 1.8 | 1.5 or less each |
| dly, dlyb, cksb | 2.9, 1.8, 1.6 | 2.9, 1.8, 1.6 | 1.5 or less each |
| switching nets together | 70.8 | 62.3 | 35 or less |
| intp | 16.6 | 14.9 | 8 or less |
| intn | 17.5 | 15.6 | 8 or less, within 2% of intp |
| outp | 5.4 | 5.4 | 3 or less |
| outn | 5.5 | 5.5 | 3 or less |
| tl | 16.1 | 23.1 | |
| all wiring (slicer_core.wiring_fF) | 305.0 | 314.0 | |

The coupling between the DAC clocks fell from 3.7 to 2.7 fF for winb and win2 and from 0.8 to 0.3 fF for win and winb, and stayed at 2.7 fF for win and win2, which move in the same direction. intn carries 4.4% more than intp, mostly from the ckp line, which passes under the met4 strap of the intn capacitor. A ckp stub under the intp strap brought the difference to 3.6% for 0.7 fF more on ckp and was not kept. tl gained 7 fF with the 23 um line down to the tail units.

Most of what remains on the DAC clocks lies in S1 itself. Each of win, win2 and winb reaches twelve gates spread over the 20 um of the S1 row on one met2 track, and the winb fingers reach the far gate level past the win2 bars. Other level orders, a fifth level that keeps every clock track two levels from the next, and a vdd track on the empty level were tried. Each changed the sum of the three nets by less than 0.5 fF or raised it, because the coupling they remove reappears on the nearer supply or on the longer fingers. The integration nodes keep their S2 track across the same 20 um, about 4 fF each of coupling to the sg and sd nodes of the twelve S2 strips, and 1.9 fF each beside cs in the input pair.

### Real and twin nodes of the DAC

Every DAC group has a real node g (the cascode drain, with its current) and a twin node d (an off cascode), and the window switches and side switches repeat behind each as sg and sd. With the bit high, g and sg hang on intp and d and sd on intn, and the other way round with the bit low. Both follow the integration nodes down by about 0.45 V in the window, so any difference between the real and the twin side in capacitance to a net that does not follow them moves charge from one integration node to the other at every code change of that group. The table gives (g + sg) less (d + sd) in capacitance to such nets, from the extraction of each layout (`signoff extract`, then a sum over the extracted capacitors, 2026-12-19). The half-step group's nodes rest on their vdd paths while trimh is low, so for groups 0 to 4 they count among the quiet nets; the half-step group itself is given for trimh high.

| Group | Second cut (fF) | Balanced (fF) | Present, compensated (fF) |
|---|---|---|---|
| 0 | +1.221 | +0.019 | -0.212 |
| 1 | -0.053 | -0.002 | +0.135 |
| 2 | +0.376 | -0.012 | +0.307 |
| 3 | +0.181 | +0.004 | +0.462 |
| 4 | +0.785 | +0.007 | +0.905 |
| h (trimh high) | +0.981 | -0.003 | -0.756 |

In the second cut the half-step group stood 270 nm from group 0, and g0 carried 1.30 fF more coupling to the half-step nodes than d0 did, so the LSB delivered about half its weight (trim bench at ss_hot, first balanced layout: 0 to 1 step 1.49 mV against 3.1 mV a unit in the other groups). The half-step group now stands 4.47 um from group 0, which leaves 0.23 fF of that difference, and a met4 stub below the riser of the lighter node brings each group within 0.02 fF (the Balanced column).

The balanced layout then read a 15 to 16 step of 4.50 mV against a mean step of 3.05 mV at ss_hot (trim bench, 2026-12-19 11:47 UTC). Threshold searches at codes 0, 1, 15, 16 and 31 on copies of that extraction with groups of capacitors removed (scratch runs outside the project, the slice testbench of `uvea.bench`, ss_hot) located it:

| Extraction | 15 to 16 step (mV) | Mean step (mV) |
|---|---|---|
| complete | 4.39 | 3.04 |
| without any wiring | 2.90 | 2.92 |
| without the wiring of g, d, sg and sd | 2.53 | 3.04 |
| without the wiring of the DAC's nets | 2.53 | 2.94 |
| without the wiring of intp and intn | 2.90 | 3.12 |
| without the clocks' wiring | 4.17 | 2.79 |
| without the c nodes' wiring | 5.81 | 3.09 |

The excess is 1.35 mV at ss_hot, 1.53 mV at tt and 1.51 mV at ff_cold (same searches). The wiring of a group node is about 3.4 to 4.7 fF whatever the group's size, against device capacitance that grows with it, and the real node starts the window below the twin by the vdd path's drop (26 mV in group 0, 115 mV in group 4 at ss_hot, read from the slice's waveforms). The likely cause is that this wiring does not scale with the drop as the devices do, so the two no longer cancel as they do on the schematic and the large groups deliver more charge per unit; no run isolated that mechanism. The charge is taken back by leaving each group's real node heavier than its twin by the amounts of the Present column, found by threshold searches and trim benches at ss_hot, tt and ff_cold, since a heavier real node lowers a group's weight by about 1.1 mV per fF at ss_hot. The amounts depend on the window's timing and were set again after the window was lengthened (signal-path failure notes, section 19). The half-step group's twin is left 0.76 fF heavier, which raised the half step from about a third of the mean step to 0.38 to 0.48 of it in the trim bench at tt, ss_hot and ff_cold (a copy of the project before the window change, 2026-12-19 12:59 UTC). The half-step group's offset on group 0 is 0.23 fF larger with trimh high than with it low, about 0.25 mV on the half step at code 15.

## 6. Checks run

The table lists what was run on the present layout on 2026-12-19, each from a clean build of the script.

| Check | Command | Result |
|---|---|---|
| DRC, Magic full rules and the kit's KLayout deck | `signoff run signoff/core.toml --only drc,lvs,pex` | 0 errors |
| LVS, netgen | same run | match |
| extraction, capacitance only | same run | area 2573.2 um2 |
| planted fault `layout_ckp_open` | `signoff run signoff/core.toml --only faults` | caught by lvs |

Each primitive (nfet and pfet strips with one strap per finger, gate contacts, taps, the MIM capacitor, via1 to via3) and each block (StrongArm, sampler, window, DAC) was first drawn as a test cell of its own and passed the same three checks with a configuration of its own before the core was assembled.

The slice configuration now lists the drawn core, so every whole-slice bench but noise simulates its extraction. Before that change the decide bench was run on the extracted core with a copy of the configuration whose core cell named the drawn layout, one corner a run. The table gives the schematic (run decide_tt6_sch), the first cut (runs decide_tt7, decide_ssc5 and d_ssh0) and the second cut (runs d_tt2, d_ssc2 and d_ssh2); the third attempt and the present layout are in the second table and in the signal-path failure notes, section 18.

| Figure | Schematic, tt | First cut, tt | First cut, ss_cold | First cut, ss_hot | Present, tt | Present, ss_cold | Present, ss_hot |
|---|---|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| decision_time_ns (at most 0.8) | 0.458 | 0.647 | 0.880 | 0.860 | 0.643 | 0.841 | 0.850 |
| power_mw (at most 0.5) | 0.448 | 0.590 | 0.502 | 0.545 | 0.583 | 0.498 | 0.538 |
| threshold_mv at the chosen code | -1.26 (code 15) | -0.29 (code 15) | -0.64 (code 15) | -0.73 (code 15) | +1.72 (code 15) | +1.37 (code 15) | +1.19 (code 15) |

The second cut missed the decision time at ss_cold by 41 ps and at ss_hot by 50 ps, and the active power at tt by 83 uW. Against the first cut it gained 39 ps at ss_cold, 10 ps at ss_hot and 4 ps at tt, and 7 uW at tt.

With the balance and compensation stubs of section 5 and before the window was lengthened, the decide bench on the slice configuration (`signoff sim signoff/slicer.toml decide`, one corner a run, 2026-12-19, tt and ss_hot at 12:24 UTC, ss_cold at 12:38 UTC) read the first row of the table below. The second row is the present circuit, with d1 and d2 at L = 0.2 um for the offset sigma (signal-path failure notes, section 19), from the same bench at 13:43 UTC; the sign-off run of the README gives every corner.

| Layout and circuit | tt: decision_time_ns, power_mw | ss_cold: decision_time_ns, power_mw | ss_hot: decision_time_ns, power_mw |
|---|---|---|---|
| stubs, short window | 0.644, 0.580 | 0.840, 0.495 | 0.851, 0.535 |
| stubs, long window (present) | 0.673, 0.599 | 0.869, 0.513 | 0.892, 0.551 |

Every run had 0 errors. The drawn core therefore misses decision_time at both slow corners and active_power at tt after three attempts, and both rows stand in signoff/pending with these figures.

To find which wiring costs the most, the prbs deck of the decide bench at ss_cold (run d_ssc2) was cut to 60 ns, which holds eight decision changes, and run with ngspice on the schematic core, on the extracted core, and on the extracted core with the capacitors of the named nets removed (runs sens, 2026-12-19). The table gives cks as the delay from the clk edge to its rise, the decision time as the worst of the eight changes, and the supply power over the run.

| Core | cks (ps) | Decision time (ps) | Power (mW) |
|---|---|---|---|
| schematic | 304 | 603 | 0.376 |
| extracted | 458 | 837 | 0.494 |
| without the wiring of outp and outn | 455 | 749 | 0.483 |
| without outp, outn, dp, dn and the latch tail | 454 | 739 | 0.477 |
| without cks | 420 | 799 | 0.477 |
| without cksb | 424 | 797 | 0.488 |
| without d3 | 402 | 836 | 0.468 |
| without ckg | 436 | 820 | 0.481 |
| without dly | 457 | 869 | 0.480 |
| without ckg, d1, d2, d3, cksb and cks | 305 | 849 | 0.424 |
| without win, winb and win2 | 455 | 836 | 0.460 |
| without intp and intn | 452 | 854 | 0.489 |

The StrongArm's outputs and the latch clock path set the decision time: 11 fF on outp and outn cost 89 ps, and the 1.6 fF on cksb, which the L = 0.3 um stage drives, cost 40 ps. The wiring of the delay chain costs more power than its charge accounts for (26 uW for the 2.9 fF on d3, 70 uW for the 18 fF from ckg to cks). The likely cause is the slower edges of the small chain inverters, through which the stages after them conduct, but that current was not measured apart. The DAC clocks cost 34 uW and no decision time. Removing the wiring of dly or of the whole chain makes the decision slower, since the window then ends earlier against cks and less charge is integrated, so the chain's two branches must be trimmed together.

## 7. Design failures met while drawing

1. **Latch-up reach in the unit rows.** Magic's LU.2 flagged the inner units, more than 15 um from the taps at the ends of the 42 um rows. A tap column on the centre line of every unit row fixed it.
2. **MIM halo.** The capm of a MIM must be 1.34 um from any other met3 (capm.11) and its bottom plate 1.2 um (capm.2b). The first capacitors sat beside the tail node's met3 line. They moved up, then out to x = 5.7 um, which clears every met3 line of the sampler.
3. **via2 next to capm.** The bottom plate's via2 to vss lay 5 nm from the capm (capm.8). The capacitor was raised 200 nm.
4. **met1 area on narrow fingers.** The straps of internal columns of W = 0.42 um fingers, which reach no track, were under the 0.083 um2 minimum. Every strap is now at least 330 nm long.
5. **Poly around a gate contact.** Bars of single fingers 270 nm wide left 50 nm of poly beside the licon, against 80 nm in one direction (licon.8a). Such bars are 330 nm wide.
6. **Select layers beside taps.** Pieces of nsdm and psdm narrower than 380 nm at row ends (nsdm.2, psdm.2) are now merged into their neighbour, and the 20 nm gap between the selects of the two tail rows is filled.
7. **Window wiring.** The first window put n and p rows on either side of a channel of eight met2 tracks, and every input ran on a met3 line across the block. Its nets carried 60 fF in the block's own test. The window is now one row of CMOS pairs with shared poly and inputs on li, at 26 fF in the same test.
8. **Band straps short of the diffusion.** Drain straps across the window's band stopped 100 nm into the diffusion, short of the strap of a W = 1.3 um finger, which opened d3 and d4 in LVS. Band straps now run to the middle of the diffusion.
9. **Same-net met3 pads.** Two via2 pads of one net 575 nm apart left 235 nm of met3 space. Jogs are met3 bridges as tall as the pads.
10. **intp and intn lines beside the bit buffers.** The lines started 90 nm above the tb lines of the buffers. The jog level moved up 460 nm.
11. **mcon enclosure at li exits.** A 260 nm met1 pad left 45 nm of enclosure on both long sides (met1.5). The pad is 290 nm wide.
12. **Opposite clocks side by side.** winb and win2, which switch in opposite directions, were on adjacent S1 gate levels with 3.35 fF between them. An empty level between them brought that to 2.5 fF.
13. **Systematic offset from the side switches.** The first S2 strip, `intp sg intn sd intp`, gave intp two end columns and intn one shared column in every group, about 1.7 fF more junction on intp. The decide bench at tt read -5.2 mV against -0.3 mV on the schematic. The side switches are now two strips per group with both nodes on end columns. The cks jog and the tail's bias line were mirrored, and the window moved clear of the intn line. The same bench then read +4.1 mV against -1.2 mV on the schematic of that day, and intn still carries 0.6 fF more wiring than intp, mostly where its S2 straps cross the sg and sd track.
14. **Sizes that moved while drawing.** The DAC units went from L = 6 to L = 5, the switches of groups 3 and 4 widened, the cascodes grew with the group current, the tail became units of W = 3 L = 1.5 (27 of them for a while, 23 now), and the window gained the dlyb inverter. Each change stopped the script or failed LVS. Row heights now follow the widest strip of each row, and cascodes are folded and packed.
15. **Window exits between the tail line and the MIM.** Once the window sat between the tail and the input pair, the tail's met3 line at x = 4.13 um and the right MIM's bottom plate from x = 5.56 um crossed its exits. ckp leaves at the left end, x = 3.145 um, below the MIM. cks leaves right of the tail line and goes only as far as the window's vdd rail. The winv topology needed a fifth li track.
16. **A change of topology under the script.** The window went from five inverters to a shorter chain with winv and back again within the hour, and the planted fault's build failed on the circuit of the moment. The script held one plan per topology until the circuit settled on five inverters. The winv plan has been removed, and the script stops with an error when the window's devices match no plan.
17. **tl line across the DAC rows.** With the tail below the unit array, the tl line at the switch column (x = 4.13 um) ran into the d3, tb3 and b3 lines and then into the c4 line of the unit array. It now takes the group 3 slot down to the cascode vss track and crosses there to x = 3.425 um, between the g2 and d3 lines.
18. **met3 area in stacked vias.** The met4 risers of g and d stack via3 on via2, and the met3 between them, 340 by 370 nm, was under the 0.24 um2 minimum (met3.6, 24 places in KLayout and 72 in Magic). That met3 is now 720 nm tall.
19. **Deeper S1 gate levels.** winb on level 5 put its met1 gate pads on the g and d straps that cross the S1 gate levels, which the script's spacing guard refused. A row 460 nm taller with the clocks on levels 0, 2 and 4 cleared it but saved less than 0.5 fF over the three clocks, so the four levels were kept.
20. **A vss track between the outputs.** A vss track between outn and outp in the StrongArm channel brought their coupling from 1.55 to 1.05 fF but raised the sums of outp and outn by 0.15 and 0.35 fF, because only part of their coupling lies between the two tracks. The channel was left as it was.
21. **Real and twin DAC nodes unequal.** The first cut put up to 0.92 fF more on a group's real node than on its twin, and the trim bench at ss_hot on its extraction read steps of 0.63 to 11.2 mV. The second cut left the same differences, with steps of 1.33 to 4.78 mV and a half step of 0.03 mV at code 16 (trim bench at ss_hot, 2026-12-19 11:27 UTC, a copy of the slice configuration with the layout). Each group's lighter node now has a met4 balance stub below its riser (section 5).
22. **Half-step nodes taken for moving nodes.** The first balance counted the half-step group's nodes with the nodes that follow the integration nodes. While trimh is low they rest on their vdd paths, and g0 carried 1.3 fF more coupling to them than d0, so the LSB gave 1.49 mV against about 3.1 mV a unit (trim bench at ss_hot, 11:37 UTC). The half-step group moved 4.2 um away from group 0 and the balance counts its nodes as quiet for groups 0 to 4.
23. **Large groups heavy on the extraction.** With every group balanced, the 15 to 16 step read 4.50 mV against a mean of 3.05 mV at ss_hot, which threshold searches on stripped copies of the extraction traced to the wiring of the group nodes (section 5). The real nodes of groups 1 to 4 are left heavier than their twins by amounts found by threshold searches, and rb was lengthened from 141 to 163 kohm, since the extracted core's steps came out about 10% larger than the schematic's.

## 8. Steered-tail core

`layout/slicer_core.py` now draws the core of the steered tail, the divider DAC and the window block that makes ckgb, ckgd, ends, cks and ckp from ckg. Sections 2 to 7 describe the previous core, which the script no longer draws. `doc/plots/core_layout.png` shows the present core (section 8.6). The primitives of section 1 (strips, taps, contacts, vias, the MIM capacitor, the checks for undrawn devices, unlabelled ports and shapes too close) are kept, and the placement is new.

### 8.1 Rows and lanes

Every row is drawn the same way up, with its gate levels below the diffusion and one met2 track for each net of its columns over and above it. A net that lands on more than one track or gate level rises on a met3 lane of its own. Rows side by side share a frame origin and form a band, and the StrongArm with the window drivers is a pair of bands that face each other across one channel.

The script draws the core twice. The first pass places the strips and the lanes. The second draws every row again with its gate levels and tracks packed about those lanes, so nets whose spans are apart share a level or a track, and two neighbouring gate runs of one strip never share a level. In the facing bands the net of an n column takes a lower track than the net of any p column within a strap pitch of it, because the n strap runs up to its track and the p strap down to its own. Tracks of nets with p columns also clear the n diffusion, and tracks of nets with n columns clear the p diffusion. The script stops if the columns leave no such order. Each lane is placed at the free x that adds the least track length to its net, and lanes of switching nets stand at least 1.28 um apart. A strip whose devices differ in finger width or length is drawn in pieces, each on a diffusion of its own, so a change of one device's width needs no edit of the script.

Nets given as one entry of a band's track order share that track whatever their spans, which the DAC drains and tl use in the precharge band. In the facing channel a track without a lane or rail ends at its via1 pads, 160 nm past its last column, so two nets whose end columns stand one poly pitch apart can share a track with the 140 nm met2 spacing between them, as the StrongArm's dp and dn do.

### 8.2 Floorplan

The rows follow from the bottom up as the table lists. The core is 58.4 um wide and 51.9 um tall (3033 um2), the unit array setting the width.

| Rows | Contents |
|---|---|
| DAC units | 40 units of W = 0.42 um and L = 8 um in ten rows of four, interleaved about the centre line as in the second table, a dummy at each row end and a tap column on the centre line |
| side switches | one strip a group, `sp xsp g xsn sn`, and the half-step strip `sp xsph gh xvdh vdd`, on a 3.2 um group pitch |
| bit buffers | an n row and a p row, both inverters of a group in one strip below that group's side switches |
| cascodes | the three wide cascodes and the narrow cascode of each side in one strip, `vdd sp vdd sp dp` and its mirror image `dn sn vdd sn vdd`, gates on vcas |
| input pair | `xrpa xrpa | dummy | xpa xpa xna xna xnb xnb xpb xpb | dummy | xrna xrna` |
| precharge band | tail units and tail switches on the left, then the precharge row `xvp xwp | xprp | xeq | xeqd | space | xprn | xwn xvn`, xeqd on the centre line |
| StrongArm, n side | window n devices `xpin | xe4nb xe4na | xe3n xe2n | xe1n | xgbn | xckna xcknb | space` on the left, then `xcsna xcsnb | xnp | xinp xinp xtail xtail xinn xinn | xnn | space` |
| StrongArm, p side | flipped over the shared channel, window p devices `xpip | xe4pb | xe4pa | xe3p | xe2p | xe1p | xgbp | xckpb | xckpa` on the left, then `xcspa xcspb xcspb xcspa | xpp | resets and equalisers | xpn | space` |

The unit rows are read from left to right as the outer left, inner left, inner right and outer right positions. Groups kp and kn are the keepers of sp and sn.

| Row | Outer left | Inner left | Inner right | Outer right |
|---|---|---|---|---|
| 0 | 4 | 3 | 3 | 4 |
| 1 | kp | 4 | 4 | kn |
| 2 | 3 | 4 | 4 | 3 |
| 3 | kn | 2 | 2 | kp |
| 4 | 1 | 4 | 4 | 0 |
| 5 | h | 4 | 4 | 1 |
| 6 | kp | 2 | 2 | kn |
| 7 | 3 | 4 | 4 | 3 |
| 8 | kn | 4 | 4 | kp |
| 9 | 4 | 3 | 3 | 4 |

The cks driver stands at the left end of the StrongArm's rows, beside its tail, and an empty space of the same width at the right end keeps the StrongArm centred on x = 0. A 1 um space at the right end of the window's n row brings its devices under the p devices of the same nets, so the facing channel packs the window's nets onto three tracks fewer. outp and outn leave the core on their lanes next to the StrongArm. The tail units and their three switches share the precharge band, so tl stays on one track. The DAC's window switches (on ckgb), its vdd paths and its drain equaliser (on ckgd) are PMOS of W = 0.42 um and share the precharge row's n well. xvp and xwp form one strip `vdd dp intp` at the left end of the row, xwn and xvn its mirror image at the right end, and xeqd stands on the centre line with a space as wide as xeq on its right, so dp and dn are exact mirror images of each other. The narrow cascodes stand innermost in the cascode row, 0.56 um apart, and their drains rise to the precharge row on lanes beside cks. ckg reaches the tail switch, the ckgb inverter and the cks driver, and ckgd runs from the first delay inverter to the precharge row. The precharge is a mirror image about the centre line apart from xeq, which stands left of xeqd. The ckp driver lies in the window block left of the StrongArm.

intp and intn are mirror images about x = 0, on lanes at -1.28 and +1.28 um, with their MIM capacitors (cap_mim_m3_1, w = 1, l = 1) outside every lane beside the input pair. The lanes next to them are fixed: cs at -1.92 um and cd at +2.88 um, cks on x = 0, the DAC drains dp and dn at -0.64 and +0.64 um, and outp and outn at -2.24 and +2.24 um. In the precharge row the tracks run vdd, intp, dp and dn (one track, which tl shares left of the row), intn, vss and cs from the diffusion out. Each drain therefore lies between the two integration nodes, and the vdd track shields both drains alike from the gate tracks under the row, which carry ckgd, ckp and ckgb on levels 0, 1 and 2. That vdd track reaches the right rail only, to keep it off the tl track. In the StrongArm channel the tracks run vss, tail, dp and dn (one track), outp, cks and outn from the n side. The cd lane position was set from extractions of this layout, since it trims the difference that the input pair's common-centroid strip leaves between the two nodes' couplings to cs and cd.

### 8.3 Extraction

The table gives the wiring capacitance of the budgeted nets, each the sum of every extracted capacitor touching the net, from `signoff extract signoff/core.toml slicer_core` on 2026-12-20. The last cut (20:41 UTC) is the layout of the circuit before the window's new delay and the DAC's PMOS vdd paths, the first redraw (21:09 UTC) is the first layout of the present circuit, and the present layout was extracted at 21:27 UTC from the circuit files of that time (commit 9e7d502, with xe2p and xe3n at L = 0.3 um in the working tree). The switching nets are counted once, so a capacitor between two of them counts one time.

| Net | Last cut (fF) | First redraw (fF) | Present (fF) | Budget (fF) |
|---|---|---|---|---|
| xdac.dp | 3.29 | 4.27 | 4.45 | as small as possible |
| xdac.dn | 2.88 | 4.13 | 4.42 | as small as possible |
| xdac.dn against xdac.dp | -12.5 % | -3.16 % | -0.63 % | within 2 % |
| xdac.dp, xdac.dn to ckgb | | 0.040, 0.039 | 0.042, 0.044 | equal |
| xdac.dp, xdac.dn to ckgd | | 0.091, 0.165 | 0.064, 0.064 | equal |
| intp | 7.59 | 7.63 | 7.98 | 8 |
| intn | 7.60 | 7.77 | 7.97 | 8 |
| intn against intp | +0.19 % | +1.84 % | -0.08 % | within 0.7 % |
| tl | 4.85 | 4.91 | 4.93 | 5 |
| outp | 5.41 | 5.85 | 5.55 | 3 |
| outn | 5.74 | 6.25 | 5.36 | 3 |
| ckg | 6.09 | 6.52 | 6.29 | |
| ckgb | 9.56 | 9.47 | 8.20 | |
| ckgd | | 8.63 | 7.74 | |
| ends | 8.03 | 9.89 | 9.91 | |
| cks | 7.71 | 8.42 | 8.38 | |
| ckp | 6.23 | 6.65 | 6.27 | |
| xwindow.e2 | | 4.28 | 3.50 | |
| xwindow.e3 | | 4.20 | 3.59 | |
| ckg, ckgb, ckgd, ends, cks, ckp, e2 and e3 | | 44.19 | 41.51 | 25 |
| ckg, ckgb, ends, cks, ckp, dp and dn | 36.1 | | 39.48 | |
| xlatch.dp | 2.90 | 3.06 | 2.75 | equal to dn |
| xlatch.dn | 2.80 | 2.96 | 2.74 | equal to dp |
| xlatch.dn against xlatch.dp | -3.5 % | -3.29 % | -0.17 % | within 3 % |
| all wiring (slicer_core.wiring_fF) | 368.2 | 373.7 | 363.8 | |

The present layout meets the budgets of the DAC drains' match and clock couplings, intp, intn, their match, tl and the StrongArm's inner nodes. It misses the switching nets by 16.5 fF and the StrongArm outputs by 2.55 and 2.36 fF. The drains carry 1.2 and 1.5 fF more than in the last cut, because they now rise 8.9 um from the cascode row on lanes of their own. Their largest couplings are to their own integration node (1.23 and 1.25 fF), to each other (0.81 fF) and to cks (0.45 and 0.41 fF), whose gate track under the tail switches crosses the dp lane only.

Most of the switching nets' wiring lies in the window block, which now holds 22 devices. ckgd and ckgb run from the window to the precharge row on gate tracks 12 to 14 um long and couple 1.29 fF, and ckgd and e2 couple 1.17 fF in the window channel. Putting the ckp gate track between those of ckgd and ckgb under the precharge row took 0.3 fF off the switching nets. A window order that follows the chain (ckgb inverter, first delay inverter, the two fast inverters, the ends NAND, then the ckp NAND) raised them to 52.7 fF and the area to 3248 um2 (extraction at 21:18 UTC) and was not kept. The space at the right end of the window's n row was chosen from extractions with spaces of 0.5 to 1.9 um (21:20 to 21:23 UTC). Against the layout of 21:18 UTC the 1 um space took 2.1 fF off the switching nets, 0.78 and 0.72 fF off outp and outn and 81 um2 off the area, and spaces of 1.2 um and more put tl at 5.0 fF or above. The window lengths changed since (commit 9e7d502 and the working tree) account for the rest of the difference to the present column. Sharing one channel track between the StrongArm's dp and dn balanced those nodes but put cks between outp and outn, which raised outp by 0.48 fF and lowered outn by 0.17 fF. outp and outn now carry 1.27 fF between them, 1.03 fF each to vss, 0.93 and 1.22 fF to vdd and 0.77 and 1.09 fF to cks.

### 8.4 Checks run

The table lists what was run on the present layout (commit 4bb328e) on 2026-12-20, each from a fresh build of the script and against the circuit files of 21:27 UTC (commit 9e7d502, with xe2p and xe3n at L = 0.3 um in the working tree).

| Check | Command | Time (UTC) | Result |
|---|---|---|---|
| build | `make layout` | 21:27 | every device drawn, every port labelled, no shapes of different nets too close |
| DRC, Magic full rules and the kit's KLayout deck on one thread | `signoff run signoff/core.toml --only drc,lvs,pex -j 4` | 21:27 | no errors in Magic, no markers in KLayout |
| LVS, netgen | same run | 21:27 | 144 devices and 17 ports match |
| extraction, capacitance only | same run | 21:27 | area 3032.7 um2, 363.8 fF of wiring |
| planted fault `layout_ckp_open` | `git apply --check tests/faults/layout_ckp_open.patch`, then `signoff run signoff/core.toml --only faults -j 1` | 21:28 | applies, caught by lvs |

Density and antenna rules were not run, since the configuration runs neither on this cell. `doc/plots/core_layout.png` was not redrawn. The core bench and every bench on the extraction (decide, trim, noise) were not run on this layout, so no offset, decision time or power figure of the drawn core exists yet.

### 8.5 Layout failures met

1. **Topology change under the script.** The DAC's window switches became PMOS on ckgb while the core was drawn, and the script stopped on a pfet placed in an n row. The switches moved into the precharge row, and the script stops with an error if they are not PMOS.
2. **n well too narrow (nwell.1).** The first cut put the window switches in a p row of their own, W = 0.42 um, whose well was 0.78 um tall (one error in KLayout and one in Magic). Every p row's well is now at least 0.84 um tall.
3. **Split devices drawn twice (LVS).** xcspa and xcspb, drawn as two mirror halves, were each given their full width in both halves (W = 6 um against 3 um). The width of a device drawn in several strips is divided by the number of strips.
4. **Buffer gate tracks on one level.** With a 2.6 um group pitch the tb lanes of groups 2 to 4 were pushed out of their groups and their gate tracks overlapped (18 places in the script's spacing guard). The pitch is 3.2 um, and nets whose contacts lie close together are given lanes first.
5. **Lanes that shared an x.** The first pass let two lanes share an x with 0.7 um between them in y, and after the second pass packed the rows the trim2 lane met the g3 lane. Lanes now share an x only when they are at least 3 um apart in y.
6. **met3 area (met3.6).** A lane joining two tracks on one level (tl) was a single via2 pad, 0.13 um2 (one error in KLayout, three in Magic). Every lane is now at least 0.71 um long.
7. **Straps across the facing channel.** The first facing StrongArm rows had 33 places where a p strap ran down past an n contact column or an n strap of another net (script's spacing guard). The facing track order of section 8.1 cleared them.
8. **Same-net via pads 70 nm apart (met1.2).** Two ends straps from the facing rows stood 330 nm apart and each took its own via1 pad (one error in KLayout, eight in Magic). Straps of one net within a strap pitch and a spacing now share one pad.
9. **Switching nets over budget.** The first cut stacked every block in its own full-width row and read 72.2 fF on the switching nets, with lanes of 38 to 40 um for ckg and ends. Placing the tail and its switches beside the precharge, the window drivers beside the StrongArm and the StrongArm rows on one channel brought the figure to 56.3 fF. Lanes placed where they add the least track length and the cks driver in one piece beside the StrongArm, so that ckg and ends no longer cross it, brought it to 50.2 fF. Ordering the window drivers so that the ckgb inverter and the ckp driver stand next to the StrongArm, and turning the tail switches and the cks driver's p half so that their clock gates face the centre, brought it to 43.8 fF, still over the budget.
10. **intn and intp unequal.** The first cut read +3.85%, and moving the narrow DAC branch beside the precharge gave -2.95%, because dp crossed under intp. Mirrored lanes about the integration nodes, the vdd track moved out of the middle of the precharge row and the cd lane moved out to +2.88 um brought it to +0.19%. The cd lane was set again after each change of the rows above the input pair.
11. **StrongArm outputs over budget.** The first cut read 6.7 and 6.8 fF against 3 fF. Moving the output lanes out to their gate contacts, the cks track away from the outputs and the StrongArm back onto the centre line brought them to 5.4 and 5.7 fF, still over the budget.
12. **Circuit change under the script.** With the window's new delay and the DAC's PMOS vdd paths, `make layout` stopped with `KeyError: 'xdac.xfp'`, because the precharge band still named the NMOS followers. The five PMOS devices of the DAC now stand in the precharge row and the narrow cascodes in the cascode row, and the script stops with an error if any of the five is not PMOS.
13. **dp heavier from the cs track.** The first redraw read dp 3.2% above dn, with 0.27 fF of dp to cs against 0.06 fF of dn, because the tail switches' cs track took the free track above dp over the left half of the row. cs now has its own track above vss, clear of both drains.
14. **Drain couplings to ckgd unequal.** With the tracks intp, dp and dn, intn and vdd, dn coupled 0.165 fF to ckgd and dp 0.091 fF, although the two drains are mirror images. The intp track below the drains reaches only 1.44 um right of the centre line, so it shielded dp from the ckgd gate track along its whole length and dn along less than half. An extraction of the whole cell mirrored about x = 0 gave the same figures, which ruled out the extractor. A vdd track below intp, full width under both drains, brought both couplings to 0.064 fF.
15. **tl over budget.** That vdd track then ran beside the tl track and raised tl from 4.89 to 5.58 fF. tl now shares the drains' track, and the precharge row's vdd track reaches the right rail only, which brought tl to 4.91 fF.
16. **StrongArm inner nodes unequal.** cks held the channel track next to the StrongArm's dp over the left half of the channel and outn the one next to dn, so the two nodes stood 3.3% apart. dp and dn now share one channel track, which the tight track ends of section 8.1 allow.

### 8.6 Drain equaliser on ckp

The second attempt at the tail on its gain floor (signal-path failure notes, section 27) moved the gate of the DAC's drain equaliser xeqd from ckgd to ckp. The script itself did not change: the precharge row already carried a ckp gate level for the sampler's precharge devices, and xeqd's gate now lands on it. The layout was built again by `make layout` and checked by `signoff run signoff/core.toml --only drc,lvs,pex -j 2` at 01:18 UTC on 2026-12-21: no errors in Magic, no markers in KLayout, and netgen matched 144 devices. On its extraction ckp carries 6.50 fF against 6.27 fF before and ckgd 7.56 fF against 7.79 fF; intp and intn (7.98 and 7.97 fF), the DAC drains (4.45 and 4.42 fF), tl (4.94 fF) and the StrongArm's nets are unchanged to 0.01 fF, and the area stays 3032.7 um2. The drains now couple 0.060 and 0.042 fF to ckp and 0.050 fF each to ckgd. `make layout-plot` redrew `doc/plots/core_layout.png` from this layout at 02:53 UTC.

### 8.7 Integration capacitors on cks

The capacitors' bottom plates moved from vss onto cks (signal-path failure notes, section 29). Each plate's met3 arm now stops 350 nm above the pair row's vss track, a via3 takes it to a met4 strap that runs between the two arms through x = 0, and a second via3 joins that strap to the cks lane, which reaches down to it. The strap lies 510 nm below the met4 straps of intp and intn. The script checks that both bottom plates share one net with a lane of its own.

The table gives the wiring capacitance of the nets that moved, each the sum of every extracted capacitor touching the net, from `signoff extract signoff/core.toml slicer_core` on 2026-12-22 (branch kick-a1, commit fb8d2c7), against the layout of section 8.6.

| Net | Section 8.6 (fF) | Capacitors on cks (fF) | Budget (fF) |
|---|---|---|---|
| intp | 7.98 | 8.24 | 8 |
| intn | 7.97 | 8.20 | 8 |
| intn against intp | -0.08 % | -0.53 % | within 0.7 % |
| cks | 8.38 | 11.81 | |
| xdac.dp, xdac.dn | 4.45, 4.42 | 4.60, 4.58 | as small as possible |
| switching nets, counted once | 42.10 | 45.51 | 25 |
| all wiring | 362.8 | 365.0 | |

cks gained 0.86 fF to vss, 0.58 and 0.56 fF to intp and intn and 0.37 and 0.34 fF to the DAC drains, most of it under the strap. The coupling of cks to intp and intn acts with the capacitors themselves. The area stays 3032.7 um2. `signoff run signoff/core.toml --only drc,lvs` passed on this layout (no errors in Magic, no markers in KLayout, netgen matched), and `make layout-plot` redrew `doc/plots/core_layout.png` from it.
