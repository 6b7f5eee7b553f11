* ----------------------------------------------------------------------------
* slicer_bias.sp    Beta-multiplier bias with power-down
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Bias with its loop-break port
* ----------------------------------------------------------------------------
* pmirror is the gate of the mirror that feeds the multiplier diode.
* slicer_bias ties it to pgate, and only the loop testbench drives it apart.

.subckt slicer_bias_loop pd ntail ndac vdd vss pgate pmirror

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
* Every branch is a number of identical units (W=1 L=2, I0/2 each). Wider
* devices of the same W/L put the ratios 13% off through the narrow-width
* threshold term. L=2 halves the current mismatch of a unit against L=1.
* Longer units slow the pole of pgate, which sets the release time of Itail.

* multiplier branches, 2 units each
Xmp1a    ngate     pmirror vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp1b    ngate     pmirror vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp2a    pgate     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp2b    pgate     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail reference, 4 units (2 I0) into one tail unit of the sampler's size
Xmp3a    ntail     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp3b    ntail     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp3c    ntail     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp3d    ntail     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmn3     ntail     ntail   vss     vss  sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ----------------------------------------------------------------------------
* Flat voltage and DAC reference
* ----------------------------------------------------------------------------
* 2 I0 into rb in parallel with the diode mn4 sets the flat voltage at vgs.
* mn5 copies the diode current out of 2.5 I0, so the DAC reference carries
* the current of rb plus 0.5 I0. The weights are fitted over the five
* corners in the trim tracking note.

* PTAT feed of the flat node, 4 units (2 I0)
Xmp4a    vgs       pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp4b    vgs       pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp4c    vgs       pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp4d    vgs       pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 143 kohm, same width as r0 so that the ratio holds at every corner; its
* length sets Iu, for a trim step under 3 mV at ss_hot and a range over 30 mV
* at ff_cold on the extracted core
Xrb      vgs       vss     vss          sky130_fd_pr__res_high_po w=0.69 l=305

* gate-source clamp and its copy, 0.34 to 3.1 uA over the corners, W/L 4
* at 16 um2 for a threshold sigma of 0.9 mV
Xmn4     vgs       vgs     vss     vss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmn5     ndac      vgs     vss     vss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DAC reference feed, 5 units (2.5 I0)
Xmp5a    ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp5b    ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp5c    ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp5d    ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp5e    ndac      pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC reference diode, 4 DAC units carrying 4 Iu
Xmn6a    ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6b    ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6c    ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn6d    ndac      ndac    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
Xmpsen   startn    pgate   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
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

* wire estimate, ntail across the 23 tail units and mn3
cw_ntail  ntail  vss  20f
* wire estimate, ndac across the 32 DAC units and mn6
cw_ndac   ndac   vss  20f
* wire estimate
cw_pgate  pgate  vss  5f
* wire estimate
cw_ngate  ngate  vss  5f

.ends slicer_bias_loop

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

.subckt slicer_bias pd ntail ndac vdd vss
Xloop    pd ntail ndac vdd vss pgate pgate slicer_bias_loop
.ends slicer_bias
