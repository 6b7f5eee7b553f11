# Sampler design note

## 1. Design

The sampler is an NMOS pair on the data inputs whose drains are the integration nodes intp and intn. While clk is low the nodes are precharged to vdd by two PMOS devices and an equaliser. The window switch on win connects the pair's common source to a PTAT tail of 23 units of the bias mirror, so for about 0.16 ns at tt the pair discharges the nodes, and the difference it leaves is V(inp) - V(inn) times the integration gain A. Each node carries a 4 um2 MIM capacitor and the DAC's group nodes, 43 fF in all at tt. The pair is two halves a side (W=4 L=0.2 each) for the common-centroid layout. At Itail/2 of about 58 uA the pair runs at about 7 uA/um, where the nfet L=0.2 table gives a gm/ID of 15 to 17 S/A at tt.

## 2. Integration gain

The table below gives the gain from the input to the integration nodes at the moment cks rises, as the noise bench measures it in a short transient of the core and bias (the whole sign-off run of 2026-12-19, started 05:25 UTC), with the window and integration times of the same run.

| Corner | Gain | Window (ps) | Integration to cks (ps) | Node capacitance (fF) |
|---|---|---|---|---|
| tt | 2.48 | 143 | 121 | 43.0 |
| ss_cold | 2.75 | 169 | 148 | 42.1 |
| ss_hot | 2.45 | 200 | 166 | 52.4 |
| ff_cold | 2.69 | 110 | 96 | 36.3 |
| ff_hot | 2.34 | 128 | 106 | 45.0 |

The gain lies between 2.3 and 2.8 at every corner, under the 4 that the Slicer architecture, section 5.1, sets for it. The latch decides before the window closes (cks leads the end of the window by about 35 ps at tt) and the DAC's group nodes add to the node capacitance. The untrimmed offset still meets the specification (7.55 mV sigma over 30 samples against 8 mV), but with little margin, because the StrongArm's offset is divided by this gain. A larger gain needs a longer integration before cks or less node capacitance, and each moves the trim step and the decision time.
