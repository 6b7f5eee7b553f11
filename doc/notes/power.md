# Active power by block

## 1. Design

The power bench (`benches/power.py`) takes the slice testbench of `uvea.bench` as it is and opens the slice into its seven blocks, each on its own supply source at the corner's vdd. The blocks are wired from the instance lines of `circuit/slicer.sp` and `circuit/slicer_core.sp`, so a port change in either file reaches the bench without an edit. The clock, input, trim and power-down sources and the two load flip-flops on their own supply are those of the decide bench. The bench drives a PRBS7 of 127 bits at 5 mV either side of a fixed threshold of 0.5 mV at code 16, after three warm-up cycles, and averages each supply's power over the same 127 cycles as the decide bench. No threshold search is run, because the split is a design figure. Every decision is checked against the pattern, and a wrong one fails the run.

The window, sampler, DAC and StrongArm are included from their schematic files, so the split stays a schematic figure once the configuration lists the drawn core as one cell. These four blocks carry no wire estimates, which were taken out ahead of the layout, so their wiring belongs to the extraction allowance of the Slicer architecture, section 5.3.

Power is booked to the supply through which it enters. A driver pays for the gates it switches, so the window block carries the tail switch, the DAC side switches and the latch clock, and the clock gate carries ckg. Charge that the tail and the DAC take from the integration nodes during the window is restored by the precharge devices, so it falls to the sampler. The SR latch carries its two buffers and the flip-flop D pins they drive.

## 2. Split at tt

The table gives each block's average supply power against the budget of the Slicer architecture, section 5.3. The figures come from the power bench at tt (`make power`, 2026-12-19 10:46 UTC, 131 cycles, 158 s of CPU), on the schematic of the circuit files that the sign-off run of the README used.

| Budget line | Block | Power | Line total | Budget |
|---|---|---|---|---|
| clock gate, window and clock buffers | slicer_clock | 36.6 uW | 185.1 uW | 150 uW |
| | slicer_window | 148.5 uW | | |
| sampler | slicer_sampler | 21.5 uW | 21.5 uW | 30 uW |
| DAC, its bit buffers and win2 | slicer_dac | 101.9 uW | 101.9 uW | 80 uW |
| StrongArm | slicer_strongarm | 56.9 uW | 56.9 uW | 60 uW |
| SR latch, buffers and flip-flop input, bias | slicer_srlatch | 42.9 uW | 82.7 uW | 100 uW |
| | slicer_bias | 39.8 uW | | |
| schematic total | | | 448.1 uW | 420 uW |

The total agrees with the decide bench's power_mw of 0.448 mW at tt in the sign-off run. It is 28 uW over its 420 uW line. The DAC's static current is 32 units of 1.25 uA, about 72 uW, and most of the rest of the DAC line and of the window line is the charge of the 36 clocked switch gates of the DAC (a window switch and two vdd-path devices on every real and twin group node), which the twins need so that each integration node sees the same switching at every code. The window block and the DAC are therefore where power must be found, together with the drawn core's wiring, which the first two cuts put at about 62 to 71 fF on the switching nets (layout note).

An earlier run of the same bench (130 s of CPU, before the DAC reference of the bias was rebuilt with the larger DAC unit) gave 376.3 uW, because the DAC units then carried about a third of their design current.
