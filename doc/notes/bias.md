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
| mnj, mnju, mnk, mnku, mnx | nfet W=2 L=0.15 (mnx L=0.5) | off | pull-down of `pgate` into the stop node, on while start or uparm is high (section 6) |
| rk | res_high_po w=0.69 l=13.5 | off | sink of about 80 uA, which follows the resistor as I0 does |
| mps_0 to mps_15 | pfet W=4 L=1, diode-connected | off | stop level of the pull-down, near the running `pgate` |
| rnl, mld_0 to mld_11, mls | res_high_po w=0.69 l=120, copies of mn1 | off | lift of `ngate` while uparm is high, about 20 uA into its own stop |
| mpsu, mnsu, mpsa | one PMOS unit against a copy of mn1 | off once disarmed | caught-up sense `usense` of the start-up arm |
| mpsen, mng | one PMOS unit, nfet W=1 L=0.5 | off | zero-state detector for the supply ramp (section 6) |
| uparm, armed, varm latches | minimum devices | off | arms of the start-up, the ndac kick and the vgs kick, set by pd |
| mdet_0 to mdet_7, rdet | eight DAC units, res_high_po w=0.35 l=235 | off once disarmed | trip of the ndac kick near 0.7 of the running unit current |
| mvk, mvd, mvl, mvr | pfet W=0.42 L=2, copy of mn4, pfet W=0.5 L=8, pfet W=0.42 L=16 | off | kick of `vgs` and its level sense |
| mp6c to mp6h, mcas2, rcas2 | three replicas of the vcas branch | off | vcas boost while uparm is high |
| mpl, mnl, mpi, mni, mpf, mnf | inverters, L=0.5 (mpf, mnf L=0.15) | off | kick polarity, pdb, and the fast pdf of the arms' reset terms |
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

The start-up is armed two ways. pd sets the arm `uparm` directly, and the zero-state detector sets it on a supply ramp with pd low, where there is no release. While `uparm` or `start` is high and pd is low, mnj and mnju pull `pgate` into the stop node `kstop`, where the sink resistor rk and the 16 stop diodes hold it near the gate voltage of a mirror unit at its running current, and rnl lifts `ngate` into copies of mn1 switched onto it, a little under I0 each. The pull-down therefore leaves the mirror near its running current however late its sense trips, instead of taking `pgate` to vss. The arm is reset by `usense` only while pd and the zero-state detector are both low. `usense` compares one mirror unit with a copy of mn1 on `ngate` and falls once the diode side carries more than half the mirror's current, which is the loop's own state and needs no timer. pd returns `usense` to its zero-current level (high) through a switch of its own, so a short pulse cannot leave the running state on it at release, and mpsa cuts its current once the arm is reset.

mng compares `pgate` with `ngate`, and mpsen, one mirror unit, opposes it. In the zero-current state `pgate` sits about 0.9 V or more above `ngate`, so `start` is high. This detector alone armed the landed start-up, which a pd pulse of one cycle at ss_cold did not reach (bias failures note, entry 19), so it now serves only the ramp and the zero-state restart of the startup bench.

The ndac kick and the vgs kick follow the same rule. pd sets each arm directly, each ends at its first trip and stays off until the next power-down, and each trip resets its arm only while pd is low. The ndac kick trips when eight DAC units on `ndac` sink more than the quarter-length rdet gives, near 0.7 of their running current, and pd returns `det` to vdd. The vgs kick trips when a copy of mn4 on `vgs` outruns an eighth of a mirror unit. pd returns its sense node only through a weak pull-up that loses to the copy until `vgs` has fallen well below its level, so a pulse too short to move `vgs` leaves the kick tripped, and a long sleep, after which `vgs` sits at vss and the ndac diode would take the whole feed, arms it. While `uparm` is high, three more replicas of the vcas branch run beside it, so vcas slews about four times faster toward the same level.

The arms take their reset terms from pdf, a fast inverter of their own, because pdb drives the clamps and switches of the whole bias and had not fallen within a 0.5 ns pulse (bias failures note, entry 20).

The startup bench applies pd pulses of 0.5, 1, 2, 5 and 20 ns 0.5 us apart after its supply ramp, release and zero-state restart, and prints for each whether both the start-up arm and the ndac kick's arm were set and the restart's settling of Itail and Iu to 2% of their values before power-down. A restart slower than 0.4 us turns settle_ns into its failure value. The figures below come from the startup bench on the bias alone (signoff sim, one corner at a time, runs from 17:52 UTC on 2026-12-21), one step before the ngate lift's pd switch went from L=0.15 to L=0.5 to cut its leakage, which moved ff_hot's release to 71.0 ns and its slowest restart to 106.8 ns in a run at that corner alone.

The table gives, at each corner, the release after 2 us of power-down, the restart after each pulse, the count of arms set by each pulse (2 is both), the zero-state restart with pd low, the ramp's settle_ns and the bias's own power.

| Corner | Release (ns) | 0.5 ns | 1 ns | 2 ns | 5 ns | 20 ns | Arms set | Zero-state restart (ns) | settle_ns | Power (uW) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 55.3 | 55.4 | 77.4 | 86.3 | 96.9 | 118.1 | 2, 2, 2, 2, 2 | 140.8 | 8229 | 63.2 |
| ss_cold | 119.5 | 55.3 | 81.6 | 94.0 | 111.4 | 154.0 | 2, 2, 2, 2, 2 | 187.7 | 8503 | 44.5 |
| ss_hot | 82.8 | 72.5 | 75.3 | 85.3 | 111.7 | 137.4 | 2, 2, 2, 2, 2 | 156.5 | 8098 | 60.7 |
| ff_cold | 74.1 | 56.7 | 61.7 | 67.2 | 77.5 | 33.4 | 2, 2, 2, 2, 2 | 128.3 | 8487 | 67.3 |
| ff_hot | 72.0 | 72.6 | 74.9 | 82.4 | 92.9 | 107.0 | 2, 2, 2, 2, 2 | 111.3 | 8134 | 91.5 |

The mirrors do not settle to 2% within the 50 ns of the Slicer architecture, section 5.3, after the release or any pulse. The slow part is Iu at the cold corners, where `vgs` discharges only through rb and ndac's reference settles with a time constant of several tens of nanoseconds. The slice's wake figure, which follows Iu/Itail within about a tenth, is far shorter (section 10).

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
