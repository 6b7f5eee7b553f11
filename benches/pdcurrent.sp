slicer power-down supply current, clock running
* ----------------------------------------------------------------------------
* pdcurrent.sp    Power-down supply current with the clock running
* ----------------------------------------------------------------------------

.include circuit/slicer.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1

* supplies, the load flip-flops on their own
vdd    vdd    0      {vdd}
vddff  vddff  0      {vdd}

* clock, 30 ps edges through 50 ohm
vclk   clks   0      pulse(0 {vdd} 0.5n 30p 30p 970p 2n)
rclk   clks   clk    50
vffck  ffck   0      pulse(0 {vdd} 0.5n 30p 30p 970p 2n)

* inputs at the common mode through 50 ohm
vinp   inps   0      {vcm}
vinn   inns   0      {vcm}
rinp   inps   inp    50
rinn   inns   inn    50

* power-down asserted, trim at code 16, from 1 kohm drivers
vpd    pds    0      {vdd}
rpd    pds    pd     1k
vtrim0 trims0 0      0
vtrim1 trims1 0      0
vtrim2 trims2 0      0
vtrim3 trims3 0      0
vtrim4 trims4 0      {vdd}
vtrimh trimsh 0      0
rtrim0 trims0 trim0  1k
rtrim1 trims1 trim1  1k
rtrim2 trims2 trim2  1k
rtrim3 trims3 trim3  1k
rtrim4 trims4 trim4  1k
rtrimh trimsh trimh  1k

* slice
xdut   inp inn clk pd trim0 trim1 trim2 trim3 trim4 trimh q qb vdd 0 slicer

* load flip-flops
xffq   ffck q  0 0 vddff vddff qff  sky130_fd_sc_hd__dfxtp_1
xffqb  ffck qb 0 0 vddff vddff qbff sky130_fd_sc_hd__dfxtp_1

* supply charge, i(vdd) integrated on 1 pF
* The charge on cq is integrated with the circuit's own step rule, so the
* charge of the clock edges coupled into vdd cancels over whole cycles. A
* plain average of i(vdd) by meas avg does not, and read up to 8% high at
* ff_hot depending on the time step.
fq     nq     0      vdd    1
cq     nq     0      1p
.ic v(nq)=0

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
* The window ends sit in the low phase of clk, a whole number of cycles apart.
* The node between the clock gate's nfets is pumped up by the running clock
* and still rises slowly at 40 ns, so the earlier window reads a few nA higher.

.control
save v(nq)
tran 50p 40n
meas tran q20 find v(nq) at=20n
meas tran q30 find v(nq) at=30n
meas tran q40 find v(nq) at=40n
let idd_ua   = (q40 - q30) * 1e-12 / 10e-9 * 1e6
let drift_ua = (q30 - q20) * 1e-12 / 10e-9 * 1e6 - idd_ua
echo "idd_ua = $&idd_ua"
echo "drift_ua = $&drift_ua"
.endc
.end
