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

The threshold spread of each device kind in the offset path was read from the kit's mismatch models with the vtmatch deck (`make match`, eight separate devices of each kind in each of 30 samples at tt, 2026-12-19 10:13 UTC). Each figure is the root mean square of the 30 samples' sigmas. The input-referred share of each source follows from it, the StrongArm's divided by the integration gain at tt.

| Source | Device | Threshold sigma | Input-referred sigma |
|---|---|---|---|
| input pair | nfet W=4 L=0.2, two a side | 5.59 mV | 5.6 mV |
| StrongArm inputs | nfet W=4 L=0.15 | 7.54 mV | 2.4 mV (10.7 mV / 4.39) |
| StrongArm cross-coupled nfets | nfet W=2 L=0.15 | 11.50 mV | under 1.9 mV (16.3 mV / 4.39, less the pair's gain) |
| StrongArm cross-coupled pfets | pfet W=1 L=0.15 | 15.43 mV | under 5.0 mV, taken mostly after the inputs have resolved |
| precharge | pfet W=1 L=0.15 | 14.30 mV | small, both nodes are precharged to vdd |

The input pair and the StrongArm inputs alone give sqrt(5.6^2 + 2.4^2) = 6.1 mV. The cross-coupled devices add a share that depends on when they take over from the inputs, which this split does not resolve, so the 30-seed total of the mismatch bench is the figure of record.

## 4. On the drawn core

The figures above are from the schematic core before d1 and d2 of the delay chain went to L = 0.2 um. On the extraction each integration node carries about 15 fF of wiring (layout note, section 5), and with the shorter chain the gain at the latch clock was about 3.0 at tt and the offset sigma over 30 samples 8.50 mV. The longer chain raised the gain at tt by 29% on the extraction (signal-path failure notes, section 19). The noise bench still reads the schematic core and labels its figure a schematic estimate; it does not measure the extracted core's gain.
