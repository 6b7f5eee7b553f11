# Bias design failures

## 1. Mirror ratios from wider devices

The first mirror made each ratio from one wider PMOS of the same W/L (W=4 to 9.6 at L=2). The outputs came out 13% below their ratios at every corner, because the kit's threshold carries a narrow-width term, so devices of different width do not match. Every branch is now a count of identical units, and the ratios hold to 0.2%.

## 2. Long nfet rejected at -40 C

A weak pull-down of W=0.42 L=20 stopped the operating point at ss_cold with "Pclm is not positive" in the BSIM4 parameter check of its model bin. No nfet in the bias is longer than 8 um, and the weak pull-down itself was dropped (failure 3).

## 3. Always-on weak pull-down in the start-up

A start-up whose injector was held on by a weak pull-down against a mirror sense left 3.7 uA flowing into ngate at tt, because an nfet of W=0.42 at full gate drive still carries 2 to 4 uA even at L=16. No practical length brings it to a negligible current, so the detector was changed to one that is off at the operating point.

## 4. Diode between the two gates

A PMOS diode from pgate to ngate as the start-up stopped conducting once the gates were a threshold apart, about 1 V short of the operating point. The loop then crept out of the zero-current state at nanoamperes and was not up at the end of the supply ramp, nor 300 ns after release. The kick now lasts until the mirror itself conducts.

## 5. Latched start-up flipped at low supply

A latch that cut the start-up's pull-down after the first start decided at about 0.5 V of the ramp, where the pd inverter cannot pull pdb up because the PMOS threshold is near 1 V. The weak pull-down was therefore off, the latch came up in its off state, and the bias never started. The detector now uses no logic level that needs the supply above a PMOS threshold.

## 6. Detector on pgate alone

An inverter on pgate worked at every corner but drew 0.65 uA at ff_hot, where pgate sits 0.9 V above vss at the operating point. Moving the source of its nfet to ngate removed that current, but with W=0.42 L=8 it fired only at 1.68 V of the ramp at ss_cold, because in the zero-current state at cold pgate sits near vdd/2 and only 0.6 V above ngate. mng is now W=1 L=0.5, strong enough at 0.6 V and still off at the 0.28 V that it sees at the operating point at ff_hot.

## 7. Slow release

With PMOS units of W=2 L=2, multiplier devices of L=1 and a kick into ngate alone, the mirrors took 90 to 200 ns to settle to 2% after release. pgate, at 0.5 pF, could only be discharged through mn2, which r0 limits to about 20 uA. The kick now pulls pgate down directly, the PMOS units are W=1 L=1 and the multiplier devices L=0.5, which gives 32 to 43 ns.

## 8. Trapezoidal ringing in the startup bench

The release figure read 360 ns at tt although every node had settled. Trapezoidal integration left a 4% point-to-point ripple on the currents of the drain sources, and the 2% window read it. The bench integrates with Gear.

## 9. Failed measure voided the run

A `meas ... when ... cross=last` for an overshoot that never happened found nothing, and signoff voided the run because other figures used it. Settling is now taken from vector masks over the waveform, which cannot fail, and every average is preset so that a failed one shows as negative.

## 10. Broken loop under mismatch

The loop bench first copied the closed bias's pgate into the broken copy. Under mismatch the two instances differ, the copy sat more than 1 mV off its own point, and two of three samples were rejected. The source is now iterated on the copy until its pgate equals the driven gate.

## 11. Starved clamp

An early sizing fed the node vgs with less current than rb needed at ss_cold, so mn4 carried nothing there and the node became a PTAT voltage. The step then fell to 1.99 mV at ss_cold. The feed is now 2 I0 and mn4 is W=4 L=1, which keeps 0.66 uA or more in mn4 at every corner.

## 12. Reference mismatch from single small devices

