# Bias design note

## 1. Design

`slicer_bias` is a beta multiplier on res_high_po. The diode mn1 and the eight degenerated units mn2a to mn2h run at the same current I0, so r0 carries n kT/q ln 8, and a PMOS mirror of identical units feeds both branches and every output. Four units (2 I0) drive one tail unit as a diode, which sets `ntail` for the 23 tail units of the sampler, so Itail is PTAT over the resistance. Four units (2 I0) feed the node `vgs`, where rb and the diode mn4 share the current, and the copy mn5 takes the diode current out of five units (2.5 I0) that feed `ndac`. The DAC reference diode (four DAC units) therefore carries the current of rb plus 0.5 I0, a voltage flat in temperature over rb. This is the Vflat of the Slicer architecture, section 5.2, and it is made from the multiplier's own current with no second loop. Its weights are fitted in the trim tracking note.

The start-up branch pulls `pgate` down while the bias is in its zero-current state and lets go as soon as the mirror conducts. With pd high every branch is cut, the gates of both mirrors are clamped, and `ntail` and `ndac` are held at vss.

The file also holds `slicer_bias_loop`, the same circuit with the gate of the mirror that feeds mn1 brought out as a port (`pmirror`). `slicer_bias` ties that port to `pgate`. Only the loop testbench drives it apart.

## 2. Ports

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| pd | input | CMOS, power-down while high |
| ntail | output | gate of the 23 tail units (nfet_01v8, W=3 L=1.5), Itail/23 each |
| ndac | output | gate of the 32 DAC units (nfet_01v8, W=0.42 L=5), Iu each |
| vdd, vss | supply | 1.71 to 1.89 V |

## 3. Sizes

The devices and the reason for each size are listed below. Currents are at tt.

| Devices | Size | Bias at tt | Reason |
|---|---|---|---|
| mn1 | nfet W=5 L=0.5 | 2.60 uA | weak to moderate inversion, small gate area for the release time |
| mn2a to mn2h | 8 units as mn1 | 2.60 uA | ratio 8, 76 mV across r0 at tt |
| r0 | res_high_po w=0.69 l=60.7 | 29.2 kohm | sets I0 and with it Itail |
| mp1, mp2, mp3, mp4, mp5 | 2, 2, 4, 4, 5 units of pfet W=1 L=2 | I0/2 per unit, VSG 1.23 V | identical units keep the ratios exact, L=2 for matching |
| mn3 | one tail unit, nfet W=3 L=1.5 | 5.2 uA | same device as the 23 loads, 1.7 mV of threshold sigma |
| rb | res_high_po w=0.69 l=305 | 143 kohm | same width as r0, sets Iu |
| mn4, mn5 | nfet W=8 L=2 | 1.42 uA (0.34 to 3.1 uA over the corners) | clamp on `vgs` and its copy, W/L 4 at 16 um2 |
| mn6a to mn6d | four DAC units, nfet W=0.42 L=5 | 5.0 uA | ratio 32 to 4 against the DAC |
| mnj, mnx | nfet W=1.4 L=0.5 | off | kick of about 160 uA (section 6) |
| mpsen, mng | one PMOS unit, nfet W=1 L=0.5 | off | zero-state detector (section 6) |
| mpl, mnl, mpi, mni | inverters, L=0.5 | off | kick polarity and pdb |
| msp, msn, mst, msd | W=0.42 L=0.5 | off | power-down clamps of pgate, ngate, ntail and ndac |

The PMOS units were first drawn with a wider device for each ratio. The narrow-width term of the threshold then put the ratios 13% off, so every branch is a count of one unit. The units are W=1 L=2, which halves their current mismatch against L=1 at twice the gate area. Longer units, and larger multiplier devices, slow the release (section 6 and the bias failures note).

rb and r0 were set so that the startup bench gives Itail = 115.8 uA and Iu = 1.251 uA at tt with the DAC drains at 0.95 V, which keeps the predicted trim step of the bench at 2.81 mV, as before the change of the DAC unit. The shorter rb leaves mn4 with 0.34 uA at ss_cold, 9% of its feed. rb was then shortened again, from l=322 to l=300 (141 kohm), which raises Iu by about 7%, because the trim range of the slice at ff_cold was 29.6 mV on transistors (DAC note, section 3). With the drawn core in the slice, rb went first to l=347 (163 kohm), because the extraction's trim steps came out about 10% larger than the schematic's, and then to l=305 (143 kohm), when a longer window lowered the steps again (DAC note, section 5, and signal-path failure notes, section 19). The other figures of this note were taken at l=322 or l=300; the sign-off run of the README gives the bias rows at l=305.

