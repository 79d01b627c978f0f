# Design failures

Each entry is a failure met while building the macro, with its cause and the fix that was taken. The figures come from single-bench runs of `signoff sim` on the schematic on 2026-12-22, at the corner that each entry names (tt where none is named), and from the runs of `.ci/run` that the entries name.

## Calibration read K = 68 in the whole circuit and 61 in the channel bench

The first whole-circuit calibration read K = 68.03 at code 28, where the channel bench read 60.86, and the interval came out 2 to 7 LSB wrong. At the operating point the logic had not cleared the front ends yet, so RAMP was high, C2 sat at 0.85 V and the ramp source's summing node at 1.12 V. The trim ladder's top node then started 80 mV high and settled with a time constant near 300 ns, because its long devices hold several pF of channel charge and pass well under 1 uA. That charge reached C2 through the trim bits during the first calibration ramp.

Fix: the ramp source runs on the uncut cascode gate (VBC), so its ladder stays settled through power-down, and every whole-circuit bench powers up with PD high and the logic in reset, so the front ends start cleared at the operating point.

## VBP pulled 60 mV off level at wake-up

With I1 cut at its cascode in power-down, the whole-circuit calibration 150 ns after PD fell read K = 54 and an offset of 23 counts. VBP was 60 mV low after release and took about 0.7 us to recover. Cutting the cascode lets the drain of the 8 um I1 source rise to VDDA, so the device sits in triode with its full channel charge. On wake-up it returns to saturation and gives about a third of that charge back to VBP, which the 10 uA reference diode restores only slowly.

Fix: no source is cut in power-down. I1 and I2 keep flowing into their dumps, the front ends hold C1 and C2 reset, and tdc_powerdown stops the channel clock, which also stops the comparators. Wake-up then changes no analog operating point.

## Stretch factor depended on the solver

The channel bench read K = 60.66 with Gear at reltol 1e-3, 60.78 with Gear at 1e-4, 60.90 with Gear at 3e-3 and 61.70 with trapezoidal integration at 3e-3. The comparator's kickback moves C1 by about 30 mV at every evaluation, and the integration error of each kick accumulates over the ramp. Trapezoidal integration at reltol 1e-3 read 60.77, within 0.02% of Gear at 1e-4, in 0.7 of the time of Gear at 1e-3, so it is the project's setting. The kickback itself is still to be reduced at the comparator.

| Method | reltol | K | Accepted time points | CPU |
|---|---|---|---|---|
| Gear | 1e-4 | 60.778 | | |
| Gear | 1e-3 | 60.664 | 29,068 | 231 s |
| Gear | 3e-3 | 60.899 | 21,312 | 155 s |
| trapezoidal | 1e-3 | 60.765 | 22,954 | 170 s |
| trapezoidal | 3e-3 | 61.703 | 14,430 | 130 s |

These were channel runs of 2.4 us at tt, six at a time on the 8-core machine. The Gear run at 1e-4 was not timed to its end.

## Timestep too small at the bias pin

Channel runs stopped with "Timestep too small" at node ibias: once with Gear and a relaxed truncation tolerance at tt, again with trapezoidal integration at 1.32 V and -40 C, and in 5 of 48 mismatch samples of the stretch bench. The 10 uA reference reached the diode through the rppd isolation resistor, and the run at 1.32 V and -40 C went to its end with an ideal resistor in its place, so the resistor model was the cause. Moving the resistor out of the dc path, as a gate filter, still failed in mismatch samples. The resistor is gone: the reference pin is the sources' gate line (VBP), and the benches give the pin 1 pF, as a pad and its wiring would. All 16 mismatch samples at tt then ran to their end.

## Channel ramps cut off at the trimmed code

At 1.32 V and -40 C, with the code picked at tt (K near 64), the channel testbench's second ramp had not crossed C1 when the testbench cleared the channel at 2300 ns, so the stretch factor was not measured. The testbench had been laid out for K near 61 at the default code. Its two ramps now leave room for K up to 72.

## Operating point lost with shared static drivers

A channel bench variant that drove every static pin from two shared buffers failed dynamic and true gmin stepping and source stepping, so ngspice fell back to a transient operating point. The shared drivers were kept only where the operating point still converged (the trim pins of the whole circuit), and every command bench fails a run whose operating point needed the transient fallback.

## Icarus time reversals with trapezoidal integration

With trapezoidal integration, ngspice rejects steps after the Icarus logic has already been advanced, and the d_cosim shim prints "time reversal" and applies that input a few ps late. The reversals seen were 9 ps or less, so the command benches accept them up to 50 ps and fail above that.

## Calibration residue of zero at ss with a gated channel clock

With the channel clock gated by PD in tdc_powerdown, the whole-circuit calibration at the ss process read two conversions with fine counts of 0, and then a one-period residue where a two-period one was due. The gate delayed the front end's clock behind the clock that the logic sees, so SYNC, launched by the logic on the same edge, reached the end flip-flop before that flip-flop's own edge and ended the residue at once. The clock gate was removed. The front ends take CLK directly, and PD reaches them through a buffer, which holds them reset.
