slicer_bias start-up from a supply ramp, power-down, release and restart
* ----------------------------------------------------------------------------
* startup.sp    Bias start-up and power-down testbench
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* The supply ramps from zero with pd low, and the operating point before the
* transient sees the full supply. pd rises at 13 us for the leakage figure
* and falls at 15 us for the release figures. From 16.5 us, pulses of 0.5,
* 1, 2, 5 and 20 ns follow each other 0.5 us apart, each with 0.1 ns edges.

Vsupply   vdd      0        dc {vdd} pwl(0 0 10u {vdd})
Vbias     vdd      vddbias  0
Vpd       pdsrc    0        dc 0 pwl(0 0 13u 0 13.0001u {vdd} 15u {vdd} 15.0001u 0
+                                    16.5u 0 16.5001u {vdd} 16.5005u {vdd} 16.5006u 0
+                                    17.0u 0 17.0001u {vdd} 17.0010u {vdd} 17.0011u 0
+                                    17.5u 0 17.5001u {vdd} 17.5020u {vdd} 17.5021u 0
+                                    18.0u 0 18.0001u {vdd} 18.0050u {vdd} 18.0051u 0
+                                    18.5u 0 18.5001u {vdd} 18.5200u {vdd} 18.5201u 0)
Rpd       pdsrc    pd       100

Xbias     pd ntail ndac vcas vddbias 0 slicer_bias

* ----------------------------------------------------------------------------
* Zero-state clamp
* ----------------------------------------------------------------------------
* From 15.5 to 16 us, with pd low, the switches hold both mirror gates at
* their zero-current levels, so the restart after 16 us shows the start-up
* branch acting without a pd edge.

Vclamp    clamp    0        dc 0 pwl(0 0 15.5u 0 15.5001u 1 16u 1 16.0001u 0)
Sclampp   xbias.pgate       vddbias  clamp  0  clampswitch
Sclampn   xbias.xloop.ngate 0        clamp  0  clampswitch
.model clampswitch sw vt=0.5 vh=0.1 ron=100 roff=1e13

* ----------------------------------------------------------------------------
* Sampler tail stand-in
* ----------------------------------------------------------------------------
* Six tail units (W=3 L=1.5), as in the sampler, feed the input pair with
* its window switch closed, so the tail drains sit where the pair puts them.

Xtail00  tail    ntail  0  0  sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xtail01  tail    ntail  0  0  sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xtail02  tail    ntail  0  0  sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xtail03  tail    ntail  0  0  sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xtail04  tail    ntail  0  0  sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xtail05  tail    ntail  0  0  sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair, 2 x W=4 per side, drains held at 1.0 V
Xinp1     drainp   vcmin    tail  0  sky130_fd_pr__nfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinp2     drainp   vcmin    tail  0  sky130_fd_pr__nfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinn1     drainn   vcmin    tail  0  sky130_fd_pr__nfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinn2     drainn   vcmin    tail  0  sky130_fd_pr__nfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vdrainp   drainp   0        1.0
Vdrainn   drainn   0        1.0
Vcm       vcmin    0        {vcm}

* ----------------------------------------------------------------------------
* DAC stand-in
* ----------------------------------------------------------------------------
* 40 DAC units (W=0.42 L=8), the 31 of the code, the eight keepers and the
* one on trimh, with their drains at 0.55 V, where the summing nodes sit.

Xdac00   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac01   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac02   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac03   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac04   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac05   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac06   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac07   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac08   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac09   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac10   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac11   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac12   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac13   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac14   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac15   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac16   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac17   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac18   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac19   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac20   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac21   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac22   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac23   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac24   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac25   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac26   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac27   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac28   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac29   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac30   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac31   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac32   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac33   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac34   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac35   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac36   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac37   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac38   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdac39   dacout  ndac   0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vdac      dacout   0        0.55

* ----------------------------------------------------------------------------
* Running point
* ----------------------------------------------------------------------------
* The guesses sit near the running state at tt, so the operating point is
* the running one even where the start-up branch is broken.

