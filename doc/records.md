# Records

These runs are too long for CI, or belong outside it, and are started by make targets. Each result names the tree it came from.

## Calibration after a power-down

`make settling` runs benches/settling.py through records/settling.toml. The whole macro powers up with PD high, runs the production trim at 1.2 V and 27 C (a calibration at the default code picks each channel's code), calibrates 100 ns after PD falls, sleeps in power-down for 1 us, and calibrates again 1 us after PD falls. The bench prints the change of each channel's K between the two calibrations, from the ramps, and the change of the start channel's trim-ladder top node (n5) between the moment before power-down and 1 us after wake-up. Each limit is 0.05 %.

| Corner | Code | K at power-up | K after power-down | K, both channels | Ladder top node | Counts, both calibrations | Result |
|---|---|---|---|---|---|---|---|
| tt | 39 | 64.1228 | 64.1255 | +0.0042 % | -0.0038 % | 65 and 129 | met |
| ss_cold, ff_hot | | | | not run | not run | | |

The tt run (`signoff sim records/settling.toml settling --corner tt` on 2026-12-23, schematic, 1,541 CPU-s for its one simulation) used the working tree of the commit that adds this table. An earlier run on 2026-12-22, before the PMOS steering pair, the comparator's tail reset and the lower unit current, had read +0.34 % with the ladder settled, and that difference is gone on this circuit. Because the two calibrations agree, the conversion bench starts its conversions other than the wake-up case 100 ns after PD falls.

## Drift of the extracted channel

The drift of the extracted channel now runs in CI through signoff/channel.toml (drift_extracted); `make drift_extracted` runs the same bench alone at the three corners.

## Corner crossings

doc/crossings.md holds the crossings of the corners (`make crossings`).
