# fourfold-interval time-to-digital converter

fourfold-interval measures the time from a rising edge on START to a rising edge on STOP with an LSB of 156.25 ps (T/64 at a 100 MHz clock) over 0 to 10.24 us. It is built in IHP SG13G2 for the ranging block of a duty-cycled radio and runs from 1.2 V.

The macro uses Nutt's method. A coarse counter counts whole clock periods, 1024 of them over the range, and is 12 bits wide so that its signed difference holds every interval at every phase. Two dual-slope interpolators, one for START and one for STOP, measure the residue from each event to the second rising clock edge after it (T < r ≤ 2T). During the residue a cascoded PMOS source of 14.9 uA charges C1 = 1.3 pF of cap_cmim to at most 0.23 V. From the end edge a second source of I1/8 at the default trim code ramps C2 (33 units of cap_cmim against C1's four) from zero until a PMOS-input StrongARM comparator, clocked by CLK, sees C2 pass C1. The 33rd unit of C2 stands for eight times the wiring and device capacitance that C1 carries beyond C2's share, so K is 64 at the default code. The fine counter counts the clock edges of the ramp, so each residue is stretched by K ≈ 64 and counted by the same clock. Each channel's ramp current has a 6-bit trim. The trim codes and each channel's stretch factor and offset are found once at production test and then held, so the macro needs no calibration at wake-up.

## Block diagram

```
                   +------------------- tdc_core (transistors) -------------------+
 IBIAS, 10 uA ---->| tdc_bias            VBP and VBC to every source              |
 PD ------------+->| tdc_powerdown       PDO to every front end, VBCS to sources  |
 CLK -----------|->| clock gate          GCLK to the front ends and the logic     |
 START ---------|->| tdc_channel, start                                           |
                |  |   tdc_frontend      event, calibration and end flip-flops    |
                |  |   tdc_interpolator  I1, C1 and C2                            |
 TRIM_START ----|->|   tdc_ramp_source   I2 and its 6-bit trim                    |
                |  |   tdc_comparator    C2 against C1                            |
 STOP ----------|->| tdc_channel, stop, with the same blocks                      |
 TRIM_STOP -----|->|                                                              |
                |  +------------+-------^----------------------------+------------+
                |               | GCLK  | ARM, SYNC, CLR of          | BEG, CMP of
                |               |       | each channel, CALGO        | each channel
                |  +------------v-------+----------------------------v------------+
                +->| tdc_control (logic)                                          |
 RST_N, CAL ------>|   second synchronizer stages, coarse counter, sequencer,     |--> COARSE, FINE_START,
                   |   fine counters, calibration pulses                          |    FINE_STOP, CODE,
                   +--------------------------------------------------------------+    VALID, BUSY, OVERFLOW
```

The macro is made of two parts. tdc_core holds the bias, the power-down switches, the clock gate and both channels as transistors, and tdc_channel is its drawn block (185 x 206 um). tdc_control is the SystemVerilog logic, which goes through the stock OpenROAD flow on kit standard cells. The event and end flip-flops of each channel are kit cells inside tdc_frontend, so both edges of every residue are timed in the core and the start and stop paths match.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | analog supply of the bias, the sources and the comparators |
| VDDD | supply | supply of the front-end cells and the logic |
| VSS | ground | common ground |
| IBIAS | analog | 10 uA reference, sunk from the pin to VSS by the integrator. The pin is the gate line (VBP) of every current source, so it must be a quiet net. |
| CLK | input | 100 MHz clock; its rising edges end the residues and clock the comparators and the logic |
| RST_N | input | asynchronous reset of the logic, active low |
| PD | input | power-down, active high |
| START, STOP | input | events, rising edge |
| CAL[1:0] | input | 00 measure, 01 one-period calibration, 10 two-period calibration; 11 acts as 00 |
| TRIM_START[5:0], TRIM_STOP[5:0] | input | static trim code of each channel's ramp current, bit 0 the LSB (TS0 to TS5 and TP0 to TP5 on tdc_core); 28 is the untrimmed default |
| COARSE[11:0] | output | Nc, the signed difference of the coarse counts captured at the two end edges |
| FINE_START[7:0], FINE_STOP[7:0] | output | N1 and N2, the fine counts of the start and stop ramps |
| CODE[18:0] | output | 64·COARSE + FINE_START − FINE_STOP, two's complement |
| VALID | output | a result is held on the outputs |
| BUSY | output | a conversion or calibration is running, or the channels are being cleared |
| OVERFLOW | output | the interval exceeded the range |

