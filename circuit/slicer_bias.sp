* ----------------------------------------------------------------------------
* slicer_bias.sp    Beta-multiplier bias with power-down
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Bias with its loop-break port
* ----------------------------------------------------------------------------
* pmirror is the gate of the mirror that feeds the multiplier diode.
* slicer_bias ties it to pgate, and only the loop testbench drives it apart.

.subckt slicer_bias_loop pd ntail ndac vcas vdd vss pgate pmirror

* multiplier diode, W/L 10, gm/ID 21 at tt and I0 = 2.6 uA
Xmn1     ngate     ngate   vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* degenerated side, 8 units, n kT/q ln 8 across r0
Xmn2a    pgate     ngate   degen   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmn2b    pgate     ngate   degen   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmn2c    pgate     ngate   degen   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmn2d    pgate     ngate   degen   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmn2e    pgate     ngate   degen   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmn2f    pgate     ngate   degen   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmn2g    pgate     ngate   degen   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmn2h    pgate     ngate   degen   vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 29.2 kohm, I0 = 2.6 uA from 76 mV at tt
Xr0      degen     vss     vss          sky130_fd_pr__res_high_po w=0.69 l=60.7

* ----------------------------------------------------------------------------
* PMOS mirror
* ----------------------------------------------------------------------------
* Every branch is a number of identical units (W=0.5 L=1, I0/2 each).
* Wider devices of the same W/L put the ratios 13% off through the
* narrow-width threshold term. With W=1 L=2 units the 37 units on pgate held
* it for a time constant of about 40 ns after the start-up kick, and the DAC
* unit current against the tail's stayed off for about 100 ns after release.

* multiplier branches, 2 units each
Xmp1a    ngate     pmirror vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp1b    ngate     pmirror vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp2a    pgate     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp2b    pgate     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail reference, 5 units (2.5 I0) into two tail units, 1.25 I0 each
Xmp3a    ntail     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp3b    ntail     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp3c    ntail     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp3d    ntail     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp3e    ntail     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmn3a    ntail     ntail   vss     vss  sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xmn3b    ntail     ntail   vss     vss  sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ----------------------------------------------------------------------------
* Flat voltage and DAC reference
* ----------------------------------------------------------------------------
* 1.5 I0 into rb in parallel with the diode mn4 sets the flat voltage at vgs.
* 1.4 copies of the diode current come out of a 3 I0 feed, so the DAC
* reference carries 1.4 vgs/rb plus 0.9 I0 into six diode units. That is
* six thirteenths of the 3 vgs/rb plus 2 I0 that 13 units had, at the same
* current density, so the unit current and its temperature law stay. The
* PTAT share of 2 I0 in 13 units, not 1.5 I0, holds the trim range over
* 30 mV at ff_hot, where the step is the smallest of the corners.

* PTAT feed of the flat node, 3 units (1.5 I0)
Xmp4a    vgs       pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp4b    vgs       pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp4c    vgs       pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* 242 kohm, same width as r0 so that the ratio holds at every corner. The
* split clamp sits 6 to 13 mV above a single W=8 device, so rb is 0.7% longer
* than the 512 um that the single clamp had.
Xrb      vgs       vss     vss          sky130_fd_pr__res_high_po w=0.69 l=515.6

* gate-source clamp and its copies, units of W=1.6 L=2 so that a ratio of 7
* to 5 can be drawn, 16 um2 in the clamp for a threshold sigma near 0.9 mV.
* The ratio of 1.4 against the ideal 1.385 leaves the unit current within
* 0.6% of the 13-unit reference at every corner.
Xmn4_0   vgs       vgs     vss     vss  sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xmn4_1   vgs       vgs     vss     vss  sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xmn4_2   vgs       vgs     vss     vss  sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xmn4_3   vgs       vgs     vss     vss  sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xmn4_4   vgs       vgs     vss     vss  sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xmn5_0   ndac      vgs     vss     vss  sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xmn5_1   ndac      vgs     vss     vss  sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xmn5_2   ndac      vgs     vss     vss  sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xmn5_3   ndac      vgs     vss     vss  sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xmn5_4   ndac      vgs     vss     vss  sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xmn5_5   ndac      vgs     vss     vss  sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xmn5_6   ndac      vgs     vss     vss  sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78

