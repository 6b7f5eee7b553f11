* ----------------------------------------------------------------------------
* slicer_dac.sp    5-bit current-steering trim DAC
* ----------------------------------------------------------------------------

* Every group sinks its current at all times and is steered to vdd outside the
* window, so no group node moves between cycles. Each group has a twin node with
* off units that is steered to the other side by the same gates, so both
* integration nodes see one switching device and the same capacitance per group
* at any code. The vdd switch opens before the side switch closes only at the
* start of the window, where both ends sit at vdd.

.subckt slicer_dac ndac win trim0 trim1 trim2 trim3 trim4 intp intn vdd vss

* group 0, 1 unit
* bit buffer
xtb0    tb0   trim0 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtbp0   tb0   trim0 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb0     b0    tb0   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp0    b0    tb0   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* side gates, low while the window is open
xsp0na  sp0   win   sp0m  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp0nb  sp0m  b0    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp0pa  sp0   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp0pb  sp0   b0    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn0na  sn0   win   sn0m  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn0nb  sn0m  tb0   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn0pa  sn0   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn0pb  sn0   tb0   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* vdd gate, low once both side switches are open
xsv0na  sv0   sp0   sv0m  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv0nb  sv0m  sn0   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv0pa  sv0   sp0   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv0pb  sv0   sn0   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit sinks on ndac, separate for independent mismatch, 2.4 uA/um at
* Vov 0.2 V (nfet L=2 table at tt)
xu0_0   g0    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
* twin node units, held off
xd0_0   d0    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
* steering
xvg0    g0    sv0   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvd0    d0    sv0   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp0    g0    sp0   intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn0    g0    sn0   intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn0    d0    sp0   intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp0    d0    sn0   intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* group 1, 2 units
xtb1    tb1   trim1 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtbp1   tb1   trim1 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb1     b1    tb1   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp1    b1    tb1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsp1na  sp1   win   sp1m  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp1nb  sp1m  b1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp1pa  sp1   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp1pb  sp1   b1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn1na  sn1   win   sn1m  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn1nb  sn1m  tb1   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn1pa  sn1   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn1pb  sn1   tb1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv1na  sv1   sp1   sv1m  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv1nb  sv1m  sn1   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv1pa  sv1   sp1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv1pb  sv1   sn1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu1_0   g1    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu1_1   g1    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd1_0   d1    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd1_1   d1    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xvg1    g1    sv1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvd1    d1    sv1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp1    g1    sp1   intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn1    g1    sn1   intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn1    d1    sp1   intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp1    d1    sn1   intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* group 2, 4 units
xtb2    tb2   trim2 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtbp2   tb2   trim2 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb2     b2    tb2   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp2    b2    tb2   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsp2na  sp2   win   sp2m  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp2nb  sp2m  b2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp2pa  sp2   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp2pb  sp2   b2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn2na  sn2   win   sn2m  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn2nb  sn2m  tb2   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn2pa  sn2   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn2pb  sn2   tb2   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv2na  sv2   sp2   sv2m  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv2nb  sv2m  sn2   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv2pa  sv2   sp2   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv2pb  sv2   sn2   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu2_0   g2    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu2_1   g2    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu2_2   g2    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xu2_3   g2    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2_0   d2    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2_1   d2    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2_2   d2    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2_3   d2    vss   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
xvg2    g2    sv2   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvd2    d2    sv2   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp2    g2    sp2   intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn2    g2    sn2   intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn2    d2    sp2   intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp2    d2    sn2   intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* group 3, 8 units
xtb3    tb3   trim3 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtbp3   tb3   trim3 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb3     b3    tb3   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp3    b3    tb3   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsp3na  sp3   win   sp3m  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp3nb  sp3m  b3    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp3pa  sp3   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp3pb  sp3   b3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn3na  sn3   win   sn3m  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn3nb  sn3m  tb3   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn3pa  sn3   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn3pb  sn3   tb3   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv3na  sv3   sp3   sv3m  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv3nb  sv3m  sn3   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv3pa  sv3   sp3   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv3pb  sv3   sn3   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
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
xvg3    g3    sv3   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvd3    d3    sv3   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp3    g3    sp3   intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn3    g3    sn3   intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn3    d3    sp3   intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp3    d3    sn3   intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* group 4, 16 units
xtb4    tb4   trim4 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtbp4   tb4   trim4 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb4     b4    tb4   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp4    b4    tb4   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsp4na  sp4   win   sp4m  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp4nb  sp4m  b4    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp4pa  sp4   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp4pb  sp4   b4    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn4na  sn4   win   sn4m  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn4nb  sn4m  tb4   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn4pa  sn4   win   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn4pb  sn4   tb4   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv4na  sv4   sp4   sv4m  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv4nb  sv4m  sn4   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv4pa  sv4   sp4   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsv4pb  sv4   sn4   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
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
xvg4    g4    sv4   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xvd4    d4    sv4   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp4    g4    sp4   intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn4    g4    sn4   intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdn4    d4    sp4   intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdp4    d4    sn4   intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates
cw_win  win  vss 2f

.ends slicer_dac
