# Trim DAC design note

## 1. Design

`slicer_dac` has five binary groups of 1, 2, 4, 8 and 16 unit sinks on `ndac` and one half-step group of one unit on `trimh`. Every group conducts at all times. Outside the window its current flows from vdd through two series PMOS devices on win and win2. During the window it flows from the integration node that the code selects, through a window switch on winb and a static side switch set by the code. The code is offset binary, and a group whose bit is high draws from intp, which raises the threshold.

A cascode nfet with its gate at vdd sits between each group's units and its switches. The unit drains therefore stay at about 0.9 V whatever the integration node does, and the integration nodes see only the cascode drain and three minimum switches per group. Each group has a twin node with an off cascode and the same vdd path, window switch and side switches, connected to the opposite side. Each integration node thus sees one group node per group at every code, so the code moves no capacitance from one side to the other.

The half-step group steers its unit to intp and its twin to intn only while trimh is high. While trimh is low both of its side switches are open and a third PMOS on its group node, gated by the buffered trimh, keeps the unit on vdd through the window too, so its node never moves. Its unit moves the differential current by one unit against the two of a code step, so it raises the threshold by about half a step.

## 2. Sizes

The devices of one group and the reason for each size are listed below.

| Devices | Size | Reason |
|---|---|---|
| units xuK_N | nfet W=0.42 L=5, separate instances | 1.82% current sigma at Iu = 1.26 uA (unit-pair deck, bias note), against the 2% that the 15 to 16 step needs; L=6 gives 1.51% but slows the release of ndac |
| cascode xcK, twin xtK | nfet W=0.42 L=0.15 (W=0.84 in group 4) | smallest drain on the integration node, gate at vdd, off in the twin |
| vdd path xvgK, xhgK, xvdK, xhdK | pfet W=0.42 L=0.15 (W=0.84 in group 4) | the cascode holds the unit drains, so the path only has to carry the group current |
| window switches xsgK, xsdK | as the vdd path | one per group node |
| side switches xgpK, xgnK, xdpK, xdnK | as the vdd path | static, set while clk is low |
| bit buffers | two inverters, nfet W=0.42, pfet W=0.84 | static |
| half-step group | one unit, the same switches as group 0, and xkgh, xkdh (pfet W=0.42) | keeps the unit on vdd while trimh is low |

## 3. Steps on the schematic

The trim bench gave the figures below on the schematic slice (`signoff sim signoff/slicer.toml trim --schematic`, one corner a run, 2026-12-19 from 08:47 UTC). The half step is the threshold with trimh high less the threshold with trimh low, at codes 15 and 16.

| Corner | Range down, up (mV) | Steps (mV) | Mean step (mV) | 15 to 16 step (mV) | Half step at 15, 16 (mV) |
|---|---|---|---|---|---|
| tt | 36.13, 36.27 | 2.23 to 2.53 | 2.34 | 2.53 | 1.15, 1.15 |
| ss_cold | 35.25, 35.25 | 2.17 to 2.46 | 2.27 | 2.34 | 1.06, 1.21 |
| ss_hot | 41.82, 41.96 | 2.60 to 2.91 | 2.70 | 2.91 | 1.34, 1.34 |
| ff_cold | 30.77, 30.84 | 1.89 to 2.19 | 1.99 | 1.97 | 0.95, 1.10 |
| ff_hot | 37.28, 37.28 | 2.31 to 2.60 | 2.41 | 2.34 | 1.21, 1.29 |

The 15 to 16 step lies within 8% of the mean step at every corner, and the half step u is 0.47 to 0.50 of the mean step. The mean step still spreads from 1.99 to 2.70 mV, 30% of its mean against the 12% of the Slicer architecture, section 5.2, while the static tracking of the bias predicts 2.2%. The spread follows the window length (92 ps at ff_cold, 179 ps at ss_hot) and the temperature, so the dynamic share of the DAC charge, which starts one gate after the tail, still depends on the corner. Three changes were measured against it (signal-path failure notes, section 14) and none brought it under 12%. The range at ff_cold keeps only 0.8 mV over the specification's 30 mV, after the DAC reference was raised by 7% (rb from 152 to 141 kohm).

