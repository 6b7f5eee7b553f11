* ----------------------------------------------------------------------------
* slicer_sampler.sp    Charge-integrating input sampler
* ----------------------------------------------------------------------------

.subckt slicer_sampler inp inn win ckp ntail intp intn vdd vss

* input pair, two halves a side for the common-centroid layout. Itail/2 over
* W=8 is about 7 uA/um, where the tables give gm/ID of 15 to 16 S/A at tt
* (nfet L=0.2), in moderate inversion at every corner.
xpa    intn  inp   cs   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.2  ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb    intn  inp   cs   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.2  ad=1.16 as=1.16 pd=8.58 ps=8.58
xna    intp  inn   cs   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.2  ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb    intp  inn   cs   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.2  ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail switch, and the PTAT tail as 23 units of the bias mirror at 5 uA each,
* which sets the trim step near 2.2 mV at tt.
* The units are the bias's tail reference device, W=3 L=1.5, whose 1.7 mV of
* threshold sigma keeps Iu/Itail within about 5% from seed to seed.
xsw    cs    win   tl   vss  sky130_fd_pr__nfet_01v8 w=2       l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail0  tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail1  tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail2  tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail3  tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail4  tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail5  tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail6  tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail7  tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail8  tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail9  tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail10 tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail11 tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail12 tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail13 tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail14 tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail15 tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail16 tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail17 tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail18 tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail19 tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail20 tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail21 tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail22 tl    ntail vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58 ps=6.58

* precharge and equaliser, back to vdd within the 1 ns low phase
xprp   intp  ckp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprn   intn  ckp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeq    intp  ckp   intn vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* integration capacitors, bottom plate to vss, 4 um2 of MIM so that the
* window drops the nodes by about 0.45 V
xcp    intp  vss   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcn    intn  vss   sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.ends slicer_sampler
