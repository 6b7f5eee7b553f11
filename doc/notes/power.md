# Active power by block

## 1. Design

The power bench (`benches/power.py`) takes the slice testbench of `uvea.bench` as it is and opens the slice into its seven blocks, each on its own supply source at the corner's vdd. The blocks are wired from the instance lines of `circuit/slicer.sp` and `circuit/slicer_core.sp`, so a port change in either file reaches the bench without an edit. The clock, input, trim and power-down sources and the two load flip-flops on their own supply are those of the decide bench. The bench drives a PRBS7 of 127 bits at 5 mV either side of a fixed threshold of 0.5 mV at code 16, after three warm-up cycles, and averages each supply's power over the same 127 cycles as the decide bench. No threshold search is run, because the split is a design figure. Every decision is checked against the pattern, and a wrong one fails the run.

The window, sampler, DAC and StrongArm are included from their schematic files, so the split stays a schematic figure once the configuration lists the drawn core as one cell. These four blocks carry no wire estimates, which were taken out ahead of the layout, so their wiring belongs to the extraction allowance of the Slicer architecture, section 5.3.

Power is booked to the supply through which it enters. A driver pays for the gates it switches, so the window block carries the tail switch, the DAC side switches and the latch clock, and the clock gate carries ckg. Charge that the tail and the DAC take from the integration nodes during the window is restored by the precharge devices, so it falls to the sampler. The SR latch carries its two buffers and the flip-flop D pins they drive.

## 2. Split at tt

The table gives each block's average supply power against the budget of the Slicer architecture, section 5.3. The figures come from the power bench at tt (signoff sim of 2026-12-19, 131 cycles, 130 s of CPU), on the schematic.

| Budget line | Block | Power | Line total | Budget |
|---|---|---|---|---|
| clock gate, window and clock buffers | slicer_clock | 36.6 uW | 172.7 uW | 150 uW |
| | slicer_window | 136.1 uW | | |
| sampler | slicer_sampler | 18.3 uW | 18.3 uW | 30 uW |
| DAC, its bit buffers and win2 | slicer_dac | 44.1 uW | 44.1 uW | 80 uW |
| StrongArm | slicer_strongarm | 57.1 uW | 57.1 uW | 60 uW |
| SR latch, buffers and flip-flop input, bias | slicer_srlatch | 42.8 uW | 84.1 uW | 100 uW |
| | slicer_bias | 41.3 uW | | |
| schematic total | | | 376.3 uW | 420 uW |

The total agrees with the decide bench's power_mw of 0.376 mW at tt (signoff sim with the schematic core of 2026-12-19), which measures the one slice supply over its own PRBS7 at its trimmed threshold on the same circuit files, to better than 0.1%.

The schematic total is 44 uW under its 420 uW line. The clock gate and the window block exceed their line by 23 uW, and the window block alone draws 36% of the slice, while the DAC, the sampler and the SR latch with the bias are under theirs. The window block is therefore the place to recover power if the extracted wiring takes more than its 50 uW.