Eight mismatch samples of the startup bench gave about 12% sigma of Itail, and the budget of section 8 of the bias design note put 8.3% of sigma(Iu/Itail) on the single tail reference mn3 (W=1 L=0.5, 7.2 mV of threshold sigma) and 2.6 to 3.4% on each PMOS group of W=1 L=1 units. The tail unit, in the bias and in the sampler, is now W=3 L=1.5 and the PMOS unit W=1 L=2, with mn4 and mn5 at W=8 L=2, which brings the spread to the figure of section 8.

## 13. Long mirror units slowed the release

PMOS units of W=1 L=3 and L=4, with tail units up to W=4 L=2, would have brought sigma(Iu/Itail) to 2.8 to 3.5%, but the mirrors then took 155 to 240 ns to settle to 2% after release at tt. `pgate` took 100 ns or more to recover from the kick, because the gate capacitance of the longer units grows faster than the transconductance of mp2, and `ntail`, with 16 times the gate area of the earlier tail unit, charges only from mp3. The units were held at L=2 and W=3 L=1.5.

## 14. Larger multiplier devices slowed ngate

mn1 and mn2 at W=10 L=1 halve the multiplier's share of the spread, but 0.5 pF on `ngate`, charged by the two units of mp1, stretched the release to 215 to 223 ns at tt. A multiplier of 2 and 16 units of W=5 L=0.5 stayed in its zero-current state at ss_cold together with PMOS units of W=0.5 L=2, which the startup bench reported as 1000000 ns. Its cause was not traced. The multiplier keeps one and eight units of W=5 L=0.5.

## 15. DAC unit of L=6 and the ndac release

W=0.42 L=6 was first taken as the DAC unit for its 1.51% spread. With four of them as the reference, `ndac` took 136 ns to settle to 2% after release at tt, against 38 ns with the earlier W=0.5 L=2, because the gate capacitance per unit grows with L and its transconductance falls. The unit is now W=0.42 L=5 (103 ns with the earlier bias sizes). Coupling capacitors of 0.10 and 0.15 pF from pdb to `ndac` and `ntail`, and a weaker kick, changed the release by 10 ns or less, and they were not kept. The 50 ns target stays open (bias design note, section 6).

## 16. Start-up row passed with a dead bias

The startup bench took the settling time against the bias's own value at the end of the ramp. A bias stuck at leakage settles to its own level near 10 us and so met the 11 us limit. The bench now takes the running point from an operating point at the full supply with the same loads, times settling to 5% of it, keeps the floor of half the design currents, and prints 1000000 ns when either is not reached.

## 17. Variable names in the unitmatch bench

The measurement loop read `@m.xs$s.xg$g.xu$u...` as one ngspice variable named `s.xg`, because a variable name may hold dots, and every lookup failed. The names are written as `@m.xs{$s}.xg{$g}.xu{$u}...`.

## 18. Release boosts that did not reach 50 ns

Three changes were tried to bring the release to 2% within 50 ns at every corner. None did, and the bias was left as it was. Every figure below comes from a release-only scratch deck made from the startup bench's netlist (the same loads, corner models and options, pd high for 2 us from the running point, then released), run directly in ngspice on 2026-12-19, and not through signoff. The timing pulse of attempts 2 and 3 was an ideal source held high through power-down and for 30 ns after release, to find out whether any boost would do before a timer of res_high_po and cap_mim_m3_1 was drawn. On the unchanged bias the same deck gives 89.0 to 113.4 ns.

