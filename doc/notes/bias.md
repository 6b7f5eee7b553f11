# Bias design note

## 1. Design

`slicer_bias` is a beta multiplier on res_high_po. The diode mn1 and the eight degenerated units mn2a to mn2h run at the same current I0, so r0 carries n kT/q ln 8, and a PMOS mirror of identical units feeds both branches and every output. Four units (2 I0) drive one tail unit as a diode, which sets `ntail` for the 23 tail units of the sampler, so Itail is PTAT over the resistance. Three units (1.5 I0) feed the node `vgs`, where rb and the clamp mn4 share the current, and the copies mn5, 1.4 times mn4, take the clamp current out of six units (3 I0) that feed `ndac`. The DAC reference diode (six DAC units) therefore carries 1.4 vgs/rb plus 0.9 I0, a PTAT part and a part flat in temperature over rb. This is the Vflat of the Slicer architecture, section 5.2, and it is made from the multiplier's own current with no second loop. Its weights are fitted in the trim tracking note.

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
| mp1, mp2, mp3, mp4, mp5, mp6 | 2, 2, 5, 3, 6, 2 units of pfet W=0.5 L=1 | I0/2 per unit | identical units keep the ratios exact |
| mn3 | one tail unit, nfet W=3 L=1.5 | 5.2 uA | same device as the 23 loads, 1.7 mV of threshold sigma |
| rb | res_high_po w=0.69 l=515.6 | 242 kohm | same width as r0, sets the flat part of Iu |
| mn4_0 to mn4_4, mn5_0 to mn5_6 | 5 and 7 units of nfet W=1.6 L=2 | 1.52 uA in mn4 (0.58 to 2.89 uA over the corners) | clamp on `vgs` at 16 um2 and its copies, a ratio of 1.4 for six diode units |
| mn6_0 to mn6_5 | six DAC units, nfet W=0.42 L=8 | 0.92 uA per unit | the DAC's current density, fewest units whose release holds the wake figure (bias failures note, entries 24 and 25) |
| mnj, mnju, mnk, mnku, mnx | nfet W=2 L=0.15 (mnx L=0.5) | off | pull-down of `pgate` into the stop node, on while start or uparm is high (section 6) |
| rk | res_high_po w=0.69 l=13.5 | off | sink of about 80 uA, which follows the resistor as I0 does |
| mps_0 to mps_15 | pfet W=4 L=1, diode-connected | off | stop level of the pull-down, near the running `pgate` |
| rnl, mld_0 to mld_11, mls | res_high_po w=0.69 l=120, copies of mn1 | off | lift of `ngate` while uparm is high, about 20 uA into its own stop |
| mpsu, mnsu, mpsa | one PMOS unit against a copy of mn1 | off once disarmed | caught-up sense `usense` of the start-up arm |
| mpsen, mng | one PMOS unit, nfet W=1 L=0.5 | off | zero-state detector for the supply ramp (section 6) |
| uparm, armed, varm latches | minimum devices | off | arms of the start-up, the ndac kick and the vgs kick, set by pd |
| mdet_0 to mdet_15, rdet | sixteen DAC units, res_high_po w=0.35 l=235 | off once disarmed | trip of the ndac kick, which leaves `ndac` 43 to 108 mV above its level at its peak |
| mvk, mvd, mvl, mvr | pfet W=0.42 L=2, nfet W=8 L=2, pfet W=0.5 L=8, pfet W=0.42 L=16 | off | kick of `vgs` and its level sense |
| mp6c to mp6h, mcas2, rcas2 | three replicas of the vcas branch | off | vcas boost while uparm is high |
| mpl, mnl, mpi, mni, mpf, mnf | inverters, L=0.5 (mpf, mnf L=0.15) | off | kick polarity, pdb, and the fast pdf of the arms' reset terms |
| msp, msn, mst, msd | W=0.42 L=0.5 | off | power-down clamps of pgate, ngate, ntail and ndac |

The PMOS units were first drawn with a wider device for each ratio. The narrow-width term of the threshold then put the ratios 13% off, so every branch is a count of one unit. The units are W=0.5 L=1. With W=1 L=2 units the gates on `pgate` held it for a time constant of about 40 ns after the start-up kick, and longer units and larger multiplier devices slow the release further (section 6 and the bias failures note).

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

### 4.1 Supply current by branch

