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
* Three copies of the diode current come out of a 6.5 I0 feed, so the DAC
* reference carries 3 vgs/rb plus 2 I0, flat enough in temperature for a
* step that follows n kT/q of the input pair. The PTAT share of 2 I0, not
* 1.5 I0, holds the trim range over 30 mV at ff_hot, where the step is the
* smallest of the corners.

* PTAT feed of the flat node, 3 units (1.5 I0)
Xmp4a    vgs       pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp4b    vgs       pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp4c    vgs       pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* 240 kohm, same width as r0 so that the ratio holds at every corner
Xrb      vgs       vss     vss          sky130_fd_pr__res_high_po w=0.69 l=512

* gate-source clamp and three copies, W/L 4 at 16 um2 for a threshold
* sigma of 0.9 mV
Xmn4     vgs       vgs     vss     vss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmn5a    ndac      vgs     vss     vss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmn5b    ndac      vgs     vss     vss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmn5c    ndac      vgs     vss     vss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DAC reference feed, 13 units (6.5 I0)
Xmp5_0   ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp5_1   ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp5_2   ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp5_3   ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp5_4   ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp5_5   ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp5_6   ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp5_7   ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp5_8   ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp5_9   ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp5_10  ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp5_11  ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmp5_12  ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DAC reference diode, 13 DAC units, which sets the unit current near 0.92 uA
* at tt (startup bench, iu_end, on 40 stand-in units at 0.55 V)
Xmn6_0   ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6_1   ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6_2   ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6_3   ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6_4   ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6_5   ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6_6   ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6_7   ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6_8   ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6_9   ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6_10  ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6_11  ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6_12  ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* ndac kick at release
* ----------------------------------------------------------------------------
* ndac carries about 2 pF of unit gates, so its reference alone would take
* about 100 ns to lift it after release. pd arms the kick, and the first time
* that two units on ndac sink more than the load resistor gives, near 0.7 of
* their running current, the kick ends and stays off until the next
* power-down. The load is a resistor and not a mirror, because pgate
* overshoots during the start-up and would move the trip with it.

* kick, on while armed and pd is low
Xmkick   ndac      kickn   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmkna    kickn     armed   kickm   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmknb    kickm     pdb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmkpa    kickn     armed   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmkpb    kickn     pdb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trip detector, two DAC units against the load, cut off once disarmed
Xmdet_0  det       ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmdet_1  det       ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrdet    det       detr    vss          sky130_fd_pr__res_high_po w=0.35 l=940
Xmdsw    detr      armedb  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmtrn    trip      det     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmtrp    trip      det     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* arming latch, set by pd, reset by the first trip
Xmaa     armed     armedb  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmab     armed     trip    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmapa    amid      trip    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmapb    armed     armedb  amid    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmba     armedb    armed   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmbb     armedb    pd      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmbpa    bmid      pd      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmbpb    armedb    armed   bmid    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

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

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* mng compares pgate with ngate and mpsen senses the mirror current. In
* the zero-current state pgate sits about 0.9 V or more above ngate, mng
* wins, start is high and mnj pulls pgate down. At the operating point pgate
* is at most 0.15 V above ngate, so mng is off and mpsen holds startn at vdd
* with no static current. pd clamps pgate to vdd and ngate to vss, so start is
* already high when pd falls and the kick begins with the release. mnx
* opens the path while pd is high.

* pgate pull-down, about 160 uA for 2 to 5 ns
Xmnj     pgate     start   startpull vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xmnx     startpull pdb     vss     vss  sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38

* mirror sense of one unit against the zero-state detector
Xmpsen   startn    pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmng     startn    pgate   ngate   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kick polarity for mnj
Xmpl     start     startn  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmnl     start     startn  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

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
