* ----------------------------------------------------------------------------
* slicer.sp    Data slicer, top level
* ----------------------------------------------------------------------------

.subckt slicer inp inn clk pd trim0 trim1 trim2 trim3 trim4 trimh q qb vdd vss
xbias    pd ntail ndac vcas vdd vss                                                          slicer_bias
xclock   clk pd ckg vdd vss                                                                  slicer_clock
xcore    ckg pd inp inn ntail ndac vcas trim0 trim1 trim2 trim3 trim4 trimh outp outn vdd vss slicer_core
xsr      outp outn pd q qb vdd vss                                                           slicer_srlatch
.ends slicer
