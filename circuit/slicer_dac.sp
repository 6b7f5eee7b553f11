* ----------------------------------------------------------------------------
* slicer_dac.sp    5-bit current-steering trim DAC
* ----------------------------------------------------------------------------

* Every group sinks its current at all times. Outside the window it flows from
* vdd, inside it from the integration node that the code selects, through a
* window switch on winb and a static side switch. The vdd path has two devices
* of the same size, on win and on win2, so it opens with the rising edge of win
* before the side path closes, and closes only after the side path is open
* again, and vdd never reaches an integration node.
*
* A cascode with its gate at vdd sits between each group's units and its
* switches, so the integration nodes see only the cascode drain and the small
* switches, never the unit drains. Each group has a twin node with an off
* cascode and the same switches on the other side, so each integration node
* sees one window switch and the same capacitance per group at any code.

.subckt slicer_dac ndac win winb trim0 trim1 trim2 trim3 trim4 trimh intp intn vdd vss

* vdd path driver, win2 closes the vdd paths only after the side paths are
* open again
xw2n    win2  winb  vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw2p    win2  winb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* group 0, 1 unit
* bit buffer
xtb0    tb0   trim0 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbp0   tb0   trim0 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb0     b0    tb0   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp0    b0    tb0   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* unit sinks, separate for independent mismatch
xu0_0   c0    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascode, keeps the unit drains off the integration nodes. Its width follows
* the group current, so every group's cascode sits at the same density and
* follows its drain alike, and L=0.5 keeps the unit drains still.
xc0     g0    vdd   c0    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twin node cascode, held off, the same size
xt0     d0    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vdd paths, conducting only while win and win2 are both low
xvg0    g0    win2  vg0   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhg0    vg0   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvd0    d0    win2  vd0   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhd0    vd0   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* window switches
xsg0    g0    winb  sg0   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd0    d0    winb  sd0   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* static side switches, the code changes only while clk is low
xgp0    sg0   tb0   intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn0    sg0   b0    intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn0    sd0   tb0   intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp0    sd0   b0    intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* group 1, 2 units
xtb1    tb1   trim1 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbp1   tb1   trim1 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb1     b1    tb1   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1    b1    tb1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu1_0   c1    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu1_1   c1    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1     g1    vdd   c1    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt1     d1    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvg1    g1    win2  vg1   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhg1    vg1   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvd1    d1    win2  vd1   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhd1    vd1   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg1    g1    winb  sg1   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd1    d1    winb  sd1   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp1    sg1   tb1   intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn1    sg1   b1    intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn1    sd1   tb1   intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp1    sd1   b1    intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* group 2, 4 units
xtb2    tb2   trim2 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbp2   tb2   trim2 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb2     b2    tb2   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2    b2    tb2   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu2_0   c2    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2_1   c2    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2_2   c2    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2_3   c2    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2     g2    vdd   c2    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xt2     d2    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xvg2    g2    win2  vg2   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhg2    vg2   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvd2    d2    win2  vd2   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhd2    vd2   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg2    g2    winb  sg2   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd2    d2    winb  sd2   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp2    sg2   tb2   intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn2    sg2   b2    intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn2    sd2   tb2   intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2    sd2   b2    intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* group 3, 8 units
xtb3    tb3   trim3 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbp3   tb3   trim3 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb3     b3    tb3   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp3    b3    tb3   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3_0   c3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_1   c3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_2   c3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_3   c3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_4   c3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_5   c3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_6   c3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_7   c3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3     g3    vdd   c3    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xt3     d3    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xvg3    g3    win2  vg3   vdd  sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xhg3    vg3   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xvd3    d3    win2  vd3   vdd  sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xhd3    vd3   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xsg3    g3    winb  sg3   vdd  sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xsd3    d3    winb  sd3   vdd  sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xgp3    sg3   tb3   intp  vdd  sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xgn3    sg3   b3    intn  vdd  sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xdn3    sd3   tb3   intn  vdd  sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xdp3    sd3   b3    intp  vdd  sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* group 4, 16 units
xtb4    tb4   trim4 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbp4   tb4   trim4 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb4     b4    tb4   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp4    b4    tb4   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4_0   c4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_1   c4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_2   c4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_3   c4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_4   c4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_5   c4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_6   c4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_7   c4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_8   c4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_9   c4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_10  c4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_11  c4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_12  c4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_13  c4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_14  c4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_15  c4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4     g4    vdd   c4    vss  sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xt4     d4    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xvg4    g4    win2  vg4   vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xhg4    vg4   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xvd4    d4    win2  vd4   vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xhd4    vd4   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsg4    g4    winb  sg4   vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsd4    d4    winb  sd4   vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xgp4    sg4   tb4   intp  vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xgn4    sg4   b4    intn  vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdn4    sd4   tb4   intn  vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdp4    sd4   b4    intp  vdd  sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

* half-step unit on trimh, on intp only while trimh is high
xtbh    tbh   trimh vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbph   tbh   trimh vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbh     bh    tbh   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbph    bh    tbh   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuh_0   ch    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xch     gh    vdd   ch    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xth     dh    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvgh    gh    win2  vgh   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhgh    vgh   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvdh    dh    win2  vdh   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhdh    vdh   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vdd path kept open while trimh is low
xkgh    gh    bh    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkdh    dh    bh    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsgh    gh    winb  sgh   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdh    dh    winb  sdh   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* side switches, unit to intp and twin to intn
xgph    sgh   tbh   intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdnh    sdh   tbh   intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends slicer_dac