tdc_core and tdc_control are joined by the nets below. PD goes to both parts, and CLK to tdc_core, whose clock gate clocks the logic and both front ends.

| Net | From | To | Function |
|---|---|---|---|
| ARM_START, ARM_STOP | tdc_control | tdc_core | arm the event flip-flop of a channel |
| SYNC_START, SYNC_STOP | tdc_control | tdc_core | second synchronizer stage, the data input of the end flip-flop |
| CLR_START, CLR_STOP | tdc_control | tdc_core | clear a channel's front end |
| CALGO | tdc_control | tdc_core | start both calibration residues |
| BEG_START, BEG_STOP | tdc_core | tdc_control | residue has begun |
| CMP_START, CMP_STOP | tdc_core | tdc_control | comparator decision, C2 has passed C1 |
| GCLK | tdc_core | tdc_control | CLK through the kit clock gate (sg13g2_lgcp_1), stopped while PD is high |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | −40 | 27 | 85 | C |
| CLK frequency | | 100 | | MHz |
| IBIAS | | 10 | | uA |

VDDA and VDDD were equal in every simulation. The benches drive CLK through 50 ohm and an sg13g2_buf_4 with 100 ps edges, the other inputs through 50 ohm and an sg13g2_buf_2, and IBIAS from a 10 uA source with 10 Mohm and 1 pF in parallel. START and STOP are 20 ns pulses in every transistor bench, and shorter pulses have not been simulated. The trim codes and constants are found at 1.2 V and 27 C and hold over the whole range above.

## Conversion

A channel's fine count for a residue r is

    N = ceil(K·r/T + θ)

where K is the channel's stretch factor and θ its offset in counts (switch timing, charge injection, comparator offset and delay). With K1, θ1, K2 and θ2 the stored constants of the start and stop channels, the interval is

    t/LSB = 64·Nc + 64·(N1 − θ1)/K1 − 64·(N2 − θ2)/K2

| Symbol | Source |
|---|---|
| Nc | COARSE, signed |
| N1 | FINE_START |
| N2 | FINE_STOP |
| K1, θ1 | stored constants of the start channel |
| K2, θ2 | stored constants of the stop channel |
| LSB | T/64 = 156.25 ps |

CODE is the same sum with K = 64 and equal offsets. It is meant for a quick look, and every accuracy figure in this datasheet uses the formula above with the stored constants.

## Conversion timing

The logic arms both channels on the sixth rising CLK edge after RST_N and PD are both released. The release is synchronized over two edges and the channels are then cleared for four, and events before that are ignored.

1. A rising edge on START sets the start channel's event flip-flop, and C1 charges from that moment. BUSY rises at the next rising CLK edge.
2. The second rising CLK edge after START ends the residue, captures the coarse counter and starts the C2 ramp, and VALID and OVERFLOW fall. The ramp lasts about K·r, from 0.64 to 1.28 us.
3. STOP runs the stop channel in the same way. A STOP whose start has not been seen is discarded, except one whose synchronizer resolves one edge ahead of the start's, which gives a small code.
4. The comparator of each channel is clocked from its end edge until it trips, and its fine counter stops there (it saturates at 255).
5. At the rising CLK edge after both fine counts are complete, COARSE, FINE_START, FINE_STOP and CODE are loaded and VALID rises. They hold until the next START is captured.
6. Both channels are then cleared for four clock periods, after which BUSY falls and the channels are armed again. A START while BUSY is high is ignored.

