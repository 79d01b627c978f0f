# fourfold-interval

fourfold-interval is a time-to-digital converter macro for the IHP SG13G2 process. It timestamps the interval between a START and a STOP edge with an LSB of 156.25 ps over 10.24 us, from a 100 MHz clock, for the ranging block of a duty-cycled radio. It uses Nutt's method: a coarse counter counts whole clock periods, and two dual-slope interpolators stretch the start and stop residues by 64 so that the same clock can count them. Each interpolator's stretch factor is trimmed at production test and held, so the macro needs no calibration at wake-up.

```
 IBIAS 10 uA --> tdc_bias --VBP,VBC--+----------------------------------+
 PD ----------> tdc_powerdown -CLKG->|  tdc_channel (start, stop)       |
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

During a residue r (one to two clock periods, from the event to the second clock edge after it) a cascoded 20 uA PMOS source charges C1 = 1.3 pF of cap_cmim. A second source of I/8 then ramps C2 = 8·C1 from zero until a PMOS-input StrongARM comparator, clocked at 100 MHz, sees C2 pass C1. The fine counter counts the clock edges of the ramp, N = ceil(K·r/T + θ) with K = 64, and the interval is

    t/LSB = 64·Nc + 64·(N1 − θ1)/K1 − 64·(N2 − θ2)/K2

where Nc is the signed difference of the coarse counts captured at the two end edges, and K and θ are each channel's stored stretch factor and offset.

## Set-up

The PDK must be under `$PDK_ROOT/ihp-sg13g2`, with ngspice 45, Icarus Verilog 13 and Yosys on the path. Debian's python3-numpy and python3-pytest serve the benches and the tests, and `$PYTHON_EXE` must name a Python with KLayout's `klayout` module, which draws the channel.

Sign-off needs the `signoff` command. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

One conversion of the whole macro at typical (trim, calibration, then 4.1 ns and 300.3 ns), printing the codes and errors:

    make convert

All tests: measurement code, the logic testbench, the logic in ngspice behind kit buffers, and `signoff run` on every configuration in `signoff/`:

    make test

The drawn channel (build/layout/tdc_channel.gds) and its picture in doc/:

    make layout

Runs outside CI, with their results in doc/crossings.md and doc/records.md: each block's shortest bench at the crossings of the corners (slow and cold with fast passives, fast and hot at low supply, sf and fs), the calibration at power-up against one after a power-down, and the drift of the extracted channel at the three corners:

    make crossings
    make settling
    make drift_extracted

## Results

Every figure below comes from the schematic (no block is drawn yet) and from one run of `.ci/run` on a clean clone of commit bac30b7, on 2026-12-22, with 8 cores. Worst is the value furthest from the limit over the corners tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C). Rows that are missed or not built stand in `signoff/pending`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| stretch_process, K at code 28 | 57.6 to 70.4 | 59.81 (range 59.81 to 64.93) | ff_hot | met |
| stretch_mismatch, mean +-3 sigma | 57.6 to 70.4 | 59.27 to 68.66 from 13 of 16 samples | ss_cold | not measured, 4 of 48 runs stop |
| trim_low | at most 0.88 | 0.871 | ff_hot | met |
| trim_high | at least 1.12 | 1.134 | ss_cold | met |
| trim_step, 16 samples | at most 0.6 % | 0.548 % | ss_cold | met |
| trim_monotonic, 16 samples | 0 | 0 | every corner | met |
| stretch_drift | +-0.3 % | -1.20 % | ff_hot, 1.08 V, 85 C | missed, tt not measured |
| interval, 37.3 ns | +-2 LSB | -0.62 LSB | ff_hot | met |
| conversion_time | at most 1.4 us | 1.362 us | tt | met |
| wake_up | +-2 LSB | -0.92 LSB | ss_cold | met |
| supply_current | at most 0.5 mA | 0.442 mA (VDDA 0.102, VDDD 0.340) | tt | met |
| function_typical | +-2 LSB | +0.64 LSB | tt | met |
| function_corners | +-2 LSB | -3.87 LSB | ss_cold | missed |
| logic_failures, logic_checks, logic_reset | 0, at least 1000, 0 | 0, 7045, 0 | Icarus | met |
| jitter (stretch row, estimate) | at most 0.3 LSB | 0.128 LSB | ff_hot | met |
| model_agreement, flow rows | | | | not built |

The supply current counts the logic as its gate-level netlist of 642 kit cells. The jitter is an estimate from .noise at held operating points, because ngspice has no periodic noise analysis.

## Run times

CPU and longest wall time per bench and corner in the same run, as `tools/runtimes.py` reports them. A command bench runs up to three ngspice processes at once, so its wall time can be below its CPU time. The whole run took 44 minutes of wall time and 338 CPU-minutes.

| Bench | Runs a corner | CPU at tt | CPU at ss_cold | CPU at ff_hot |
|---|---|---|---|---|
| stretch (2.44 us of one channel) | 17 | 28.7 min | 31.0 min | 27.1 min |
| trim (DC, 64 codes) | 17 | 7.2 min | 6.4 min | 6.1 min |
| drift (trim and five channel runs) | 1 | 17.7 min, stopped | 22.4 min | 21.1 min |
| conversion (trim, calibration, three conversions) | 1 | 30.2 min | 34.8 min | 29.5 min |
| function (trim, calibration, two conversions) | 1 | 20.8 min | 21.4 min | 18.1 min |
| supply (gate-level logic, 0.2 us) | 1 | 13.7 min | | |
| noise (.noise) | 1 | 0.6 min | 0.4 min | 0.4 min |
| logic (Icarus) | 1 | 0.7 min | | |

One whole-circuit calibration of 2.5 us takes 5 to 8 CPU-minutes, and one conversion run of 2.5 to 3.5 us 4.5 to 8.5 CPU-minutes. The supply bench's single simulation takes about 14 CPU-minutes, over the 10-minute aim.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block (sg13_lv devices and kit cells) |
| rtl/ | tdc_control in SystemVerilog, its Icarus build and its Yosys synthesis to kit cells |
| benches/ | ngspice decks and the command benches that run them |
| tools/ | deck assembly, measurement and run-time code used by the benches |
| tests/ | unit tests of the measurement code, the logic testbench and the planted faults |
| layout/ | tdc_channel drawn by one KLayout script from the kit's PCells and standard cells |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| records/ | configurations of the runs kept outside CI |
| doc/ | design review table, design failures, corner crossings, records and the layout's picture |
