* ----------------------------------------------------------------------------
* slicer_window.sp    Window, precharge and latch clocks from ckg
* ----------------------------------------------------------------------------

* ckg is low while the gated clock is high. The window opens one NOR after
* ckg falls and closes when the delayed copy dly rises. winb is the DAC's
* window, made in parallel from ckp and dlyb, so it opens one stage after win
* and closes one stage after it, past the decision. cks comes from d3
* through a long-channel stage that matches the delay of dly and the window
* NOR, so the latch fires as the window ends and the whole window counts.

.subckt slicer_window ckg ntail ckp win winb cks vdd vss

* precharge release, sized to the three precharge gates and the DAC window
* NAND
xckpn  ckp   ckg   vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckpp  ckp   ckg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delay chain, five inverters, so the window reaches full swing between its
* edges, d3 and d4 wider for the taps. d1 and d2 at L=0.2 lengthen the window
* by about 45 ps at tt on the extracted core, whose integration nodes carry about
* 15 fF of wiring each, for an integration gain near 4 at tt
xd1n   d1    ckg   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.2  ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1p   d1    ckg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.244 as=0.244 pd=2.26 ps=2.26
xd2n   d2    d1    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.2  ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2p   d2    d1    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.244 as=0.244 pd=2.26 ps=2.26
xd3n   d3    d2    vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xd3p   d3    d2    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xd4n   d4    d3    vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xd4p   d4    d3    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xd5n   dly   d4    vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5p   dly   d4    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* window driver, NOR of ckg and dly, wide series PMOS for the rising edge
* into the tail switch and the twelve DAC vdd-path gates
xwna   win   ckg   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwnb   win   dly   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwpa   wm    dly   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xwpb   win   ckg   wm   vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* window end copy for the DAC
xdbn   dlyb  dly   vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xdbp   dlyb  dly   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* DAC window, NAND of ckp and dlyb, so it falls just after the rising edge
* of win without loading win
xbna   winb  ckp   bm   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbnb   bm    dlyb  vss  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbpa   winb  ckp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbpb   winb  dlyb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch clock, L=0.3 first stage to line cks up with the end of the window
xcsbn  cksb  d3    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42
xcsbp  cksb  d3    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.244 as=0.244 pd=2.26 ps=2.26
xcksn  cks   cksb  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcksp  cks   cksb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends slicer_window
