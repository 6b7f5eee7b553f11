* ----------------------------------------------------------------------------
* slicer_clock.sp    Clock gate with power-down enable
* ----------------------------------------------------------------------------

* The enable latch is set only while clk is low, so the first window after
* release is never a runt. In power-down clk reaches only gate inputs whose
* outputs pd holds, so no node toggles.

.subckt slicer_clock clk pd ckg vdd vss

* set pulse, NOR of pd and clk, minimum size off the clock path
xsna   set   pd    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsnb   set   clk   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspa   sm    pd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xspb   set   clk   sm   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* enable latch, reset by pd
xena   en    pd    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenb   en    enb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xepa   em    pd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xepb   en    enb   em   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfna   enb   set   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfnb   enb   en    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfpa   fm    set   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfpb   enb   en    fm   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* clock gate, NAND of clk and en, the one gate in the clock path, wide since
* ckg drives the window NOR, the delay chain and the precharge inverter
xgna   ckg   clk   gm   vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgnb   gm    en    vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgpa   ckg   clk   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xgpb   ckg   en    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* wire estimates
cw_ckg  ckg  vss 4f

.ends slicer_clock
