* ----------------------------------------------------------------------------
* slicer_core.sp    Window drivers, sampler, trim DAC and StrongArm
* ----------------------------------------------------------------------------

.subckt slicer_core ckg pd inp inn ntail ndac vcas trim0 trim1 trim2 trim3 trim4 trimh outp outn vdd vss
xwindow  ckg pd ckgb ckgd ends cks ckp vdd vss                                slicer_window
xsampler inp inn ckg ends cks ckp ntail intp intn vdd vss                     slicer_sampler
xdac     ndac vcas ckgb ckgd ckp trim0 trim1 trim2 trim3 trim4 trimh intp intn vdd vss slicer_dac
xlatch   cks intp intn outp outn vdd vss                                      slicer_strongarm

.ends slicer_core
