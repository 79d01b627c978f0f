# Corner crossings

The sign-off corners pair slow transistors with slow passives and fast transistors with fast passives, and each with its own supply. The specification's ranges also allow the mixed cases, so each block's shortest bench is run once more, outside CI, at four crossings. `make crossings` runs them through records/crossings.toml, whose rows show that each block still works there.

| Crossing | Process | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| ss_cold_fast_passives | ss | 1.08 V | -40 C | bcs |
| ff_hot_low_supply | ff | 1.08 V | 85 C | wcs |
| sf | sf | 1.2 V | 27 C | typical |
| fs | fs | 1.2 V | 27 C | typical |

The trim bench covers tdc_bias and tdc_ramp_source by DC over the 64 codes. The stretch bench runs one channel (tdc_frontend, tdc_interpolator, tdc_ramp_source and tdc_comparator) with tdc_bias and tdc_powerdown through both calibration ramps. The noise bench gives the comparator and ramp noise as a jitter estimate from .noise.

| Row | Figure | Limit |
|---|---|---|
| crossing_trim_monotonic | trim.reversals | at most 0 |
| crossing_trim_step | trim.max_step_pct | at most 0.6 % |
| crossing_stretch | stretch.factor at code 28 | 57.6 to 70.4 |
| crossing_jitter | noise.jitter_lsb | at most 0.3 LSB, printed only |

## Results

The latest run passes every row at every crossing. Its figures are from the schematic, in one run of `make crossings` on 2026-12-23 (04:32 to 04:38 UTC, 5.3 minutes on 2 cores) on the working tree of the commit that first holds this text. That tree holds the PMOS steering pair, the comparator's tail reset and halved input pair, the 4/16 trim-ladder unit, the 126.6 nA unit current with I1 of 127 fingers, and the channel's extracted wiring, and it uses Gear at reltol 1e-3.

| Crossing | Trim reversals | Largest trim step | Stretch K at code 28 | Jitter | Result |
|---|---|---|---|---|---|
| ss_cold_fast_passives | 0 | 0.482 % | 66.61 | 0.136 LSB | pass |
| ff_hot_low_supply | 0 | 0.488 % | 67.29 | 0.209 LSB | pass |
| sf | 0 | 0.483 % | 67.08 | 0.174 LSB | pass |
| fs | 0 | 0.485 % | 67.10 | 0.171 LSB | pass |

The fast-and-hot crossing at low supply gives the largest jitter, 0.209 LSB against 0.3, since the lower unit current slowed the ramp by a quarter.

### Run on the working tree that became commit f920181

The run before, on 2026-12-22 (22:31 to 22:36 UTC, 4.4 minutes on 2 cores), with the NMOS steering pair, the full-size comparator input pair, the 4/8 ladder unit and I1 of 126 fingers at 169.5 nA, also passed every row.

| Crossing | Trim reversals | Largest trim step | Stretch K at code 28 | Jitter | Result |
|---|---|---|---|---|---|
| ss_cold_fast_passives | 0 | 0.475 % | 57.95 | 0.093 LSB | pass |
| ff_hot_low_supply | 0 | 0.487 % | 62.28 | 0.138 LSB | pass |
| sf | 0 | 0.481 % | 61.53 | 0.116 LSB | pass |
| fs | 0 | 0.481 % | 61.42 | 0.114 LSB | pass |

Slow transistors with fast passives gave the lowest stretch factor in that run, 57.95 against the 57.6 that the trim range allows, most likely because the fixed wiring and device capacitance on C1, which the steered node then added to, was a larger share of the MIM units at their fast (0.9x) value. A first run, below, failed at fs and is kept as it was recorded.

### First run

All figures are from the schematic, in one run of `make crossings` on 2026-12-22 (21:01 to 21:05 UTC, 4 minutes on 2 cores). The run used the working tree on 2026-12-22, in which tdc_interpolator differed from its last commit by its thick-oxide reset switches (`git diff --stat circuits/` gave `circuits/tdc_interpolator.spice | 8 +++++---`), and it used trapezoidal integration at reltol 1e-3. The trim range is the stretch factor at codes 63 and 0 over its value at code 28.

