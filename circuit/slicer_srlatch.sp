* ----------------------------------------------------------------------------
* slicer_srlatch.sp    SR latch and output buffers, reset by pd
* ----------------------------------------------------------------------------

* The StrongArm outputs see only the two input inverters, which are reset to
* the same state every cycle, so the latch loads the StrongArm alike whatever
* it holds. A gate whose drain carries the held state (such as a pull-up
* driven straight from outp) loads it by a state-dependent Miller charge,
* which read as several millivolts of hysteresis.
*
* Each output buffer is a NOR of its latch node, the opposite inverter output
* and pd. The output that falls does so one stage after the inverter, and the
* one that rises one stage after its latch node falls. The latch itself is two
* NMOS pull-downs on the inverter outputs with ratioed cross-coupled pull-ups.

.subckt slicer_srlatch outp outn pd q qb vdd vss

* input inverters, sized for the latch pull-down and one buffer input each
xsnn   sn    outn  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnp   sn    outn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspn   sp    outp  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspp   sp    outp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* set and reset pull-downs
xna    a     sn    vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb    b     sp    vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pull-ups, ratioed against the W=2 pull-downs
xkap   a     b     vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkbp   b     a     vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak low-side keeper, long channel so the pull-ups win
xkan   a     b     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkbn   b     a     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset to a decision of 0 while pd is high
xrst   b     pd    vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffers, NOR3 so q and qb are low in power-down, pd at the top of
* the stack since it never switches in the decision path
xqna   q     a     vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xqnb   q     sp    vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xqnc   q     pd    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqpa   qm1   pd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqpb   qm2   sp    qm1  vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqpc   q     a     qm2  vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbna   qb    b     vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xbnb   qb    sn    vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xbnc   qb    pd    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbpa   bm1   pd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbpb   bm2   sn    bm1  vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbpc   qb    b     bm2  vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire estimates
cw_sp   sp   vss 1f
cw_sn   sn   vss 1f
cw_a    a    vss 1f
cw_b    b    vss 1f
cw_q    q    vss 3f
cw_qb   qb   vss 3f

.ends slicer_srlatch