The conversion time, from STOP to VALID, is at most 1.4 us for any residue (the specification's limit). It depends on the later of the two ramps, and it grows with K, so it holds only with the trim set.

OVERFLOW rises in place of VALID when no stop has ended 1027 periods after the start's end edge, or when CODE would exceed 65,536 (10.24 us). The channels are then cleared as after a result.

## Calibration

CAL requests a calibration while BUSY is low. Both channels are disarmed, the logic raises CALGO for one period, the calibration flip-flop of each channel starts its residue on a clock edge, and the end flip-flop ends it one (CAL = 01) or two (CAL = 10) periods later. The ramps then run as in a conversion, and VALID rises with COARSE = 0 and the counts N(T) or N(2T) on FINE_START and FINE_STOP. CAL must return to 00 before BUSY falls, or the calibration runs again. START and STOP are ignored during a calibration, and an event that arrives as it begins aborts it without a result.

Calibration pulses take the same path through the front end as events. Their offset from the event path is the same in both channels, so it cancels in an interval.

## Production trim

The trim sets each channel's K near 64 and stores the constants of the formula. It is run once, at 1.2 V and 27 C, and the whole-circuit conversion bench runs it in the same steps at every process corner before it converts at that corner's supply and temperature.

1. Apply VDDA = VDDD = 1.2 V at 27 C with PD high and RST_N low, then release both.
2. Set TRIM_START and TRIM_STOP to 28. Take a one-period calibration (CAL = 01) and a two-period calibration (CAL = 10), and read FINE_START and FINE_STOP of each.
3. For each channel, every count N bounds K and θ by N − 1 < p·K + θ ≤ N, with p = 1 or 2 periods. K at code 28 is taken from these bounds.
4. Scale K to every code by the nominal trim law K(code)/K(28) = 236/(208 + code), and choose for each channel the code whose K is nearest 64. Set TRIM_START and TRIM_STOP to the chosen codes.
5. Take one- and two-period calibrations at the chosen code c and at c − 1 and c + 1 (the three nearest codes inside 0 to 63 at the ends). This gives six counts a channel, each bounding N − 1 < p·ρ·K + θ ≤ N, where ρ = (208 + c)/(208 + code) is the trim law's ratio of that calibration's code to c.
6. The six bounds leave a polygon of (K, θ). K + θ and 2K + θ are set to the middle of their ranges over it, which gives each channel's K and θ to a fraction of a count.

   On silicon the comparator's noise (about 0.3 mV rms, a fifth of a count) makes single counts disagree, so that no (K, θ) meets all six. There, each calibration of steps 2 and 5 is repeated 16 times, K at code 28 is the difference of the mean counts, and a straight line through the six mean counts against p·ρ gives K as its slope and θ as its intercept less half a count. The noiseless transistor benches take one calibration each.
7. Store the two trim codes and K1, θ1, K2 and θ2. They are held at every supply and temperature.

Step 2 reads K at code 28 only to a whole count, so the chosen code can leave K a little away from 64. This costs conversion time but no accuracy, because the stored K is measured at the chosen code. On the model at tt over 96 mismatch samples, K after trim lay up to 1.61 % from 64 (0.77 % rms), and 0.42 % when the code was picked from calibrations at all 64 codes (records of the model, production trim over mismatch, on the tree of bb2a0c4).

No analog node enters the stored constants. The code and the neighbours' ratios come from the nominal trim law, as a tester has it. The conversion bench also simulates the ramp source's DC currents over the 64 codes at the same process, 1.2 V and 27 C, and prints that table's ratios beside the law's as a record only.

The bench's channels carry no mismatch, so both channels trim alike. At each corner of the run on commit 62d061f the trim gave the following.

| Corner | Counts at code 28 | Code | K from counts | K from the ramps | θ, counts | Span of K + θ | Span of 2K + θ |
|---|---|---|---|---|---|---|---|
| tt | 62 and 125 | 24 | 63.635 | 63.592 (+0.067 %) | −0.498 | 0.274 | 0.457 |
| ss_cold | 62 and 125 | 24 | 64.274 | 64.005 (+0.420 %) | −1.774 | 0.448 | 0.452 |
| ff_hot | 63 and 125 | 21 | 63.721 | 64.073 (−0.549 %) | +0.779 | 0.445 | 0.441 |

The spans are the widths of the count bounds in counts, and an interval can carry up to half a span of each channel from the constants. K from the ramps is read from V(C2) − V(C1) in the simulation and is a record, never a stored constant. The counts read K 0.067 % above the ramps at tt, 0.42 % above them at ss_cold and 0.55 % below them at ff_hot, and the cause has not been traced. The whole-count reading of step 2 gives 63 at tt and ss_cold and 62 at ff_hot, so the chosen codes 24, 24 and 21 leave K from the counts at 63.64, 64.27 and 63.72. The trim law's ratios of the neighbour codes agree with the ramp source's DC table within 0.01 % at every corner.

## Power-down and wake-up

PD high does four things:

- It holds every front-end flip-flop in reset, so C1 and C2 stay reset and the comparator clocks stop, and it clears the logic asynchronously, so a conversion in progress is discarded and VALID, BUSY and OVERFLOW fall.
- It pulls VBCS to VDDA, which cuts I1 and the base of the ramp source in both channels.
- It steers every output of the trim ladder to VSS while the ladder's feed and gate bias keep running, so nothing has to recharge after a long sleep.
- The kit's clock gate sg13g2_lgcp_1 holds GCLK low. GCLK clocks the logic and both front ends from one gate, so SYNC cannot race the end flip-flop.

The reference, VBC and VBP stay up. Two charge-balance gates act as PD falls: a gate of 89 units on VBP (w = 26.7 um, l = 8 um) takes a whole channel's charge as the three cut source blocks give theirs back, and a gate of 71 fingers on VBC gives up its channel as the cascode gates take charge from VDDA. The VBC gate most likely acts on PD's rising edge too, where no cascode charge balances it (see below). While converting, the logic's own clock gates stop the coarse counter once both end edges have passed, and hold the coarse captures and the result registers between their loads.

| Supply current at tt, 1.2 V, 27 C | VDDA | VDDD | Both |
|---|---|---|---|
| PD high, from the operating point (3 periods) | 12.70 uA | 1.36 uA | 14.06 uA |
| converting, both ramps running (10 periods) | 0.078 mA | 0.290 mA | 0.368 mA |

The supply bench of the run on bb2a0c4 measured both, with the logic as routed by the stock OpenROAD flow and each routed net's capacitance. In power-down the current is that of the reference, its bias branch and the two trim ladders' feeds.

The logic arms on the sixth GCLK edge after PD falls, and the stored constants apply at once. The wake-up conversion of the conversion bench starts 995.3 ns after PD falls, and the bench fails a later start; its other conversions start 132 ns after PD falls and meet the interval and function rows. Every whole-circuit run starts from the operating point with PD high.

A calibration 1 us after a 1 us power-down read K +0.0486 % from the calibration at power-up at tt, against the record's 0.05 %, but the trim ladder's top node was still 1.05 % off its level: PD's rising edge lifts VBC by 24 mV, which relaxes with a time constant of about 2.5 us, so a conversion soon after a short sleep sees VBC up to 15 mV high (Records, Calibration after a power-down, on the tree of bb2a0c4; settling_ladder in the pending list). At ff_hot, at 1.32 V and 85 C, the same record read K +0.134 % from the calibration at power-up, and at ss_cold, at 1.08 V and -40 C, -0.064 %, both outside 0.05 %; the ladder's top node was 0.90 and 1.02 % off there.

## Results

Every figure below comes from the run of `.ci/run` on a clean clone of commit 62d061f on 2026-12-26 with 8 cores, unless its Run column names another; that run's channel configuration signed off and its tdc configuration ended SIGNOFF OPEN, every failed item of it in the pending list. Worst is the value furthest from the limit over the corners tt (1.2 V, 27 C), ss_cold (1.08 V, −40 C) and ff_hot (1.32 V, 85 C). Interval, wake-up and function figures use the trim codes and constants found at 1.2 V and 27 C. The schematic runs carry the drawn channel's extracted wiring.

| Row | Limit | Worst | Range | Corner of the worst | Netlist | Run |
|---|---|---|---|---|---|---|
| stretch_process, K at code 28 | 57.6 to 70.4 | 62.303 | 62.303 to 62.647 | ff_hot | schematic | 62d061f |
| stretch_mismatch, mean ±3σ of 16 samples | 57.6 to 70.4 | 61.611 | 61.611 to 63.449 | ff_hot | schematic | 62d061f |
| trim_low, least K over K at code 28 | at most 0.88 | 0.8709 | 0.8698 to 0.8709 | ff_hot | schematic | 62d061f |
| trim_high, greatest K over K at code 28 | at least 1.12 | 1.1350 | 1.1350 to 1.1366 | ff_hot | schematic | 62d061f |
| trim_step, 16 samples | at most 0.6 % | 0.506 % | 0.479 to 0.506 % | ss_cold, sample 10 | schematic | 62d061f |
| trim_monotonic, reversals in 16 samples | 0 | 0 | 0 | every corner | schematic | 62d061f |
| drift_extracted, trimmed K over 1.08 to 1.32 V and −40 to 85 C | ±0.3 % | −0.146 % | −0.146 to +0.129 % | ss_cold at 1.08 V, 85 C | extracted | 62d061f |
| decision_k_counts, K from the drawn channel's own counts at code 28 (own row) | 57.6 to 70.4 | 65 | 65 | every corner | extracted | 62d061f |
| decision_trip_low and decision_trip_high, trip point with C1 held at 0.1 and 0.2 V (own rows) | ±5 mV | 0 mV | 0 mV | every corner | extracted | 62d061f |
| interval, 37.3 ns at two start phases | ±2 LSB | −0.799 LSB | −0.799 to +0.550 LSB | ff_hot | schematic | 62d061f |
| conversion_time, STOP to VALID | at most 1.4 us | 1.342 us | 1.322 to 1.342 us | ff_hot | schematic | 62d061f |
| wake_up, start 995.3 ns after PD falls | ±2 LSB | −0.799 LSB | −0.799 to +0.353 LSB | ff_hot | schematic | 62d061f |
| supply_current while converting | at most 0.5 mA | 0.368 mA | | tt | schematic, logic as routed | 62d061f |
| power_down_current, PD high (own row) | at most 15 uA | 14.06 uA | | tt | schematic, logic as routed | 62d061f |
| function_typical, 4.1 ns and 1000.3 ns | ±2 LSB | +0.092 LSB | −0.091 to +0.092 LSB | tt | schematic | 62d061f |
| function_corners, 4.1 ns and 1000.3 ns | ±2 LSB | +0.878 LSB | −0.351 to +0.878 LSB | ff_hot | schematic | 62d061f |
| jitter, an interval's single shot (estimate) | at most 0.3 LSB rms | 0.277 LSB | 0.227 to 0.277 LSB | ff_hot | schematic | 62d061f |
| logic_failures, logic_checks, logic_reset | 0, at least 1000, 0 | 0, 7579, 0 | | Icarus | RTL around the model | 62d061f |
| flow_violations, flow_setup_slack, flow_hold_slack, flow_derate | 0, at least 0 ns, at least 0 ns, at least 5 % | 0, 5.741 ns, 0.115 ns, 5 % | | slow corner for setup, fast for hold | routed by the stock OpenROAD flow | 62d061f |
| model_agreement, K of the model against the transistors | ±0.5 % | +0.227 % | −0.077 to +0.227 % | ss_cold | model against the schematic | 62d061f |
| comparator_offset, 16 samples (own row) | ±5 mV | 12.186 mV | −8.247 to 12.186 mV | ff_hot | schematic, missed; none on 0071e65 or 62d061f (ss_cold sample 16 exited with 1) | bb2a0c4 |
| comparator_threshold_v1, over V1 (own row) | ±0.1 mV | 0.280 mV | 0.164 to 0.280 mV | ff_hot | schematic, missed | 62d061f |
| comparator_offset_drift, 16 samples (own row) | ±0.25 mV | −3.472 mV | −3.472 to 2.819 mV | ff_hot | schematic, missed; none on 0071e65 or 62d061f | bb2a0c4 |
| comparator_kick_c1, net step an evaluation (own row) | ±0.42 uV | 2.494 uV | −0.006 to 2.494 uV | ff_hot | schematic, missed | 62d061f |
| comparator_kick_c2, net step an evaluation (own row) | ±0.42 uV | 0.338 uV | −0.000 to 0.338 uV | ff_hot | schematic | 62d061f |
| comparator_kick_v1, change over V1 (own row) | ±0.42 uV | −1.188 uV | −1.188 to −0.002 uV | ff_hot | schematic, missed | 62d061f |

Against 64 in place of K at code 28, the trim reaches 0.851 to 1.110 at tt, 0.848 to 1.109 at ss_cold and 0.848 to 1.105 at ff_hot. The jitter is an interval's, from both channels' noise, and an estimate from .noise of the comparator and the ramp source at held operating points, because ngspice has no periodic noise analysis. The transistor benches are noiseless, so the interval figures carry no noise. The model's agreement is judged on the stretch factor alone (the model reference in doc/model.md gives its parameters and its counts). The comparator rows are the project's own, set from the plan's budgets, and five of them are missed: under mismatch the comparator's offset reaches 12 mV at 3 sigma and moves by up to 3.5 mV between 1.2 V and 27 C and the extremes, which shifts a channel's theta by up to about 1.8 counts of the 1.9 mV ramp step at ff_hot after the constants are stored. The interval rows on the schematic carry no mismatch, so they do not see it, and the pending list holds these rows with the width of the constants' bounds against the 0.3 LSB budgeted for them.

With both channels of tdc_core taken from the drawn channel's extraction (records, conversion with both channels drawn, `signoff sim records/drawn.toml conversion` on the tree of 5264e94), the production trim chose code 32 at every corner. At ss_cold and ff_hot the conversions met their rows: 37.3 ns read +0.253 and +0.355 LSB, and −0.749 and +0.355 LSB, 4.1 and 1000.3 ns −0.199 and +0.083 LSB, and +0.803 and +0.083 LSB, and the longest conversion took 1.2224 and 1.2524 us. At tt the calibrations at codes 31, 32 and 33 admit no K and θ with the trim law's ratios, because the drawn channel's K at code 32 lies about 0.5 % below the line through its neighbours, from the wiring of the ramp source's bit outputs, which loads C2 while a bit is on, and the record stopped before its conversions (drawn_corners in the pending list). On the layout of aaef539, whose comparator clock carried 63 fF against the present 30.4 fF, the record at tt chose code 32 as well and ran to its end: 37.3 ns read +0.081 and +0.829 LSB and the longest conversion took 1.2424 us. The drawn channels' θ lies 9 to 13 counts below the schematic's, which has not been traced.

On the model at tt (records of the model, doc/records.md, run on the tree of commit bb2a0c4 with the parameters of the model bench at tt), 37.3 ns over 1000 start phases with 0.303 mV rms of comparator noise, each calibration of the production trim repeated 16 times, read at worst −1.441 LSB and 0.491 LSB rms, and 256 intervals up to 10.235 us at worst −1.636 LSB. After the production trim of 96 mismatch samples (4 of 100 stopped in their block decks), 37.3 ns over 200 phases read at worst −1.287 LSB, and 32 intervals up to 10.235 us at worst +1.258 LSB.

## Figures

The figures are drawn from the build folder of a finished sign-off run by `make plots RUN=build`, and those in doc/ come from the run of `.ci/run` on 62d061f, read from its clone's build folder /tmp/ci-7/build. Each names its corners and its netlist in the title and the run folder that it was read from in a caption line and in the PNG's Source text.

| Figure | Content | Read from |
|---|---|---|
| doc/trim_ratio.png | K(code)/K(28) and the step between adjacent codes at tt, ss_cold and ff_hot, schematic | the trim bench's trim_i2.txt of each corner |
| doc/drift_extracted.png | trimmed K over supply and temperature against its value at 1.2 V and 27 C, extracted channel | the drift bench's log of each corner |
| doc/interval_error.png | error of every conversion against its interval, wake-up case marked, schematic | the conversion bench's log of each corner |
| doc/tdc_channel_layout.png | the drawn channel in the kit's layer colours, C1's four units framed | the run's GDS of tdc_channel |

![trim ratio](trim_ratio.png)

![extracted drift](drift_extracted.png)

![interval error](interval_error.png)

![tdc_channel](tdc_channel_layout.png)
