# Core layout note

## 1. Design

The core (window, sampler, trim DAC and StrongArm) is drawn as one flat cell, `slicer_core`, by one gdstk script, `layout/slicer_core.py`. The script reads every device size from the five circuit files at run time and places each device by its instance name, so a change of width, length or unit count needs no second entry. It stops with an error if a device of the circuit is not drawn, if a port has no label, or if two shapes of different nets on one layer come closer than that layer's spacing. `make layout` writes `build/layout/slicer_core.gds` and `make layout-plot` redraws `doc/plots/core_layout.png`.

Devices are drawn as strips of fingers on one diffusion. Every source and drain column has its own contact column, li strap and met1 strap, and the straps run vertically to horizontal met2 tracks. Gates of one net in a run of fingers share a poly bar, and runs next to each other sit on different bar levels, 460 nm apart. Rows of strips are joined by met3 lines, and the MIM top plates are reached on met4.

## 2. Floorplan

The rows follow from the bottom up as the table lists. The core is 38.4 um wide and 66.1 um tall (2538 um2), the unit array setting the width.

| Rows | Contents | Notes |
|---|---|---|
| DAC units | 32 units in eight rows of four, a dummy at each row end, a tap column on the centre line | four pairs of facing rows, one ndac gate band between each pair |
| cascodes | cascode and twin cascode of each group, folded in fingers of at most 1.68 um, packed in group order | g and d on channel tracks out to the S1 columns |
| S1 | vdd paths and window switches of each group, `sg g vg vdd vd d sd`, one column of 3.32 um a group | gate levels win, win2, an empty level, winb |
| S2 | side switches of each group, `intp sg intn` and `intn sd intp` | intp and intn on end columns only |
| bit buffers | both inverters of each group, n below and p above one channel | trim labels on their met3 lines |
| jogs | met3 bridges from the intp, intn and window lines to the DAC slots | |
| tail | 27 tail units in two facing rows of 14 and 13 fingers with aligned columns | every strap runs through both rows |
| window | one row of CMOS pairs with shared poly, gate contacts on five li tracks in the band | right of the intn line, its exits clear of the tail line at x = 4.13 um and of the MIM at x = 5.7 um |
| input pair | `dummy | xpa xpa xna xna xnb xnb xpb xpb | dummy | xsw` | vss, intp, cs, intn, vss tracks over the diffusion |
| precharge | `xprp | xeq | xprn`, MIM capacitors outward of x = -5.7 and +5.7 um | |
| StrongArm | n row `xnp | xinp xinp xtail xtail xinn xinn | xnn`, p row `xpp | resets | xpn`, one channel between them | channel tracks tail, vss, dp and dn, outn, outp, dp and dn again, vdd |

The window's circuit changed topology while it was drawn, so the script holds one placement plan per topology, and uses the plan whose devices are exactly those of the circuit: the five-inverter chain with one NOR for win, and the shorter chain with a second NOR for winv. The DAC's vdd-path clock, win or winv, is read from the circuit too. The plan in use on the final build is the five-inverter one, in the order `ckp | cksb | cks | d1 d2 d3 d4 dly | win NOR | dlyb | winb NAND | win2`.

Groups are ordered h, 0, 1, 2, 3, 4 from left to right, and the groups right of the centre line are drawn mirrored. Each group keeps one free met3 slot 1.525 um from its edge, through which the intp and intn lines and the window outputs reach S2 and S1.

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

intp and intn are drawn as mirror images about x = 0: their met3 lines at -1.38 and +1.38 um, the precharge, MIM and latch connections, and the jogs to the DAC slots at -1.765 and +1.765 um. cks rises on x = 0 between them. The StrongArm's input pair, cross-coupled pairs and reset strip are mirror images too, and a second dp and dn track above the outputs gives outp and outn the same neighbours. Three measures keep the two nodes' loads equal:
- the side switches are drawn with intp and intn on end columns only;
- the cks jog from the window has a mirror-image stub on the intp side;
- the tail's bias line is joined on both sides.