* DAC reference feed, 6 units (3 I0)
Xmp5_0   ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp5_1   ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp5_2   ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp5_3   ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp5_4   ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp5_5   ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DAC reference diode, six DAC units at the current density of the 40 in the
* DAC, which sets the unit current near 0.92 uA at tt (startup bench, iu_end,
* on 40 stand-in units at 0.55 V)
Xmn6_0   ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6_1   ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6_2   ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6_3   ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6_4   ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6_5   ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* ndac kick at release
* ----------------------------------------------------------------------------
* ndac carries about 2 pF of unit gates, so its reference alone would take
* about 100 ns to lift it after release. pd arms the kick, and the first time
* that the detector's units on ndac sink more than the load resistor gives,
* the kick ends and stays off until the next power-down. The load is a
* resistor and not a mirror, because pgate overshoots during the start-up
* and would move the trip with it.
*
* The detector lags the ramp, since the gate-drain charge of its long units
* holds det up while ndac rises. Eight units let the kick run on to 120 to
* 155 mV above the running level, which 13 diode units drained in time but
* six do not. Sixteen units trip earlier, and ndac then peaks 43 to 108 mV
* above its level. Twenty slowed the ratio Iu/Itail again at ss_hot and
* ss_cold.

* kick, on while armed and pd is low
Xmkick   ndac      kickn   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmkna    kickn     armed   kickm   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmknb    kickm     pdb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmkpa    kickn     armed   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmkpb    kickn     pdb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trip detector, sixteen DAC units against the load, cut off once disarmed
Xmdet_0  det       ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmdet_1  det       ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmdet_2  det       ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmdet_3  det       ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmdet_4  det       ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmdet_5  det       ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmdet_6  det       ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmdet_7  det       ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmdet_8  det       ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmdet_9  det       ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmdet_10 det       ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmdet_11 det       ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmdet_12 det       ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmdet_13 det       ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmdet_14 det       ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmdet_15 det       ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrdet    det       detr    vss          sky130_fd_pr__res_high_po w=0.35 l=235
Xmdsw    detr      armedb  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmtrn    trip      det     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmtrp    trip      det     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* det back at its zero-current level while pd is high, so a short pulse
* does not leave the running state on it at release
Xmdr     det       pdf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* arming latch, set by pd alone, reset by a trip only while pd is low
Xmaa     armed     armedb  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmab     armed     trip    amn     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmac     amn       pdf     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmapa    amid      trip    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmapc    amid      pdf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmapb    armed     armedb  amid    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmba     armedb    armed   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmbb     armedb    pd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmbpa    bmid      pd      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmbpb    armedb    armed   bmid    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* vgs kick at release
* ----------------------------------------------------------------------------
* vgs holds the gates of mn4, its copies and mvd, about 0.4 pF, and a long
* power-down leaves it at vss, where the ndac diode takes the whole feed.
* pd arms the kick, and the first time that mvd sinks more than an
* eighth-unit mirror load the kick ends until the next power-down.

* kick, on while varm and pdb are high
Xmvk     vgs       vkickn  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmvna    vkickn    varm    vkickm  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmvnb    vkickm    pdb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmvpa    vkickn    varm    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmvpb    vkickn    pdb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level sense, one device of mn4's size against an eighth of a unit. While pd
* is high a weak pull-up loses to it until vgs has fallen well below its level,
* so a short pulse leaves the kick tripped and only a long sleep arms it.
Xmvd     vdet      vgs     vss     vss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmvl     vdeta     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmvs     vdet      varmb   vdeta   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmvr     vdet      pdb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmvtn    vtrip     vdet    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmvtp    vtrip     vdet    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* arm, set by pd alone, reset by vtrip only while pd is low
Xmva     varm      varmb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmvb     varm      vtrip   vmn     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmvc     vmn       pdf     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmvqa    vmid      vtrip   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmvqc    vmid      pdf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmvqb    varm      varmb   vmid    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmvba    varmb     varm    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmvbb    varmb     pd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmvbpa   vbmid     pd      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmvbpb   varmb     varm    vbmid   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* DAC cascode gate
* ----------------------------------------------------------------------------
* A replica of one divider cascode at the heavy side's density, over a
* resistor that carries its PTAT current, so the summing nodes sit at about
* 0.55 V at tt and rise with temperature as the units' saturation voltage
* does.

* feed, 2 units (I0)
Xmp6a    vcas      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp6b    vcas      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmcas    vcas      vcas    vcasr   vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrcas    vcasr     vss     vss          sky130_fd_pr__res_high_po w=0.69 l=452

* boost while uparm is high, three more replicas in parallel, so vcas
* slews about four times faster from a long power-down toward the same level
Xmp6c    vcasb     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp6d    vcasb     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp6e    vcasb     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp6f    vcasb     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp6g    vcasb     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp6h    vcasb     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmcbs    vcas      uparmb  vcasb   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmcbn    vcas      uparm   vcasd   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmcas2   vcasd     vcasd   vcasr2  vss  sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xrcas2   vcasr2    vss     vss          sky130_fd_pr__res_high_po w=0.69 l=150.4

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* pd sets the arm uparm, and from release the pull-down holds pgate at the
* stop level until the diode side has caught up with the mirror (usense
* falls), whatever state a short pulse left the gates in. The zero-state
* detector mng against mpsen stays for a supply ramp with pd low, where
* there is no release: in the zero-current state pgate sits about 0.9 V or
* more above ngate and start is high. Both end on the loop's own state, with
* no timer.

