Threshold matching of the devices in the offset path
* ----------------------------------------------------------------------------
* vtmatch.sp    Threshold spread of the offset-path devices
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Device arrays
* ----------------------------------------------------------------------------
* Every device is its own instance, so each draws its own mismatch. Each one is
* a diode at a current near its own in the slice.

.subckt nrow8 d vss w=1 l=1
xm0  d  d  vss  vss  sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm1  d  d  vss  vss  sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm2  d  d  vss  vss  sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm3  d  d  vss  vss  sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm4  d  d  vss  vss  sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm5  d  d  vss  vss  sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm6  d  d  vss  vss  sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm7  d  d  vss  vss  sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends nrow8

.subckt prow8 d vdd w=1 l=1
xm0  d  d  vdd  vdd  sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm1  d  d  vdd  vdd  sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm2  d  d  vdd  vdd  sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm3  d  d  vdd  vdd  sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm4  d  d  vdd  vdd  sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm5  d  d  vdd  vdd  sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm6  d  d  vdd  vdd  sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xm7  d  d  vdd  vdd  sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends prow8

* ----------------------------------------------------------------------------
* Kinds
* ----------------------------------------------------------------------------
* 1 sampler pair half, 2 StrongArm input, 3 StrongArm cross-coupled nfet,
* 4 StrongArm cross-coupled pfet, 5 precharge pfet

vdd    vdd  0  {vdd}

ik1    vdd  k1  {8 * 29u}
xk1a   k1   0   nrow8 w=4 l=0.2
ik2    vdd  k2  {8 * 20u}
xk2a   k2   0   nrow8 w=4 l=0.15
ik3    vdd  k3  {8 * 10u}
xk3a   k3   0   nrow8 w=2 l=0.15
ik4    k4   0   {8 * 5u}
xk4a   k4   vdd prow8 w=1 l=0.15
ik5    k5   0   {8 * 5u}
xk5a   k5   vdd prow8 w=1 l=0.15

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1
op
let kind = 1
repeat 5
  set k = "$&kind"
  let model = 1
  if kind > 3
    let model = 2
  end
  let sum = 0
  let sumsq = 0
  let index = 0
  repeat 8
    set i = "$&index"
    if model = 1
      let vt = @m.xk{$k}a.xm{$i}.msky130_fd_pr__nfet_01v8[vth]
    else
      let vt = @m.xk{$k}a.xm{$i}.msky130_fd_pr__pfet_01v8[vth]
    end
    let sum = sum + vt
    let sumsq = sumsq + vt * vt
    let index = index + 1
  end
  let mean = sum / 8
  let sigma_mv = 1e3 * sqrt(abs(sumsq - 8 * mean * mean) / 7)
  echo "vth_sigma_mv_$k = $&sigma_mv"
  let kind = kind + 1
end
.endc

.end
