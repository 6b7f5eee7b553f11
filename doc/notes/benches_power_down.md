# Power-down benches

## 1. Design

Two benches cover the power-down rows of the slice. The wake bench (benches/wake.py, a command bench) drives the whole slice through power-down entry and release with a PRBS7 at its input and prints `wake_ns` and `pd_out_v`. The pdcurrent deck (benches/pdcurrent.sp, a plain ngspice deck) holds pd high with the clock running and prints the settled supply current `idd_ua`. The core bench reads vcas, the DAC's cascode gate, after two releases of its own (section 7). The wake bench and the pdcurrent deck use the same stimulus as the testbench library: a 50 ohm source per input side at vcm, the clock at 500 MHz through 50 ohm with 30 ps edges, pd and trim from 1 kohm drivers, and q and qb loaded by sky130_fd_sc_hd__dfxtp_1 on a supply of their own.

The rows are listed below.

| Row | Figure | Limit | Corners |
|---|---|---|---|
| wake_time | wake.wake_ns | 100 ns or less | every corner |
| pd_outputs_low | wake.pd_out_v | 0.1 V or less | every corner |
| pd_current | pdcurrent.idd_ua | 2 uA or less | ff_hot |

## 2. Wake bench

### 2.1 Threshold at code 31

The bench first searches the threshold at code 31, where the differential DAC current is largest, so that a DAC current that is still low after release moves the threshold most. The search is the timed search of the trim bench note (`sweeps.Timed`), started from the design line at code 31 (34.9 mV) within 8 mV, with two warm-up cycles a round. Every threshold is still a bracket of decisions 0.1 mV wide or less, read through the load flip-flop.

### 2.2 Pattern

The input is a PRBS7 at 5 mV either side of that threshold at code 31, and it keeps toggling through every power-down. A constant input would read correct for almost any DAC current at release, and a stale SR latch state would pass unseen (Design review of the slicer plan, finding R5). One run holds two releases and one sleep, as the table shows.

| Stretch | Cycles | pd |
|---|---|---|
| settled power-down | 2, from an operating point taken with pd high | high |
| after the first release | 177 | low |
| one-period pulse | 1 | high for 2 ns, from 0.85 ns after a rising edge to 0.85 ns after the next |
| after the second release | 177 | low |
| sleep for the outputs' level | 21 (42 ns) | high to the end of the run |

