* ----------------------------------------------------------------------------
* slicer_dac.sp    5-bit current-steering trim DAC
* ----------------------------------------------------------------------------

* Every group sinks its current at all times. Outside the window it flows from
* vdd, inside it from the integration node that the code selects, through a
* window switch on winb and a static side switch. The vdd path has two devices
* of the same size, on win and on win2, so it opens with the rising edge of win
* before the side path closes, and closes only after the side path is open
* again. The group node thus sits at the same voltage in both paths, and vdd
* never reaches an integration node. Each group has a twin node
* with off units and the same switches on the other side, so each integration
* node sees one window switch and the same capacitance per group at any code.

.subckt slicer_dac ndac win winb trim0 trim1 trim2 trim3 trim4 intp intn vdd vss

* vdd path driver, win2 closes the vdd paths only after the side paths are
* open again
xw2n    win2  winb  vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xw2p    win2  winb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* group 0, 1 unit
* bit buffer
xtb0    tb0   trim0 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtbp0   tb0   trim0 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb0     b0    tb0   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp0    b0    tb0   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* unit sinks on ndac, separate for independent mismatch, 2.4 uA/um at
* Vov 0.2 V (nfet L=2 table at tt)
xu0_0   g0    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
* twin node units, held off
xd0_0   d0    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
* vdd paths, open while either win or win2 is high
xvg0    g0    win2  vg0   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhg0    vg0   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvd0    d0    win2  vd0   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhd0    vd0   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* window switches
xsg0    g0    winb  sg0   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd0    d0    winb  sd0   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* static side switches, the code changes only while clk is low
xgp0    sg0   tb0   intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn0    sg0   b0    intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn0    sd0   tb0   intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp0    sd0   b0    intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* group 1, 2 units
xtb1    tb1   trim1 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtbp1   tb1   trim1 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb1     b1    tb1   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp1    b1    tb1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xu1_0   g1    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu1_1   g1    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd1_0   d1    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd1_1   d1    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xvg1    g1    win2  vg1   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhg1    vg1   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvd1    d1    win2  vd1   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhd1    vd1   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsg1    g1    winb  sg1   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd1    d1    winb  sd1   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp1    sg1   tb1   intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn1    sg1   b1    intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn1    sd1   tb1   intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp1    sd1   b1    intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* group 2, 4 units
xtb2    tb2   trim2 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtbp2   tb2   trim2 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb2     b2    tb2   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp2    b2    tb2   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xu2_0   g2    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu2_1   g2    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu2_2   g2    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu2_3   g2    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2_0   d2    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2_1   d2    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2_2   d2    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2_3   d2    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xvg2    g2    win2  vg2   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhg2    vg2   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvd2    d2    win2  vd2   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhd2    vd2   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsg2    g2    winb  sg2   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd2    d2    winb  sd2   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp2    sg2   tb2   intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn2    sg2   b2    intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn2    sd2   tb2   intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp2    sd2   b2    intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* group 3, 8 units
xtb3    tb3   trim3 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtbp3   tb3   trim3 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb3     b3    tb3   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp3    b3    tb3   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xu3_0   g3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu3_1   g3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu3_2   g3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu3_3   g3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu3_4   g3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu3_5   g3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu3_6   g3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu3_7   g3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd3_0   d3    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd3_1   d3    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd3_2   d3    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd3_3   d3    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd3_4   d3    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd3_5   d3    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd3_6   d3    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd3_7   d3    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xvg3    g3    win2  vg3   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhg3    vg3   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xvd3    d3    win2  vd3   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhd3    vd3   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsg3    g3    winb  sg3   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsd3    d3    winb  sd3   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgp3    sg3   tb3   intp  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgn3    sg3   b3    intn  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdn3    sd3   tb3   intn  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdp3    sd3   b3    intp  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* group 4, 16 units
xtb4    tb4   trim4 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtbp4   tb4   trim4 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb4     b4    tb4   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp4    b4    tb4   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xu4_0   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu4_1   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu4_2   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu4_3   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu4_4   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu4_5   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu4_6   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu4_7   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu4_8   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu4_9   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu4_10  g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu4_11  g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu4_12  g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu4_13  g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu4_14  g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu4_15  g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd4_0   d4    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd4_1   d4    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd4_2   d4    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd4_3   d4    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd4_4   d4    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd4_5   d4    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd4_6   d4    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd4_7   d4    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd4_8   d4    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd4_9   d4    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd4_10  d4    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd4_11  d4    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd4_12  d4    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd4_13  d4    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd4_14  d4    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd4_15  d4    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xvg4    g4    win2  vg4   vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhg4    vg4   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xvd4    d4    win2  vd4   vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xhd4    vd4   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsg4    g4    winb  sg4   vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsd4    d4    winb  sd4   vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xgp4    sg4   tb4   intp  vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xgn4    sg4   b4    intn  vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdn4    sd4   tb4   intn  vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdp4    sd4   b4    intp  vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* wire estimates
cw_win2 win2 vss 3f

.ends slicer_dac