The DAC reference feed was 13 units (6.5 I0) into 13 diode units and is now six units (3 I0) into six, at the same current density, with the clamp's copies cut from three to 1.4 (bias failures note, entries 24 and 25). The table gives the bias's supply current by branch at tt from an operating point of the startup deck, the loads apart, on commit bd33247 and on commit 7bef0a3 (scratch decks run directly in ngspice, 2026-12-21). The start-up, the kicks, the vcas boost and the level senses carry under 0.1 nA together once their arms are reset.

| Branch | Units | 13 diode units (uA) | Six diode units (uA) |
|---|---|---|---|
| multiplier, mp1 and mp2 | 4 | 5.24 | 5.24 |
| tail reference, mp3 | 5 | 6.54 | 6.54 |
| flat node feed, mp4 | 3 | 3.94 | 3.94 |
| DAC reference feed, mp5 | 13, then 6 | 16.84 | 7.77 |
| vcas replica, mp6a and mp6b | 2 | 2.52 | 2.52 |
| total | 27, then 20 | 35.09 | 26.02 |

At 1.8 V that is 63.2 uW before and 46.8 uW after. The unit current and the clamp's own current over the corners are given below, with iu_end from the startup bench (run folders build/work/base_startup_CORNER and build/work/h1_startup_CORNER) and the current of mn4 from the same operating points. The clamp keeps 20% of its feed at ss_cold, as before.

| Corner | Iu, 13 units (uA) | Iu, six units (uA) | Change | mn4, 13 units (uA) | mn4, six units (uA) |
|---|---|---|---|---|---|
| tt | 0.9169 | 0.9180 | +0.12% | 1.538 | 1.518 |
| ss_cold | 0.8049 | 0.8092 | +0.53% | 0.607 | 0.583 |
| ss_hot | 0.8183 | 0.8200 | +0.21% | 2.031 | 2.002 |
| ff_cold | 1.0540 | 1.0541 | +0.01% | 1.036 | 1.025 |
| ff_hot | 1.0791 | 1.0739 | -0.49% | 2.898 | 2.889 |

The wake bench at code 31 on the extracted core gave the releases below with six diode units and sixteen detector units (signoff sim, commit 7bef0a3, run folders build/work/h1_wake_CORNER). The sign-off run of the README read 56.66 ns at ss_hot, its worst corner, on 13 units.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| settled power-down (ns) | 28.66 | 46.66 | 28.66 | 14.66 | 26.66 |
| one-cycle pulse (ns) | 22.31 | 30.31 | 30.31 | 22.31 | 22.31 |

Fewer units in the DAC reference widen the spread of Iu. Thirty fixed-seed mismatch samples of the startup bench at tt gave the figures below on the two commits (signoff sim with 30 samples, run folders build/work/base_startup_mc_tt and build/work/h1_startup_mc_tt). Start-up and every restart held on every sample of both.

| Figure | 13 diode units, sigma | Six diode units, sigma | Six diode units, range |
|---|---|---|---|
| Iu (uA) | 0.0362 (3.9%) | 0.0436 (4.7%) | 0.823 to 0.994 |
| Iu/Itail (%) | 0.261 (5.5%) | 0.282 (5.9%) | 4.10 to 5.25 |
| predicted step (mV) | 0.113 | 0.124 | 1.95 to 2.47 |

## 5. Loop gain

The loop testbench breaks the loop at the gate of mp1a and mp1b. In a copy of the bias (`slicer_bias_loop`) that gate is driven by a source, the copy's own `pgate` carries a replica of the gate load that the break removed, and the source is iterated from the closed bias's `pgate` until the copy sits at its own closed-loop point. The gain is the small-signal ratio of the copy's `pgate` to the source at 1 Hz.

The gain at each corner is given below (loop bench, signoff sim, 2026-12-19, 07:42 UTC). The phase is 0 at every corner, so the feedback is positive, as expected.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gain | 0.351 | 0.362 | 0.345 | 0.358 | 0.344 |

Weak inversion puts the gain near 1/(1 + ln 8) with some body effect.

## 6. Start-up and release

The start-up is armed two ways. pd sets the arm `uparm` directly, and the zero-state detector sets it on a supply ramp with pd low, where there is no release. While `uparm` or `start` is high and pd is low, mnj and mnju pull `pgate` into the stop node `kstop`, where the sink resistor rk and the 16 stop diodes hold it near the gate voltage of a mirror unit at its running current, and rnl lifts `ngate` into copies of mn1 switched onto it, a little under I0 each. The pull-down therefore leaves the mirror near its running current however late its sense trips, instead of taking `pgate` to vss. The arm is reset by `usense` only while pd and the zero-state detector are both low. `usense` compares one mirror unit with a copy of mn1 on `ngate` and falls once the diode side carries more than half the mirror's current, which is the loop's own state and needs no timer. pd returns `usense` to its zero-current level (high) through a switch of its own, so a short pulse cannot leave the running state on it at release, and mpsa cuts its current once the arm is reset.