The operating point with pd high leaves every bias node where a long sleep leaves it (`vgs` and `ndac` at vss, and vcas at 0.04 to 0.31 V over the corners in the core bench's settled run), so the first release is the wake from a settled power-down. The pulse ends late in the high phase, 0.15 ns before the clock falls, which is the shortest time the clock gate's enable has to open before the window. The first release's pd edge comes 1.5 ns before a rising edge, as the library drives pd. The 177 cycles after each release are 50 cycles (100 ns, the limit) plus 127, so any wake-up within the limit is followed by a whole PRBS7 period of correct decisions in the record.

### 2.3 Measurements

Releases and entries are the 50% crossings of v(pd) at the slice pin, and there must be exactly two of each. The decision of cycle i is the load flip-flop's Q sampled 1.2 ns after the clock edge of cycle i + 1. A cycle whose decision edge or load sample falls while pd is high is expected to read 0, because q is held low, so a decision from before entry that reappears at release counts as an error. Each release is timed by `measure.wake_time` over its own samples, from its release to the next entry, as the time from release to the first sample after which every sample is correct. `wake_settled_ns` and `wake_pulse_ns` are the two figures, and `wake_ns`, the row's figure, is the larger.

`pd_out_v` is the highest level of v(q) and v(qb) from 5 ns after the last entry to the end of the run.

The bench prints `threshold_mv` and `cycles` as well.

### 2.4 Failure handling

The bench exits non-zero when the slice is still wrong at the last sample of either stretch, when a simulation or a flip-flop sample fails, or when pd does not cross half supply exactly twice each way. When the last error of a release comes more than 100 ns after it, fewer than 127 correct samples can follow it. The figure is then printed as a lower bound with a note on stderr, and it fails the row.

### 2.5 Cost

One run of the wake bench is the threshold search and 378 cycles in the power-down run. With the earlier bisection the search took 36 cycles, 414 in all at ss_hot and ss_cold (scratch runs of 2026-12-21 through signoff sim); the sign-off run of the README gives the timed search's count. Two releases each need 50 + 127 cycles, so the 300 cycles of the Slicer architecture, section 5.4, cannot hold both under the rule of a whole PRBS7 behind the last error, and the bench is over its count (slicer_ci_time in signoff/pending).

## 3. pdcurrent deck

The deck instantiates `slicer` with pd high through 1 kohm, the trim at code 16 through 1 kohm, both inputs at vcm through 50 ohm and the clock running. A transient of 40 ns (20 cycles) starts from the operating point with pd high. The figure is the average slice supply current from 30 to 40 ns, and the supply of the load flip-flops is left out.

The current is not averaged with `meas avg`. Every clock edge couples about 0.35 mA peaks into vdd, and ngspice takes a backward Euler step at each source breakpoint, so the trapezoidal average of i(vdd) does not cancel the edge charge over a cycle. A CCCS copies i(vdd) into a 1 pF capacitor held at 0 V by `.ic` during the operating point, and the charge on it is integrated with the circuit's own step rule. The table below compares the two at ff_hot on the circuit of 02:36 UTC.

| Time step | meas avg of i(vdd) | charge on 1 pF |
|---|---|---|
| 100 ps | 1.657 uA | 1.542 uA |
| 50 ps | 1.666 uA | 1.541 uA |
| 10 ps | 1.557 uA | 1.541 uA |
| 5 ps | 1.545 uA | |
| 10 ps, reltol 1e-4 | 1.528 uA | |
| 50 ps, reltol 1e-4 | | 1.541 uA |

The deck also prints `drift_ua`, the average over 20 to 30 ns less the figure. It reads 0.003 uA. The residual drift comes from node gm of the clock gate (between xgna and xgnb), which the running clock pumps up through xgna each high phase (0.97 V at 4 ns, 1.06 V at 40 ns at ff_hot). The figure therefore reads a few nA high, never low.

The deck simulates 20 cycles at a 50 ps step, and the run took 8.1 s of wall time at ff_hot.

## 4. Figures

The figures below come from runs on 2026-12-19 with the schematics in circuit/ and the bias as of 02:59 UTC (slicer_bias.sp with sha1 f9d04b75). Each run used a scratch configuration that lists the same cells and bench entries as signoff/slicer.toml, with slicer_bias read from a copy of that file, since the file in circuit/ was being edited. All three runs saw the same netlist.

| Bench | Corner | Figure | Value | Limit | Started (UTC) | Wall time |
|---|---|---|---|---|---|---|
| wake | tt | wake_ns | 13.97 ns | 100 ns | 02:59:08 | 169 s |
| wake | tt | pd_out_v | 2.9 mV | 0.1 V | 02:59:08 | |
| wake | tt | threshold_mv | 10.31 mV | | 02:59:08 | |
| wake | ss_cold | wake_ns | 17.97 ns | 100 ns | 02:59:08 | 174 s |
| wake | ss_cold | pd_out_v | 2.1 mV | 0.1 V | 02:59:08 | |
| wake | ss_cold | threshold_mv | 8.53 mV | | 02:59:08 | |
| pdcurrent | ff_hot | idd_ua | 1.541 uA | 2 uA | 03:02:16 | 8.1 s |

The commands were `signoff sim CONFIG wake --corner tt`, `signoff sim CONFIG wake --corner ss_cold` and `signoff sim CONFIG pdcurrent --corner ff_hot`, the two wake runs side by side. No other corner was run. Both wake runs had no error over the active stretch. The errors after release were 0 bits read as 1, in the 3rd and 5th cycles clocked after release at tt and in the 3rd, 5th and 7th at ss_cold. The threshold starts low while the DAC current builds up, as finding R5 expects.

## 5. Power-down leakage at ff_hot

The share of each leaf block was taken from a diagnostic deck that instantiates the seven leaf blocks as slicer and slicer_core connect them, each fed from vdd through its own 0 V source, with the same stimulus and the same charge integration. Its total was 1.542 uA against 1.541 uA from the bench. The shares are listed below.

| Block | Supply current | Share |
|---|---|---|
| slicer_window | 0.726 uA | 47% |
| slicer_srlatch | 0.453 uA | 29% |
| slicer_dac | 0.332 uA | 22% |
| slicer_clock | 0.031 uA | 2% |
| slicer_bias | 0.5 nA | |
| slicer_sampler | 0.2 nA | |
| slicer_strongarm | 0.1 nA | |
| total | 1.542 uA | |

Nearly all of it is the subthreshold current of pfet_01v8 devices at L = 0.15 um that are off with the full supply across them. At ff_hot such a device leaks 6 nA at W = 0.42 um, 54 nA at 0.84 um, 76 nA at 1 um, 173 nA at 2.6 um and 214 nA at 4 um, while the nfet at L = 0.15 um leaks 0.1 to 0.2 nA/um and no device at L = 0.5 um or more leaks more than some tens of pA. The devices below were read from an operating point of the same diagnostic deck with clk low, whose total was 1.536 uA.

| Block | Device | W/L (um) | Node it pulls up, state in power-down | Leakage |
|---|---|---|---|---|
| window | xwpb | 6/0.15 | win, window NOR with ckg high | 345 nA |
| window | xcksp | 2.6/0.15 | cks, latch clock inverter with d2 high | 173 nA |
| window | xckpp | 1.3/0.15 | ckp, precharge inverter with ckg high | 95 nA |
| window | xd1p, xd3p | 0.84/0.15 each | d1 and dly of the delay chain | 108 nA |
| SR latch | xsnp, xspp | 1.68/0.15 each | sn and sp, input inverters with outp and outn held high | 235 nA |
| SR latch | xbpa with xbpb | 2.6/0.15 | qb buffer, pd high | 76 nA |
| SR latch | xkbp | 1/0.15 | b, held low by the reset xrst | 76 nA |
| SR latch | xpa1 with xpa2 | 2/0.15 | path from a to sp | 61 nA |
| DAC | xbp0 to xbp3, xtbp4 | 0.84/0.15 each | bit buffers (one off device per bit at any code) | 270 nA |
| DAC | xsv0pa/pb to xsv4pa/pb | 0.42/0.15 each | vdd-gate NANDs with sp and sn high | 61 nA |
| clock | xspa with xspb | 0.84/0.15 | set NOR while clk is low | 27 nA |

The bias is clamped off by its L = 0.5 um switches and draws under 1 nA. The DAC units, the sampler tail and the StrongArm tail are nfets or long devices and draw under 1 nA together.

## 6. Design failures and limits

### 6.1 Wake-up at ss_cold with the first start-up branch

The bias start-up of 02:36 UTC on the same day gave `wake_ns` = 108 ns at ss_cold (a lower bound, with 125 correct samples after the last error), against 100 ns, and 18 ns at tt. For 53 cycles after release every decision read 1. A diagnostic run with the bias nodes saved showed the kick at release lifted ntail and ndac within 7 ns, after which pgate and the flat-voltage node vgs settled slowly, so ndac stayed 0.07 to 0.1 V below its value before entry for 100 ns after release and the code-31 threshold stayed below the 0 bits. The later start-up, in which mnj pulls pgate down only until the mirror conducts, gave 52 ns at ss_cold at 02:48 UTC, 20 ns with the sizes of 02:53 UTC and the figures of section 4 with those of 02:59 UTC.

### 6.2 Margin of the power-down current

The power-down current meets its limit with 0.46 uA to spare, but it is above the 1.4 uA budgeted in Slicer architecture, section 5.3, which allowed 0.2 uA for the clock gate and 1.2 uA of leakage. The 6 um window NOR pull-up alone leaks 0.35 uA, and each um of pfet_01v8 at L = 0.15 um that is off in power-down adds 55 to 75 nA at ff_hot for widths from 0.84 to 6 um. If the figure misses, the devices in the table of section 5 must change, largest first. At W = 1 um and ff_hot, an L of 0.18 um cuts the leakage from 76 nA to 4.3 nA, and pfet_01v8_hvt at L = 0.15 um cuts it to 0.18 nA. Delay-chain, bit-buffer and SR latch input devices can take the longer channel with little cost. The window NOR and the latch clock inverter sit in the decision-time path and would instead take hvt devices or a pd-gated series device, each to be checked against the decision-time budget.

### 6.3 Wake-up

If `wake_ns` misses, the errors after release show what is slow. Errors that are all 0 bits read as 1 at code 31 mean that the DAC reference ndac has not recovered, so the bias start-up and the settling of ndac after the kick must be faster. Errors only in the sample read 2 ns after release mean that the SR latch still shows the decision from before entry, so its reset by pd does not hold.

## 7. Release runs of the core bench

### 7.1 Runs

The core bench (benches/core.py) drives the drawn core through the schematic clock gate and bias and reads vcas after two releases at the best code, with the input at that code's threshold. Both runs have a fixed count of cycles, so a vcas that has not returned costs no further cycles. The runs are listed below.

| Run | Before release | pd | After release |
|---|---|---|---|
| pulse | the 23 cycles of the level run, then 3 cycles at the best code, from an operating point with pd low | high for one cycle, from 0.5 ns after a rising edge to 0.5 ns after the next | 20 cycles |
| settled | none, the operating point is taken with pd high, so every bias node starts where a long sleep leaves it | falls 0.5 ns after the first rising edge | 20 cycles |

vcas ripples at the clock through the cascodes' gates, so it is read as its mean over each period. Its running level is its value at the pulse run's operating point, with pd low and the clock still low. At tt, ss_cold and ff_cold that level lay within 0.2 mV of the level to which vcas settled after 60 to 140 ns of clocking. The mean over the period before pd rises is printed beside it, because the level run's changes to codes 31 and 0 leave vcas about 12 mV low at tt 3 cycles later.

Both releases are read against the same running level. The figures of each are the largest distance from it after release, the largest rise above it, and the time after release from which vcas stays within 10 mV of it (Slicer architecture, section 5.3, asks for 30 ns). Each record ends 41.4 ns after release. Where vcas is still outside the band at the end, the settling figure is that length, a lower bound, the back figure reads 0 and the bench prints a note. The figures are listed below.

| Figure | Run | Meaning |
|---|---|---|
| vcas_running_v | pulse | running level, vcas at the operating point with pd low |
| vcas_before_v | pulse | mean over the period before pd rises |
| vcas_end_v | pulse | mean over the last period of the record |
| vcas_excursion_mv, vcas_excursion_settled_mv | pulse, settled | largest distance from the running level after release |
| vcas_overshoot_mv, vcas_overshoot_settled_mv | pulse, settled | largest rise above the running level after release |
| vcas_settle_ns, vcas_settle_settled_ns | pulse, settled | time after release from which vcas stays within 10 mV, or 41.4 ns where it does not |
| vcas_back, vcas_back_settled | pulse, settled | 1 where vcas is within 10 mV at the record's end |
| vcas_asleep_settled_v | settled | vcas at release |

The bench reads only the ports of slicer_bias (pd, ntail, ndac, vcas), so it runs on any bias with the same ports.

### 7.2 Figures

The figures below come from `signoff sim signoff/core.toml core` on the drawn core's extraction, one corner a run on 2026-12-21 (run folders tt3, ss_cold1, ss_hot1, ff_cold1 and ff_hot1 under /tmp/corebench). A settling time of 41.4 ns is the record's length, a lower bound, and vcas was back within 10 mV at no corner.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vcas_running_v | 1.3754 | 1.2953 | 1.4409 | 1.2977 | 1.4884 |
| vcas_before_v | 1.3632 | 1.2851 | 1.4292 | 1.2854 | 1.4745 |
| vcas_end_v | 1.4418 | 0.7600 | 1.4654 | 1.3447 | 1.5275 |
| vcas_excursion_mv | 262.0 | 535.4 | 123.6 | 416.4 | 222.5 |
| vcas_overshoot_mv | 262.0 | 0 | 83.2 | 416.4 | 222.5 |
| vcas_settle_ns | 41.4 | 41.4 | 41.4 | 41.4 | 41.4 |
| vcas_asleep_settled_v | 0.170 | 0.309 | 0.068 | 0.272 | 0.043 |
| vcas_excursion_settled_mv | 1205.3 | 986.7 | 1372.6 | 1026.2 | 1445.6 |
| vcas_overshoot_settled_mv | 57.2 | 0 | 12.8 | 130.5 | 97.1 |
| vcas_settle_settled_ns | 41.4 | 41.4 | 41.4 | 41.4 | 41.4 |

### 7.3 Failures met

1. **vcas does not return within 30 ns.** After the one-cycle pulse vcas overshoots its running level by 83 mV (ss_hot) to 416 mV (ff_cold) and decays with a time constant of about 20 ns, so it is still 24 to 66 mV off 41 ns after release. At ss_cold the bias does not restart after the pulse (slicer_pd_short_pulse in `signoff/pending`) and vcas falls to 0.76 V. From a settled power-down vcas starts at 0.04 to 0.31 V and overshoots by 13 to 131 mV, or at ss_cold still climbs 75 mV below its level at the record's end. The cause is the bias: in a probe of the pulse at ff_cold, with the bias nodes saved, the start-up pulled pgate from 0.65 to 0.22 V within 3 ns of release, the mirror branch of vcas drove it to 1.71 V, and its replica then brought it back on I0 alone. The fix is the bias of the Slicer architecture, section 5.3: a start-up that pd arms, a one-shot kick of ndac and a vcas drive of about 10 uA or a kick of its own, which this bench reads on the same ports.
2. **A window in the preroll at ff_cold.** With a nodeset of the clock gate's enable, the operating point at ff_cold left the enable latch halfway and ckg at 1.39 V, so the window stayed open for 0.9 ns of the preroll, an extra evaluation appeared and vcas rose from 1.298 to 1.406 V before any cycle, taking some 60 ns to come back. The bench read that as a running level 34 mV above the true one and ran 500 cycles looking for it. The enable is now held in its reset state by an .ic through the operating point, ckg starts at 0 V, and vcas stays at its operating level through the preroll at ff_cold. Every evaluation of a record must then lie within a quarter period of its cycle's edge, so an edge in the preroll fails the run rather than being cropped.

