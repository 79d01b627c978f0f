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

During a residue r (one to two clock periods, from the event to the second clock edge after it) a cascoded 21.4 uA PMOS source charges C1 = 1.3 pF of cap_cmim. A second source of about I/8.5, set by a 6-bit trim, then ramps C2 = 8·C1 from zero until a PMOS-input StrongARM comparator, clocked at 100 MHz, sees C2 pass C1. The fine counter counts the clock edges of the ramp, N = ceil(K·r/T + θ) with K = 64, and the interval is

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

The figures below come from one run of `.ci/run` on a clean clone of commit f920181, on 2026-12-22, with 8 cores, unless a row names another run. The schematic runs carry the drawn channel's wiring, rounded from its extraction (benches/channel_wiring.sp). Worst is the value furthest from the limit over the corners tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C). Rows that are missed or not built stand in `signoff/pending`.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| stretch_process, K at code 28 | 57.6 to 70.4 | 60.62 (range 60.62 to 61.48) | ss_cold | schematic | met |
| stretch_mismatch, mean +-3 sigma | 57.6 to 70.4 | | | schematic | not measured, 4 of 48 runs stop |
| trim_low | at most 0.88 | 0.871 | tt | schematic | met |
| trim_high | at least 1.12 | 1.134 | ss_cold | schematic | met |
| trim_step, 16 samples | at most 0.6 % | 0.6025 % | ss_cold sample 13 | schematic | missed |
| trim_monotonic, 16 samples | 0 | 0 | every corner | schematic | met |
| stretch_drift | +-0.3 % | -1.18 % | tt, 1.08 V, -40 C | schematic | missed, ss_cold not measured |
| drift_extracted | +-0.3 % | -0.61 % | ss_cold, 1.08 V, -40 C | extracted, earlier layout (doc/records.md) | missed, outside CI |
| interval, 37.3 ns | +-2 LSB | +1.24 LSB | ss_cold | schematic | met |
| conversion_time | at most 1.4 us | 1.412 us | tt and ff_hot | schematic | missed |
| wake_up | +-2 LSB | +1.24 LSB | ss_cold | schematic | met |
| supply_current | at most 0.5 mA | 0.449 mA | tt | schematic | met |
| function_typical | +-2 LSB | -0.26 LSB | tt | schematic | met |
| function_corners | +-2 LSB | +0.97 LSB | ss_cold | schematic | met |
| logic_failures, logic_checks, logic_reset | 0, at least 1000, 0 | 0, 7045, 0 | Icarus | RTL | met |
| jitter (stretch row, estimate) | at most 0.3 LSB | 0.124 LSB | ff_hot | schematic | met |
| model_agreement, flow rows | | | | | not built |

The conversion bench brackets each channel's offset theta with its calibrations at the chosen code and one-period calibrations at three codes near it. The bracket was 0.23 count wide at tt, 0.28 at ss_cold and 0.29 at ff_hot in that run, against one count from two calibrations. The supply current counts the logic as its gate-level netlist of kit cells. The jitter is an estimate from .noise at held operating points, because ngspice has no periodic noise analysis.

## Layout

tdc_channel is drawn by layout/tdc_channel.py from the kit's PCells and standard cells, 187 x 174 um. C1 and C2 share a 6 x 6 array of cap_cmim units with C1's four at the centre, inside a ring of dummies. The I1 and I2 source fingers share one common-centroid row with end dummies, and the comparator's input pair is a cross-coupled quad. In the same run of `.ci/run` the drawn channel had no DRC error and matched its schematic, its extraction gave 1,396 fF of wiring, and the planted layout fault (C1's centre one unit off) was caught by LVS.

![tdc_channel](doc/tdc_channel_layout.png)

The picture is generated from the GDS by doc/plot_layout.py (`make layout`).

## Run times

CPU and longest wall time per bench and corner in the same run, as `tools/runtimes.py` reports them. A command bench runs up to three ngspice processes at once. The whole run took 52 minutes of wall time and 375 CPU-minutes, over the 45-minute aim (ci_time in the pending list).

| Bench | Runs a corner | CPU at tt | CPU at ss_cold | CPU at ff_hot |
|---|---|---|---|---|
| stretch (2.44 us of one channel) | 17 | 34.8 min | 33.7 min | 29.2 min |
| trim (DC, 64 codes) | 17 | 4.5 min | 4.8 min | 4.5 min |
| drift (trim and six channel runs) | 1 | 12.1 min | 9.4 min, stopped | 12.3 min |
| conversion (trim, four calibrations, three conversions) | 1 | 45.6 min | 50.6 min | 44.1 min |
| function (trim, calibration, two conversions) | 1 | 21.7 min | 26.5 min | 21.3 min |
| supply (gate-level logic, 0.2 us) | 1 | 16.7 min | | |
| noise (.noise) | 1 | 0.6 min | 0.7 min | 0.6 min |
| logic (Icarus) | 1 | 0.8 min | | |

A whole-circuit run costs about 190 CPU-seconds a simulated microsecond at tt, idle or converting, so one calibration of 2.5 us takes about 8 CPU-minutes and one conversion run of 2.5 us about the same. The supply bench's single simulation takes 16.7 CPU-minutes, over the 10-minute aim.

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