* pgate pull-down into the stop node, on while start or uparm is high
Xmnj     pgate     start   kstop   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmnju    pgate     uparm   kstop   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmnk     kstop     start   ksink   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmnku    kstop     uparm   ksink   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmnx     ksink     pdb     kres    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink resistor, about 80 uA at the stop level, so that the sink follows
* the resistor as I0 does and not the nfet's drive
Xrk      kres      vss     vss          sky130_fd_pr__res_high_po w=0.69 l=13.5

* stop level, 16 wide diodes, which leave pgate near the gate voltage of a
* unit at its running current
Xmps_0   kstop     kstop   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmps_1   kstop     kstop   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmps_2   kstop     kstop   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmps_3   kstop     kstop   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmps_4   kstop     kstop   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmps_5   kstop     kstop   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmps_6   kstop     kstop   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmps_7   kstop     kstop   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmps_8   kstop     kstop   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmps_9   kstop     kstop   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmps_10  kstop     kstop   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmps_11  kstop     kstop   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmps_12  kstop     kstop   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmps_13  kstop     kstop   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmps_14  kstop     kstop   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmps_15  kstop     kstop   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ngate lift while uparm is high, about 20 uA through rnl, with copies of
* mn1 switched onto ngate as its stop, a little under I0 each
Xmlpa    nla       pd      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmlpb    nlb       uparmb  nla     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrnl     nlb       ngate   vss          sky130_fd_pr__res_high_po w=0.69 l=120
Xmls     ngate     uparm   nstop   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmld_0   nstop     nstop   vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmld_1   nstop     nstop   vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmld_2   nstop     nstop   vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmld_3   nstop     nstop   vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmld_4   nstop     nstop   vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmld_5   nstop     nstop   vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmld_6   nstop     nstop   vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmld_7   nstop     nstop   vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmld_8   nstop     nstop   vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmld_9   nstop     nstop   vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmld_10  nstop     nstop   vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmld_11  nstop     nstop   vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* caught-up sense, a mirror unit against a copy of mn1, low once the
* diode side carries more than half the mirror's current; pd holds it at its
* zero-current level (high), and mpsa cuts its current once disarmed
Xmpsu    usensa    pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmpsa    usense    uparmb  usensa  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmnsu    usense    ngate   vss     vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmpsr    usense    pdf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmutn    utrip     usense  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmutp    utrip     usense  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up arm, set by pd or by the zero-state detector, reset by utrip
* only while both are low, since usense reads the running state while
* the zero state holds pgate at vdd
Xmua     uparm     uparmb  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmub     uparm     utrip   umn     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmuc     umn       pdf     umm     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmud     umm       startn  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmupa    umid      utrip   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmupc    umid      pdf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmupd    umid      startn  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmupb    uparm     uparmb  umid    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmuba    uparmb    uparm   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmubb    uparmb    pd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmubc    uparmb    start   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmubpa   ubmid     pd      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmubpc   ubtop     start   ubmid   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmubpb   uparmb    uparm   ubtop   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* zero-state detector, one mirror unit against mng
Xmpsen   startn    pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmng     startn    pgate   ngate   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kick polarity for mnj
Xmpl     start     startn  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmnl     start     startn  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

* fast pd inverter for the arms' reset terms, which must let go before pdb,
* with its heavy load, has fallen
Xmpf     pdf       pd      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmnf     pdf       pd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pd inverter
Xmpi     pdb       pd      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmni     pdb       pd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate clamps, L=0.5 to keep their leakage off the mirrors
Xmsp     pgate     pdb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmsn     ngate     pd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmst     ntail     pd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmsd     ndac      pd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

* wire estimate, ntail across the six tail units and mn3
cw_ntail  ntail  vss  20f
* wire estimate, ndac across the 40 DAC units and mn6
cw_ndac   ndac   vss  20f
* wire estimate, vcas across the ten divider cascodes
cw_vcas   vcas   vss  10f
* wire estimate
cw_pgate  pgate  vss  5f
* wire estimate
cw_ngate  ngate  vss  5f

.ends slicer_bias_loop

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.subckt slicer_bias pd ntail ndac vcas vdd vss
Xloop    pd ntail ndac vcas vdd vss pgate pgate slicer_bias_loop
.ends slicer_bias
