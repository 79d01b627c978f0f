# fourfold-interval

fourfold-interval is a time-to-digital converter macro for the IHP SG13G2 process. It timestamps the interval between a START and a STOP edge with an LSB of 156.25 ps over 10.24 us, from a 100 MHz clock, for the ranging block of a duty-cycled radio. It uses Nutt's method: a coarse counter counts whole clock periods, and two dual-slope interpolators stretch the start and stop residues by 64 so that the same clock can count them. Each interpolator's stretch factor is trimmed at production test and held, so the macro needs no calibration at wake-up.

The [datasheet](doc/datasheet.md) gives the pins, timing, production trim and results for integration.

```
 IBIAS 10 uA --> tdc_bias --VBP,VBC--+----------------------------------+
 PD ----------> tdc_powerdown --PDO,VBCS->  tdc_channel (start, stop)  |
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

During a residue r (one to two clock periods, from the event to the second clock edge after it) a cascoded 14.9 uA PMOS source, steered by a PMOS pair held in saturation, charges C1 = 1.3 pF of cap_cmim to at most 0.25 V. A second source of I/8 at the default trim code 28, set by a 6-bit trim, then ramps C2 from zero until a PMOS-input StrongARM comparator, clocked at 100 MHz, sees C2 pass C1. The fine counter counts the clock edges of the ramp, N = ceil(K·r/T + θ) with K = 64, and the interval is

    t/LSB = 64·Nc + 64·(N1 − θ1)/K1 − 64·(N2 − θ2)/K2

where Nc is the signed difference of the coarse counts captured at the two end edges, and K and θ are each channel's stored stretch factor and offset.

## Set-up

The PDK must be under `$PDK_ROOT/ihp-sg13g2`, with ngspice 45, Icarus Verilog 13 and Yosys on the path. Debian's python3-numpy, python3-pytest and python3-matplotlib serve the benches, the tests and the datasheet's plots, and `$PYTHON_EXE` must name a Python with KLayout's `klayout` module, which draws the channel.

The logic's place and route needs OpenROAD-flow-scripts, with `$FLOW_HOME` naming its flow folder, and OpenROAD on the path.

Sign-off needs the `signoff` command. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

The production trim and the conversions of the whole macro at typical (a calibration at the default code, calibrations at the chosen code and its two neighbours, then 37.3 ns twice, 4.1 ns and 1000.3 ns), printing the constants, codes and errors:

    make convert

tdc_control through the stock OpenROAD flow at the slow and fast Liberty corners, into build/flow, printing its violations and its worst setup and hold slack with a 5 % derate on cells and nets:

    make flow

benches/logic_routed.spice and benches/logic_wiring.sp, the supply bench's copy of the routed logic with its clock tree and each routed net's capacitance, which flow/routed_logic.py writes from a new run of the flow. The supply bench fails when rtl/tdc_control.sv has changed since they were written:

    make logic_wiring

All tests: measurement code, the logic testbench, the logic in ngspice behind kit buffers, and `signoff run` on every configuration in `signoff/`:

    make test

The drawn channel (build/layout/tdc_channel.gds), its picture in doc/, and benches/channel_wiring.sp, the schematic's copy of its extracted wiring, which layout/channel_wiring.py writes from `signoff extract`:

    make layout

Runs outside CI, with their results in doc/crossings.md and doc/records.md: each block's shortest bench at the crossings of the corners (slow and cold with fast passives, fast and hot at low supply, sf and fs), the calibration at power-up against one after a power-down, and the conversion at ss_cold with a 3 sigma comparator offset in a patched copy. `make drift_extracted` runs the extracted channel's drift bench of CI alone.

    make crossings
    make settling
    make offset_stress
    make drift_extracted

Records on the real-number model (doc/records.md): the interval error over 1000 start phases of 37.3 ns and across the range with the noise bench's comparator noise and every calibration repeated 16 times, and the production trim over 100 mismatch samples, each sample's model parameters from the block decks with its mismatch draw:

    make model_phases
    make model_mismatch

The model bench alone at one corner, which simulates the blocks, runs the model on their figures and compares its stretch factor with the stretch deck's (doc/model.md):

    signoff sim signoff/tdc.toml model --corner tt

## Results

The tables below describe the design before commit 8fa363d, which resized the interpolator for K = 64 at code 28 at 14.9 uA, made power-down cut the sources and stop the clock, and redrew the channel. They have not yet been refreshed from a run of that design; `build/signoff/*/spec/table.md` of a run of `.ci/run` holds its figures.

The figures below come from one run of `.ci/run` on a clean clone of commit 7926e3c with an empty HOME, on 2026-12-24 with 8 cores. The run on 100fe6b earlier that day gave the same figures for every row but model_agreement, whose model had no edge charge then, and every row that the runs on 206970e and 55e3fa8 (2026-12-23) also judged gave the same figure, except the logic bench's count of checks, which grew with its new cases. Later commits change only the documents, the datasheet's plots, the pending list's wording and, in d66d7cd, how the command benches read decks and call runs, and the run of `.ci/run` on a clean clone of ef5420c (2026-12-24, 8 cores) gave the same figure for every row. Worst is the value furthest from the limit over the corners tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C). The schematic runs carry the drawn channel's wiring (benches/channel_wiring.sp, generated from its extraction). Rows that are missed or not built stand in `signoff/pending`.

| Row | Limit | Worst | Range | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| stretch_process, K at code 28 | 57.6 to 70.4 | 67.097 | 67.025 to 67.097 | tt | schematic | met |
| stretch_mismatch, mean +-3 sigma of 16 samples | 57.6 to 70.4 | 67.958 | 66.324 to 67.958 | ss_cold | schematic | met, all 51 runs finished |
| trim_low | at most 0.88 | 0.8713 | 0.8712 to 0.8713 | ff_hot | schematic | met |
| trim_high | at least 1.12 | 1.1343 | 1.1343 to 1.1347 | ff_hot | schematic | met |
| trim_step, 16 samples | at most 0.6 % | 0.521 % | 0.477 to 0.521 % | ss_cold sample 6 | schematic | met |
| trim_monotonic, 16 samples | 0 | 0 | 0 | every corner | schematic | met |
| drift_extracted, trimmed K over 1.08 to 1.32 V and -40 to 85 C | +-0.3 % | +0.188 % | -0.154 to +0.188 % | ff_hot, 1.08 V, 85 C | extracted | met (tt -0.119 %, ss_cold -0.108 %) |
| interval, 37.3 ns at two start phases | +-2 LSB | +0.746 LSB | -0.689 to +0.746 LSB | ss_cold | schematic | met |
| conversion_time | at most 1.4 us | 1.332 us | 1.302 to 1.332 us | tt and ff_hot | schematic | met |
| wake_up, start 1 us after PD falls | +-2 LSB | -0.689 LSB | -0.689 to +0.211 LSB | tt | schematic | met |
| supply_current | at most 0.5 mA | 0.429 mA | | tt | schematic, logic as kit cells | met |
| function_typical, 4.1 ns and 1000.3 ns | +-2 LSB | -0.922 LSB | -0.922 to -0.285 LSB | tt | schematic | met |
| function_corners, 4.1 ns and 1000.3 ns | +-2 LSB | -0.992 LSB | -0.992 to +0.869 LSB | ss_cold | schematic | met |
| logic_failures, logic_checks, logic_reset | 0, at least 1000, 0 | 0, 7502, 0 | | Icarus | RTL around the model | met |
| jitter (stretch row, estimate) | at most 0.3 LSB | 0.186 LSB | 0.155 to 0.186 LSB | ff_hot | schematic | met |
| flow_violations, flow_setup_slack, flow_hold_slack, flow_derate | 0, at least 0 ns, at least 0 ns, at least 5 % | 0, 5.493 ns, 0.124 ns, 5 % | | slow corner for setup, fast for hold | routed by the stock OpenROAD flow | met |
| model_agreement, K of the model against the transistors | +-0.5 % | +0.249 % | -0.112 to +0.249 % | ss_cold | model on block figures against the schematic's stretch deck | met (tt -0.037 %) |

The comparator rows below are the project's own, from the plan's budgets for the comparator (signoff/tdc.toml gives the reason for each limit). They are measured by benches/comparator.py on the interpolator's capacitors with the channel's loads, and five of the six are missed.

| Row | Limit | Worst | Range | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| comparator_offset, trip point at V1 = 0.15 V, mean +-3 sigma of 16 samples | +-5 mV | 12.007 mV | -5.051 to 12.007 mV | ff_hot | schematic | missed, pending |
| comparator_threshold_v1, trip point from V1 = 0.15 V to 0.31 and 0.34 V | +-0.1 mV | 0.241 mV | 0.162 to 0.241 mV | tt | schematic | missed, pending |
| comparator_offset_drift, from 1.2 V and 27 C to each extreme, 16 samples | +-0.25 mV | 2.967 mV | -2.614 to 2.967 mV | ff_hot | schematic | missed, pending |
| comparator_kick_c1, net step on C1 an evaluation | +-0.42 uV | 2.572 uV | -0.004 to 2.572 uV | ff_hot | schematic | missed, pending |
| comparator_kick_c2, net step on C2 an evaluation | +-0.42 uV | 0.350 uV | 0 to 0.350 uV | ff_hot | schematic | met |
| comparator_kick_v1, change of the net step over V1 | +-0.42 uV | -1.230 uV | -1.230 to -0.003 uV | ff_hot | schematic | missed, pending |

Four faults are planted as patches on a copy, and the same run caught each:

| Fault | Caught by | Figure in the patched copy |
|---|---|---|
| trim bits reversed in the ramp source | trim_high | 1.067 at every corner |
| the ramp source's base one finger short, which moves the model's I2 | stretch_process | 71.838 to 71.953 |
| the stray-stop filter drops a stop that resolves one edge ahead of its start | logic_failures | 125 failures |
| C1's centre one unit off in the layout (channel configuration) | LVS | mismatch |

Every interval, wake-up and function figure is converted with the trim code and constants found at 1.2 V and 27 C, as production test would store them. The conversion bench trims each channel from a calibration at code 28 and the DC trim table, then takes K and theta from the counts of one- and two-period calibrations at the chosen code and its two neighbours. No analog node enters the stored constants. The channels have no mismatch in this bench, so both read alike.

| Corner | Code | K from counts | K from the ramps | Theta, counts | Span of K + theta | Span of 2K + theta |
|---|---|---|---|---|---|---|
| tt | 39 | 64.110 | 64.124 (-0.023 %) | 0.016 | 0.252 | 0.471 |
| ss_cold | 43 | 63.372 | 63.329 (+0.068 %) | -0.501 | 0.259 | 0.485 |
| ff_hot | 39 | 63.743 | 64.007 (-0.413 %) | 0.753 | 0.489 | 0.478 |

The spans are the widths of the count brackets, in counts. An interval can carry up to half a span of each channel from the constants, which the plan budgets at 0.3 LSB (constants_bracket in the pending list). At ff_hot the counts read K 0.41 % below the ramps, where tt and ss_cold agree within 0.07 %. That difference is the record of K from counts against K from the ramps, and its cause has not been traced. The supply current counts the logic as its gate-level netlist of kit cells. The jitter is an estimate from .noise at held operating points, because ngspice has no periodic noise analysis.

The flow bench runs the stock OpenROAD flow on tdc_control with its own synthesis, at 45 % core utilisation, and times the routed design with its extracted parasitics at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. Its violations are the detailed router's DRC count and the antenna nets of the routed design. In a run of the flow bench alone on the commit that added it, the flow's synthesis gave 940 cells, and 1,027 after placement, clock tree and repair.

## Layout

tdc_channel is drawn by layout/tdc_channel.py from the kit's PCells and standard cells, 195 x 184 um. C1 and C2 share a 6 x 6 array of cap_cmim units with C1's four at the centre, inside a ring of dummies. The I1 and I2 source fingers share one common-centroid row with end dummies, and the comparator's input pair is a cross-coupled quad. In the same run of `.ci/run` the drawn channel had no DRC error and matched its schematic, and the planted layout fault (C1's centre one unit off) was caught by LVS. Its extraction puts 675 fF of wiring on the 13 nets that the schematic benches carry, and the drift bench simulated the whole extracted netlist at the three corners (trim code 44).

![tdc_channel](doc/tdc_channel_layout.png)

The picture is generated from the GDS by doc/plot_layout.py (`make layout`), in the kit's layer colours and patterns of sg13g2.lyp, drawn device and wiring layers only, with C1's four units framed and labelled.

## Run times

CPU (each run's rusage) and longest wall time per bench and corner in the run of `.ci/run` on 100fe6b, as `tools/runtimes.py` printed them. The two configurations run side by side. A command bench runs up to three ngspice processes at once, except the conversion bench, which starts all seven runs after its trim together, and every ngspice process runs one thread.

| Configuration | Bench | Runs a corner | CPU at tt | CPU at ss_cold | CPU at ff_hot | Longest wall |
|---|---|---|---|---|---|---|
| channel | drift (extracted, trim and six runs) | 1 | 14.1 min | 14.7 min | 14.6 min | 15.0 min |
| tdc | stretch (2.44 us of one channel) | 17 | 43.5 min | 46.7 min | 41.2 min | 5.0 min |
| tdc | trim (DC, 64 codes) | 17 | 2.6 min | 3.2 min | 2.1 min | 0.3 min |
| tdc | conversion (trim, three calibrations, four conversions) | 1 | 46.9 min | 51.6 min | 46.2 min | 23.5 min |
| tdc | model (block decks, comparator, stretch deck, model) | 1 | 3.8 min | 3.7 min | 3.5 min | 3.2 min |
| tdc | comparator (bisection and kickback) | 17 | 3.7 min | 3.3 min | 3.5 min | 1.4 min |
| tdc | supply (gate-level logic, 0.2 us) | 1 | 8.2 min | | | 12.2 min |
| tdc | noise (.noise) | 1 | 0.3 min | 0.4 min | 0.3 min | 0.4 min |
| tdc | logic (Icarus, around the model) | 1 | 0.7 min | | | 0.7 min |
| tdc | flow (stock OpenROAD flow and timing) | 1 | 3.4 min | | | 3.5 min |

The whole of `.ci/run` took 52 minutes of wall time and 372.7 CPU-minutes on 8 cores (362.2 of them in the benches), so a 2-core machine would need about 186 minutes, over CI's 120. The tdc configuration's stretch runs took its first 24 minutes, beside the channel's drift, then the conversion bench 23.5 minutes beside the other benches, and the four faults 5 minutes. Before the configurations ran side by side and the conversion bench started its runs together, the run on 55e3fa8 took 53 minutes and 335.7 CPU-minutes without the model and comparator benches and two of the faults. The run on 7926e3c, whose benches are those of 100fe6b but for the model's edge charge, took 62 minutes and 444.2 CPU-minutes (431.3 in the benches, about 222 minutes on 2 cores): every bench took 15 to 26 % more CPU for the same decks and figures, so the machine ran slower that hour. The run on ef5420c, with the same decks, took 50 minutes and 356 CPU-minutes (344.6 in the benches, about 172 minutes on 2 cores): stretch 130.4, conversion 132.9, the extracted drift 43.7 and supply 7.7 CPU-minutes. All of these are over the 30-minute aim (ci_time in the pending list). Looser solver settings and clocks without breakpoints were measured against it and not taken, because each either stopped runs or moved the comparator's decisions (doc/failures.md). A calibration run of the whole circuit at tt took 363 CPU-s for 2.38 us, about 150 CPU-s a simulated microsecond. In a channel run the evaluation of the kit's PSP transistors took 93 % of the CPU, at the time points that trtol 1 sets, and ngspice sets trtol 1 for any deck with the co-simulated logic (doc/failures.md). The supply bench's one simulation, with the logic as routed, takes over 10 CPU-minutes (supply_cost in the pending list).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block (sg13_lv devices and kit cells) |
| rtl/ | tdc_control in SystemVerilog, its Icarus build and its Yosys synthesis to kit cells |
| model/ | the real-number model of tdc_core and the testbenches that run it for the model bench and the records |
| flow/ | tdc_control's set-up for the stock OpenROAD flow, its timing at the slow and fast corners, and the routed netlist's copy for the supply bench |
| benches/ | ngspice decks and the command benches that run them |
| tools/ | deck assembly, measurement and run-time code used by the benches |
| tests/ | unit tests of the measurement code, the logic testbench and the planted faults |
| layout/ | tdc_channel drawn by one KLayout script from the kit's PCells and standard cells |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| records/ | configurations of the runs kept outside CI |
| doc/ | datasheet, model reference, design review table, design failures, corner crossings, records, plots and the layout's picture |
