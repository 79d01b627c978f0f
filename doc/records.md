# Records

These runs are too long for CI, or belong outside it, and are started by make targets. Each result names the tree it came from.

## Calibration after a power-down

`make settling` runs benches/settling.py through records/settling.toml. The whole macro powers up with PD high, runs the first step of the production trim at the corner's own supply and temperature (a calibration at the default code picks each channel's code by the trim law), calibrates 140 ns after PD falls, sleeps in power-down for 1 us, and calibrates again 1 us after PD falls. The bench prints the change of each channel's K between the two calibrations, from the ramps, and the change of the start channel's trim-ladder top node (n5) between the moment before power-down and 1 us after wake-up. Each limit is 0.05 %.

| Corner | Code | K at power-up | K after power-down | K, both channels | Ladder top node | Counts, both calibrations | Result |
|---|---|---|---|---|---|---|---|
| tt | 28 | 63.4646 | 63.4955 | +0.0486 % | +1.047 % | 63 and 127 | K met, ladder node missed |
| ff_hot (1.32 V, 85 C) | 24 | 64.1123 | 64.1980 | +0.1336 % | +0.900 % | 65 and 129 | both missed |
| ss_cold (1.08 V, -40 C) | 28 | 63.6642 | 63.6235 | -0.0639 % | +1.017 % | 61 and 125 | both missed |

