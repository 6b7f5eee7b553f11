* ----------------------------------------------------------------------------
* slicer_srlatch.sp    SR latch and output buffers, reset by pd
* ----------------------------------------------------------------------------

* The StrongArm outputs see only the two input inverters, which are reset to
* the same state every cycle, so the latch loads the StrongArm alike whatever
* it holds. A gate whose drain carries the held state (such as a pull-up
* driven straight from outp) loads it by a state-dependent Miller charge,
* which read as several millivolts of hysteresis. Node a falls and node b rises
* together one stage after the inverters, and the other way round. Each pull
* up passes the rising inverter output through a device gated by the node
* itself, so it is off once the node is high. The cross-coupled pull-ups finish
* each rising node.

.subckt slicer_srlatch outp outn pd q qb vdd vss

* input inverters
xsnn   sn    outn  vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsnp   sn    outn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xspn   sp    outp  vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xspp   sp    outp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* set and reset drivers
xna    a     sn    vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa1   ya    sn    sp   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2   a     a     ya   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb    b     sp    vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1   yb    sp    sn   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2   b     b     yb   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pull-ups, ratioed against the W=1 pull-downs
xkap   a     b     vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkbp   b     a     vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak low-side keeper, long channel so the pull-ups win
xkan   a     b     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkbn   b     a     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset to a decision of 0 while pd is high
xrst   b     pd    vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffers, NOR with pd so q and qb are low in power-down
xqna   q     a     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqnb   q     pd    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqpa   qm    pd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xqpb   q     a     qm   vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xbna   qb    b     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbnb   qb    pd    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbpa   bm    pd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xbpb   qb    b     bm   vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* wire estimates
cw_sp   sp   vss 1f
cw_sn   sn   vss 1f
cw_a    a    vss 1f
cw_b    b    vss 1f
cw_q    q    vss 3f
cw_qb   qb   vss 3f

.ends slicer_srlatch
