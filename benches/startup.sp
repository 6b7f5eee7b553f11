slicer_bias start-up from a supply ramp, power-down and release
* ----------------------------------------------------------------------------
* startup.sp    Bias start-up and power-down testbench
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* The supply ramps from zero with pd low. pd rises at 13 us for the leakage
* figure and falls at 15 us for the release figures.

Vsupply   vdd      0        pwl(0 0 10u {vdd})
Vbias     vdd      vddbias  0
Vpd       pdsrc    0        pwl(0 0 13u 0 13.0001u {vdd} 15u {vdd} 15.0001u 0)
Rpd       pdsrc    pd       100

Xbias     pd ntail ndac vddbias 0 slicer_bias

* ----------------------------------------------------------------------------
* Sampler tail stand-in
* ----------------------------------------------------------------------------
* 23 tail units, as in the sampler, feed the input pair with its window switch closed, so the
* tail drains sit where the pair puts them (0.3 to 0.4 V).

Xtail00  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail01  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail02  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail03  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail04  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail05  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail06  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail07  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail08  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail09  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail10  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail11  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail12  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail13  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail14  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail15  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail16  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail17  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail18  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail19  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail20  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail21  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail22  tail   ntail  0     0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

Xdac00   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac01   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac02   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac03   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac04   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac05   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac06   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac07   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac08   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac09   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac10   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac11   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac12   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac13   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac14   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac15   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac16   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac17   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac18   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac19   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac20   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac21   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac22   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac23   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac24   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac25   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac26   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac27   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac28   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac29   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdac30   dacout ndac   0     0  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vdac      dacout   0        1.2

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* Gear integration, because trapezoidal ringing puts a 4% point-to-point
* ripple on the source currents that the settling windows read.

.option method=gear

.control
set num_threads=1
save v(vdd) i(vbias) i(vdrainp) i(vdrainn) i(vdac) v(ntail) v(ndac)
save v(xbias.xloop.degen) v(xbias.xloop.vgs) v(tail)
save @m.xbias.xloop.xmnj.msky130_fd_pr__nfet_01v8[id] @m.xbias.xloop.xmng.msky130_fd_pr__nfet_01v8[id]
save @m.xinp1.msky130_fd_pr__nfet_01v8[gm] @m.xinp2.msky130_fd_pr__nfet_01v8[gm]
save @m.xinn1.msky130_fd_pr__nfet_01v8[gm] @m.xinn2.msky130_fd_pr__nfet_01v8[gm]
tran 1n 15.4u

* currents, with the design values that the failure test uses
let tend = 15.4e-6
let itail = -i(vdrainp) - i(vdrainn)
let iu = -i(vdac) / 31
let ibias = i(vbias)
let ikick = abs(@m.xbias.xloop.xmnj.msky130_fd_pr__nfet_01v8[id])
let istart = ikick + abs(@m.xbias.xloop.xmng.msky130_fd_pr__nfet_01v8[id])
let gmpair = @m.xinp1.msky130_fd_pr__nfet_01v8[gm] + @m.xinp2.msky130_fd_pr__nfet_01v8[gm] + @m.xinn1.msky130_fd_pr__nfet_01v8[gm] + @m.xinn2.msky130_fd_pr__nfet_01v8[gm]
let idgm = itail / gmpair
let itail_design = 115e-6
let iu_design = 1.25e-6

* settled values before power-down
let itail_end = -1
let iu_end = -1
let ibias_end = -1
let istart_end = -1
let idgm_end = -1
let vptat_end = -1
let vgs_end = -1
let vtail_end = -1
meas tran itail_end avg itail from=12.5u to=13u
meas tran iu_end avg iu from=12.5u to=13u
meas tran ibias_end avg ibias from=12.5u to=13u
meas tran istart_end avg istart from=12.5u to=13u
meas tran idgm_end avg idgm from=12.5u to=13u
meas tran vptat_end avg v(xbias.xloop.degen) from=12.5u to=13u
meas tran vgs_end avg v(xbias.xloop.vgs) from=12.5u to=13u
meas tran vtail_end avg v(tail) from=12.5u to=13u

* settling from the start of the ramp, the later of Itail and Iu
let before = time le 13u
let itail_off = abs(itail - itail_end) gt 0.05 * abs(itail_end)
let iu_off = abs(iu - iu_end) gt 0.05 * abs(iu_end)
let settle = max(vecmax(time * itail_off * before), vecmax(time * iu_off * before))

* kick during the ramp
let ramp_kick = vecmax(ikick * before)

* A loop that never started must not read as settled.
if itail_end < 0.5 * itail_design
  let settle = tend
end
if iu_end < 0.5 * iu_design
  let settle = tend
end

* leakage after 1.5 us in power-down
let ipd = -1
meas tran ipd avg ibias from=14.5u to=15u

* release: settling to 2%, the later of Itail and Iu, and the kick
let after = time ge 15u
let itail_rel = abs(itail - itail_end) gt 0.02 * abs(itail_end)
let iu_rel = abs(iu - iu_end) gt 0.02 * abs(iu_end)
let release = max(vecmax(time * itail_rel * after), vecmax(time * iu_rel * after)) - 15u
let kick_peak = vecmax(ikick * after)
let kick_on = ikick gt 0.1 * kick_peak
let kick = vecmax(time * kick_on * after) - 15u

let settle_ns = settle * 1e9
let startup_ua = istart_end * 1e6
let itail_ua = itail_end * 1e6
let iu_ua = iu_end * 1e6
let idgm_mv = idgm_end * 1e3
let step_mv = 4 * iu_end / itail_end * idgm_end * 1e3
let vptat_mv = vptat_end * 1e3
let vgs_mv = vgs_end * 1e3
let pair_source_v = vtail_end
let ramp_kick_ua = ramp_kick * 1e6
let vdd_end = -1
meas tran vdd_end avg v(vdd) from=12.5u to=13u
let bias_uw = ibias_end * vdd_end * 1e6
let pd_leak_ua = ipd * 1e6
let release_ns = release * 1e9
let kick_ua = kick_peak * 1e6
let kick_ns = kick * 1e9
echo "settle_ns = $&settle_ns"
echo "startup_ua = $&startup_ua"
echo "itail_ua = $&itail_ua"
echo "iu_ua = $&iu_ua"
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
.endc

.end