## 4. Operating point

The operating point at each corner is given below. Itail, Iu and the power come from the startup bench (signoff sim, 2026-12-19, 07:41 UTC). I0, the VSG of the mirror, the Vds of mn2 and the current of mn4 come from an operating point of `slicer_bias` with the same loads, run through signoff sim on a scratch deck the same morning.

| Corner | I0 (uA) | Itail (uA) | Iu (uA) | VSG (V) | Vds of mn2 (V) | mn4 (uA) | Power (uW) | Predicted step (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.60 | 115.8 | 1.251 | 1.230 | 0.495 | 1.42 | 39.8 | 2.808 |
| ss_cold | 1.94 | 85.5 | 1.121 | 1.286 | 0.362 | 0.34 | 28.2 | 2.805 |
| ss_hot | 2.65 | 118.3 | 1.098 | 1.164 | 0.456 | 2.14 | 38.5 | 2.786 |
| ff_cold | 2.63 | 116.6 | 1.456 | 1.291 | 0.535 | 0.71 | 42.3 | 2.821 |
| ff_hot | 3.55 | 158.8 | 1.421 | 1.177 | 0.620 | 3.07 | 57.0 | 2.847 |

The power is the bias's own supply current times vdd, loads apart. It is 39.8 uW at tt against the 40 uW of the Slicer architecture, section 5.3. The predicted step is 4 (Iu/Itail) (ID/gm) of the bench's input-pair stand-in, so it spreads by 2.2% over the corners. The step on transistors is the trim bench's.

## 5. Loop gain

The loop testbench breaks the loop at the gate of mp1a and mp1b. In a copy of the bias (`slicer_bias_loop`) that gate is driven by a source, the copy's own `pgate` carries a replica of the gate load that the break removed, and the source is iterated from the closed bias's `pgate` until the copy sits at its own closed-loop point. The gain is the small-signal ratio of the copy's `pgate` to the source at 1 Hz.

The gain at each corner is given below (loop bench, signoff sim, 2026-12-19, 07:42 UTC). The phase is 0 at every corner, so the feedback is positive, as expected.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gain | 0.351 | 0.362 | 0.345 | 0.358 | 0.344 |

Weak inversion puts the gain near 1/(1 + ln 8) with some body effect.

## 6. Start-up and release

mng compares `pgate` with `ngate`, and mpsen, one mirror unit, opposes it. In the zero-current state at full supply `pgate` sits 0.88 V or more above `ngate` (0.89 V at tt, 0.94 V at ss_cold and 1.06 V at ff_cold with the start-up branch cut), so mng holds `startn` low, `start` is high and mnj pulls `pgate` down. At the operating point `pgate` is at most 0.15 V above `ngate` (ff_hot), mng is off and mpsen holds `startn` at vdd, so the branch draws no static current. pd clamps `pgate` to vdd and `ngate` to vss, which is the zero-current state, so `start` is already high at release and the kick begins with the falling edge of pd. mnx keeps the kick path open while pd is high.

The detector acts on the state of the gates and not on the pd edge. In the startup bench, with pd low, the switches of the testbench hold both gates at their zero-current levels from 15.5 to 16 us. mnj then carries the kick current throughout, and the bias restarts when the switches open.

The capacitance of the gate lines at the operating point was read from an AC impedance at 1 GHz (scratch deck through signoff sim, tt, ss_cold and ff_hot). It is 0.216 to 0.228 pF on `pgate`, 0.448 to 0.456 pF on `ndac` and 0.644 to 0.651 pF on `ntail`.

The figures below come from the startup bench at the five corners (signoff sim, 2026-12-19, run started 20:56 UTC, output folder `final_startup`), with rb at l=305. pd is high from 13 to 15 us and is released with a 0.1 ns edge through 100 ohm. The kick is the current of mnj, its length is the time until it falls below a tenth of its peak, and the release and restart times run to the later of Itail and Iu within 2% of their values before power-down.

| Corner | Kick peak (uA) | Kick length (ns) | Release to 2% (ns) | Kick with the gates held (uA) | Restart to 2% (ns) | Branch current after settling (uA) |
|---|---|---|---|---|---|---|
| tt | 163.3 | 3.40 | 99.3 | 168.5 | 100.4 | 1.1e-7 |
| ss_cold | 164.2 | 3.57 | 104.1 | 169.9 | 105.4 | 1.4e-10 |
| ss_hot | 107.0 | 4.64 | 113.0 | 109.8 | 108.6 | 4.0e-6 |
| ff_cold | 252.2 | 2.39 | 88.6 | 261.0 | 88.9 | 6.3e-10 |
| ff_hot | 162.0 | 3.31 | 91.1 | 166.8 | 90.9 | 1.9e-5 |

The kick is 72 uA or more per 0.1 pF of `pgate`, against the 2 uA of the Slicer architecture, section 5.3. The mirrors take 88.6 to 113.0 ns to settle to 2%, against the 50 ns of the same section, so that target is not met. In the release-only scratch deck of the bias failures note, entry 18, Itail settles last at tt, ss_cold, ff_cold and ff_hot and Iu at ss_hot. `ndac` starts from vss and approaches its level with a time constant of about 16 ns at tt (the bench's waveform), the capacitance of 36 gates of the W=0.42 L=5 unit over the transconductance of the four-unit reference. With the earlier W=0.5 L=2 unit the same bench released in 37.6 ns. Itail is held back by `pgate` as well. Its pole is about 19 ns (0.21 pF of mirror gates on the two diode units of mp2, slowed by the loop gain of 0.35), and Itail moves about 7% for each 10 mV on `pgate`, so `pgate` must land within about 25 mV of its level in the first 10 ns to bring Itail within 2% by 50 ns. A weaker kick, switched copies of the `ntail` and `ndac` references, and switched copies of the multiplier core during a 30 ns pulse after release did not bring the release under 50 ns at every corner, and the bias was left unchanged (bias failures note, entry 18). Itail also overshoots by up to 20% at tt while `pgate` recovers from the kick with a time constant of about 20 ns. The wake bench on the schematic, with this bias and the W=0.42 L=5 DAC, gave a wake time of 52.0 ns at tt and 54.0 ns at ss_cold against the specification's 100 ns (signoff sim with --schematic, 2026-12-19, runs started at 07:36 and 07:43 UTC).

On the 10 us ramp the branch conducts from about 0.9 V of supply and the loop follows the supply up, so its peak during the ramp is only 0.60 to 3.0 uA.

## 7. Power-down and leakage

With pd high, msp holds `pgate` at vdd, so every PMOS unit has zero gate drive, msn, mst and msd hold `ngate`, `ntail` and `ndac` at vss, and mnx opens the kick path. The leakage is the bias's own supply current in the startup bench, averaged from 14.5 to 15 us, 1.5 us after pd rises, with the loads on their own sources.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| leakage (nA) | 0.088 | 0.076 | 0.33 | 0.083 | 0.54 |

The pdcurrent bench on the schematic gave 1.632 uA for the whole slice at ff_hot, against the specification's 2 uA and the 1.4 uA budget of the Slicer architecture, section 5.3 (signoff sim with --schematic, 2026-12-19, 07:49 UTC). The bias's share is below 0.001 uA.

## 8. Mismatch

The trim step scales with Iu/Itail, so the bias sets the seed-to-seed spread of the step. Thirty fixed-seed mismatch samples of the startup bench at tt gave the spread below (signoff sim with 30 samples, 2026-12-19, 07:53 UTC).

| Figure | Mean | Sigma | Lowest | Highest |
|---|---|---|---|---|
| Iu/Itail (%) | 1.091 | 5.3% | 0.973 | 1.181 |
| Itail (uA) | 114.8 | 5.3% | 105.9 | 127.8 |
| Iu (uA) | 1.250 | 2.9% | 1.172 | 1.346 |
| predicted step (mV) | 2.83 | 4.1% | 2.56 | 3.01 |
| settle_ns | 8090 | 0.25% | 8051 | 8122 |
| release to 2% (ns) | 100.3 | 3.4% | 93.2 | 107.1 |
| power (uW) | 39.7 | 3.6% | 37.3 | 42.4 |

Start-up and settling hold on every sample. The same 30 seeds on the earlier sizes gave 12.3% sigma of Iu/Itail, from an operating point of the bias with the same loads (scratch deck through signoff sim, 30 samples, the same morning). The spread is 5.3% against the aim of about 3%, and the predicted step reaches 3.01 mV on one seed, above the 2.6 mV that every seed needs at tt (Slicer architecture, section 5.2).

The contributions below were found from the sensitivity of Iu/Itail to a 1 mV gate offset on each group, at the nominal tt operating point, times the kit's threshold sigma of one device divided by the root of the group's count. The kit models mismatch as a threshold shift only, 3.356 mV um for the nfet with narrow and short device terms and 5.856 mV um for the pfet. The budget gives 4.3% in all, and it gave 11.0% for the earlier sizes, which the earlier samples (12%) confirm.

| Group | Threshold sigma (mV) | Share of sigma(Iu/Itail) (%) |
|---|---|---|
| mn3, tail reference | 1.73 | 2.19 |
| mp2, multiplier diode | 4.14 | 1.75 |
| mp5, DAC feed | 4.14 | 1.62 |
| mn1, multiplier diode | 2.46 | 1.59 |
| mp3, tail feed | 4.14 | 1.41 |
| mp4, feed of vgs | 4.14 | 1.22 |
| mn6, DAC reference | 3.70 | 0.88 |
| mp1, mn2, mn4, mn5, tail and DAC loads | | 0.32 to 0.63 each |

About 3%, the aim, would need PMOS units of L=4 and a tail unit of W=4 L=2. Both were simulated and both slowed the release to 150 to 240 ns, through the pole of `pgate` and the charge of `ntail`, so the sizes above are the compromise (bias failures note, entries 12 and 13).

## 9. DAC unit

The DAC unit was chosen with the unitmatch bench, 64 separate instances of each candidate size at 1.26 uA from one diode per size, with their drains at 0.95 V. The spread is the sigma over the mean of the 64 currents of one sample, and the figure is the root mean square over 30 fixed-seed samples (signoff sim with 30 samples, tt, 2026-12-19, 07:04 UTC). The gate voltage is that of the diode at ss_cold (signoff sim, ss_cold, the same morning).

| Unit | Gate area (um2) | Current spread (%) | Gate voltage at ss_cold (V) |
|---|---|---|---|
| W=0.5 L=4 | 2.00 | 2.26 | 0.905 |
| W=0.42 L=5 | 2.10 | 1.82 | 0.973 |
| W=0.5 L=5 | 2.50 | 1.73 | 0.939 |
| W=0.42 L=6 | 2.52 | 1.51 | 1.010 |
| W=0.5 L=6 | 3.00 | 1.41 | 0.970 |
| W=0.42 L=8 | 3.36 | 1.10 | 1.072 |

The earlier unit, W=0.5 L=2, gave 4.7 to 4.9% in two samples. W=0.42 L=5 is the smallest area within 2%. W=0.42 L=6 meets 1.5% but takes 136 ns to release `ndac` at tt against 103 ns for L=5, in the startup bench with the earlier bias sizes.

## 10. Verification

The rows and faults that cover the bias are listed below.

| Check | Bench | Figure | Result at the five corners |
|---|---|---|---|
| bias_startup | startup | settle_ns, at most 11000 ns | 7815 to 8477 ns |
| bias_loop_gain | loop | gain, at most 0.8 | 0.344 to 0.362 |
| bias_startup_open fault | startup | settle_ns | 1000000 ns at tt, ss_cold and ff_cold, so the row fails. At ss_hot and ff_hot the multiplier creeps out of its zero-current state on leakage during the ramp (10026 and 8501 ns), and after release it never restarts at any corner |

The startup bench first takes an operating point at the full supply, with node guesses near the running state at tt and the same loads, and reads the running Itail and Iu from it. The transient then ramps the supply from zero with pd low, and settle_ns is the last time before 13 us at which Itail or Iu lies more than 5% from its running value. The bench prints settle_ns as 1000000 ns when either current is still off at 13 us, or when the running point or the average from 12.5 to 13 us lies below half of the design currents (115 uA and 1.25 uA), so a bias stuck at leakage fails even where it has settled to its own level. The fault figures above are from the startup bench on a patched copy of the bias (signoff sim, 2026-12-19, 07:39 UTC). The bench integrates with Gear, because trapezoidal ringing put a 4% point-to-point ripple on the source currents that the settling windows read.
