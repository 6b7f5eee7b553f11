* ----------------------------------------------------------------------------
* slicer_core_estimated.sp    Core with wire estimates for schematic runs
* ----------------------------------------------------------------------------

* The drawn core's extraction replaces this file in every slice bench. The
* estimates are the wiring that the extraction of the drawn core carries on
* each net, rounded, so that schematic runs of the core see integration
* nodes of the same capacitance. Without them the nodes drop about 0.9 V at
* tt and the StrongArm cannot resolve.
*
* The instance lines must stay those of slicer_core.sp, and the power bench
* fails where they differ. The estimates sit on nets inside the core, which
* neither ngspice nor signoff lets a file add to a subcircuit defined in
* another, so the lines are repeated rather than included.

.subckt slicer_core ckg pd inp inn ntail ndac vcas trim0 trim1 trim2 trim3 trim4 trimh outp outn vdd vss
xwindow  ckg pd ckgb ckgd ends cks ckp vdd vss                                slicer_window
xsampler inp inn ckg ends cks ckp ntail intp intn vdd vss                     slicer_sampler
xdac     ndac vcas ckgb ckgd ckp trim0 trim1 trim2 trim3 trim4 trimh intp intn vdd vss slicer_dac
xlatch   cks intp intn outp outn vdd vss                                      slicer_strongarm

* wire estimates
cw_intp  intp  vss  8f
cw_intn  intn  vss  8f
cw_ckg   ckg   vss  6f
cw_ckgb  ckgb  vss  9.5f
cw_ends  ends  vss  8f
cw_cks   cks   vss  11.5f
cw_ckp   ckp   vss  6f
cw_outp  outp  vss  5.5f
cw_outn  outn  vss  5.5f
cw_vcas  vcas  vss  5f

.ends slicer_core
