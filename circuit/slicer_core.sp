* ----------------------------------------------------------------------------
* slicer_core.sp    Window, sampler, trim DAC and StrongArm
* ----------------------------------------------------------------------------

.subckt slicer_core ckg inp inn ntail ndac trim0 trim1 trim2 trim3 trim4 trimh outp outn vdd vss
xwindow  ckg ntail ckp win winb cks vdd vss                                   slicer_window
xsampler inp inn win ckp ntail intp intn vdd vss                              slicer_sampler
xdac     ndac win winb trim0 trim1 trim2 trim3 trim4 trimh intp intn vdd vss  slicer_dac
xlatch   cks intp intn outp outn vdd vss                                      slicer_strongarm
.ends slicer_core
