# Real-number model

model/tdc_model.sv models tdc_core for the logic's testbench and for the records that are too long for transistors. Each channel (tdc_model_channel) holds C1 and C2 as real voltages and moves them by its equations at the events that matter, with no time step.

## Equations

The residue begins when the event flip-flop (or, in calibration, the calibration flip-flop) sets BEG and I1 is steered into C1, and it ends when the end flip-flop steers I1 to its dump and starts the ramp. Q_edge is the charge that the residue's edges leave on C1 (the reset's release and the steering pair's gates), one figure for an event's residue and one for a calibration's. With r the time from the event (or calibration edge) to the end edge,

    V1 = I1 (r + t_end - t_begin) / C1 + Q_edge / C1
    V2(t) = I2(code) (t - t_end_edge - t_ramp) / C2
    I2(code) = I2_base + sum over bits k of b_k I2_bit_k

Both sources have an output conductance (G1, G2) about 0.17 V, so C1 and C2 charge along an exponential in place of a line. C1 droops by its leakage while it holds, and every evaluation of the comparator leaves a net step on C1 and C2. At every rising clock edge from the end edge on, the comparator samples C2 - C1 at t_sample after the edge and trips when it exceeds its offset (plus a Gaussian noise term when NOISE is set). The fine count N is the number of that edge, so

    N = ceil(K r / T + theta),  K = (C2/C1) (I1/I2)
    theta = K (t_end - t_begin)/T + (t_ramp - t_sample)/T + (V_offset + Q_edge/C1) C2 / (I2 T)

The functions stretch() and theta() of each channel return these two, and the logic's testbench uses them as the stored constants. PD clears the front ends as CLR does. The bias and the power-down switches are not modelled. The sources are cut in power-down, but their charge-balance gates bring them back within 0.1 % about 35 ns after PD falls at tt (a transistor run of the core alone), well before the first event a bench can apply.

## Parameters and where they come from

The model bench (`signoff sim signoff/tdc.toml model --corner CORNER`, benches/model.py) runs its block decks, the trim deck and the comparator bench's nominal runs at the corner, and writes the parameters as defparam lines for the model.

| Parameter | Meaning | Deck |
|---|---|---|
| I1, G1 | I1 at 0.17 V on C1 and its fall per volt, from 0.10 and 0.25 V | model_blocks.sp (.op) |
| C1, C2 | all capacitance on each node at 1 MHz, residue and ramp switch levels, with the channel's extracted wiring and the comparator in reset | model_blocks.sp (.ac) |
| LEAK1 | current out of C1 while it holds | model_blocks.sp (.op) |
| I2_BASE, I2_BIT0 to I2_BIT5, G2 | the trim law fitted to the trim deck's 64 currents; G2 at code 28 | trim.sp, model_blocks.sp |
| EVENT_DELAY, CAL_DELAY, END_DELAY, RAMP_DELAY, SAMPLE_DELAY | CLK or event at mid-supply to CHGB, RAMP and CKC at mid-supply | model_edges.sp (transient of the channel) |
| EVENT_CHARGE, CAL_CHARGE | C1 held 7.5 ns after an event's residue of 19.5 ns and a calibration's of one period, less what the source, delays, leakage and one kick give | model_edges.sp |
| OFFSET, OFFSET_SLOPE | trip point of C2 against C1 at V1 = 0.15 and 0.31 V, carried to 0.17 V, with the interpolator's capacitors and the channel's loads on the comparator | benches/comparator.py (bisection, one evaluation a probe) |
| KICK1, KICK2 | net step that one evaluation leaves on C1 and on C2, leakage taken off, at 0.17 V | benches/comparator.py (three evaluations) |
| CMP_DELAY | CK to OUT at half a ramp step of overdrive | model_comparator.sp (transient) |
| NOISE | comparator input noise, V rms | set by a record from the noise bench, 0 in the model bench |

The defaults in the file are the bench's figures at tt.

## Agreement with the transistors

The bench runs the model on the stretch deck's sequence (a one-period and a two-period calibration at code 28) and reads its stretch factor from the crossings of C2 and C1, as benches/stretch.sp reads it from the transistors. It runs that deck at the same corner and prints model.stretch_error_pct, the model's factor over the transistors' less one, for the row model_agreement (at most 0.5 % either way).

In the run of `.ci/run` on a clean clone of commit bb2a0c4 (2026-12-25, schematic with the drawn channel's wiring):

| Corner | Model | Transistors | Error | I1 | C1 and C2 | Offset at 0.17 V | Net kick on C1 | Edge charge, event and calibration | Model's counts at code 28 | Whole circuit's counts at code 28 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 63.533 | 63.392 | +0.221 % | 15.03 uA | 1.385 and 11.008 pF | 3.80 mV | 0.30 uV | -4.32 and -4.12 fC | 63 and 127 | 63 and 127 |
| ss_cold | 63.649 | 63.462 | +0.296 % | 14.99 uA | 1.514 and 12.076 pF | 3.19 mV | 0.01 uV | -6.93 and -5.80 fC | 62 and 125 | 63 and 126 |
| ff_hot | 63.416 | 63.310 | +0.166 % | 15.06 uA | 1.256 and 9.940 pF | 4.50 mV | 2.40 uV | -3.31 and -3.31 fC | 64 and 127 | 64 and 127 |

The whole circuit's counts come from the conversion bench's calibration at code 28 in the same run. The model's counts match them at tt and ff_hot and fall one short on both calibrations at ss_cold, so its theta lies up to about a count below the whole circuit's there. The edge charge is taken from C1 held after a residue of the edges deck, against what the source, delays, leakage and one kick give. Before the net kick was added, the model read -0.22 % at ff_hot, where the comparator leaves 2.4 uV on C1 at each evaluation. The model reads 0.17 to 0.30 % above the transistors at every corner of this run, where it read -0.04 % at tt on 7926e3c before the interpolator was resized; that difference has not been traced.
