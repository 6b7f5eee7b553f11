* ----------------------------------------------------------------------------
* slicer_dac.sp    5-bit current-steering trim DAC
* ----------------------------------------------------------------------------

* Every unit conducts at all times. Static side switches join each group to
* the summing node sp (threshold up) or sn (down), four keepers hold each
* summing node in conduction at codes 0 and 31, and each summing node feeds a
* divider of three cascodes on vcas. Only the narrow branch's drain is
* switched: onto its integration node while ckgb is low, onto vdd while ckgd
* is low, and onto the other side's drain by an equaliser while ckp is low.
* All three are PMOS.
* NMOS window switches with their gates at vdd held the narrow drains at vdd
* less a body-raised threshold, about 0.13 V above the summing nodes at
* ss_hot. NMOS followers held them near 0.9 V between windows, and on the
* drawn core each drain then drew about 4 fC from its integration node as
* it charged up at the window's start, an unequal share of it on the two
* sides. ckgd falls only after ckgb has risen, and rises with the
* precharge's release. The equaliser was on ckgd as well, and at ff_hot it
* pulled the two drains together while the StrongArm decided, and each
* drain couples about 1.2 fF into its own integration node, so the kick
* followed the code. On ckp it comes on with the precharge, after the
* evaluation. The vdd paths stay on ckgd: with them on ckp as well, the
* narrow drains floated through the evaluation, fell at rates set by their
* currents, and kicked their integration nodes through the same wiring.

.subckt slicer_dac ndac vcas ckgb ckgd ckp trim0 trim1 trim2 trim3 trim4 trimh intp intn vdd vss

* group 0, 1 unit
xtb0    tb0   trim0 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbp0   tb0   trim0 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb0     b0    tb0   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp0    b0    tb0   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu0_0   g0    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp0    g0    b0    sp    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn0    g0    tb0   sn    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* group 1, 2 units
xtb1    tb1   trim1 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbp1   tb1   trim1 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb1     b1    tb1   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1    b1    tb1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu1_0   g1    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu1_1   g1    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1    g1    b1    sp    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1    g1    tb1   sn    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* group 2, 4 units
xtb2    tb2   trim2 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbp2   tb2   trim2 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb2     b2    tb2   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2    b2    tb2   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu2_0   g2    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2_1   g2    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2_2   g2    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2_3   g2    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2    g2    b2    sp    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2    g2    tb2   sn    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* group 3, 8 units
xtb3    tb3   trim3 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbp3   tb3   trim3 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb3     b3    tb3   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp3    b3    tb3   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu3_0   g3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_1   g3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_2   g3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_3   g3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_4   g3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_5   g3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_6   g3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_7   g3    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3    g3    b3    sp    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn3    g3    tb3   sn    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* group 4, 16 units
xtb4    tb4   trim4 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbp4   tb4   trim4 vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb4     b4    tb4   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp4    b4    tb4   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xu4_0   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_1   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_2   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_3   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_4   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_5   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_6   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_7   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_8   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_9   g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_10  g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_11  g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_12  g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_13  g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_14  g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_15  g4    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp4    g4    b4    sp    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsn4    g4    tb4   sn    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* half-step unit, on sp while trimh is high, on a static vdd path while low
xthb    thb   trimh vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xthbp   thb   trimh vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xth     th    thb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xthp    th    thb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xuh     gh    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsph    gh    th    sp    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvdh    gh    thb   vdd   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keepers
xkp0    sp    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp1    sp    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp2    sp    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp3    sp    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn0    sn    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn1    sn    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn2    sn    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn3    sn    ndac  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dividers, one narrow and two wide cascodes a side, 1 to 2. L=1 holds
* the narrow branch's share as its drain falls over the window.
xcnp    dp    vcas  sp    vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcwp0   vdd   vcas  sp    vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcwp1   vdd   vcas  sp    vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcnn    dn    vcas  sn    vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcwn0   vdd   vcas  sn    vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcwn1   vdd   vcas  sn    vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* window switches, vdd paths and drain equaliser
xwp     dp    ckgb  intp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwn     dn    ckgb  intn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvp     dp    ckgd  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvn     dn    ckgd  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeqd    dp    ckp   dn    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends slicer_dac
