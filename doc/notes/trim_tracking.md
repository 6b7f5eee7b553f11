# Trim step tracking

The figures of sections 2 to 4 were taken with the first cut of the bias (32 tail units of W=1 L=0.5, DAC units of W=0.5 L=2, drains at 1.2 V). The bias note gives the static prediction of the present bias, and the DAC note the steps on transistors.

## 1. Design

The input-referred trim step is (4 Iu / Itail) x (ID/gm) of the input pair (Slicer architecture, section 5.2). The bias gives the tail 2 I0 into one tail unit, so Itail is close to 64 I0 = 64 Vptat / r0, with Vptat the multiplier's n kT/q ln 8 across r0. The DAC reference diode of four DAC units carries 4 Iu = 0.5 I0 + Vgs / rb, where Vgs is the voltage of the node `vgs` that rb shares with the clamp diode mn4. With Vflat = 4 Iu rb this reads

    Vflat = wP Vptat + wG Vgs,   nominal wP = 0.5 rb/r0 = 3.06,   wG = 1

and the step becomes (r0 / (64 rb)) x (Vflat / Vptat) x (ID/gm). The resistor's spread and temperature coefficient cancel in rb/r0 because both are res_high_po of the same width (0.69 um). Since Vptat and ID/gm both scale with kT/q, the step holds when Vflat is flat, apart from the moderate-inversion term of ID/gm, which the fit below takes from simulation.

## 2. Step at the five corners

The figures below come from the startup bench (benches/startup.sp), run once at each corner on the schematic with `signoff sim` after the bias had settled (averages from 12.5 to 13 us). Itail is the drain current of the input-pair stand-in fed by the 32 tail units, Iu is the mean current of the 31 DAC units with their drains at 1.2 V, and ID/gm is the pair's own at that point, each side carrying Itail/2 with its gate at vcm = 1.2 V and its drain at 1.0 V. kT/q is given for comparison.

| Corner | Itail (uA) | Iu (uA) | ID/gm (mV) | ID/gm over kT/q | Vptat (mV) | Vgs (mV) | Predicted step (mV) |
|---|---|---|---|---|---|---|---|
| tt | 160.51 | 1.2643 | 72.09 | 2.79 | 76.80 | 613.8 | 2.271 |
| ss_cold | 117.54 | 1.1408 | 58.59 | 2.92 | 62.48 | 631.5 | 2.275 |
| ss_hot | 163.76 | 1.1319 | 83.15 | 2.59 | 91.46 | 606.9 | 2.299 |
| ff_cold | 161.44 | 1.4516 | 62.38 | 3.11 | 65.45 | 621.5 | 2.244 |
| ff_hot | 221.65 | 1.4434 | 89.20 | 2.77 | 94.72 | 595.4 | 2.324 |

Every corner lies inside 1.98 to 2.52 mV. The step runs from 2.244 to 2.324 mV, a spread of 1.7% about its middle against the 12% allowed, and from 0.3% below to 3.3% above the design step of 2.25 mV.

The pair's common source settles at 0.32 to 0.37 V in this bench, so the tail units see that drain voltage, and ID/gm is taken where the pair actually sits. The gm/ID tables in build/tables (`python3 -m uvea.tables build/tables`) give ID/gm within 3% of the bench at the same ID/W, at Vds = VDD/2 and at 0.3 V with the source grounded.

## 3. Fitted weights

For a step of exactly 2.25 mV, each corner needs Vflat = 64 (rb/r0) Vptat x 2.25 mV / (ID/gm). The circuit's own Vflat is read back as 256 (rb/r0) (Iu/Itail) Vptat, which folds the mirror errors into it (rb/r0 = 6.12 from the drawn lengths). A least-squares fit of wP Vptat + wG Vgs over the five corners of section 2 gives the weights below.

| Weights | wP | wG | Step over the five corners (mV) | Spread |
|---|---|---|---|---|
| fitted, needed for 2.25 mV | 1.76 | 1.31 | 2.219 to 2.276 | 1.3% |
| fitted to the circuit as built | 2.45 | 1.25 | 2.244 to 2.324 (bench) | 1.7% |

The fitted weights include the moderate-inversion term, because ID/gm is the simulated value of the pair and not n kT/q. That term, the ratio of ID/gm to kT/q, ranges from 2.59 to 3.11 over the corners.

The PTAT share of the DAC reference can only change in steps of 0.5 I0, one PMOS unit in mp5. Three shares were run on copies of the startup bench, plain ngspice with the sign-off model includes, with mp5 at 4, 5 and 6 units and nothing else changed. These circuits were not kept, and their figures differ from the bench's by up to 0.2%.

| PTAT share | tt | ss_cold | ss_hot | ff_cold | ff_hot | Spread | wP as built |
|---|---|---|---|---|---|---|---|
| 0 | 1.659 | 1.762 | 1.592 | 1.715 | 1.581 | 5.4% | -0.67 |
| 0.5 I0 (built) | 2.271 | 2.271 | 2.297 | 2.248 | 2.326 | 1.7% | 2.47 |
| 1.0 I0 | 2.881 | 2.777 | 2.997 | 2.779 | 3.069 | 5.0% | 5.59 |

The as-built wP moves by about 6.3 per I0 of share, so the fitted 1.76 would need 0.39 I0. The nearest unit count, 0.5 I0, gives 1.7% against 1.3% at the optimum, which is not worth a finer mirror unit. The level of the step is set by rb (2.27 mV at tt) and Itail by r0 (160.5 uA at tt).

## 4. Sensitivities

The bench holds the DAC drains at 1.2 V and the tail drains where the pair puts them. An operating point of the bias with the loads on sources (ngspice, sign-off model includes) gives the drift below.

| Corner | Tail drains 0.3 V, DAC drains 1.0 V | 0.45 V, 1.2 V | 0.6 V, 1.4 V |
|---|---|---|---|
| tt | Itail 158.4 uA, Iu 1.243 uA | 164.2 uA, 1.264 uA | 168.3 uA, 1.285 uA |
| ss_cold | 117.4 uA, 1.113 uA | 121.5 uA, 1.141 uA | 124.6 uA, 1.169 uA |
| ff_hot | 216.1 uA, 1.425 uA | 224.9 uA, 1.441 uA | 230.7 uA, 1.457 uA |

Across the whole range Iu/Itail moves by less than 3%, so the tracking holds for drains anywhere in those windows.

Mismatch is not part of this study. Eight fixed-seed samples at tt put the step between 2.08 and 2.69 mV, mostly through the single tail reference unit, as the bias design note records.

## 5. Step on transistors

The tracking above predicts the step from the static currents. On transistors the step is set by the charge that each path delivers before the StrongArm decides, and the DAC's share of it depends on its switch timing. The first revisions of the DAC delivered about a third of the predicted charge. After the window and DAC timing was fixed (signal-path failure notes 4 and 5) the tail was set by the trim bench instead of the static ratio, first to 20 units and then to 23, so that the largest step stays under the specification's 3 mV at both slow corners. The step measured on transistors is about 20% larger at the slow corners than at the fast ones, against the 1.7% that the static prediction gives, so the dynamic share of the DAC charge, not the bias, now limits the tracking.
