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
| ntail | output | gate of the 23 tail units (nfet_01v8, W=1 L=0.5), Itail/23 each |
| ndac | output | gate of the 31 DAC units (nfet_01v8, W=0.5 L=2), Iu each |
| vdd, vss | supply | 1.71 to 1.89 V |

The currents in this note were measured by the startup deck while its tail stand-in still had 32 units. The sampler now has 23, so Itail is 23/32 of the figures given, and Iu is unchanged.

## 3. Sizes

The devices and the reason for each size are listed below. Currents are at tt.

| Devices | Size | Bias at tt | Reason |
|---|---|---|---|
| mn1 | nfet W=5 L=0.5 | 2.70 uA, gm/ID 20.6 S/A | weak to moderate inversion (gm/ID 17 to 24 over the corners), small gate area for the release time |
| mn2a to mn2h | 8 units as mn1 | 2.70 uA, gm/ID 23.6 S/A | ratio 8, 77 mV across r0 at tt |
| r0 | res_high_po w=0.69 l=59.3 | 28.5 kohm | sets I0 |
| mp1, mp2, mp3, mp4, mp5 | 2, 2, 4, 4, 5 units of pfet W=1 L=1 | I0/2 per unit, VSG 1.13 V | identical units keep the ratios exact |
| mn3 | one tail unit | 5.39 uA | same device as the load, so Itail = 23 x 2 I0 less the drain-voltage difference |
| rb | res_high_po w=0.69 l=364.4 | 172 kohm, 3.56 uA | same width as r0, so the ratio holds at every corner |
| mn4, mn5 | nfet W=4 L=1 | 1.84 uA (0.66 to 3.55 uA over the corners) | clamp on `vgs` and its copy, never starved at ss_cold |
| mn6a to mn6d | four DAC units | 4.86 uA | ratio 31 to 4 against the DAC |
| mnj, mnx | nfet W=1.4 L=0.5 | off | kick of about 160 uA (section 5) |
| mpsen, mng | pfet W=1 L=1, nfet W=1 L=0.5 | off | zero-state detector (section 5) |
| mpl, mnl, mpi, mni | inverters, L=0.5 | off | kick polarity and pdb |
| msp, msn, mst, msd | W=0.42 L=0.5 | off | power-down clamps of pgate, ngate, ntail and ndac |

The PMOS units were first drawn with a wider device for each ratio. The narrow-width term of the threshold then put the ratios 13% off, so every branch is a count of one unit. The multiplier devices and the PMOS units are kept small because the capacitance of `pgate` sets the release time (section 5).

The operating point of the bias alone at each corner is given below. It comes from an ngspice operating point of `slicer_bias` with the sign-off model includes of the corner and no load, and the Itail, Iu and power columns from the startup bench.

| Corner | I0 (uA) | Itail (uA) | Iu (uA) | VSG of the mirror (V) | Vds of mn2 (V) | Power (uW) |
|---|---|---|---|---|---|---|
| tt | 2.70 | 160.5 | 1.264 | 1.128 | 0.595 | 41.3 |
| ss_cold | 2.01 | 117.5 | 1.141 | 1.215 | 0.433 | 29.2 |
| ss_hot | 2.76 | 163.8 | 1.132 | 1.044 | 0.574 | 40.0 |
| ff_cold | 2.73 | 161.4 | 1.452 | 1.206 | 0.619 | 43.9 |
| ff_hot | 3.69 | 221.7 | 1.443 | 1.044 | 0.751 | 59.3 |

The power is the bias's own supply current times vdd, loads apart. It is 41.3 uW at tt against the 40 uW of the Slicer architecture, section 5.3.

## 4. Loop gain

The loop testbench breaks the loop at the gate of mp1a and mp1b. In a copy of the bias (`slicer_bias_loop`) that gate is driven by a source, the copy's own `pgate` carries a replica of the gate load that the break removed, and the source is iterated from the closed bias's `pgate` until the copy sits at its own closed-loop point. The gain is the small-signal ratio of the copy's `pgate` to the source at 1 Hz. A DC step of 1 mV on the source gives the same figure to four digits at ss_cold.

The gain at each corner is given below (loop bench, schematic). The phase is 0 at every corner, so the feedback is positive, as expected.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gain | 0.350 | 0.361 | 0.344 | 0.357 | 0.342 |

Weak inversion puts the gain near 1/(1 + ln 8) with some body effect. The loop has its dominant pole near 20 MHz at ss_cold, at `pgate`.

## 5. Start-up

mng compares `pgate` with `ngate`, and mpsen, one mirror unit, opposes it. In the zero-current state `pgate` sits 0.6 V or more above `ngate` at every corner (0.67 V at ss_cold and 0.78 V at ff_cold with the start-up removed), so mng holds `startn` low, `start` is high and mnj pulls `pgate` down. At the operating point `pgate` is at most 0.28 V above `ngate` (ff_hot), mng is off and mpsen holds `startn` at vdd, so the branch draws no static current. pd clamps `pgate` to vdd and `ngate` to vss, which is the zero-current state, so `start` is already high at release and the kick begins with the falling edge of pd. mnx keeps the kick path open while pd is high.