.nodeset v(xbias.pgate)={vdd-1.23} v(xbias.xloop.ngate)=0.62 v(xbias.xloop.degen)=0.076
.nodeset v(ntail)=0.67 v(ndac)=1.0 v(xbias.xloop.vgs)=0.58

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* Gear integration, because trapezoidal ringing puts a 4% point-to-point
* ripple on the source currents that the settling windows read.

.option method=gear

.control
set num_threads=1

* running point at the full supply
op
let itail_run = -i(vdrainp) - i(vdrainn)
let iu_run = -i(vdac) / 40
set itail_run = "$&itail_run"
set iu_run = "$&iu_run"

save v(vdd) i(vbias) i(vdrainp) i(vdrainn) i(vdac) v(ntail) v(ndac)
save v(xbias.xloop.degen) v(xbias.xloop.vgs) v(tail)
save @m.xbias.xloop.xmnj.msky130_fd_pr__nfet_01v8[id] @m.xbias.xloop.xmnju.msky130_fd_pr__nfet_01v8[id]
save @m.xbias.xloop.xmng.msky130_fd_pr__nfet_01v8[id] v(xbias.xloop.armed) v(xbias.xloop.uparm)
save @m.xinp1.msky130_fd_pr__nfet_01v8[gm] @m.xinp2.msky130_fd_pr__nfet_01v8[gm]
save @m.xinn1.msky130_fd_pr__nfet_01v8[gm] @m.xinn2.msky130_fd_pr__nfet_01v8[gm]
tran 1n 19u

* currents and design values
let itail_run = $itail_run
let iu_run = $iu_run
let itail = -i(vdrainp) - i(vdrainn)
let iu = -i(vdac) / 40
let ibias = i(vbias)
let ikick = abs(@m.xbias.xloop.xmnj.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xbias.xloop.xmnju.msky130_fd_pr__nfet_01v8[id])
let istart = ikick + abs(@m.xbias.xloop.xmng.msky130_fd_pr__nfet_01v8[id])
let gmpair = @m.xinp1.msky130_fd_pr__nfet_01v8[gm] + @m.xinp2.msky130_fd_pr__nfet_01v8[gm] + @m.xinn1.msky130_fd_pr__nfet_01v8[gm] + @m.xinn2.msky130_fd_pr__nfet_01v8[gm]
let idgm = itail / gmpair
let itail_design = 19.5e-6
let iu_design = 0.85e-6
let fail_time = 1e-3

* averages before power-down, preset so that a failed one reads negative
let itail_end = -1
let iu_end = -1
let ibias_end = -1
let istart_end = -1
let idgm_end = -1
let vptat_end = -1
let vgs_end = -1
let vtail_end = -1
let vdd_end = -1
meas tran itail_end avg itail from=12.5u to=13u
meas tran iu_end avg iu from=12.5u to=13u
meas tran ibias_end avg ibias from=12.5u to=13u
meas tran istart_end avg istart from=12.5u to=13u
meas tran idgm_end avg idgm from=12.5u to=13u
meas tran vptat_end avg v(xbias.xloop.degen) from=12.5u to=13u
meas tran vgs_end avg v(xbias.xloop.vgs) from=12.5u to=13u
meas tran vtail_end avg v(tail) from=12.5u to=13u
meas tran vdd_end avg v(vdd) from=12.5u to=13u

* ramp settling to 5% of the running point, the later of Itail and Iu
let before = time le 13u
let itail_off = abs(itail - itail_run) gt 0.05 * itail_run
let iu_off = abs(iu - iu_run) gt 0.05 * iu_run
let settle = max(vecmax(time * itail_off * before), vecmax(time * iu_off * before))
let ramp_kick = vecmax(ikick * before)

* A bias that ends off its running point, or a running point under half
* the design currents, fails far beyond the limit.
if settle ge 12.999e-6
  let settle = fail_time
end
if itail_run lt 0.5 * itail_design
  let settle = fail_time
end
if iu_run lt 0.5 * iu_design
  let settle = fail_time
end
if itail_end lt 0.5 * itail_design
  let settle = fail_time
end
if iu_end lt 0.5 * iu_design
  let settle = fail_time
end

* leakage after 1.5 us in power-down
let ipd = -1
meas tran ipd avg ibias from=14.5u to=15u

