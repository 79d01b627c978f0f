# Records

These runs are too long for CI, or belong outside it, and are started by make targets. Each result names the tree it came from.

## Calibration after a power-down

`make settling` runs benches/settling.py through records/settling.toml. The whole macro powers up with PD high, runs the production trim at 1.2 V and 27 C (a calibration at the default code picks each channel's code), calibrates 100 ns after PD falls, sleeps in power-down for 1 us, and calibrates again 1 us after PD falls. The bench prints the change of each channel's K between the two calibrations, from the ramps, and the change of the start channel's trim-ladder top node (n5) between the moment before power-down and 1 us after wake-up. Each limit is 0.05 %.

| Corner | Code | K at power-up | K after power-down | K, both channels | Ladder top node | Counts, both calibrations | Result |
|---|---|---|---|---|---|---|---|
| tt | 39 | 64.1228 | 64.1255 | +0.0042 % | -0.0038 % | 65 and 129 | met |
| ss_cold, ff_hot | | | | not run | not run | | |

The tt run (`signoff sim records/settling.toml settling --corner tt` on 2026-12-23, schematic, 1,541 CPU-s for its one simulation) used the working tree of the commit that adds this table. An earlier run on 2026-12-22, before the PMOS steering pair, the comparator's tail reset and the lower unit current, had read +0.34 % with the ladder settled, and that difference is gone on this circuit. Because the two calibrations agree, the conversion bench starts its conversions other than the wake-up case 100 ns after PD falls.

## Conversion time with a 3 sigma comparator offset

`make offset_stress` copies the tree, applies records/offset_stress.patch, and runs the conversion bench at ss_cold in the copy. The patch puts 5 mV, the plan's 3 sigma bound on the comparator offset, in series with each comparator's C1 input, so every trip needs C2 5 mV above C1. The production trim and the constants are found with the offset in place, as production test would find them. The figures come from one run on 2026-12-23 on the tree of commit 206970e with this target and its patch added, beside the ss_cold conversion of the run of `.ci/run` on 206970e without the offset.

| Figure | Without offset | With +5 mV | Limit |
|---|---|---|---|
| trim code, both channels | 43 | 43 | |
| counts at code 28, one and two periods | 67 and 135 | 70 and 138 | |
| theta, counts | -0.501 | +2.499 | |
| K from counts at code 43 | 63.372 | 63.372 | |
| conversion_time | 1.3024 us | 1.3324 us | at most 1.4 us |
| interval, 37.3 ns at two phases | +0.111 and +0.746 LSB | +0.111 and +0.746 LSB | +-2 LSB |
| function, 4.1 ns and 1000.3 ns | -0.992 and +0.100 LSB | +0.018 and +0.100 LSB | +-2 LSB |

The offset delays every trip by three periods, which theta takes up, so the conversion time grows by 30 ns and stays 68 ns inside its limit. The 4.1 ns error moved by 1 LSB because its start count grew by 4 (108 to 112) and its stop count by 3 (83 to 86), so that start residue lies close to a count boundary.

## Drift of the extracted channel

The drift of the extracted channel now runs in CI through signoff/channel.toml (drift_extracted); `make drift_extracted` runs the same bench alone at the three corners.

## Corner crossings

doc/crossings.md holds the crossings of the corners (`make crossings`).
