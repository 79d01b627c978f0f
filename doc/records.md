# Records

These runs are too long for CI, or belong outside it, and are started by make targets. Each result names the tree it came from. A record made before a later change of the circuits is kept as it was, and says so. The two records below predate the circuit changes of 2026-12-23 (PMOS steering pair, comparator tail reset and halved input pair, 4/16 ladder unit, 126.6 nA unit current) and were not repeated on them.

## Calibration after a power-down

`make settling` runs benches/settling.py through records/settling.toml. The whole macro powers up with PD high, calibrates 100 ns after PD falls, sleeps in power-down for 1 us, and calibrates again 1 us after PD falls. The bench prints the change of each channel's K between the two calibrations and the change of the start channel's trim-ladder top node (n5) between the moment before power-down and 1 us after wake-up. Each limit is 0.05 %.

| Corner | K, start channel | K, stop channel | Ladder top node | Result |
|---|---|---|---|---|
| tt | +0.3405 % | +0.3405 % | -0.002 % | K missed, ladder met |
| ss_cold, ff_hot | not run | not run | not run | |

The tt run (`signoff sim records/settling.toml settling --corner tt` on 2026-12-22, 20 CPU-minutes, schematic) used the working tree at 21:46 UTC, with the thick-oxide resets, the ramp source's idle current into VSS and the decap on VBC, but before the channel's wiring went into the schematic, before I1 grew to 126 fingers and before the nmos dump load. After its one-period residue, the first calibration after power-up left C1 0.55 mV higher (163.10 against 162.55 mV) than the same calibration after the power-down, while the two-period levels and the C2 slopes agreed to 0.01 %. The ladder is settled, so the cause lies elsewhere and is not found yet (settling_repeat in the pending list).

## Drift of the extracted channel

`make drift_extracted` runs the drift bench on the extracted tdc_channel through records/channel_drift.toml, which includes the locked limits of the channel and uses KLU. The trim is found at the corner's process, 1.2 V and 27 C, and held at the four extremes of supply and temperature. The limit is +-0.3 %.

| Corner | Code | K at 1.2 V, 27 C | 1.08 V, -40 C | 1.08 V, 85 C | 1.32 V, -40 C | 1.32 V, 85 C | Result |
|---|---|---|---|---|---|---|---|
| tt | 11 | 64.356 | -0.524 % | +0.309 % | -0.425 % | +0.234 % | missed |
| ss_cold | 12 | 63.914 | -0.612 % | -0.153 % | -0.315 % | +0.373 % | missed |
| ff_hot | | | | | | | not measured, the run at 1.2 V and 27 C stopped with timestep too small at vbp |

This run (2026-12-22, 22:04 to 22:19 UTC, 2 cores a corner) used the layout of the working tree at that time: I1 of 118 fingers and the interpolator's poly dump resistor. Both changed afterwards (126 fingers, nmos dump load), and the record has not been repeated on the final layout. The extracted channel drifts less than the schematic with its wiring lumped to VSS (-1.18 % at tt in the run of .ci/run on commit f920181), but still misses the row.

## Corner crossings

doc/crossings.md holds the crossings of the corners (`make crossings`).