The tt run (`signoff sim records/settling.toml settling --corner tt` on 2026-12-25, schematic, on the tree of commit bb2a0c4 with only its settling bench's docstring changed) is the first on the power-down that cuts the sources and stops the clock. The ss_cold and ff_hot runs (`signoff sim records/settling.toml settling --corner CORNER`, 2026-12-25, on the tree of commit e499aba, side by side on an otherwise idle machine) took 1,571 and 1,081 CPU-s for their simulations of 7.2 us. It ran at nice 19 beside a run of `.ci/run`, and its one simulation of 7.2 us took 1,413 CPU-s. At tt K repeats within the limit, at its edge; at ff_hot it moves by +0.134 %, almost half of the drift row's 0.3 %, so a conversion about 1 us after a short sleep at ff_hot carries that error in K. The ladder's top node does not: it sits at 0.8178 V at the operating point with PD high and at 0.8180 V while converting, but during the power-down that follows the first calibration it rises to 0.8295 V over about 0.8 us, and after PD falls it relaxes back slowly, to 0.8261 V 1 us later and 0.8201 V 3.3 us later, a time constant of about 2 us. The trim ladder splits the feed's current by its ratios, so its top node's level moves K far less than its own 1 %, but the slow relaxation is a state that a conversion soon after a short sleep carries. A probe of tdc_core alone with the same PD sequence found the carrier in VBC, which PD's rising edge lifts by 24 mV and its 0.5 uA diode restores with a time constant of about 2.5 us; it is not mended (settling_ladder in the pending list, doc/failures.md).

The run of 2026-12-23, before the power-down cut the sources (commit 8fa363d), had read +0.0042 % for K and -0.0038 % for the ladder's top node at code 39, and an earlier run on 2026-12-22, before the PMOS steering pair, the comparator's tail reset and the lower unit current, had read +0.34 % with the ladder settled.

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

## Conversion with both channels drawn

`make drawn_conversion` runs records/drawn_conversion.py through records/drawn.toml: the conversion bench on the whole macro, with both tdc_channel instances of tdc_core taken from `signoff extract` of the drawn channel (fingers merged, the schematic's wiring estimate left empty) and the deck at reltol 2e-4, as in the drift bench. It runs the datasheet's production trim step by step from code 28, then the conversions at the corner with the codes and constants held.

On the present layout (CKC at 30.4 fF, cb66f99 on) the record ran with `signoff sim records/drawn.toml conversion --corner C` on the tree of 5264e94 (2026-12-26), each corner's eight simulations in 618 to 1,117 CPU-s. At every corner the calibration at code 28 chose code 32. At ss_cold and ff_hot the record ran to its end and met its four rows. At tt its calibrations at codes 31, 32 and 33 counted 54 and 118, 53 and 117, and 54 and 117, which no K and θ meet with the trim law's ratios, so the bench stopped with "counts disagree" and gave no conversion figure there. The drawn channel's K at code 32 lies about 0.5 % below the line through its neighbours at every corner (K from the ramps in the table), from the wiring of the ramp source's bit outputs, which loads C2 while a bit is on; at ss_cold and ff_hot the whole counts still fit one K and θ, at tt they do not (doc/failures.md, Drawn channel's K at code 32 off the trim law; drawn_corners in the pending list).

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| counts at code 28, one and two periods, each channel | 55 and 120 | 52 and 117 | 56 and 121 | |
| trim code, each channel | 32 | 32 | 32 | |
| counts at codes 31, 32 and 33 | 54 and 118, 53 and 117, 54 and 117 | 52 and 116, 51 and 115, 51 and 115 | 56 and 120, 55 and 119, 55 and 119 | |
| K from the ramps at codes 31, 32 and 33 | 63.919, 63.340, 63.418 | 64.010, 63.462, 63.513 | 63.838, 63.217, 63.332 | |
| K from counts at the chosen code | none | 63.898 | 63.898 | |
| θ, counts | none | −13.033 | −9.033 | |
| spans of K + θ and 2K + θ, counts | | 0.269 and 0.473 | 0.269 and 0.473 | |
| interval, 37.3 ns at start phases 2.8 and 0.1 ns | none | +0.253 and +0.355 LSB | −0.749 and +0.355 LSB | ±2 LSB |
| wake_up, start 995.3 ns after PD falls | none | +0.253 LSB | −0.749 LSB | ±2 LSB |
| function, 4.1 ns and 1000.3 ns | none | −0.199 and +0.083 LSB | +0.803 and +0.083 LSB | ±2 LSB |
| conversion_time, longest | none | 1.2224 us | 1.2524 us | at most 1.4 us |

The counts, and so K and θ, are found at 1.2 V and 27 C at the corner's process; the conversions run at the corner. The longest conversion at ss_cold and ff_hot is 100 and 90 ns shorter than the schematic's at those corners (1.3224 and 1.3424 us in the run of `.ci/run` on 62d061f), because the drawn channels' counts end every ramp about ten periods sooner, which their θ of −9 to −13 counts takes up.

On the layout of aaef539, whose comparator clock CKC carried 63 fF, the record at tt ran to its end (`signoff sim records/drawn.toml conversion --corner tt` on the tree of aaef539, 2026-12-25, beside a run of `.ci/run`):

| Figure | Drawn channels (extracted) | Schematic at tt, run of `.ci/run` on aaef539 | Limit |
|---|---|---|---|
| counts at code 28, one and two periods, each channel | 55 and 120 | 62 and 125 | |
| trim code, each channel | 32 | 24 | |
| K from counts at the chosen code | 63.261 | 63.635 | |
| K from the ramps at the chosen code | 63.193 (+0.106 %) | 63.636 (−0.002 %) | |
| θ, counts | −9.761 | −0.498 | |
| spans of K + θ and 2K + θ, counts | 0.475 and 0.479 | 0.274 and 0.457 | |
| interval, 37.3 ns at start phases 2.8 and 0.1 ns | +0.081 and +0.829 LSB | −0.823 and +0.550 LSB | ±2 LSB |
| wake_up, start 995.3 ns after PD falls | +0.081 LSB | −0.823 LSB | ±2 LSB |
| function, 4.1 ns and 1000.3 ns | +0.064 and +0.103 LSB | −0.091 and +0.091 LSB | ±2 LSB |
| conversion_time, longest | 1.2424 us | 1.3324 us | at most 1.4 us |

The drawn channels count about ten fewer than the schematic's at every residue, so θ is −9.76 counts and every ramp ends about ten periods sooner; the longest conversion is 90 ns shorter than the schematic's at tt. The trip bench puts the drawn comparator's own trip point at 0 mV with its plates held by sources, so those ten counts come from the plates' levels at the ramp, most likely a step on C1 or C2 from the switches' wiring, which has not been traced; the stored θ takes them up at 1.2 V and 27 C, and how they move over supply and temperature is not yet known. Each of the eight simulations took 1,744 to 3,193 CPU-s (the calibration at code 28 3,193 CPU-s on its own), far over the aim of 10 CPU-minutes, which keeps this run outside CI.

## Drift of the extracted channel

The drift of the extracted channel now runs in CI through signoff/channel.toml (drift_extracted); `make drift_extracted` runs the same bench alone at the three corners.

## Corner crossings

doc/crossings.md holds the crossings of the corners (`make crossings`).

## The model over start phase and mismatch

Both records drive the real-number model (model/tdc_model.sv) through the conversion logic (rtl/tdc_control.sv) in Icarus, from model/model_records_tb.sv, and records/model_records.py converts the codes. The production trim is that of benches/conversion.py, fed with the model's counts at 1.2 V and 27 C. A calibration pair at the default code gives each channel's K there, the model's trim law picks the code nearest 64, and calibrations at that code and its two neighbours bracket K and theta (tools/tdcmeas.py), which are then held. Every figure below comes from the model at tt, where the trim and the conversions both take place. Supply and temperature are not swept. Both were run last on 2026-12-25 on the tree of commit bb2a0c4, on the interpolator resized for K = 64 at code 28 and on the model with the comparator's offset, net kick and the residues' edge charge; their tables come first below. The older runs that follow them were made on earlier models and circuits, and are kept as the records of those.

### Interval error over the start phase

`make model_phases` runs the model and noise benches of signoff/tdc.toml at tt, then the model on the parameters that the model bench wrote (corner_parameters.sv). The comparator noise is total_noise_mv of that noise run, an estimate from .noise, added to every comparator decision of both channels with fixed seeds. The 37.3 ns interval is converted at 1000 start phases 10 ps apart, the first 5 ps after a rising clock edge, and 256 intervals spread evenly up to 10.235 us are converted at 16 phases each. The trim and the 37.3 ns phases are then run again without noise, as a noiseless transistor bench would see them.

`make model_phases` on the tree of commit bb2a0c4 (2026-12-25, about 7 minutes of wall time) ran the model bench at tt with the same figures as the run of `.ci/run` on that commit (model 63.533 against the transistors' 63.392, +0.221 %), and 0.303 mV rms of comparator noise from its noise run. With noise every calibration is repeated 16 times, as below.

| Figure | 37.3 ns, with noise | Range, with noise | 37.3 ns, without noise |
|---|---|---|---|
| trim code, start and stop | 27 and 28 | 27 and 28 | 28 and 28 |
| held K, start and stop | 63.957 and 63.645 | 63.957 and 63.645 | 63.727 and 63.727 |
| held theta, start and stop | -0.938 and -1.020 | -0.938 and -1.020 | -1.225 and -1.225 |
| model K at that code, start and stop | 63.797 and 63.526 | 63.797 and 63.526 | 63.526 |
| worst error | -1.441 LSB | -1.636 LSB (4797.7 ns) | -0.797 LSB |
| rms error | 0.491 LSB | 0.515 LSB | 0.419 LSB |
| mean +-3 sigma | -1.553 to +1.240 LSB | -1.627 to +1.304 LSB | -1.257 to +1.257 LSB |
| worst start phase | 2.795 ns | 5.103 ns | 2.875 ns |

Every conversion is within +-2 LSB. Without noise the model counts 63 and 127 at code 28, as the whole circuit's conversion bench at tt did in the run of `.ci/run` on bb2a0c4, and picks the same code 28; its held theta, -1.225, lies 0.72 count below the whole circuit's -0.501, and its held K 0.32 % above its own K at the code. The conversion bench's two phases read -0.523 LSB (0.1 ns) and +0.207 LSB (2.8 ns) on this model, against -0.259 and +0.110 LSB on the transistors.

The runs below are older. The first, on 2026-12-24 on the tree of commit 18dd92c (284 CPU-s, of which the model took about 50 s), had 0.308 mV rms of noise and a comparator without offset or net kick:

| Figure | 37.3 ns, with noise | Range, with noise | 37.3 ns, without noise |
|---|---|---|---|
| trim code, both channels | 39 | 39 | 43 |
| held K, start and stop | 64.110 and 64.368 | 64.110 and 64.368 | 63.119 and 63.119 |
| model K at that code | 64.116 | 64.116 | 63.094 |
| worst error | +1.298 LSB | -1.796 LSB (4557.8 ns) | -0.971 LSB |
| rms error | 0.521 LSB | 0.485 LSB | 0.208 LSB |
| mean +-3 sigma | -1.645 to +1.345 LSB | -1.531 to +1.266 LSB | -0.623 to +0.623 LSB |
| worst start phase | 3.035 ns | 5.285 ns | 6.375 ns |

`make model_phases` was run again on 2026-12-24 on the tree of commit 704a3d4, with the model's comparator offset and net kick (3.83 mV and 0.31 uV at tt). It failed at the held constants of the noisy chain. With 0.308 mV rms of noise, a fifth of a count at the 1.79 mV ramp step, the start channel counted 65, 64 and 65 at codes 42, 43 and 44 in one-period calibrations, so no K and theta meet all six counts and the bracket of tools/tdcmeas.py is empty. The noiseless chain was not reached in that run.

With noise the production trim of the record now repeats every calibration 16 times, each with its own noise, and fits a line to the mean counts of the three codes, whose intercept lies half a count above theta. Without noise it keeps the bracket of one calibration a code. `make model_phases` on the tree of commit 74586e3 (2026-12-24), whose model also carries the charge that each residue's edges leave on C1 (-3.2 fC for an event, -3.0 fC for a calibration at tt), gave:

| Figure | 37.3 ns, with noise | Range, with noise | 37.3 ns, without noise |
|---|---|---|---|
| trim code, both channels | 40 | 40 | 43 |
| held K, start and stop | 64.045 and 64.085 | 64.045 and 64.085 | 63.372 and 63.372 |
| held theta, start and stop | -0.417 and -0.478 | -0.417 and -0.478 | -0.501 and -0.501 |
| model K at that code | 63.865 | 63.865 | 63.094 |
| worst error | +1.302 LSB | -1.413 LSB (7236.5 ns) | -0.898 LSB |
| rms error | 0.475 LSB | 0.475 LSB | 0.280 LSB |
| mean +-3 sigma | -1.403 to +1.442 LSB | -1.421 to +1.427 LSB | -0.839 to +0.839 LSB |
| worst start phase | 4.945 ns | 1.165 ns | 3.175 ns |

Every conversion is within +-2 LSB. The mean counts read K about 0.3 % high with noise, because 0.17 count rms of noise dithers the counts only in part, so the mean lies less than half a count above the line where the line's fraction is small and more where it is large. Without noise the model counts 67 and 135 at code 28, one fewer on the one-period calibration than the whole circuit's conversion bench at tt in the run of `.ci/run` on 100fe6b, so it picks code 43 where the whole circuit picked 39 (doc/model.md). The two phases of benches/conversion.py read -0.264 LSB (0.1 ns) and +0.112 LSB (2.8 ns) on this model. Before the edge charge, on the tree of commit 3100ac9, the same target gave a worst of +1.279 LSB with noise and -0.799 LSB without, at code 40 and 39.

The first run's notes follow.

Every conversion is within +-2 LSB. With noise the errors lean by -0.15 LSB on average, because the stop channel's held K reads 64.368 against the model's 64.116 (+0.39 %). One noisy count moved its bracket. The repeated calibrations above replaced that bracket under noise.

Without noise the error takes four values only (-0.971, -0.078, +0.043 and +0.936 LSB), the quantization of the two fine counts. 44 of the 1000 phases reach 0.94 LSB or more, in a comb with a pitch of one count of residue (about 0.16 ns) across the period. The two 37.3 ns phases of benches/conversion.py, 0.1 ns (interval_b) and 2.8 ns (wake), read -0.078 and +0.043 LSB on the model, so both fall on small-error steps and neither shows the quantization worst case. The model's worst phase is 6.375 ns (residues 13.6 and 16.3 ns) at -0.971 LSB. The comb moves by a whole pitch when theta changes by one count, so a phase taken from the model finds the worst case on transistors only if the model's theta matches theirs to a small part of a count, which model_agreement does not check. The conversion bench should therefore keep its two phases, which cover DR3's residue pairs, and add 6.375 ns only together with a check of theta against the transistors. benches/conversion.py is unchanged.

### Production trim over mismatch

`make model_mismatch` runs records/model_mismatch.toml, a configuration of kind models with one command bench at tt, through `signoff sim`, which gives each of its 100 samples the kit's mismatch sections and its own fixed seed. Each sample runs one deck, records/model_mismatch.sp, which holds both channels on one bias, so every device is drawn once and the bias is common to both channels. The deck gives each channel's I1 and I2 at two levels, C1 and C2, the leakage of C1, I2 at code 0, at the six single-bit codes and at code 63 (the trim law's base and bits, with code 63 as a check), and the comparator offset at V_REF from a C2 ramp of 0.6 mV a period. No stretch deck or edges deck is run. The switching delays keep the model's defaults, which are the same in both channels and cancel in an interval, and OFFSET_SLOPE keeps its default of zero. The model then runs the production trim without noise, converts 37.3 ns at 200 phases and 32 intervals up to 10.235 us at 4 phases each, and for comparison also picks a code from the calibrations at all 64 codes (the mean of each code's count difference, scaled by the trim law).

`make model_mismatch` on the tree of commit bb2a0c4 (2026-12-25, 14 minutes of wall time on 3 jobs, 25 CPU-s a sample deck) lost 4 of its 100 samples (19, 48, 54 and 68), each stopped in the comparator transient of its block deck with timestep too small at the clock node xcmps.ckb, so the target fails (model_mismatch_stops in the pending list). The other 96 gave:

| Figure (192 channels of 96 samples) | Value |
|---|---|
| K at the default code, mean and sigma | 63.540, 0.30 % |
| code from the default-code calibration (channels) | 24 (81), 28 (110), 32 (1) |
| K at that code against 64, worst and rms | -1.606 %, 0.773 % |
| code from the calibrations at all codes (channels) | 25 (9), 26 (82), 27 (78), 28 (21), 29 (2) |
| K at that code against 64, worst and rms | -0.424 %, 0.181 % |
| held K against the model's K at the code, worst and rms | +0.726 %, 0.320 % |
| 37.3 ns over 200 phases, worst of the samples | -1.287 LSB (0.439 LSB rms) |
| 32 intervals up to 10.235 us at 4 phases, worst | +1.258 LSB |
| samples whose two channels' K lie on opposite sides of 64 | 49, worst 37.3 ns -1.287 LSB |
| samples beyond +-2 LSB | 0 |

With K near 64 at code 28, the whole-count reading of the default-code calibration splits the channels between codes 24 and 28, four codes apart, where the calibrations at all codes pick 25 to 29: the whole count costs up to 1.6 % of K, against 0.42 % (trim_code_pick in the pending list). The runs below are older.

The figures come from one run on 2026-12-24 on the tree of commit 18dd92c. It took 39.2 CPU-minutes (13.8 minutes on 3 jobs), over the 30 CPU-minute aim, because each sample's deck took 13 to 16 CPU-s. Sample 9 stopped in the comparator transient with a time step too small at the start channel's clock node, so the target fails. It was not rerun.

| Figure (198 channels of 99 samples) | Value |
|---|---|
| K at the default code, mean and sigma | 67.088, 0.27 % |
| code from the default-code calibration (channels) | 35 (1), 36 (6), 39 (161), 40 (4), 43 (26) |
| K at that code against 64, worst and rms | +1.528 %, 0.542 % |
| code from the calibrations at all codes | 37 to 41 |
| K at that code against 64, worst and rms | +0.263 %, 0.121 % |
| held K against the model's K at the code, worst and rms | +0.582 %, 0.272 % |
| 37.3 ns over 200 phases, worst of the samples | +1.205 LSB |
| 37.3 ns, rms over every sample and phase | 0.437 LSB |
| range, worst of the samples | +1.289 LSB |
| samples whose channels trim to opposite sides of 64 | 40 |
| 37.3 ns, worst of those | +1.194 LSB (sample 55, K +0.275 % and -0.349 %) |

No sample exceeds +-2 LSB. The codes gather on 39 and 43 because one calibration pair at the default code reads K only to a whole count (67 or 68 there), so the chosen code's K lies up to 1.5 % off 64, against the 0.24 % that half a trim step allows. The held constants carry the actual K, so the interval error stays within +-1.3 LSB, but the conversion time grows with K. A code fitted to the counts at every code keeps K within 0.27 % of 64. The held K from the three-code bracket is off the model's K by up to 0.58 %, consistent with the spans listed under constants_bracket in signoff/pending.