* release, settling to 2% of the values before power-down
let after = (time ge 15u) * (time lt 15.5u)
let itail_rel = abs(itail - itail_end) gt 0.02 * abs(itail_end)
let iu_rel = abs(iu - iu_end) gt 0.02 * abs(iu_end)
let release = max(vecmax(time * itail_rel * after), vecmax(time * iu_rel * after)) - 15u
let kick_peak = vecmax(ikick * after)
let kick_on = ikick gt 0.1 * kick_peak
let kick = vecmax(time * kick_on * after) - 15u

* restart from the zero-current state with pd low
let clamped = (time ge 15.7u) * (time lt 16u)
let zero_kick = vecmin(ikick * clamped + 1 * (1 - clamped))
let restarted = (time ge 16u) * (time lt 16.5u)
let itail_re = abs(itail - itail_end) gt 0.02 * abs(itail_end)
let iu_re = abs(iu - iu_end) gt 0.02 * abs(iu_end)
let restart = max(vecmax(time * itail_re * restarted), vecmax(time * iu_re * restarted)) - 16u
if restart ge 0.399e-6
  let restart = fail_time
end

* pd pulses, each arm's state at the pulse's end and the restart to 2%
compose widths values 0.5e-9 1e-9 2e-9 5e-9 20e-9
let restart_worst = 0
let index = 0
foreach label 500ps 1ns 2ns 5ns 20ns
  let width = widths[index]
  let begin = 16.5e-6 + index * 0.5e-6
  let finish = begin + width + 0.1e-9
  let during = (time ge begin) * (time le finish + 1e-9)
  let armed_at = vecmax(v(xbias.xloop.armed) * during)
  let uparm_at = vecmax(v(xbias.xloop.uparm) * during)
  let arms = (armed_at gt 0.5 * vdd_end) + (uparm_at gt 0.5 * vdd_end)
  let window = (time ge begin) * (time lt begin + 0.5e-6)
  let off = (abs(itail - itail_end) gt 0.02 * abs(itail_end)) + (abs(iu - iu_end) gt 0.02 * abs(iu_end))
  let last = vecmax(time * (off gt 0) * window)
  let settled = last - finish
  if last lt finish
    let settled = 0
  end
  if settled ge 0.399e-6
    let settled = fail_time
  end
  let restart_worst = max(restart_worst, settled)
  let settled_ns = settled * 1e9
  echo "pulse_{$label}_arms = $&arms"
  echo "pulse_{$label}_restart_ns = $&settled_ns"
  let index = index + 1
end
if restart_worst ge fail_time
  let settle = fail_time
end

let settle_ns = settle * 1e9
let startup_ua = istart_end * 1e6
let itail_ua = itail_run * 1e6
let iu_ua = iu_run * 1e6
let iu_ratio_pct = 100 * iu_run / itail_run
let idgm_mv = idgm_end * 1e3
let step_mv = iu_end / itail_end * idgm_end * 1e3
let vptat_mv = vptat_end * 1e3
let vgs_mv = vgs_end * 1e3
let pair_source_v = vtail_end
let ramp_kick_ua = ramp_kick * 1e6
let bias_uw = ibias_end * vdd_end * 1e6
let pd_leak_ua = ipd * 1e6
let release_ns = release * 1e9
let kick_ua = kick_peak * 1e6
let kick_ns = kick * 1e9
let zero_kick_ua = zero_kick * 1e6
let restart_ns = restart * 1e9
echo "settle_ns = $&settle_ns"
echo "startup_ua = $&startup_ua"
echo "itail_ua = $&itail_ua"
echo "iu_ua = $&iu_ua"
echo "iu_ratio_pct = $&iu_ratio_pct"
echo "idgm_mv = $&idgm_mv"
echo "step_mv = $&step_mv"
echo "vptat_mv = $&vptat_mv"
echo "vgs_mv = $&vgs_mv"
echo "pair_source_v = $&pair_source_v"
echo "bias_uw = $&bias_uw"
echo "pd_leak_ua = $&pd_leak_ua"
echo "release_ns = $&release_ns"
echo "kick_ua = $&kick_ua"
echo "kick_ns = $&kick_ns"
echo "ramp_kick_ua = $&ramp_kick_ua"
echo "zero_kick_ua = $&zero_kick_ua"
echo "restart_ns = $&restart_ns"
let pulse_restart_ns = restart_worst * 1e9
echo "pulse_restart_ns = $&pulse_restart_ns"
.endc

.end
