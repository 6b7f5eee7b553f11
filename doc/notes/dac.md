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
