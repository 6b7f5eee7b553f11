* ----------------------------------------------------------------------------
* slicer_window.sp    Latch and precharge clocks from ckg
* ----------------------------------------------------------------------------

* ckg itself is the window. cks rises one stage after ckg falls and falls
* when ends, ckgb delayed by four stages, comes up. ckgd is ckg one inverter
* after ckgb. ckp, the precharge, starts on that edge and ends two stages
* after ckg rises, which opens the window.
* pd forces ends high, so the latch rests in reset with the precharge on.

.subckt slicer_window ckg pd ckgb ckgd ends cks ckp vdd vss

* pd inverter
xpin   pdb   pd    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpip   pdb   pd    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ckgb, for the DAC's vdd paths, the precharge and the delay
xgbn   ckgb  ckg   vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgbp   ckgb  ckg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* evaluation delay, four plain stages. Slow L=0.45 devices on ckgd, and
* then L=0.3 devices on e2 and e3, held cks high past the falling clock
* edge at the slow corners on the drawn core, so the precharge never came.
xe1n   ckgd  ckgb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe1p   ckgd  ckgb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xe2n   e2    ckgd  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe2p   e2    ckgd  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xe3n   e3    e2    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe3p   e3    e2    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ends, NAND of e3 and pdb, sized for the latch clock, the precharge and the
* tail switch it drives
xe4na  ends  e3    em   vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xe4nb  em    pdb   vss  vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xe4pa  ends  e3    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xe4pb  ends  pdb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch clock, NOR of ckg and ends, series pull-ups wide for the rising edge
* into the StrongArm tail, its resets and the tail dump switch
xcsna  cks   ckg   vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcsnb  cks   ends  vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcspa  csm   ends  vdd  vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcspb  cks   ckg   csm  vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* precharge, NAND of ends and ckgb into the three precharge gates
xckna  ckp   ends  cpm  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcknb  cpm   ckgb  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckpa  ckp   ends  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckpb  ckp   ckgb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends slicer_window
