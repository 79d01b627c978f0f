# fourfold-interval

fourfold-interval is a time-to-digital converter macro for the IHP SG13G2 process. It timestamps the interval between a START and a STOP edge with an LSB of 156.25 ps over 10.24 us, from a 100 MHz clock, for the ranging block of a duty-cycled radio. It uses Nutt's method: a coarse counter counts whole clock periods, and two dual-slope interpolators stretch the start and stop residues by 64 so that the same clock can count them. Each interpolator's stretch factor is trimmed at production test and held, so the macro needs no calibration at wake-up.

```
 IBIAS 10 uA --> tdc_bias --VBP,VBC--+----------------------------------+
 PD ----------> tdc_powerdown --PDO->|  tdc_channel (start, stop)       |
                                     |  tdc_frontend   event, end flops |<-- START or STOP
 TRIM_START/STOP[5:0] -------------->|  tdc_interpolator  I1, C1, C2    |
                                     |  tdc_ramp_source   I2 and trim   |
                                     |  tdc_comparator    C2 against C1 |--CMP, BEG--+
                                     +---------------^------------------+            |
                                       ARM SYNC CALGO CLR                            |
 START STOP CLK CAL[1:0] RST_N PD --> tdc_control (SystemVerilog) <------------------+
                                      synchronizers, coarse counter, sequencers,
                                      fine counters, calibration pulses --> CODE, VALID
```

During a residue r (one to two clock periods, from the event to the second clock edge after it) a cascoded 16.1 uA PMOS source, steered by a PMOS pair held in saturation, charges C1 = 1.3 pF of cap_cmim to at most 0.25 V. A second source of about I/8.5, set by a 6-bit trim, then ramps C2 = 8·C1 from zero until a PMOS-input StrongARM comparator, clocked at 100 MHz, sees C2 pass C1. The fine counter counts the clock edges of the ramp, N = ceil(K·r/T + θ) with K = 64, and the interval is

    t/LSB = 64·Nc + 64·(N1 − θ1)/K1 − 64·(N2 − θ2)/K2

where Nc is the signed difference of the coarse counts captured at the two end edges, and K and θ are each channel's stored stretch factor and offset.

## Set-up

The PDK must be under `$PDK_ROOT/ihp-sg13g2`, with ngspice 45, Icarus Verilog 13 and Yosys on the path. Debian's python3-numpy and python3-pytest serve the benches and the tests, and `$PYTHON_EXE` must name a Python with KLayout's `klayout` module, which draws the channel.

The logic's place and route needs OpenROAD-flow-scripts, with `$FLOW_HOME` naming its flow folder, and OpenROAD on the path.

Sign-off needs the `signoff` command. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

The production trim and the conversions of the whole macro at typical (a calibration at the default code, calibrations at the chosen code and its two neighbours, then 37.3 ns twice, 4.1 ns and 1000.3 ns), printing the constants, codes and errors:

    make convert

tdc_control through the stock OpenROAD flow at the slow and fast Liberty corners, into build/flow, printing its violations and its worst setup and hold slack with a 5 % derate on cells and nets:

    make flow

All tests: measurement code, the logic testbench, the logic in ngspice behind kit buffers, and `signoff run` on every configuration in `signoff/`:

    make test

The drawn channel (build/layout/tdc_channel.gds), its picture in doc/, and benches/channel_wiring.sp, the schematic's copy of its extracted wiring, which layout/channel_wiring.py writes from `signoff extract`:

    make layout

Runs outside CI, with their results in doc/crossings.md and doc/records.md: each block's shortest bench at the crossings of the corners (slow and cold with fast passives, fast and hot at low supply, sf and fs), and the calibration at power-up against one after a power-down. `make drift_extracted` runs the extracted channel's drift bench of CI alone.

    make crossings
    make settling
    make drift_extracted

## Results

