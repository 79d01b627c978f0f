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

All tests: measurement code, the logic testbench, the logic in ngspice behind kit buffers, the kit's space beside wide metal on the drawn channel, and `signoff run` on every configuration in `signoff/`:

    make test

The drawn channel (build/layout/tdc_channel.gds), its picture in doc/, and benches/channel_wiring.sp, the schematic's copy of its extracted wiring, which layout/channel_wiring.py writes from `signoff extract`:

    make layout

The kit's rules M1.f to M5.f (0.6 um of space beside a line wider than 10 um over a parallel run of more than 10 um, gaps inside one shape included) on the drawn channel, which layout/wide_space.py checks because the kit's KLayout deck as installed, which signoff's DRC runs, finds none of them (doc/failures.md); it prints each rule's count and exits 1 on any:

    make wide_space

Runs outside CI, with their results in doc/crossings.md and doc/records.md: each block's shortest bench at the crossings of the corners (slow and cold with fast passives, fast and hot at low supply, sf and fs), the calibration at power-up against one after a power-down, the conversion at ss_cold with a 3 sigma comparator offset in a patched copy, and the conversion bench on the whole macro with both channels taken from the drawn channel's extraction (records/drawn.toml, at the three corners). `make drift_extracted` runs the extracted channel's drift bench of CI alone.

    make crossings
    make settling
    make offset_stress
    make drawn_conversion
    make drift_extracted

Records on the real-number model (doc/records.md): the interval error over 1000 start phases of 37.3 ns and across the range with the noise bench's comparator noise and every calibration repeated 16 times, and the production trim over 100 mismatch samples, each sample's model parameters from the block decks with its mismatch draw:

    make model_phases
    make model_mismatch

The model bench alone at one corner, which simulates the blocks, runs the model on their figures and compares its stretch factor with the stretch deck's (doc/model.md):

    signoff sim signoff/tdc.toml model --corner tt

## Results

The figures below come from the run of `.ci/run` on a clean clone of commit 62d061f with an empty HOME, on 2026-12-26 with 8 cores, except where a row names another run. That run exited with 0: the unit tests, the logic testbench and the logic in ngspice passed, the channel configuration signed off (SIGNOFF PASS) and the tdc configuration ended SIGNOFF OPEN, every failed item of it standing in the pending list. Worst is the value furthest from the limit over the corners tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C). The schematic runs carry the drawn channel's wiring (benches/channel_wiring.sp, generated from its extraction). Rows that are missed or not built stand in `signoff/pending`.

