* ----------------------------------------------------------------------------
* slicer_strongarm.sp    StrongArm latch on the integration nodes
* ----------------------------------------------------------------------------

.subckt slicer_strongarm cks intp intn outp outn vdd vss

* tail
xtail  tail  cks   vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair on the integration nodes, its offset divided by the
* integration gain
xinp   dp    intp  tail vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinn   dn    intn  tail vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cross-coupled pair, NMOS twice the PMOS for a fast regeneration
xnp    outn  outp  dp   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnn    outp  outn  dn   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp    outn  outp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn    outp  outn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset while cks is low. The equalisers remove the previous decision's
* residual on the outputs and the inner nodes.
xrop   outp  cks   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xron   outn  cks   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdp   dp    cks   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdn   dn    cks   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xeqo   outp  cks   outn vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeqd   dp    cks   dn   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends slicer_strongarm
