# Sampler design note

## 1. Design

The sampler is an NMOS pair on the data inputs whose drains are the integration nodes intp and intn. While clk is low the nodes are precharged to vdd by two PMOS devices and an equaliser. The window switch on win connects the pair's common source to a PTAT tail of 23 units of the bias mirror (nfet W=3 L=1.5, the bias's own reference device), so for 92 to 179 ps the pair discharges the nodes, and the difference it leaves is V(inp) - V(inn) times the integration gain A. The StrongArm fires on cks, which the window block lines up with the end of the window, so the whole window counts. Each node carries a 1 um2 MIM capacitor, the StrongArm input, the precharge devices and one switch node per DAC group, 19.5 to 31.8 fF in all over the corners on the schematic. The pair is two halves a side (W=4 L=0.2 each) for the common-centroid layout. At Itail/2 of about 58 uA the pair runs at about 7 uA/um, where the nfet L=0.2 table gives a gm/ID of 15 to 17 S/A at tt.

## 2. Integration gain

The table below gives the gain from the input to the integration nodes at the moment cks rises, the common-mode drop of the nodes at that moment, and how far cks leads the end of the window, as the noise bench measures them in a short transient of the schematic core and bias (`signoff sim signoff/slicer.toml noise --schematic`, 2026-12-19 from 08:26 UTC). The core's wire estimates were removed with the drawn core, so these figures hold no wiring.

| Corner | Gain | Drop at cks (V) | cks lead (ps) | Window (ps) | Node capacitance (fF) |
|---|---|---|---|---|---|
| tt | 4.39 | 0.438 | 1.5 | 124.9 | 24.9 |
| ss_cold | 5.43 | 0.455 | 2.0 | 149.7 | 21.5 |
| ss_hot | 4.36 | 0.440 | 0.7 | 178.8 | 31.8 |
| ff_cold | 4.80 | 0.471 | 0.4 | 92.0 | 19.5 |
| ff_hot | 3.87 | 0.439 | 0.1 | 108.8 | 27.8 |

The gain is 3.87 or more and the drop lies between 0.438 and 0.471 V at every corner, inside the 0.38 to 0.65 V of the Slicer architecture, section 5.1. The first cut had 2.3 to 2.8 with a drop of 0.19 V, because the DAC's group nodes loaded the integration nodes and the latch fired before the window ended (signal-path failure notes, sections 12 and 13).

## 3. Offset by source

The untrimmed offset is split by device group on the extraction with the offset split bench (`make offset-split`, benches/offset_split.py). The kit's continuous FET models draw mismatch only as a threshold shift (delvto), so a voltage source in series with a group's gates is the same perturbation. The bench applies +dvt to every device of one side and -dvt to the other, searches the threshold at code 16 to 0.03 mV, and takes half the shift over dvt as each side's sensitivity. A group's input-referred sigma is that sensitivity times the kit's threshold sigma of one device and the square root of the sum of 1/n over the sides, where n is a side's number of devices. The extraction draws every finger as its own instance, so n counts fingers. Signoff draws mismatch on every device of a sample at once and has no setting for one group alone, so the mismatch bench cannot give this split.

The table gives the split of the drawn core (its circuit and layout files as at commit bd33247, extraction at tt, run build/work/split_landed of branch offset-a1, 323 cycles). Each device's threshold sigma is 3.356 mV um / sqrt(WL) for the nfet, times the model's three geometry factors, and 5.856 mV um / sqrt(WL) for the pfet.

| Group | Devices on the extraction | Device sigma (mV) | Sensitivity | Input-referred sigma (mV) |
|---|---|---|---|---|
| input pair | 8 fingers, nfet W=2 L=0.2 | 8.62 | 1.000 | 6.10 |
| StrongArm inputs | 4 fingers, nfet W=1.5 L=0.15 | 14.13 | 0.135 | 1.91 |
| DAC narrow cascodes | 2, nfet W=2 L=1 | 2.80 | -0.167 | 0.66 |
| StrongArm cross-coupled nfets | 2, nfet W=2 L=0.15 | 11.21 | 0.033 | 0.52 |
| DAC wide cascodes | 4, nfet W=2 L=1 | 2.80 | 0.168 | 0.47 |
| DAC units and keepers at code 16 | 20 and 19, nfet W=0.42 L=8 | 2.88 | -0.094 | 0.09 |
| DAC vdd paths | 2, pfet W=0.42 L=0.15 | 23.33 | -0.0023 | 0.08 |
| StrongArm cross-coupled pfets | 2, pfet W=1 L=0.15 | 15.12 | 0.0033 | 0.07 |
| precharge | 2, pfet W=1 L=0.15 | 15.12 | -0.0024 | 0.05 |
| StrongArm resets of outp, outn, dp and dn | 4, pfet W=0.5 L=0.15 | 21.38 | 0.0010 | 0.02 |
| precharge equaliser | 1, pfet W=0.5 L=0.15 | 21.38 | 0.0005 | 0.01 |
| tail switch | 2 fingers, nfet W=1 L=0.15 | 20.41 | 0.0007 | 0.01 |
| DAC window switches | 2, pfet W=0.42 L=0.15 | 23.33 | 0.0002 | 0.01 |
| root sum of squares | | | | 6.46 |

The input pair carries 89% of the variance and the StrongArm's inputs 9%. The pair's sensitivity is one, as it must be, and the StrongArm inputs' 0.135 is the inverse of an integration gain of 7.4 at tt. The DAC's cascodes matter more than their size suggests, because the narrow branch's share of each summing node's current moves with the gate difference between the narrow and wide devices at a gm/ID near the weak-inversion limit, and at code 16 each side carries about 20 units. The switches, resets and precharge devices move the threshold by under 0.1 mV each, since they act on both nodes alike or after the decision. The tail units, the dump replica, the window drivers and the DAC's side switches and bit buffers were not run.

The extraction gives the pair more spread than its schematic. The kit's width factor (1 + 0.035 x 7 / W in um) penalises narrow devices, and each W=4 half is drawn as two fingers of W=2 that draw mismatch independently, so the pair's 6.10 mV compares with 5.40 mV for four W=4 devices.

The root sum of squares, 6.46 mV, lies between the mismatch bench's 5.64 mV over the sign-off's 30 samples of commit 4a3ecd3 and 7.69 mV over the draw before the bias gained devices. A sigma from 30 samples has a standard error of about 13%, so both draws agree with the split, about one standard error under it and 1.5 over it, and the two pooled give 6.74 mV. Nothing is left unexplained at that resolution. The split is linear to first order only, and the sensitivities were read at one dvt a group (5 mV for the pair, the cascodes and the units, 10 mV for the StrongArm's inputs and cross-coupled devices, 20 mV for the rest).

Two cuts of the pair and the StrongArm's inputs with W and L scaled together brought the split to 4.59 and 4.89 mV and the mismatch bench to 5.11 and 5.18 mV, but each moved the error model over the specification's 0.5 mV at one corner or more, so neither has landed (signal-path failure notes, section 28).

## 4. On the drawn core

The figures above are from the schematic core before d1 and d2 of the delay chain went to L = 0.2 um. On the extraction each integration node carries about 15 fF of wiring (layout note, section 5), and with the shorter chain the gain at the latch clock was about 3.0 at tt and the offset sigma over 30 samples 8.50 mV. The longer chain raised the gain at tt by 29% on the extraction (signal-path failure notes, section 19). The noise bench still reads the schematic core and labels its figure a schematic estimate; it does not measure the extracted core's gain.