| Row | Limit | Worst | Range | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| stretch_process, K at code 28 | 57.6 to 70.4 | 62.303 | 62.303 to 62.647 | ff_hot | schematic | met (tt 62.643, -2.12 % from 64) |
| stretch_mismatch, mean +-3 sigma of 16 samples | 57.6 to 70.4 | 61.611 | 61.611 to 63.449 | ff_hot | schematic | met, all 51 runs finished |
| trim_low | at most 0.88 | 0.8709 | 0.8698 to 0.8709 | ff_hot | schematic | met |
| trim_high | at least 1.12 | 1.1350 | 1.1350 to 1.1366 | ff_hot | schematic | met |
| trim_step, 16 samples | at most 0.6 % | 0.506 % | 0.479 to 0.506 % | ss_cold sample 10 | schematic | met |
| trim_monotonic, 16 samples | 0 | 0 | 0 | every corner | schematic | met |
| drift_extracted, trimmed K over 1.08 to 1.32 V and -40 to 85 C | +-0.3 % | -0.146 % | -0.146 to +0.129 % | ss_cold, 1.08 V, 85 C | extracted | met (tt -0.119 % at 1.32 V, -40 C; ff_hot +0.129 % at 1.32 V, 85 C) |
| decision_k_counts, K from the drawn channel's own counts at code 28 (project's own row) | 57.6 to 70.4 | 65 | 65 | every corner | extracted | met (54 and 119 at tt, 52 and 117 at ss_cold, 56 and 121 at ff_hot) |
| decision_trip_low and decision_trip_high, trip point with C1 held at 0.1 and 0.2 V (project's own rows) | +-5 mV | 0 mV | 0 mV | every corner | extracted | met |
| interval, 37.3 ns at two start phases | +-2 LSB | -0.799 LSB | -0.799 to +0.550 LSB | ff_hot | schematic | met |
| conversion_time | at most 1.4 us | 1.342 us | 1.322 to 1.342 us | ff_hot | schematic | met |
| wake_up, start 995.3 ns after PD falls | +-2 LSB | -0.799 LSB | -0.799 to +0.353 LSB | ff_hot | schematic | met |
| supply_current, both ramps running | at most 0.5 mA | 0.368 mA | | tt | schematic, logic as routed with each net's capacitance | met (VDDA 0.078, VDDD 0.290 mA) |
| power_down_current, PD high (project's own row) | at most 15 uA | 14.06 uA | | tt | schematic, logic as routed | met (VDDA 12.70, VDDD 1.36 uA) |
| function_typical, 4.1 ns and 1000.3 ns | +-2 LSB | +0.092 LSB | -0.091 to +0.092 LSB | tt | schematic | met |
| function_corners, 4.1 ns and 1000.3 ns | +-2 LSB | +0.878 LSB | -0.351 to +0.878 LSB | ff_hot | schematic | met |
| logic_failures, logic_checks, logic_reset | 0, at least 1000, 0 | 0, 7579, 0 | | Icarus | RTL around the model | met |
| jitter, an interval's single shot (estimate) | at most 0.3 LSB | 0.277 LSB | 0.227 to 0.277 LSB | ff_hot | schematic | met |
| flow_violations, flow_setup_slack, flow_hold_slack, flow_derate | 0, at least 0 ns, at least 0 ns, at least 5 % | 0, 5.741 ns, 0.115 ns, 5 % | | slow corner for setup, fast for hold | routed by the stock OpenROAD flow | met |
| model_agreement, K of the model against the transistors | +-0.5 % | +0.227 % | -0.077 to +0.227 % | ss_cold | model on block figures against the schematic's stretch deck | met (tt -0.077 %, ff_hot +0.130 %) |

Against 64 in place of K at code 28, the trim reaches 0.851 to 1.110 at tt, 0.848 to 1.109 at ss_cold and 0.848 to 1.105 at ff_hot (each row's figure times K at code 28 over 64). The jitter is an interval's: both channels' noise, sqrt(2) times one channel's 0.177, 0.158 and 0.192 counts rms at tt, ss_cold and ff_hot, times 64/K. It is an estimate from .noise at held operating points, because ngspice has no periodic noise analysis.

Outside CI, the settling record (doc/records.md, on the trees of bb2a0c4 and e499aba) calibrates 1 us after a 1 us power-down and compares K with the calibration at power-up: +0.049 % at tt, +0.134 % at ff_hot and -0.064 % at ss_cold, against its 0.05 %. PD's rising edge lifts VBC by 24 mV, which its 0.5 uA diode restores with a time constant of about 2.5 us (settling_ladder in the pending list, doc/failures.md). Every conversion of the CI benches starts from the operating point with PD high, the limit of a long sleep, so they do not see it.

The comparator rows below are the project's own, from the plan's budgets for the comparator (signoff/tdc.toml gives the reason for each limit). They are measured by benches/comparator.py on the interpolator's capacitors with the channel's loads, and five of the six are missed.

| Row | Limit | Worst | Range | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| comparator_offset, trip point at V1 = 0.15 V, mean +-3 sigma of 16 samples | +-5 mV | 12.186 mV on bb2a0c4 | -8.247 to 12.186 mV | ff_hot | schematic | missed, pending; no figure on 0071e65 or 62d061f, whose ss_cold sample 16 exited with 1 |
| comparator_threshold_v1, trip point from V1 = 0.15 V to 0.31 and 0.34 V | +-0.1 mV | 0.280 mV | 0.164 to 0.280 mV | ff_hot | schematic | missed, pending |
| comparator_offset_drift, from 1.2 V and 27 C to each extreme, 16 samples | +-0.25 mV | -3.472 mV on bb2a0c4 | -3.472 to 2.819 mV | ff_hot | schematic | missed, pending; no figure on 0071e65 or 62d061f, as comparator_offset |
| comparator_kick_c1, net step on C1 an evaluation | +-0.42 uV | 2.494 uV | -0.006 to 2.494 uV | ff_hot | schematic | missed, pending |
| comparator_kick_c2, net step on C2 an evaluation | +-0.42 uV | 0.338 uV | -0.000 to 0.338 uV | ff_hot | schematic | met |
| comparator_kick_v1, change of the net step over V1 | +-0.42 uV | -1.188 uV | -1.188 to -0.002 uV | ff_hot | schematic | missed, pending |

Four faults are planted as patches on a copy. In the run of `.ci/run` on 62d061f all four were caught:

| Fault | Caught by | Figure in the patched copy |
|---|---|---|
| trim bits reversed in the ramp source | trim_high | 1.068 at every corner |
| the ramp source's base drawn with 6 um fingers in place of 8 um, which moves the model's I2 | stretch_process | 48.361 to 48.813 |
| the stray-stop filter drops a stop that resolves one edge ahead of its start | logic_failures | 125 failures |
| C1's centre one unit off in the layout (channel configuration) | LVS | 5 cap_cmim in the layout against 2, three C1 top plates unjoined |

Every interval, wake-up and function figure is converted with the trim code and constants found at 1.2 V and 27 C, as production test would store them. The conversion bench runs the production trim of the datasheet: a calibration at code 28, the code picked by the trim law, then K and theta from the counts of one- and two-period calibrations at the chosen code and its two neighbours, whose ratios come from the trim law. No analog node enters the stored constants. The channels have no mismatch in this bench, so both read alike.

| Corner | Code | K from counts | K from the ramps | Theta, counts | Span of K + theta | Span of 2K + theta |
|---|---|---|---|---|---|---|
| tt | 24 | 63.635 | 63.592 (+0.067 %) | -0.498 | 0.274 | 0.457 |
| ss_cold | 24 | 64.274 | 64.005 (+0.420 %) | -1.774 | 0.448 | 0.452 |
| ff_hot | 21 | 63.721 | 64.073 (-0.549 %) | +0.779 | 0.445 | 0.441 |

At ss_cold the calibration at code 28 counted 62 and 125 and the trim picked code 24. The spans are the widths of the count brackets, in counts. An interval can carry up to half a span of each channel from the constants, which the plan budgets at 0.3 LSB (constants_bracket in the pending list). The calibration at code 28 reads K to a whole count (63 at tt and ss_cold, 62 at ff_hot), so the chosen code leaves K up to 0.57 % from 64 (trim_code_pick in the pending list). K from counts and K from the ramps differ by +0.067 % at tt, +0.420 % at ss_cold and −0.549 % at ff_hot; K from the ramps is a record, and the difference has not been traced. The trim law's ratios of the neighbour codes agree with the ramp source's DC table within 0.01 %, which the bench prints as a record.

The flow bench runs the stock OpenROAD flow on tdc_control with its own synthesis, at 45 % core utilisation, and times the routed design with its extracted parasitics at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. Its violations are the detailed router's DRC count and the antenna nets of the routed design. The supply bench runs the logic as that flow routed it (benches/logic_routed.spice, 895 nets with 3.05 pF of routed capacitance in benches/logic_wiring.sp, written by flow/routed_logic.py) with the kit's clock gates on the coarse counter, its captures and the result registers.

## Layout

tdc_channel is drawn by layout/tdc_channel.py from the kit's PCells and standard cells, 184.7 x 206.3 um. C1 and C2 share an 8 x 8 array of cap_cmim units: C1's four at the centre of a 6 x 6 core of C2's units, inside a ring of dummies, with C2's 33rd unit in one ring place beside the core's middle. The units' bottom plates, 15.9 um squares of metal5 with 0.3 um between them, are joined by bridges 3.5 um long that leave no gap running more than 9.8 um, inside the kit's 0.6 um beside a line wider than 10 um over a run of more than 10 um (M5.f), which `make test` checks on every metal of the channel with `make wide_space`. The I1 and I2 source fingers share one common-centroid row with end dummies. The comparator is one block with a routing channel of its own between its nmos and pmos rows, drawn as mirror images about the tail's column: its input pair is a cross-coupled quad, the latch nodes on and op and the integration nodes p and q each have supply tracks beside them, and only c1, c2, ckc, ramp, CMP and the supplies leave the block, on risers left of it. In the extraction on and op carry 13.45 and 13.67 fF, and the clock inverter's output ckb couples 0.42 and 0.45 fF to them. The comparator's clock ckc runs from the front end's and3_1 past the whole right strip with an empty track beside its trunks and 1.1 um of space beside its riser, and carries 30.4 fF. Its extraction puts 837 fF of wiring on the 13 nets that the schematic benches carry (benches/channel_wiring.sp). In the run of `.ci/run` on a clean clone of 62d061f (2026-12-26) the drawn channel had no error in the kit's DRC deck and matched its schematic, and LVS caught the planted C1 fault. The drift and trip benches simulate the whole extracted netlist. In that run its own one- and two-period calibrations at code 28, 1.2 V and 27 C counted 54 and 119 at tt, 52 and 117 at ss_cold and 56 and 121 at ff_hot, so K from the counts is 65 at each, K from its ramps read 64.73, 64.80 and 64.62, and it trimmed to code 31, 31 and 30. At tt that K is 3.3 % above the schematic's with its wiring (62.643 in the stretch bench of the same run), a difference not yet traced to its devices. Its K does not follow the trim law at code 32, the code with only the ladder's top bit on: in the drift bench's channel deck at tt, 1.2 V and 27 C, K from the ramps read 63.981, 63.411 and 63.484 at codes 31, 32 and 33, a step of 0.89 % and then a reversal, where the schematic with its wiring steps by 0.49 and 0.39 %. The cause is the wiring of the ramp source's bit outputs o0 to o5, 52 to 72 fF each on their way from the ladder legs to the steering pairs in the right strip, which loads C2 while a bit is on; the fix, each steering pair beside its leg, is not yet made. The conversion record with both channels drawn chose code 32 at every corner: at ss_cold and ff_hot it met its four rows (37.3 ns at +0.253 and +0.355 LSB, and −0.749 and +0.355 LSB; the longest conversion 1.2224 and 1.2524 us), and at tt its calibrations at codes 31 to 33 fit no K and θ, so it gave no conversion figure there (doc/records.md, doc/failures.md, drawn_corners in the pending list). The trimmed K drifted by −0.119 %, −0.146 % and +0.129 % at most over 1.08 to 1.32 V and −40 to 85 C, and the comparator tripped at C2 − C1 = 0 mV, on the sweep's 2 mV grid, with C1 held at 0.1 and 0.2 V at every corner.

![tdc_channel](doc/tdc_channel_layout.png)

The picture is generated from the GDS by doc/plot_layout.py (`make layout`), in the kit's layer colours and patterns of sg13g2.lyp, drawn device and wiring layers only, with C1's four units framed and labelled.

## Run times

CPU (each run's rusage) and longest wall time per bench and corner in the run of `.ci/run` on a clean clone of bbd3053 (2026-12-26, 8 cores, nothing else running), as `tools/runtimes.py` printed them. The two configurations run side by side, the core's at nine jobs. The drift bench runs up to five ngspice processes at once, the conversion bench starts all seven runs after its trim together, other command benches run up to three, and every ngspice process runs one thread.

| Configuration | Bench | Runs a corner | CPU at tt | CPU at ss_cold | CPU at ff_hot | Longest wall |
|---|---|---|---|---|---|---|
| channel | drift (extracted, trim and six runs) | 1 | 34.5 min | 35.1 min | 34.3 min | 26.8 min |
| channel | trip (extracted, two runs) | 1 | 1.5 min | 1.5 min | 1.5 min | 2.0 min |
| tdc | stretch (one channel at trtol 0.5, to the trip on the two-period ramp) | 17 | 58.1 min | 63.8 min | 47.7 min | 12.4 min |
| tdc | trim (DC, 64 codes) | 17 | 3.1 min | 3.2 min | 2.8 min | 0.3 min |
| tdc | conversion (trim, three calibrations, four conversions) | 1 | 68.5 min | 70.9 min | 63.8 min | 33.0 min |
| tdc | model (block decks, comparator, stretch deck, model) | 1 | 4.3 min | 4.5 min | 4.2 min | 4.3 min |
| tdc | comparator (bisection and kickback) | 17 | 3.0 min | 2.8 min | 3.0 min | 0.4 min |
| tdc | supply (routed logic, 247 ns) | 1 | 17.2 min | | | 31.0 min |
| tdc | noise (.noise) | 1 | 0.3 min | 0.3 min | 0.3 min | 0.4 min |
| tdc | logic (Icarus, around the model) | 1 | 0.7 min | | | 0.7 min |
| tdc | flow (stock OpenROAD flow and timing) | 1 | 3.3 min | | | 4.3 min |

That run took 72 minutes of wall time and 534.2 CPU-minutes in its benches, against CI's 120 minutes and the 30-minute aim (ci_time in the pending list); the run on 62d061f, beside other simulations, took 80 minutes and 531.0 CPU-minutes. The machine's own speed moves these figures more than any setting: the stretch deck's nominal run at tt took 425.7 CPU-s on the morning of 2026-12-26 and 176.9 CPU-s that afternoon (199.1 CPU-s in this run, beside CI's other runs), and the run of `.ci/run` on 0071e65 took 1137.3 CPU-minutes on the slower morning, so the same run can cost about twice the CPU above. No bench carries a time-out of its own. Simulations over 10 CPU-minutes: the supply bench's one run (1035 CPU-s, supply_cost in the pending list); the conversion bench's took 321 to 597 CPU-s and the drift bench's channel runs 306 to 373 CPU-s. In a channel run the evaluation of the kit's PSP transistors takes about 85 % of the CPU (perf on the stretch deck at tt), at the time points that trtol 1 sets, and ngspice sets trtol 1 for any deck with the co-simulated logic (doc/failures.md).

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
| layout/ | tdc_channel drawn by one KLayout script from the kit's PCells and standard cells, its wiring's copy for the schematic benches, and the check of the kit's space beside wide metal |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| records/ | configurations of the runs kept outside CI |
| doc/ | datasheet, model reference, design review table, design failures, corner crossings, records, plots and the layout's picture |
