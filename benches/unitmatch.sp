DAC unit current matching of candidate sizes
* ----------------------------------------------------------------------------
* unitmatch.sp    DAC unit current matching testbench
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Unit arrays
* ----------------------------------------------------------------------------
* Every unit is its own instance, so each draws its own mismatch. Drains sit
* at 0.95 V, where the DAC's group cascodes hold them.

.subckt unit8 d g vss w=0.5 l=2
xu0  d  g  vss  vss  sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu1  d  g  vss  vss  sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu2  d  g  vss  vss  sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu3  d  g  vss  vss  sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu4  d  g  vss  vss  sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu5  d  g  vss  vss  sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu6  d  g  vss  vss  sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu7  d  g  vss  vss  sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends unit8

.subckt unit64 d g vss w=0.5 l=2
xg0  d  g  vss  unit8 w={w} l={l}
xg1  d  g  vss  unit8 w={w} l={l}
xg2  d  g  vss  unit8 w={w} l={l}
xg3  d  g  vss  unit8 w={w} l={l}
xg4  d  g  vss  unit8 w={w} l={l}
xg5  d  g  vss  unit8 w={w} l={l}
xg6  d  g  vss  unit8 w={w} l={l}
xg7  d  g  vss  unit8 w={w} l={l}
.ends unit64

* ----------------------------------------------------------------------------
* Candidates
* ----------------------------------------------------------------------------

.param iu = 1.26u

vdrain  drain  0  0.95
vdd     vdd    0  {vdd}

* candidate 1, W=0.5 L=4
iref1   vdd  g1  {iu}
xref1   g1   g1  0  0  sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1     drain  g1  0  unit64 w=0.5 l=4

* candidate 2, W=0.42 L=5
iref2   vdd  g2  {iu}
xref2   g2   g2  0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2     drain  g2  0  unit64 w=0.42 l=5

* candidate 3, W=0.5 L=5
iref3   vdd  g3  {iu}
xref3   g3   g3  0  0  sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3     drain  g3  0  unit64 w=0.5 l=5

* candidate 4, W=0.42 L=6
iref4   vdd  g4  {iu}
xref4   g4   g4  0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4     drain  g4  0  unit64 w=0.42 l=6

* candidate 5, W=0.5 L=6
iref5   vdd  g5  {iu}
xref5   g5   g5  0  0  sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5     drain  g5  0  unit64 w=0.5 l=6

* candidate 6, W=0.42 L=8
iref6   vdd  g6  {iu}
xref6   g6   g6  0  0  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6     drain  g6  0  unit64 w=0.42 l=8

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* The figures carry the number of the candidate. The braces in the device
* names keep ngspice from reading the dots that follow as part of the
* variable's name.

.control
set num_threads=1
op
let size = 1
repeat 6
  set s = "$&size"
  let sum = 0
  let sumsq = 0
  let group = 0
  repeat 8
    set g = "$&group"
    let unit = 0
    repeat 8
      set u = "$&unit"
      let id = @m.xs{$s}.xg{$g}.xu{$u}.msky130_fd_pr__nfet_01v8[id]
      let sum = sum + id
      let sumsq = sumsq + id * id
      let unit = unit + 1
    end
    let group = group + 1
  end
  let mean = sum / 64
  let sigma = sqrt((sumsq - 64 * mean * mean) / 63)
  let spread_pct = 100 * sigma / mean
  let mean_ua = mean * 1e6
  let vgate = v(g$s)
  echo "spread_pct_$s = $&spread_pct"
  echo "mean_ua_$s = $&mean_ua"
  echo "vgate_$s = $&vgate"
  let size = size + 1
end
.endc

.end