mng compares `pgate` with `ngate`, and mpsen, one mirror unit, opposes it. In the zero-current state `pgate` sits about 0.9 V or more above `ngate`, so `start` is high. This detector alone armed the landed start-up, which a pd pulse of one cycle at ss_cold did not reach (bias failures note, entry 19), so it now serves only the ramp and the zero-state restart of the startup bench.

The ndac kick and the vgs kick follow the same rule. pd sets each arm directly, each ends at its first trip and stays off until the next power-down, and each trip resets its arm only while pd is low. The ndac kick trips when sixteen DAC units on `det` sink more than rdet gives, and pd returns `det` to vdd. The ramp of `ndac` couples into `det` through the units' gate-drain charge, so the trip lags and `ndac` peaks above its running level. Sixteen units keep that overshoot to 43 to 108 mV, which the six diode units drain within the wake figure (bias failures note, entry 25). The vgs kick trips when mvd, one device of mn4's size on `vgs`, outruns an eighth of a mirror unit. pd returns its sense node only through a weak pull-up that loses to the copy until `vgs` has fallen well below its level, so a pulse too short to move `vgs` leaves the kick tripped, and a long sleep, after which `vgs` sits at vss and the ndac diode would take the whole feed, arms it. While `uparm` is high, three more replicas of the vcas branch run beside it, so vcas slews about four times faster toward the same level.

The arms take their reset terms from pdf, a fast inverter of their own, because pdb drives the clamps and switches of the whole bias and had not fallen within a 0.5 ns pulse (bias failures note, entry 20).

The startup bench applies pd pulses of 0.5, 1, 2, 5 and 20 ns 0.5 us apart after its supply ramp, release and zero-state restart, and prints for each whether both the start-up arm and the ndac kick's arm were set and the restart's settling of Itail and Iu to 2% of their values before power-down. A restart slower than 0.4 us turns settle_ns into its failure value. The figures below come from the startup bench on the bias alone with the DAC reference on six diode units (signoff sim, one corner at a time, commit 7bef0a3, run folders build/work/h1_startup_CORNER).

The table gives, at each corner, the release after 2 us of power-down, the restart after each pulse, the count of arms set by each pulse (2 is both), the zero-state restart with pd low, the ramp's settle_ns and the bias's own power.

| Corner | Release (ns) | 0.5 ns | 1 ns | 2 ns | 5 ns | 20 ns | Arms set | Zero-state restart (ns) | settle_ns | Power (uW) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 83.0 | 101.4 | 144.0 | 60.7 | 129.6 | 163.5 | 2, 2, 2, 2, 2 | 229.8 | 8229 | 46.8 |
| ss_cold | 52.7 | 111.0 | 146.3 | 69.7 | 123.0 | 174.6 | 2, 2, 2, 2, 2 | 219.8 | 8501 | 33.0 |
| ss_hot | 98.3 | 112.2 | 158.9 | 164.2 | 140.5 | 131.6 | 2, 2, 2, 2, 2 | 291.7 | 8129 | 45.0 |
| ff_cold | 93.6 | 95.0 | 77.5 | 112.0 | 126.8 | 76.0 | 2, 2, 2, 2, 2 | 173.3 | 8487 | 49.9 |
| ff_hot | 108.4 | 99.6 | 55.2 | 57.1 | 134.6 | 160.1 | 2, 2, 2, 2, 2 | 232.2 | 8133 | 67.8 |

The mirrors do not settle to 2% within the 50 ns of the Slicer architecture, section 5.3, after the release or any pulse. The slow part is the last few percent of Iu, which six diode units settle with a time constant near 80 ns (about 2 pF on six units of 4.1 uS at tt). On 13 units the release took 54.6 to 120.1 ns, the slowest restart after a pulse 154.6 ns and the zero-state restart 113 to 188 ns (run folders build/work/base_startup_CORNER, commit bd33247), so six units lengthen the 2% figures at four corners. The slice's wake figure follows Iu/Itail within about a tenth, which six units with sixteen detector units reach sooner than 13 units did (section 4.1).

On the 10 us ramp the branch conducts from about 0.9 V of supply and the loop follows the supply up.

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
