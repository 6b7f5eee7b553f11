* ----------------------------------------------------------------------------
* slicer_clock.sp    Clock gate with power-down enable
* ----------------------------------------------------------------------------

* The enable is set only while clk is high, so the first low phase after
* release, the first window, is whole. In power-down clk reaches only gate
* inputs whose outputs pd holds, so no node toggles.

.subckt slicer_clock clk pd ckg vdd vss

* pd inverter
xpin   pdb   pd    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpip   pdb   pd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* set pulse, clk high with pd low, minimum size off the clock path
xsna   setb  clk   sm   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsnb   sm    pdb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspa   setb  clk   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspb   setb  pdb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsin   set   setb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsip   set   setb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* enable latch, reset by pd
xena   en    pd    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenb   en    enb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xepa   em    pd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xepb   en    enb   em   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfna   enb   set   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfnb   enb   en    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfpa   fm    set   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfpb   enb   en    fm   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* clock gate, NOR of clk and enb, so ckg is the low phase of clk. The falling
* ckg ends the window and starts the decision, so the pull-downs are wide.
xgna   ckg   clk   vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnb   ckg   enb   vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpa   gm    enb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgpb   ckg   clk   gm   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimate
cw_ckg  ckg  vss 4f

.ends slicer_clock