The figures below come from one run of `signoff run signoff/tdc.toml` on the working tree of the commit that first holds this text, on 2026-12-23, with 8 cores; a run of `.ci/run` on commit 5e9231e gave the same figures. The schematic runs carry the drawn channel's wiring, rounded from its extraction (benches/channel_wiring.sp). Worst is the value furthest from the limit over the corners tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C). Rows that are missed or not built stand in `signoff/pending`.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| stretch_process, K at code 28 | 57.6 to 70.4 | 67.05 (range 66.85 to 67.05) | tt | schematic | met |
| stretch_mismatch, mean +-3 sigma | 57.6 to 70.4 | 66.1 to 68.2 from the 45 runs that finished | ss_cold | schematic | not measured: 3 of 48 runs stop, and each finished when run again by hand at reltol 5e-4 |
| trim_low | at most 0.88 | 0.8713 | ff_hot | schematic | met |
| trim_high | at least 1.12 | 1.1343 | ff_hot | schematic | met |
| trim_step, 16 samples | at most 0.6 % | 0.521 % | ss_cold sample 6 | schematic | met |
| trim_monotonic, 16 samples | 0 | 0 | every corner | schematic | met |
| stretch_drift | +-0.3 % | -0.352 % | ss_cold, 1.08 V, -40 C | schematic | missed at ss_cold; ff_hot within 0.09 %; the tt run stopped |
| drift_extracted | +-0.3 % | -0.61 % | ss_cold, 1.08 V, -40 C | extracted, earlier layout and circuit (doc/records.md) | missed, outside CI |
| interval, 37.3 ns | +-2 LSB | -0.70 LSB | tt | schematic | met |
| conversion_time | at most 1.4 us | 1.332 us | tt and ff_hot | schematic | met |
| wake_up | +-2 LSB | -0.70 LSB | tt | schematic | met |
| supply_current | at most 0.5 mA | 0.429 mA | tt | schematic | met |
| function_typical | +-2 LSB | -0.27 LSB | tt | schematic | met |
| function_corners | +-2 LSB | +0.75 LSB | ff_hot | schematic | met |
| logic_failures, logic_checks, logic_reset | 0, at least 1000, 0 | 0, 7045, 0 | Icarus | RTL | met |
| jitter (stretch row, estimate) | at most 0.3 LSB | 0.186 LSB | ff_hot | schematic | met |
| flow_violations, flow_setup_slack, flow_hold_slack, flow_derate | 0, at least 0 ns, at least 0 ns, at least 5 % | 0, 5.49 ns, 0.124 ns, 5 % | slow and fast Liberty | routed | met |
| model_agreement | | | | | not built |

The conversion bench brackets each channel's offset theta with its calibrations at the chosen code and one-period calibrations at three codes near it. The bracket was 0.251 count wide at tt, 0.257 at ss_cold and 0.244 at ff_hot in that run, against 0.25 asked for (theta_bracket in the pending list). The flow rows come from `signoff sim signoff/tdc.toml flow` alone, on the working tree of the commit that adds them. The worst setup slack is at the slow corner and the worst hold slack at the fast one, and ORFS's own synthesis gave 940 cells, 1,027 after placement, clock tree and repair. The supply current counts the logic as its gate-level netlist of kit cells. The jitter is an estimate from .noise at held operating points, because ngspice has no periodic noise analysis.

## Layout

tdc_channel is drawn by layout/tdc_channel.py from the kit's PCells and standard cells, 195 x 184 um. C1 and C2 share a 6 x 6 array of cap_cmim units with C1's four at the centre, inside a ring of dummies. The I1 and I2 source fingers share one common-centroid row with end dummies, and the comparator's input pair is a cross-coupled quad. In `signoff run signoff/channel.toml` on the same working tree the drawn channel had no DRC error and matched its schematic, its extraction gave 1,536 fF of wiring, and the planted layout fault (C1's centre one unit off) was caught by LVS.

![tdc_channel](doc/tdc_channel_layout.png)

The picture is generated from the GDS by doc/plot_layout.py (`make layout`).

## Run times

CPU and longest wall time per bench and corner in the same run, as `tools/runtimes.py` reports them. A command bench runs up to three ngspice processes at once. The tdc configuration took 54 minutes of wall time and 387 CPU-minutes, over the 45-minute aim for the whole of `.ci/run` (ci_time in the pending list).

| Bench | Runs a corner | CPU at tt | CPU at ss_cold | CPU at ff_hot | Longest wall |
|---|---|---|---|---|---|
| stretch (2.44 us of one channel) | 17 | 27.4 min | 27.6 min | 28.2 min | 1.9 min |
| trim (DC, 64 codes) | 17 | 5.1 min | 6.9 min | 6.5 min | 0.5 min |
| drift (trim and six channel runs) | 1 | 10.5 min, stopped | 12.4 min | 12.1 min | 16.1 min |
| conversion (trim, four calibrations, three conversions) | 1 | 49.0 min | 55.7 min | 47.9 min | 41.2 min |
| function (trim, calibration, two conversions) | 1 | 22.9 min | 29.9 min | 23.6 min | 24.1 min |
| supply (gate-level logic, 0.2 us) | 1 | 17.1 min | | | 33.3 min |
| noise (.noise) | 1 | 0.7 min | 1.1 min | 0.8 min | 1.1 min |
| logic (Icarus) | 1 | 1.1 min | | | 1.1 min |

A whole-circuit run costs about 190 CPU-seconds a simulated microsecond at tt, idle or converting, so one calibration of 2.5 us takes about 8 CPU-minutes and one conversion run of 2.5 us about the same. The conversion bench is the longest chain, and the supply bench's single simulation takes 17.1 CPU-minutes, over the 10-minute aim.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block (sg13_lv devices and kit cells) |
| rtl/ | tdc_control in SystemVerilog, its Icarus build and its Yosys synthesis to kit cells |
| flow/ | tdc_control's set-up for the stock OpenROAD flow and its timing at the slow and fast corners |
| benches/ | ngspice decks and the command benches that run them |
| tools/ | deck assembly, measurement and run-time code used by the benches |
| tests/ | unit tests of the measurement code, the logic testbench and the planted faults |
| layout/ | tdc_channel drawn by one KLayout script from the kit's PCells and standard cells |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| records/ | configurations of the runs kept outside CI |
| doc/ | design review table, design failures, corner crossings, records and the layout's picture |
