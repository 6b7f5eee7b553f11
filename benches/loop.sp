slicer_bias loop gain, multiplier loop broken at its mirror
* ----------------------------------------------------------------------------
* loop.sp    Beta-multiplier loop gain testbench
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Closed and broken loops
* ----------------------------------------------------------------------------
* In the broken copy the gate of the mirror that feeds the multiplier diode
* is driven by vset plus the test signal, and the gain is read on the copy's
* own pgate. vset starts from the pgate of the closed bias and is iterated
* until the copy sits at its own closed-loop point, because under mismatch
* the two instances differ.

Vsupply   vdd      0        {vdd}
Vpd       pd       0        0

Xclosed   pd ntailc ndacc vcasc vdd 0 slicer_bias
Xopen     pd ntailo ndaco vcaso vdd 0 pgateo pmirroro slicer_bias_loop

Vset      pmid     0        dc 0.7
Vinject   pmirroro pmid     dc 0 ac 1

* gate load that the break moved off pgate, mp1a and mp1b with their drains
* held at the closed ngate
Engate    ngatec   0        xclosed.xloop.ngate 0 1
Xloada    ngatec   pgateo   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xloadb    ngatec   pgateo   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* A loop left at its zero-current state would give a small gain, so the
* gain is forced to fail unless both ntail nodes show a running bias.

.control
set num_threads=1
op
let ntail_v = v(ntailc)
set ntail_v = "$&ntail_v"
let vguess = v(xclosed.pgate)
repeat 30
  alter vset dc = $&vguess
  op
  let vguess = v(pgateo)
end
let pgate_error_mv = abs(v(pgateo) - v(pmirroro)) * 1e3
set pgate_error_mv = "$&pgate_error_mv"
let ntail_open = v(ntailo)
set ntail_open = "$&ntail_open"

ac lin 1 1 1
let gain = mag(v(pgateo))
let phase_deg = ph(v(pgateo)) * 180 / pi
if $ntail_v < 0.3
  echo "error: the closed bias is not running"
  let gain = 99
end
if $ntail_open < 0.3
  echo "error: the broken loop is not running"
  let gain = 99
end
if $pgate_error_mv > 0.01
  echo "error: the broken loop is off its closed-loop point"
  let gain = 99
end
echo "gain = $&gain"
echo "phase_deg = $&phase_deg"
echo "pgate_error_mv = $pgate_error_mv"
.endc

.end