1. A weaker kick, mnj at W=0.42 and W=0.7 instead of 1.4, to reduce the undershoot of `pgate`. The release was 83 to 131 ns and 87 to 122 ns over the five corners, worse at ss_hot than today. `pgate` still fell 0.2 V or more below its level, because the kick ends only when `ngate` has risen, and with less kick `ntail` and `ndac` charged more slowly.
2. Switched copies of the `ntail` and `ndac` references (four mirror units with one tail unit, and five units with four DAC units and a copy of mn5), their gates joined to the running nodes through transmission gates during the pulse and parked at the rail after it. With one ndac copy and the kick at W=0.42, Iu settled in 32.0 ns at tt, but Itail took 96.6 ns, and with two copies Itail or Iu overshot by 2.1 to 2.8 times while `pgate` was still low. The copies' gates add about 10 fF a unit to `pgate`, so the loop settled more slowly.
3. The same copies together with one or two switched copies of the multiplier core (mp1, mp2, mn1, mn2 and a second r0), so that `pgate` has more diode transconductance during the pulse. The best sizes gave 49.8 ns (Itail) and 72.0 ns (Iu) at tt, but 102 to 169 ns at ss_cold and ss_hot. A change of the kick width from 0.42 to 0.7 moved Itail at tt from 49.8 to 94.1 ns, so none of these sizes was robust. When the pulse ended `pgate` stepped by 40 to 55 mV, from the channel charge of the copies and because the boosted loop had not yet reached the running level.

The cause is the pole of `pgate`. Its 19 mirror-unit gates (about 0.21 pF) are driven by the two diode units of mp2 (17.9 uS at tt), and the positive loop gain of 0.35 slows that pole to about 19 ns. Itail moves 7% for each 10 mV on `pgate`, so `pgate` must be within about 3 mV by 45 ns, which needs a landing within about 25 mV of its level in the first 10 ns. The kick does not land that closely, and `ndac` adds a pole of about 19 ns of its own (0.46 pF on 24.7 uS). A boost will need to land `pgate` on a reference of the loop's own current and fade out without moving `pgate`, and this was not found. The release stays at 88.6 to 113.0 ns (bias design note, section 6).

## 19. Start-up armed only by the gates' difference

The landed start-up fired only while `pgate` sat 0.9 V or more above `ngate`. After a pd pulse of one clock cycle at ss_cold the clamps had raised `pgate` only from 0.46 to 0.66 V while `ngate` fell to vss, so the start-up did not fire and the multiplier crept back from near zero current (ntail 0.19 V against 0.71 V 62 ns after release). pd now sets the arm `uparm` directly, and the arm holds the pull-down on until the diode side has caught up with the mirror, whatever state the pulse left the gates in. The zero-state detector stays for the supply ramp and sets the same arm.

## 20. Arm reset that outran its set

The first pd-set arm took its reset term from pdb. pdb drives the clamps and switches of the whole bias through an L=0.5 inverter and had not fallen within a 0.5 ns pulse, so the reset still held and the arm was never set (arms 0 for the 0.5 ns pulse at ss_cold, restart 184 ns). A fast inverter of its own (pdf) now feeds the arms' reset terms and the pull-ups that return the sense nodes to their zero-current levels. A second slip of the same arm let the reset win while the zero-state detector held `pgate` at vdd, where `usense` reads the running state: the supply-ramp restart ran out to 0.4 us. The reset now waits for both pd and the detector to be low.

## 21. Stop level from an nfet sink

The pull-down first ran into its stop diodes through an nfet sink. The sink's drive fell hot and rose fast, so the stop level sat 45 to 86 mV above the running `pgate` at ss_hot, where the kick then barely moved the mirror, and 66 mV below it at ff_cold, where Itail overshot. The sink is now a res_high_po resistor through wide switches, and the stop diodes are 16 pfets of W=4 L=1, which leaves the stop within 5 to 63 mV of the running level over the five corners (startup bench, waveform of the release from 15 us, scratch probes of 2026-12-21).

## 22. vgs kick against a slow level sense

A kick of `vgs` that ended when a copy of mn4 outran a quarter-unit load overshot by 44 to 68 mV, because the copy pulls its sense node down with a fraction of a microampere and lags the kick by several nanoseconds. At ss_cold, where `vgs` discharges only through rb (about 130 ns), the overshoot set the release. With the sense node reset to vdd by pd, a 0.5 ns pulse also fired the kick while `vgs` still sat at its level. The kick is now slower (W=0.42 L=2), its load an eighth of a unit, and pd returns the sense node only through a weak pull-up that loses to the copy until `vgs` has fallen well below its level, so a short pulse leaves the kick tripped.