A detector on `pgate` alone was tried first and failed, because at cold the zero-current state leaves `pgate` near vdd/2 during the supply ramp. The bias failures note records this.

The capacitance of the gate nodes at the operating point was read from an AC impedance at 1 GHz (ngspice, sign-off model includes). It is 0.119 to 0.130 pF on `pgate` and 0.073 to 0.077 pF on `ngate` over tt, ss_cold and ff_hot. The Slicer architecture, section 5.3, and finding R7 of the Design review of the slicer plan ask for at least 2 uA per 0.1 pF at release, about 20 ns long. The kick is far stronger and shorter, because it stops as soon as the mirror conducts.

The release figures below come from the startup bench (pd high from 13 to 15 us, released with a 0.1 ns edge through 100 ohm). The kick is the current of mnj, its length is the time until it falls below a tenth of its peak, and the settling time is the later of Itail and Iu to within 2% of their values before power-down.

| Corner | Kick peak (uA) | Per 0.1 pF of pgate (uA) | Kick length (ns) | Settled to 2% (ns) | Branch current after settling (uA) |
|---|---|---|---|---|---|
| tt | 162.7 | 131 | 2.07 | 37.9 | 1.2e-7 |
| ss_cold | 162.3 | 125 | 2.17 | 33.1 | 1.4e-10 |
| ss_hot | 107.1 | 86 | 2.88 | 42.9 | 4.6e-6 |
| ff_cold | 249.4 | 200 | 1.42 | 32.5 | 6.4e-10 |
| ff_hot | 161.2 | 135 | 1.97 | 35.6 | 1.6e-4 |

The branch current after settling is the current of mnj and mng together, averaged from 12.5 to 13 us.

On the 10 us ramp the branch conducts from about 0.9 V of supply and the loop follows the supply up, so its peak during the ramp is only 0.55 to 5.0 uA. A 50 ns supply step, run once on a copy of the startup bench at ss_cold, ss_hot and ff_hot and not kept, gave kicks of 30 to 59 uA and settling within 72 ns of the step.

## 6. Power-down and leakage

With pd high, msp holds `pgate` at vdd, so every PMOS unit has zero gate drive, msn, mst and msd hold `ngate`, `ntail` and `ndac` at vss, and mnx opens the kick path. The leakage is the bias's own supply current in the startup bench, averaged from 14.5 to 15 us, 1.5 us after pd rises, with the loads on their own sources.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| leakage (nA) | 0.084 | 0.074 | 0.33 | 0.076 | 0.53 |

The budget at ff_hot is 0.6 uA for the bias with its start-up branch, of the specification's 2 uA for the slice, so no switch needs a long channel or a stack. The figure is the kit's model leakage of off devices at zero gate drive.

## 7. Mismatch

Eight fixed-seed mismatch samples of the startup bench at tt (signoff sim with 8 samples) gave the spread below.

| Figure | Nominal | Lowest | Highest |
|---|---|---|---|
| Itail (uA) | 160.5 | 131.0 | 184.0 |
| Iu (uA) | 1.264 | 1.217 | 1.360 |
| predicted step (mV) | 2.27 | 2.08 | 2.69 |
| settle_ns | 7982 | 7892 | 8085 |
| release to 2% (ns) | 37.9 | 35.2 | 40.9 |

Start-up and settling hold on every sample, and three loop samples gave 0.355 to 0.362. The spread of Itail is about 12% in one sigma. By the kit's threshold-mismatch coefficients it comes mostly from the single tail unit mn3 (about 7 mV of threshold sigma, near 8% of current) and from the PMOS units of W=1 L=1 (about 5% between mp3 and mp2). It scales the trim step of every code of a seed together. A reference of four tail units in a two by two array and PMOS units of four times the area should roughly halve it, which has not been simulated. The larger units would slow the release, which would then need a second kick on `ngate`.

## 8. Verification

The rows and faults that cover the bias are listed below.

| Check | Bench | Figure | Result at the five corners |
|---|---|---|---|
| bias_startup | startup | settle_ns, at most 11000 ns | 7753 to 8312 ns |
| bias_loop_gain | loop | gain, at most 0.8 | 0.342 to 0.361 |
| bias_startup_open fault | startup | settle_ns | 15400 ns at ss_cold and ff_cold, so the row fails. At tt, ss_hot and ff_hot the multiplier creeps out of its zero-current state on leakage during the ramp (9806, 7784 and 7780 ns), and after release it never restarts at any corner |

The startup bench prints settle_ns as the whole simulated length (15400 ns) when Itail or Iu ends below half of its design value (160 uA and 1.25 uA), so a bias that never started cannot pass. It integrates with Gear, because trapezoidal ringing put a 4% point-to-point ripple on the source currents that the settling windows read.