## 5. Extraction

The table gives the wiring capacitance of the key nets in the netlist that `signoff extract signoff/core.toml slicer_core` wrote on 2026-12-19 from the final layout, with the five-inverter window. Each figure is the sum of every extracted capacitor that touches the net, coupling capacitors included.

| Net | Wiring (fF) |
|---|---|
| intp | 16.6 |
| intn | 17.5 |
| win | 13.0 |
| winb | 13.6 |
| win2 | 12.1 |
| cks | 7.5 |
| ckp | 7.2 |
| outp | 5.4 |
| outn | 5.5 |
| ckg | 3.4 |
| all wiring (slicer_core.wiring_fF) | 305.0 |

The clock nets of the DAC carry most of the switching wiring. Each of win, win2 and winb reaches twelve gates across the 21 um of the S1 row, and most of their load is the poly of those gates and the coupling between neighbouring fingers.

## 6. Checks run

The table lists what was run on the final layout, each from a clean build of the script.

| Check | Command | Result |
|---|---|---|
| DRC, Magic full rules and the kit's KLayout deck | `signoff run signoff/core.toml --only drc,lvs,pex` | 0 errors |
| LVS, netgen | same run | match |
| extraction, capacitance only | same run | slicer_core.wiring_fF 305.0, area 2537.9 um2 |
| planted fault `layout_ckp_open` | `signoff run signoff/core.toml --only faults` | caught by lvs |

Each primitive (nfet and pfet strips with one strap per finger, gate contacts, taps, the MIM capacitor, via1 to via3) and each block (StrongArm, sampler, window, DAC) was first drawn as a test cell of its own and passed the same three checks with a configuration of its own before the core was assembled.

The table gives the decide bench, run with `signoff sim signoff/slicer.toml decide` on 2026-12-19, on the schematic and on the extracted core. The columns marked final are the final layout with the five-inverter window (runs decide_tt6_sch, decide_tt7 and decide_ssc5). The winv columns are the layout drawn for the winv window, which the circuit files held for a while that morning (runs decide_tt6 and decide_ssc4).

| Figure | Schematic, tt, final | Extracted, tt, final | Extracted, ss_cold, final | Extracted, tt, winv | Extracted, ss_cold, winv |
|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 | 0 |
| decision_time_ns (at most 0.8) | 0.458 | 0.647 | 0.880 | 0.574 | 0.743 |
| power_mw (at most 0.5) | 0.448 | 0.590 | 0.502 | 0.598 | 0.513 |
| threshold_mv at the chosen code | -1.26 (code 15) | -0.29 (code 15) | -0.64 (code 15) | +0.41 (code 15) | -0.03 (code 15) |

With the final layout, the extracted core misses the active power at tt by 90 uW, and the decision time at ss_cold by 80 ps. The winv window met the decision time at ss_cold but drew 0.598 mW at tt. The layout adds about 0.14 mW at tt to the schematic. Most of that is the three DAC clocks, about 39 fF together, with cks, ckp and ckg adding 18 fF.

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
14. **Sizes that moved while drawing.** The DAC units went from L = 6 to L = 5, the switches of groups 3 and 4 widened, the cascodes grew with the group current, the tail became 27 units of W = 3 L = 1.5, and the window gained the dlyb inverter. Each change stopped the script or failed LVS. Row heights now follow the widest strip of each row, and cascodes are folded and packed.
15. **Window exits between the tail line and the MIM.** Once the window sat between the tail and the input pair, the tail's met3 line at x = 4.13 um and the right MIM's bottom plate from x = 5.56 um crossed its exits. ckp leaves at the left end, x = 3.145 um, below the MIM. cks leaves right of the tail line and goes only as far as the window's vdd rail. The winv topology needed a fifth li track.
16. **A change of topology under the script.** The window went from five inverters to a shorter chain with winv and back again within the hour, and the planted fault's build failed on the circuit of the moment. The script now holds one plan per topology and picks the plan by the devices it finds.