## 23. Wake from a settled power-down without a vgs kick

With the arms set by pd but no kick of `vgs` and the stop level on an nfet sink, the wake bench's release from an operating point taken with pd high read 106.7 ns at ss_hot against the specification's 100 ns, while its one-period pulse woke in 76.3 ns (scratch run through signoff sim, 2026-12-21). After a long sleep `vgs` sits at vss, the ndac diode takes the whole feed and vcas starts from 0.04 to 0.31 V (core bench, settled run). The vgs kick (entry 22), the resistor sink of the stop level (entry 21), the ngate lift and the vcas boost brought the same release to 38.7 ns at ss_hot and ss_cold in scratch runs, and to 28.7 to 56.7 ns over the corners in the sign-off.

## 24. One whole clamp copy for a four-unit DAC reference

The DAC reference feed was first cut to four units (2 I0) into four diode units, with one whole copy of mn4 in place of three. One copy against four units is 0.25 of the clamp current for each unit, against 3/13 (0.231) before, so the flat share was taken too far. The operating point of the startup deck put Iu 1.5 to 5.0% below the 13-unit reference over the corners, the most at the hot corners where mn4 carries the most current (scratch decks run directly in ngspice, 2026-12-21). A ratio close to 3/13 needs the clamp split into equal units. Five units of W=1.6 L=2 in mn4 and seven in the copies give 1.4 copies for six diode units (0.233 a unit). The split clamp sits 6 to 13 mV above the single W=8 device at the same current, through the narrow-width term, so rb is 0.7% longer. Iu then lies within 0.6% of the 13-unit reference at every corner (bias design note, section 4.1).

## 25. Six diode units behind the eight-unit ndac detector

With the DAC reference on six diode units and the ndac kick unchanged, the ratio Iu/Itail took 84 ns at tt, 78 ns at ss_cold and 93 ns at ss_hot after a release from 2 us of power-down to come within 10% of its value before power-down, against 32, 38 and 56 ns on 13 units (startup deck with an added measure, run directly in ngspice, 2026-12-21). That would have taken the wake figure past 80 ns. The kick ends late because the detector's long units couple the ramp of ndac into det, which rises about 0.5 V above vdd before the units can pull it down. ndac therefore runs 120 to 155 mV past its running level at tt, ss_cold and ss_hot, and six diode units drain the excess at less than half the rate of 13. A longer rdet, which trips at a lower current, slows det as well: l=350 moved the ratio by less than 1 ns and l=500 slowed it by 4 to 8 ns. Sixteen detector units on the same rdet end the kick earlier, and the ratio comes within 10% in 19 to 37 ns at the five corners. Twenty units brought the ss_cold and ss_hot figures back to 53 and 45 ns, so sixteen were kept.

## 26. Nine diode units and a longer rdet for a lighter DAC

Nine DAC reference diode units in place of six put the DAC units at two thirds of their current for a 1 to 1 divider, and rdet went from l=235 to l=352.5 so that the ndac kick would trip at the same share of the running current. On the extracted core the wake bench read 70.7 ns at ss_hot from a settled power-down and 54.3 ns at ss_cold after the one-cycle pulse, against 28.7 and 30.3 ns on six units (signoff sim, commit 6dff904, run folders build/work/wake_ss_hot and build/work/wake_ss_cold). Both stay under the 80 ns margin. Entry 25 read less than 1 ns from l=350 on six units, so most of the change probably comes with the lower unit current on ndac, which was not separated here. The trim steps at ff_hot missed as well (power note, section 5.3). The bias stays on six diode units with rdet at l=235. Twenty-four detector units on the same rdet are the other way to keep the trip's share, and were not tried.