## 4. Steps over mismatch

The mismatch bench over 30 samples at tt on the schematic (`signoff sim ... mismatch --schematic --samples 30`, 2026-12-19 08:25 UTC) gave an offset sigma of 5.72 mV, a largest residual at the best code of 1.448 mV (sample 24) and a larger step beside the best code of 2.16 to 3.60 mV. Six samples have a step over 2.8 mV beside their best code, against the 2.6 mV that a calibration by the half step needs on every sample (Slicer architecture, section 5.2). The unit mismatch alone (1.82%) puts the 15 to 16 step's sigma near 5% of a step, so the largest steps also carry the seed-to-seed spread of Iu/Itail (5.3%, bias note) and the switch and cascode mismatch of the large groups, which this note does not split.

## 5. On the drawn core

The first drawn core did not hold the trim rows. With its extraction in the slice (a copy of the slice configuration with the layout, 2026-12-19 09:22 UTC), the trim bench at ss_hot gave steps of 0.63 to 11.23 mV with a 15 to 16 step of 8.56 mV, and at ff_cold steps of -0.25 to 11.81 mV, not monotonic, because that layout put up to 0.92 fF more on a group's real node than on its twin. Every group node follows its integration node down by about 0.45 V in the window, so such a difference moves charge from one integration node to the other at every code change of the group.

The present layout balances each group's real and twin nodes with met4 stubs, keeps the half-step group away from the LSB group, and leaves the real nodes of the larger groups slightly heavier to take back the extra charge that their node wiring delivers on the extraction (layout note, section 5, and its design failures 21 to 23). The window was lengthened for the offset sigma (signal-path failure notes, section 19) and rb set to 143 kohm for the range at ff_cold. The sign-off run of the README gives the trim figures at every corner. Two limits pull against each other on the extraction: a lighter group 4 raises the 15 to 16 step at ss_cold, where it reads 0.79 of the mean step, but puts the trimmed residual of one sample over 1.5 mV at tt (signoff/pending, slicer_step_mid). The mean step spreads about 30% over the corners, still against the 12% of the Slicer architecture, section 5.2 (slicer_step_spread).

The sign-off run of the README (2026-12-19, started 14:18 UTC) gave these trim figures on the extracted core.

| Corner | Range down, up (mV) | Steps (mV) | Mean step (mV) | 15 to 16 step (mV) | Half step at 15, 16 (mV) |
|---|---|---|---|---|---|
| tt | 35.10, 35.60 | 1.93 to 2.59 | 2.28 | 2.17 | 1.27, 1.12 |
| ss_cold | 34.63, 35.05 | 1.78 to 2.57 | 2.25 | 1.78 | 1.15, 1.23 |
| ss_hot | 40.40, 40.81 | 2.31 to 2.82 | 2.62 | 2.44 | 1.49, 1.41 |
| ff_cold | 30.84, 31.18 | 1.72 to 2.26 | 2.00 | 1.99 | 1.11, 0.96 |
| ff_hot | 35.69, 35.89 | 2.04 to 2.60 | 2.31 | 2.26 | 1.32, 1.09 |

Every step lies between the specification's 0.5 and 3 mV, and the threshold rises with every code at each corner. The 15 to 16 step is 0.93 to 1.00 of the mean step at four corners and 0.79 at ss_cold, and the half step u is 0.47 to 0.57 of the mean step. The mismatch bench in the same run gave an offset sigma of 7.00 mV, a largest residual of 1.336 mV (sample 16) and a larger step beside the best code of 2.06 to 3.15 mV, 8 of 30 samples over 2.6 mV.
