* ----------------------------------------------------------------------------
* slicer_sampler.sp    Charge-integrating input sampler
* ----------------------------------------------------------------------------

* The tail units conduct at all times. While ckg is high (the window) and
* while ends is high (the precharge) they flow through the input pair, and
* while cks is high (the evaluation) through a replica of the pair, so cs and
* tl hold their running levels when the precharge lets go.

.subckt slicer_sampler inp inn ckg ends cks ckp ntail intp intn vdd vss

* input pair, two halves a side for the common-centroid layout, in weak
* inversion at about 0.4 uA/um
xpa    intn  inp   cs   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.2  ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb    intn  inp   cs   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.2  ad=1.16 as=1.16 pd=8.58 ps=8.58
xna    intp  inn   cs   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.2  ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb    intp  inn   cs   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.2  ad=1.16 as=1.16 pd=8.58 ps=8.58

* dump replica, half the pair's width, so cd sits within n kT/q ln 2 of cs
xrpa   vdd   inp   cd   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.2  ad=1.16 as=1.16 pd=8.58 ps=8.58
xrna   vdd   inn   cd   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.2  ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail steering
xswt   cs    ckg   tl   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswe   cs    ends  tl   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswd   cd    cks   tl   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PTAT tail, six units of the bias's tail reference device at 1.25 I0 each,
* which puts the integration gain at its floor of 5.5 at the lowest corner.
* W=3 L=1.5 keeps Iu/Itail within about 3% from seed to seed.
xtail0 tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail1 tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail2 tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail3 tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail4 tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail5 tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58

* precharge and equaliser
xprp   intp  ckp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprn   intn  ckp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeq    intp  ckp   intn vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* integration capacitors, bottom plates on cks, which is held low through
* the window, so that its rising edge returns the charge that the StrongArm's
* inputs draw as its tail turns on. On vss they left the latch too little
* drive to resolve within its pulse at fast transistors, 1.71 V and 100 C.
xcp    intp  cks   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcn    intn  cks   sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.ends slicer_sampler