| Crossing | Bench | Figures | Result | Run |
|---|---|---|---|---|
| ss_cold_fast_passives | trim | 0 reversals, largest step 0.476 %, range 0.871 to 1.134, I2 2.510 uA at code 28 | pass | working tree on 2026-12-22 |
| ss_cold_fast_passives | stretch | K = 59.09, V1 0.166 and 0.322 V | pass | working tree on 2026-12-22 |
| ss_cold_fast_passives | noise | 0.093 LSB, 0.245 mV rms on a 2.65 mV step | pass | working tree on 2026-12-22 |
| ff_hot_low_supply | trim | 0 reversals, largest step 0.488 %, range 0.871 to 1.134, I2 2.513 uA at code 28 | pass | working tree on 2026-12-22 |
| ff_hot_low_supply | stretch | K = 61.53, V1 0.138 and 0.271 V | pass | working tree on 2026-12-22 |
| ff_hot_low_supply | noise | 0.137 LSB, 0.298 mV rms on a 2.17 mV step | pass | working tree on 2026-12-22 |
| sf | trim | 0 reversals, largest step 0.482 %, range 0.871 to 1.134, I2 2.515 uA at code 28 | pass | working tree on 2026-12-22 |
| sf | stretch | K = 60.41, V1 0.151 and 0.295 V | pass | working tree on 2026-12-22 |
| sf | noise | 0.115 LSB, 0.275 mV rms on a 2.39 mV step | pass | working tree on 2026-12-22 |
| fs | trim | 0 reversals, largest step 0.482 %, range 0.871 to 1.135, I2 2.514 uA at code 28 | pass | working tree on 2026-12-22 |
| fs | stretch | not measured, the transient stopped at 2.0737 us with timestep too small at vbp | fail | working tree on 2026-12-22 |
| fs | noise | 0.113 LSB, 0.269 mV rms on a 2.39 mV step | pass | working tree on 2026-12-22 |

V1 is the voltage on C1 after the one-period and two-period residues. The noise figure is one channel's total at the comparator input against the ramp step of one period.

## Failures and open cases

### Stretch bench at fs stopped by the solver

At fs the channel transient stopped at 2.0737 us, during the second calibration ramp, with "Timestep too small" at node vbp, so no stretch factor was measured there and crossing_stretch fails. The stop came 0.8 ns after the comparator clock (ckc, driven by the and3 gate xckc in tdc_frontend) rose, with C2 at 0.273 V, about 25 mV below C1. VBP stayed at 0.5371 V to five digits up to the stop. The waveform of ckc alternated by about 2 mV from one time point to the next after its edge, which is the ringing of trapezoidal integration at a node that a kit cell drives hard, so the suspect is the solver at ckc and not the bias.

The stretch deck with its nodes saved, run at fs with Gear integration outside the recorded run on the same circuits, showed no such alternation, reached 2.44 us and read K = 60.69. The channel therefore works at fs, and the failure stands until a recorded run reaches its end. records/crossings.toml now uses Gear at reltol 1e-3, as the sign-off configuration does, and the latest run reached its end at every crossing. The sf run of an intermediate run with Gear, on the tree before the interpolator's poly dump resistor was replaced, stopped the same way, and the same deck went to its end with an ideal resistor in the resistor's place (doc/failures.md).

### Noise against its budget

crossing_jitter is met at every crossing. The input noise of comparator and ramp together is budgeted at 0.25 mV rms a channel, and three crossings exceed it (0.298 mV at ff_hot_low_supply, 0.275 mV at sf and 0.269 mV at fs), mostly from the comparator (0.245, 0.210 and 0.203 mV). The budget's 0.25 mV is 0.10 count on the nominal 2.4 mV step, and the worst crossing reads 0.137 LSB, inside the row's 0.3 LSB.
