* ----------------------------------------------------------------------------
* slicer_window.sp    Window, precharge and latch clocks from ckg
* ----------------------------------------------------------------------------

* ckg is low while the gated clock is high. The window opens one NOR after
* ckg falls and closes when the delayed copy dly rises. cks is taken from the
* same tap as dly, so the latch clock leads the end of the window by about one
* NOR delay.

.subckt slicer_window ckg ntail ckp win cks vdd vss

* precharge release, sized to the three precharge gates
xckpn  ckp   ckg   vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xckpp  ckp   ckg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* delay chain, unit inverters, about 0.13 ns to dly at tt
xd1n   d1    ckg   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1p   d1    ckg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd2n   d2    d1    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2p   d2    d1    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd3n   dly   d2    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3p   dly   d2    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* window driver, NOR of ckg and dly, wide series PMOS for the rising edge
* into the tail switch and the ten DAC side gates
xwna   win   ckg   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5    l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwnb   win   dly   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5    l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwpa   wm    dly   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xwpb   win   ckg   wm   vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* latch clock from the d2 tap, sized for the StrongArm tail and resets
xcksn  cks   d2    vss  vss  sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xcksp  cks   d2    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* wire estimates
cw_win  win  vss 3f
cw_cks  cks  vss 3f
cw_ckp  ckp  vss 2f

.ends slicer_window
