* ----------------------------------------------------------------------------
* slicer_strongarm.sp    StrongArm latch on the integration nodes
* ----------------------------------------------------------------------------

.subckt slicer_strongarm cks intp intn outp outn vdd vss

* tail, wide so the outputs leave reset within 0.1 ns of cks
xtail  tail  cks   vss  vss  sky130_fd_pr__nfet_01v8 w=4          l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair on the integration nodes, minimum L for speed, its offset is
* divided by the integration gain
xinp   dp    intp  tail vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn   dn    intn  tail vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair, NMOS twice the PMOS for a fast regeneration
xnp    outn  outp  dp   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnn    outp  outn  dn   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp    outn  outp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn    outp  outn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset, outputs and inner nodes high while cks is low. cks falls about
* 0.2 ns after clk, so the reset has about 0.8 ns. The equalisers remove the
* differential residual, which without them carried 2.3 mV of the previous
* decision on the outputs into the next evaluation.
xrop   outp  cks   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5     l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xron   outn  cks   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5     l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdp   dp    cks   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdn   dn    cks   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xeqo   outp  cks   outn vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeqd   dp    cks   dn   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends slicer_strongarm
