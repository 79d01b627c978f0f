# Design failures

Each entry is a failure met while building the macro, with its cause and the fix that was taken. The figures come from single-bench runs of `signoff sim` on the schematic on 2026-12-22 and 2026-12-23, at the corner that each entry names (tt where none is named), and from the runs of `.ci/run` that the entries name.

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

## Stretch and trim decks ran at 1.2 V at every corner

The stretch, trim and noise decks set `.param vdd=1.2 vddd=1.2` so that they could run alone. signoff writes its corner lines first and the deck after them, and ngspice keeps the last definition of a parameter, so these benches ran at 1.2 V at ss_cold and ff_hot, while the temperature was the corner's. The lines are gone, and the decks take both supplies from the corner. The stretch factor at the default code then read 64.92 at ss_cold (1.08 V) and 61.01 at ff_hot (1.32 V).

## Solver ringing and the choice of Gear

Trapezoidal integration rings at nodes that a kit buffer drives hard (RAMP, RAMPB, the comparator clock). The ringing alternates from one time point to the next, by about 25 mV on a 1.08 V swing, and decays over hundreds of ns. The switches that these nodes drive rectify it, and in a bench of the ramp source alone it showed as several uA of false current into an ideal source on C2 for 200 ns after RAMP rose. The mismatch runs that stopped with "timestep too small" at vbp or xbias.nref stopped during such ringing on the comparator clock. Three of them (ss_cold samples 4 and 15, tt sample 11) ran to their end with the ringing damped (trapezoidal with xmu = 0.45).

The channel bench at tt, with the thick-oxide resets and the ramp source's idle current into VSS, read:

| Method | reltol | Step limit | K | CPU |
|---|---|---|---|---|
| Gear | 1e-4 | 10 ns | 60.694 | 226 s |
| trapezoidal | 1e-4 | 10 ns | 60.711 | 172 s |
| Gear | 1e-3 | 10 ns | 60.724 | 111 s |
| Gear | 1e-3 | 1 ns | 60.626 | 118 s |
| trapezoidal | 1e-3 | 10 ns | 60.860 | 84 s |

Gear at 1e-3 reads within 0.05 % of both methods at 1e-4 and does not ring, so it replaces trapezoidal integration as the project's setting. The earlier agreement of trapezoidal integration at 1e-3 with Gear at 1e-4 (previous entry) did not hold once the circuit changed. The 0.16 % that a 1 ns step limit moves K is the comparator's kickback, which still decides the trip edge.

## Reset switches leaked 14 nA into C1 at ff_hot

The leakage deck of the drift bench read 13.8 nA into C1 and 92.4 nA into C2 at ff_hot, 1.32 V and 85 C, against budgets of 0.2 nA and 1 nA, with thin-oxide resets of L = 1 um. A thin-oxide NMOS leaks about 7 nA/um there at zero gate voltage and 0.3 V drain. Thick-oxide NMOS resets (sg13_hv_nmos, L = 0.45 um) leak about 7 pA/um, and the same deck read 0.026 nA into C1 and 0.048 nA into C2. Their on-resistance at ss_cold with a 1.08 V gate is about 2.7 kohm for W = 2 um, so C1 still settles in a few ns.

## First ramp after a long idle ran 40 % fast at ss_cold

At ss_cold the function bench read -3.87 LSB, because the first calibration ramp ran about 20 % faster than the second. A bench of the ramp source alone at ss_cold (Gear) showed the cause. While idle, the summing node ran into an 80 kohm dump that sat at 0.41 V, and the steering switch, with little gate drive at 1.08 V and -40 C, lifted the summing node to 0.57 V. The trim ladder's outputs then sat in triode with their channels full. When a ramp started the summing node fell to C2's 0 V, and the ladder gave its channel charge back through the bits over about 1 us: I2 read 3.52 uA 50 ns into the ramp, 2.91 uA at 200 ns, 2.62 uA at 500 ns and 2.54 uA at 1 us. The idle current, the off bits and the ladder's terminator now run straight to VSS, where C2 starts every ramp. I2 then reads 2.532 uA from the first ns, and its dc value changes by less than 0.01 % between 0 and 0.3 V on C2 at ss_cold and tt.

## Stretch factor drifted with supply through VBC

With the leakage gone, the drift bench at ff_hot still read -1.21 % at 1.08 V and -40 C. A probe of one two-period residue showed VBC rising by 28 mV while C1 charged: the I1 cascode's gate-drain capacitance couples the 0.35 V swing of its drain into VBC, whose only drive is a 2.5 uA diode. The cascode's source followed, and the I1 source below it, in triode at 1.08 V, lost current as the residue went on. tdc_bias now holds about 6 pF of PMOS gate between VBC and VDD, and VBC then moves by 0.5 mV. The same bench read -0.95 % at 1.08 V and -40 C and +0.41 % at 1.32 V and 85 C, so the row is still missed.

With the comparator's inputs driven from C1 and C2 by ideal buffers as well (a diagnostic deck only), the drift read -0.53 %, and C1 still charged 0.4 % slower in the second period of a residue than in the first at 1.08 V and -40 C, against 0.2 % at 1.2 V and 27 C. The suspect for what remains, not yet tested, is the I1 cascode's drain junction. It sits on the node that follows C1 during a residue, its capacitance changes with that node's voltage and with the supply on its well, so it would take a share of I1 that changes with both. A smaller steered node, or a well tied to the cascode's source, would test it.

## Comparator with sampled inputs withdrawn

To cut the kickback, each comparator input was fed through an NMOS switch onto one cap_cmim unit, with eight more units on C2 to keep C2/C1 at 8, and the switches opened before the tail turned on. The kick on C1 fell from 28.5 to 0.87 mV and the first trip read 724.5804 and 724.5810 ns at step limits of 10 ns and 1 ns. In its first mismatch sample the offset moved from -4.51 mV at 1.2 V and 27 C to -2.56 mV at 1.08 V and -40 C and to -2.22 mV at V1 = 0.31 V, against a budget near 0.3 mV, and its bench did not yet print its figures. The change of architecture also wanted a plan review, the channel ten capacitor units larger and a new noise term, so the StrongARM with direct inputs stays for now.

## Extracted channel four times slower to simulate

The extracted channel (1,396 fF of wiring in coupling capacitors) took 441 s for the 2.44 us channel testbench at tt, against 105 s for the schematic. With ngspice's KLU solver the first 300 ns took 0.69 of the time, and the drift bench's full runs took 207 to 227 s, while on the schematic KLU was slower than the default solver. KLU also breaks .noise, so it is set only in the configuration of the extracted channel's drift record. The six drift runs at three corners still need about 65 CPU-minutes, more than CI can hold, so the extracted drift is a recorded run.

## Timestep too small from the poly dump resistor

With Gear, the stretch bench at sf still stopped with "timestep too small" at vbp, 704 ns into the run. The log showed the OSDI warning that the interpolator's rppd dump resistor sat beyond its model's vmax. The same deck, with that resistor replaced by an ideal 10 kohm resistor, ran to its end. This is the second poly resistor whose model stopped transients here (the first sat at the bias pin). The dump load is now an NMOS in triode with its gate on VDD (W = 1 um, L = 2.5 um), which holds the idle cascode drain between 0.10 and 0.31 V over the corners.

## Drawn wiring lowered K by 6 %

The first extraction of the drawn channel put 45 fF of wiring on C1, 61 fF on the steered I1 node and 130 fF on C2, against the schematic's estimates of 12 fF and 25 fF. With those values in the schematic benches, K at the default code fell from 61.3 to 57.7 at tt, just above the 57.6 that the trim range allows. I1 now has 126 source fingers (21.4 uA) in place of 118, which brought K back to 61.3 at tt, 60.6 at ss_cold and 61.5 at ff_hot. The schematic benches take the channel's wiring from benches/channel_wiring.sp, rounded from the extraction.

## Steered I1 node took a share of I1 as C1 rose

After the leakage and VBC repairs the drift bench still read -1.20 % at 1.08 V and -40 C at tt. A probe of the channel bench there showed the 1 um NMOS switch between the steered node and C1 dropping 16.7 mV at the start of a two-period residue and 49.3 mV at its end (14.6 and 27.6 mV at 1.2 V and 27 C). The steered node, about 120 fF of cascode drain, switch and wiring, therefore rose faster than C1, and its charging current took up to 0.8 % of I1, more at low supply and cold. The same node also carried the dump's 0.17 V into C1 at the start of each residue, which set the offset theta at 6 counts.

Three repairs were tried at tt with the drift bench:

| Steering | 1.08 V, -40 C | 1.32 V, -40 C | 1.32 V, 85 C | theta |
|---|---|---|---|---|
| NMOS 1 um, dump held near 0 V | -1.20 % | 0.00 % | +0.46 % | 0.3 count |
| NMOS 4 um | +0.79 % | -1.17 % | -1.22 % | |
| NMOS 2 um with a 1 um dummy on C1 | -0.36 % | -0.71 % | -0.53 % | |
| PMOS pair in saturation | -0.49 % | -0.59 % | +0.23 % | |

A wider NMOS cut the drop but its channel charge, which depends on V1 and on the supply, went into C1 when it opened, and a dummy cancelled only part of it. The steering pair is now two PMOS with their gates on VSS when on, in saturation, so the steered node stays one VSG above VSS whichever side conducts and C1 takes all of I1. K at the default code rose from 61.7 to 66.0 at tt, because I1 no longer charges the steered node, and the chosen code moved from 19 to 36 (drift bench runs at tt on 2026-12-23).

## Comparator coupled the ramp into the held C1

With the PMOS steering, C1 still moved while it held: by 0.13 mV over the one-period ramp and 1.06 mV over the two-period ramp at 1.2 V and 27 C, and by 0.65 and 1.31 mV at 1.08 V and -40 C. In reset the comparator's tail node X floated one VSG above the lower input, so as the C2 ramp rose it lifted X, and X reached C1 through the input device's gate. With X reset to VSS the movement changed sign and shrank, but it still differed between corners (-0.28 mV over the two ramps at 1.2 V and 27 C, +0.09 mV at 1.08 V and -40 C, +0.29 mV at 1.32 V and 85 C), and the drift read +0.26 % at 1.08 V and -40 C and +0.35 % at 1.32 V and 85 C. The likely carriers are the gate current that the kit's PSP model passes through the 2.2 nm oxide and the pair's gate charge at every evaluation; the two were not separated. Halving the pair to 2.5 um2 a side gave +0.03 % at 1.08 V and -40 C, +0.10 % at 1.08 V and 85 C, -0.11 % at 1.32 V and -40 C and +0.14 % at 1.32 V and 85 C, within the row's 0.3 %. The noise bench's jitter at tt read 0.132 LSB after it, against 0.124 LSB in the run of .ci/run on commit f920181.

## Timestep too small at vbp, again

With the new steering, the drift bench at 1.32 V and -40 C stopped with timestep too small at vbp, 723.981 ns into the run. The stop came at the same instant with Gear of order 2, gmin 1e-10, xmu 0.45, vntol 10 uV and abstol 10 pA. It did not come with reltol 1e-4, with trapezoidal integration, or with abstol 0.1 nA. The channel bench now sets abstol to 0.1 nA. That is a twenty-fourth of reltol's share of I2 (2.4 nA). The leakage deck, whose currents are pA, keeps the default. After the unit current was lowered, a run at ff, 1.2 V and 27 C stopped at vbp once more, 2.23 us in, even with abstol at 0.1 nA. It finished with an ideal 5 pF from vbp to VSS or to VDDA, and with abstol at 1 nA, but a 6 pF PMOS decap from VBP to VDD did not cure a stretch run at ss_cold (sample 11) that stopped at vbp. That run finished with the spare source finger taken away, whose drain sat on VDD at vds = 0 with its gate on vbp, and also with both decaps replaced by ideal capacitors. The VBP decap is gone, and the spare finger is now I1's 127th (16.1 uA).

Even so, 5 of 16 stretch mismatch runs at ss_cold then stopped, at vbp, pdo or the clock node of a front-end flip-flop, between 0.62 and 2.26 us. The five were run again with one change each:

| Change | Finished | CPU a run |
|---|---|---|
| none | 0 of 5 | |
| trtol 1 | 5 of 5 | 196 to 209 s |
| reltol 5e-4 | 5 of 5 | 132 to 157 s |
| 100 Gohm from every node to ground | 5 of 5 | 111 to 123 s |
| step limit 1 ns (`.tran 1n`) | 5 of 5 | 106 to 116 s |
| step limit 1 ns, output grid 10 ns (`.tran 10n 2440n 0 1n`) | 4 of 5 | |

The 1 ns output grid would put the comparator's evaluation halves, with their kick, into the record that the stretch deck reads once a period, so the channel bench now sets the 100 Gohm shunt (`rshunt`). It draws 2.5 pA from C1 at the top of its range, an eightieth of C1's leakage budget. A 1 Tohm shunt had not cured an earlier stop at ff_hot.

The shunt did not end the stops either: in the next run of signoff, 3 other stretch runs of the 48 stopped at vbp (ss_cold samples 4, 12 and 15), and the drift bench's run at tt, 1.32 V and -40 C stopped at vbp. Run again by hand at reltol 5e-4, the three stretch runs finished, with K of 67.27, 67.06 and 66.93 in the same order. A deck that ran a stopped transient once more at reltol 5e-4 was tried in a run of `.ci/run` on commit 5e9231e. It was taken back, because signoff voids a run whose log holds a stop, and so does the project's own log check in tools/tdcrun.py, even when the second transient reaches its end. The cause of the stops is still not known, and stretch_mismatch stands in the pending list as not measured.

## Trim step over 0.6 % at the MSB

trim_step read 0.6025 % at ss_cold sample 13, at the step from code 31 to 32, against an ideal 1/239 = 0.42 %. The ladder's MSB split carried the mismatch. With every ladder device doubled to two fingers of 4/8 (twice the area at the same density), the same 16 samples at ss_cold gave at most 0.587 %; with a unit of 4/16 (twice the area at twice the density) they gave at most 0.513 %, at sample 6. The 4/8 pair was dropped for the reason in the next entry. The channel grew from 187 x 174 to 195 x 184 um, because the ladder now takes two rows with a well tap beside every device, as the latch-up rule requires.

## Ramp source out of headroom at ff, 1.08 V and 85 C

With the steering and comparator repairs the drift bench met the row at tt (worst +0.14 %) and nearly at ss_cold (-0.35 % at 1.08 V and 85 C), but read +1.50 % at ff_hot, 1.08 V and 85 C. C1 and C2 reached 0.34 V at the longest calibration residue, and at that corner the m-2m ladder's lowest node sat at 0.34 V, so its LSB legs left saturation as C2 rose: the C2 slope fell 3.9 % over the last part of the two-period ramp, against 0.9 % at 1.2 V and 27 C. The ladder of two 4/8 fingers, at half the density, had lowered every node by about 45 mV. A ladder unit of 4/16 raised the nodes by about 100 mV and gave +0.69 % there. The unit current then went from 169.5 to 126.6 nA (79 reference fingers in place of 59), which brings C1's swing down to 0.25 V; I1 is 16.0 uA and K is unchanged, since every current scales together.

## ngspice ran two threads a run

The whole-circuit deck and the stretch, trim and noise decks did not set num_threads, so ngspice ran its device evaluation on two threads. A 0.4 us whole-circuit run took 55 CPU-seconds in 29 s of wall time on two threads, against 41 CPU-seconds in 41 s on one. The benches run several simulations at once, so the second thread only added CPU time, and every deck now sets one thread, as the project's rules ask. In the next run of signoff on all benches the whole-circuit benches' CPU time did not fall (the conversion bench took 48 to 56 CPU-minutes a corner, against 44 to 51 before), so the saving seen alone does not hold when the machine is full.

## Misses that the run of .ci/run on commit f920181 exposed

These three were open after that run; the entries above on the steered node, the trim step and the stops at vbp give what was done about each, and the pending list what is still open.

- conversion_time read 1.412 us at tt and ff_hot against 1.4 us. The held offset theta grew from 4.2 to 7.8 counts once the channel's wiring went into the schematic. The likely cause, not yet tested, is the 61 fF on the steered I1 node, which carries the dump's 0.17 V into C1 at the start of every residue.
- trim_step read 0.6025 % at ss_cold sample 13 against 0.6 %. It appeared once the trim bench ran at the corner's 1.08 V (see the entry on the corner supply above).
- 4 of 48 stretch mismatch runs still stop with timestep too small, at vbp or at the clock node inside the calibration flip-flop. The stops come at the same time with a tighter abstol and with a 1 Tohm shunt on every node, so they are not chance. Their cause is not found.

## Timestep too small: the named node is only the first on ngspice's list

The stops reported at vbp, and earlier at ibias, xbias.nref, pdo or a flip-flop's clock, did not come from those nodes. With `set ngdebug` the stopped stretch runs printed "non-convergence, node vbp is nan" at every retry down to a step of 1.25e-20 s: the whole solution had become NaN, and ngspice names the first node of its list that fails its test (vbp in the channel testbench, ibias in the whole circuit). vbp itself stayed at its level to 10 uV. The kit's PSP transistors are OSDI models, which ngspice evaluates at the previous Newton iterate, so once one iterate is NaN every retry starts from it. Seven of eight stops came while a comparator latched, 1.4 to 2.9 ns after a rising clock edge, and one on the first step after a clock breakpoint. At the default truncation tolerance (trtol 7) the latch's difference |OP - ON| grew by up to e^3.6 within one accepted step. Where the first NaN arises was not found. An isolated RC node with no electrical effect let three stopped samples finish, so any change to the step sequence moves which runs stop, and this is why each earlier cure (a 5 pF capacitor, abstol, the shunt) held only for some runs.

| Setting, Gear, static pins from sources | Runs | Stopped | CPU a finished run |
|---|---|---|---|
| abstol 0.1 nA, 100 Gohm shunt (buffered pins) | 17 at ss_cold | 3 | 139 to 172 s |
| no abstol, no shunt | 11 | 1 | 148 to 186 s |
| reltol 5e-4, no abstol, no shunt | 14 | 1, and one failed operating point | 186 to 237 s |
| abstol 0.1 nA, 100 Gohm shunt | 51 | 3 | 132 to 148 s |
| the same with trtol 1 | the 6 stopped runs above | 0 | 272 to 380 s, 7 runs at once |

A tighter reltol or chgtol and a breakpoint every 150 ps during evaluation narrowed the latch's growth per step but did not remove it, and moved K by 0.2 to 0.4 %. Without the shunt the operating point of a mismatch sample at ss_cold failed, because the inner nodes of off stacks in the kit cells have almost no dc conductance at -40 C, so the shunt stays. ngspice lowers trtol to 1 for every deck that holds an XSPICE device, so the whole circuit has always run at 1. The channel decks now set trtol 1 too, which costs about twice the CPU of a run at 7; the comparison over all 48 stretch samples is in the next entry.

## The co-simulation was not what doubled a whole-circuit run

A review had found that a 0.6 us idle whole-circuit run took about twice the CPU with the logic in d_cosim as with the logic's idle levels from DC sources, and took that as the cost of the co-simulation. It was the truncation tolerance: ngspice sets trtol to 1 for every deck with an XSPICE device and leaves it at 7 otherwise. Side by side at tt (0.6 us idle, one thread each):

| Deck | trtol | CPU | Time points |
|---|---|---|---|
| logic from DC sources | 7 | 51.4 s | 3,047 |
| logic from DC sources | 1 | 86.9 s | 5,861 |
| d_cosim with Icarus, earlier testbench | 1 | 102.7 s | 5,913 |
| d_cosim with Icarus, bridges on the logic's nets only, trim levels from sources | 1 | 92.1 s | 5,896 |
| d_cosim with the logic built by Verilator | 1 | 98.4 s | 5,913 |
| d_cosim with Icarus, xtrtol 7 | 7 | 49.0 s | 3,082 |

The co-simulation itself adds about 6 to 18 %, and the present testbench, which bridges only the logic's own nets and takes the trim levels from sources, saves 10 % of an idle run and 5 % of a 2.5 us calibration (633.5 against 665.7 CPU-s, the same counts, K within 0.003 %). Raising the tolerance again (xtrtol) would halve the run, but the calibration then read K 0.24 % higher at xtrtol 2, and 0.64 % higher with a one-period count 5 lower at 7, so the whole circuit stays at trtol 1 and a whole-circuit microsecond costs about 250 CPU-s at tt while both channels ramp.

KLU was tried last, side by side on a quiet machine on 2026-12-23: the same 0.6 us idle run at tt took 48 CPU-s with `.options klu` and 47 s with Sparse 1.3 (3,581 rows each; both at ngspice's default trapezoidal integration, since that sitting's header lacked the Gear option, and neither is comparable with the table above, which ran beside other loads). The channel's stretch deck shows why: with `rusage all` its matrix load, the transistors' evaluation, took 164 of 176 s, and factor and solve under 4 %. What is left of a whole-circuit microsecond is the evaluation of the kit's PSP transistors at trtol 1's time points, so no lever of the co-simulation reaches the 40 % asked for.

The same sitting ran the stretch deck at tt without mismatch at three truncation tolerances, three at once:

| trtol | CPU | Accepted time points | Stretch factor |
|---|---|---|---|
| 1 | 176.6 s | 27,112 | 67.09729 |
| 3 | 118.7 s | 19,231 | 67.10306 |
| 7 | 107.2 s | 14,629 | 67.09728 |

At this sample trtol 7 read the same factor to 1e-7 and trtol 3 read it 0.009 % higher, but trtol 7 stops some mismatch samples (the table in the entry above).

trtol 3 was then run over the stretch samples on 2026-12-24 (`signoff sim -j 3 signoff/tdc.toml stretch` in a copy of commit 8219068 with benches/channel_tb.sp at trtol 3). Of the three corners and the first 15 samples at tt, samples 4 and 9 stopped with timestep too small at vbp (at 0.734 and 2.284 us), and the others took 107 to 140 CPU-s a run against about 160 s at trtol 1. The run was stopped there, and the channel decks stay at trtol 1 with the whole circuit.

## Extracted drift run shortened by merging fingers

The drift bench on the extracted channel took 270 to 316 CPU-s a run at tt with KLU, and 1,776 CPU-s a corner. Magic writes each of the 127 I1 and 126 cascode fingers as a device of its own, and device evaluation took 137 of 157 s of a run. A run stopped 180 ns earlier, after the last crossing, had 6 % fewer time points but took the same CPU, because idle points converge in few iterations. The bench now merges exactly parallel fingers of one size into one kit device with m, keeping the summed junction areas, which cut a run from 320 to 173 CPU-s at trtol 7. The merged netlist's operating point matched the separate one's to 3 nV, but its drift at 1.32 V and 85 C read +0.110 % against -0.013 %, and a 10 % change of reltol moved K there by 0.076 % on the separate netlist alone, so about 0.1 % of the drift figure is the solver's. A mismatch sample keeps the fingers apart, because copies made with m share one draw.

## Supply bench over 10 CPU-minutes

The supply bench's one simulation, with the logic as 642 kit cells (about 29,000 equations), took 1,090 CPU-s at tt. KLU failed its operating point until the direct attempt was skipped (noopiter), which ends in gmin stepping either way, and then took 765 CPU-s with the same 1,707 time points, the matrix factor time falling from 204 to 32 s. The 47 buffers that read the result word were removed, since those outputs hold still through the window. Device evaluation takes 625 of the 765 s, so the run stays over the 10-minute aim.

In the three runs of `.ci/run` on 2026-12-23 (ab6b82a, 206970e and 55e3fa8, 8 cores) the same simulation took 8.3, 8.6 and 7.6 CPU-minutes, inside the 10-minute aim, so it has left the pending list. The 765 CPU-s above were measured with another run beside it, and a run's CPU time grows with the machine's load.

## Flow figures that could have read as met

Two ways for the flow script to pass a failing layout were found before it was committed. A slack printed with `%g` can come out as `-2.1e-05`, and one rounded to four decimals as `-0.0000`, which passes a minimum of 0, so slacks are printed with six fixed decimals. The router's DRC report is empty when no violation is left, and its entries begin with two spaces ("  violation type:"), so a count anchored at the line's start would read 0 on a report full of violations. The script counts entries after any leading space and fails unless the count equals the last violation count in the detailed router's log. It also empties build/flow first, because the stock flow keeps earlier results and a stale route would hide a change to the RTL.

## Comparator trip point moves with V1, supply and temperature

The comparator bench (benches/comparator.py) finds the trip point of C2 against a held C1 by bisection, one evaluation a probe, on the interpolator's capacitors with the channel's wire loads and the clock through a kit buffer and the front end's and3 gate. It also reads the net charge that one evaluation leaves on C1 and C2. The run `signoff sim -j 3 signoff/tdc.toml comparator --corner tt,ss_cold,ff_hot --samples 16` on the schematic gave:

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| trip point at V1 = 0.15 V, no mismatch | 3.805 mV | 3.194 mV | 4.612 mV | |
| change to V1 = 0.31 and 0.34 V | 0.203, 0.241 mV | 0.163, 0.181 mV | 0.162, 0.200 mV | 0.1 mV |
| trip point, mean +- 3 sigma of 16 samples | 3.03 +- 6.62 mV | 2.55 +- 5.01 mV | 3.48 +- 8.53 mV | 5 mV |
| largest change to a supply and temperature extreme, mean +- 3 sigma | -0.03 +- 2.24 mV | -0.06 +- 2.09 mV | 0.18 +- 2.79 mV | 0.25 mV |
| net kick on C1 an evaluation, V1 = 0.15 to 0.34 V | 0.12 to 0.33 uV | -0.004 to 0.021 uV | 1.34 to 2.57 uV | 0.42 uV |
| net kick on C2 an evaluation | 0.017 to 0.045 uV | 0 to 0.003 uV | 0.18 to 0.35 uV | 0.42 uV |

Only the net kick on C2 is met. The systematic trip point of 3 to 5 mV most likely comes from the kick: an evaluation lifts the 1.3 pF C1 about five times as far as the 10.4 pF C2, and the input pair decides while both move. How far C1 is lifted depends on the pair's gate charge, and so on V1, which is likely what moves the trip point by 0.2 mV over V1. The mismatch drift of up to 1.4 mV in single samples is larger than the input pair's own share would suggest. The latch devices (W/L = 1/0.3 um, about 7 mV of threshold mismatch a device for the NMOS) are referred to the input through the pair's gain during integration, and that gain changes with supply and temperature. Neither cause has been separated by a run. At ff_hot the net charge on C1 grows tenfold, most likely the thin-oxide gate current of the input device while its channel is on.

A larger latch was tried on 2026-12-24 in a copy of commit 173e7a8: the four latch devices at W/L = 4/0.6 um in two fingers in place of 1/0.3 um (eight times the area, so about a third of the threshold mismatch). `signoff sim -j 4 signoff/tdc.toml comparator --corner tt` read the trip point at -4.44 to 11.67 mV (mean +-3 sigma), the change over V1 at 0.203 and 0.222 mV, and the change to an extreme at -2.48 to 3.25 mV, no better than the small latch, while the net kick on C1 fell to 0.09 to 0.22 uV. So the latch is not the main carrier of the drift, and the circuit was left as it was.

Two more changes were run the same way at tt on 2026-12-24, each in its own copy of commit 704a3d4:

| Change | Trip point, no mismatch | Trip point, mean +-3 sigma | Change over V1 | Change to an extreme, mean +-3 sigma | Net kick on C1 |
|---|---|---|---|---|---|
| as drawn (run of `.ci/run` on 100fe6b) | 3.81 mV | -3.59 to 9.65 mV | 0.203, 0.241 mV | -2.27 to 2.21 mV | 0.12 to 0.33 uV |
| latch 4/0.6 um in two fingers | 3.89 mV | -4.44 to 11.67 mV | 0.203, 0.222 mV | -2.48 to 3.25 mV | 0.09 to 0.22 uV |
| input pair 20/0.5 um in eight fingers, four times the area | 8.99 mV | not measured: 4 of 16 samples ran past the bisection's bracket | 0.283, 0.301 mV | not measured | 0.17 to 0.56 uV |
| P and Q loads three times larger (9/1 um in three fingers) | 3.84 mV | -2.45 to 8.86 mV | 0.163, 0.181 mV | -1.87 to 1.91 mV | 0.04 to 0.17 uV |

The larger pair lifts C1 further at each evaluation, so its systematic trip point doubles. The larger loads lengthen the integration and lower every figure a little, but the drift stays near eight times its 0.25 mV limit. A dynamic pair's offset holds its threshold mismatch plus its current-factor mismatch times half its overdrive, and that overdrive changes with supply and temperature, so no sizing of this comparator reaches the limit. The cure is an architecture change (a preamplifier at a fixed gm/Id ahead of the latch, or offset storage), which needs a plan review, and none of the three changes was taken.

Nothing else has been changed in the circuit yet. The sampled-input comparator withdrawn earlier moved its offset by about 2 mV with supply, temperature and V1 in its one sample, so it is not the cure. A longer latch, or a preamplifier in front of the latch, would lower the latch's share and the kick. Each costs noise budget or power, and both need a plan review.

Two things were checked on the bench itself, in an early version that set the plates by initial condition. Three tolerance sets (reltol 1e-3, 1e-4 and 1e-5) bracketed the trip point at tt within the same 3.805 to 3.813 mV, so the bisection runs at the project's tolerance. The net kick needs reltol 1e-5: a held C1 lost 10 uV an evaluation at reltol 1e-3, 0.45 uV at 1e-4 and gained 0.28 uV at 1e-5, the same as with tighter charge and voltage tolerances (reltol 1e-6 stopped with timestep too small). Each probe is one evaluation from the reset state, because every inner node and the tail are reset each cycle. It has not been compared with an evaluation that follows others on a ramp. The channel decks run at reltol 1e-3, so their ramps may carry a solver drift of C1 of this kind. The stretch deck's K moved by 0.05 % between reltol 1e-3 and 1e-4 (the solver entry above), far less than 10 uV an evaluation would give, so this was not followed further.

The bench took 624 CPU-s at all three corners with 16 samples (3 jobs at a time beside other work): 32 s for each run without mismatch, and 164, 176 and 188 s for the 16 samples at tt, ss_cold and ff_hot. About 40 % of each probe is its operating point, which ngspice reaches only through gmin stepping.

## Looser solver settings and a smoother clock against the cost of a run

Five more levers were run on 2026-12-24 against the stretch deck, at tt except trtol 7, which ran at all three corners (copies of commit d66d7cd, mismatch samples by their signoff seeds, up to ten runs at once on the 8-core machine) and one whole-circuit calibration at code 28 (tools/tdcrun.py's calibration deck, run outside signoff with the stretch bench's tt header). The reference for K is the same deck at trtol 0.3 and reltol 3e-4, which took about 265 CPU-s a run.

| Setting | Runs | Stopped | CPU a run | K against trtol 1 | K against the reference |
|---|---|---|---|---|---|
| trtol 1 (as committed) | 17 at tt | 0 | 135 to 167 s | | -0.28 to +0.07 % (samples 0, 1, 2, 3 and 5) |
| trtol 7 | all 51 | 2 (ss_cold samples 6 and 14, at 1.78 and 1.54 us) | 73 to 88 s | -0.07 to +0.32 % (tt) | +0.02 to +0.07 % (samples 0, 1, 2, 3 and 5) |
| trtol 1, chgtol 1e-13 | 5 at tt | 0 | 72 to 99 s | -0.02 to +0.32 % | -0.02 to +0.05 % (samples 0, 1, 2 and 5) |
| trtol 1, vntol 10 uV | 3 at tt | 0 | 151 to 155 s | -0.22 to -0.12 % | |
| clock from a sine source, no breakpoints | 2 at tt | 0 | 120 and 133 s | +0.17 and +0.38 % | +0.24 and +0.10 % |
| clock from a tanh of a sine, 80 ps edges, no breakpoints | 2 at tt | 2 (at 0.74 and 0.43 us) | | | |

Sample 0 is the run without mismatch, and the reference run of sample 4 stopped at 62.5 ns. The tightest settings (the reference, trtol 1 with reltol 1e-4, trtol 1 with chgtol 1e-15) agree on sample 5 within 0.04 % and on sample 0 within 0.03 %, and trtol 0.3 at reltol 1e-3 read sample 0 0.10 % below the reference. So K from the ramps carries a solver spread of 0.05 to 0.1 % even at tight settings, and up to 0.28 % at the committed one (sample 5 at tt read 66.899 against 67.086). This is the same order as the drift row's margin, and it is the likely carrier of the 0.1 % of the extracted drift that the entry on merged fingers ascribes to the solver.

A looser charge tolerance reads K from the ramps as well as the committed setting, but it breaks the comparator's decisions. The whole-circuit calibration at code 28 with chgtol 1e-13 took 166 CPU-s against 298 s, and counted 61 and 137 where the committed setting counts 68 and 135. Its C1 and C2 ramps matched the committed run's to 0.3 mV, so the comparator tripped about seven periods, 12 mV, before the ramps crossed. This is the count five lower that xtrtol 7 gave (the co-simulation entry above). The latch's decision from a few mV needs short steps while it integrates and regenerates, and the channel decks cannot show this because their K is read from the ramps.

The two clocks without breakpoints test where the time points go. With the pulse source every edge is a breakpoint, after which ngspice restarts with a short step of order one. A sine into the same 50 ohm and clock buffer cut the time points from 27,112 to 16,862, but its slower input edge changed what the buffered clock does to the channel, and K moved by more than the solver's spread. A tanh of a sine keeps the pulse's 80 ps edges without breakpoints, and both runs then stopped with timestep too small, at 0.74 and 0.43 us, after only 4,371 and 3,508 time points. Where in the circuit these two stops arose was not probed. So the breakpoints at the clock edges are what hold the latch's steps short at the committed tolerance, and every lever that lengthens those steps either stops runs or moves decisions. None of the five was taken.

## Comparator offset drift with a preamplifier

The bare StrongARM's trip point moved by 2.2 to 2.8 mV at 3 sigma between 1.2 V and 27 C and the supply and temperature extremes (entry above). A two-stage PMOS preamplifier at a fixed current from VBP now sits ahead of the latch. Each stage's pair runs in weak inversion, so its gain is the load drop over n kT/q, and rppd loads hold the stage delay. All runs below are `signoff sim signoff/tdc.toml comparator --corner C` with 16 mismatch samples on the schematic, on the working tree of 2026-12-24 with the unit source at 126.6 nA. Drift is given as sigma of the largest change of the trip point to an extreme, in mV and in counts of the circuit's own ramp step at 3 sigma.

| Design | Corner | Drift sigma | Drift at 3 sigma | Other |
|---|---|---|---|---|
| bare StrongARM (before) | tt | 0.75 mV | 1.25 counts | |
| fallback: bare StrongARM, tail a VBP source of 29 uA | tt | 0.42 mV | 0.77 count | offset 3.87 +- 5.58 mV; latch slow near the trip |
| fallback, tail of 100 uA | tt | 0.80 mV | 1.4 counts | |
| first cut: stages of 24 and 14 units, loads 340 and 380 um | tt | 0.11 mV | 0.19 count | gain 21.9, delay 17.2 ns |
| stages of 18 and 20 units, loads 420 and 530 um, latch pair 20/0.25 um | tt | 0.069 mV | 0.12 count | gain 37, delay 28.9 ns |
| the same | ss_cold | 0.57 mV | | the latch did not resolve within an evaluation at 1.08 V and -40 C; rejected |
| latch pair 10/0.5 um in four fingers, latch tail 3.2/0.2 um (kept) | tt | 0.085 mV | 0.147 count | gain 37.1, delay 27.4 ns |
| the same | ss_cold | 0.069 mV | 0.136 count | gain 63.4, delay 30.4 ns |
| the same | ff_hot | 0.121 mV | 0.186 count | gain 23.7, delay 24.7 ns |

Switching off the mismatch of single devices on three tt samples split the remaining drift into three shares of about 0.04 mV sigma each: the latch's offset over a preamplifier gain that changes by +44 % at -40 C and -27 % at 85 C, the second stage's offset over the first stage's gain, and the first pair's current-factor term, which is proportional to absolute temperature. A stronger latch tail, needed for the latch to resolve at ss_cold, cost drift (0.069 to 0.085 mV sigma at tt), and a larger second-stage pair or a longer load pushed the delay past 33 ns and its change past 0.8 ns. So the kept design misses the row's 0.1 count at 3 sigma by about half at tt and ff_hot, and stays pending. Offset storage around the preamplifier, or a tail current that tracks absolute temperature, are the next steps.

The preamplifier was then drawn into the channel (stages of 18 and 18 units, so that every finger of the shared source row has a point-symmetric partner, and four bent rppd loads), with DRC and LVS clean. On that drawn channel the drift bench (`signoff sim -j 3 signoff/channel.toml drift`, 2026-12-24) read the trimmed K +0.33 % off at tt and +0.36 % off at ff_hot, both at 1.32 V and 85 C, against the specification's 0.3 %, where the schematic with the lumped wiring read -0.10 to +0.06 % at tt. Forcing the trim to code 28 left +0.29 % at tt, and tying the sources' switched cascode gate straight to VBC changed nothing. The same channel with the bare StrongARM in place of the preamplifier read -0.238 to +0.172 % over the three corners. The carrier on the drawn channel is not separated; the preamplifier's outputs couple to C1 and C2 (about 1.5 fF each in the extraction) and its first stage's resistor bodies slow it there, and most likely its input devices' charge at the crossing then moves with temperature, though no run has shown it. The preamplifier was withdrawn, so the bare StrongARM stays in the channel and comparator_offset_drift stays pending; the preamplifier's design and its bench are kept on the branch comparator-preamplifier.

## I1 at 20 uA out of headroom at ss, 1.08 V and 85 C

The specification's I1 of 20 uA was built with the reference diode at 59 units (169.5 nA a unit), I1 at 118 units and C2 at 33 units, which gave K = 64.26 at code 28 at tt and the trim rows at all three corners. C1 then reaches 0.29 V at the two-period residue at tt. An operating point with C1 and C2 held at 0.34 V showed the I1 cascode 104 mV short of Vdsat + 50 mV at ss, 1.08 V and 85 C, and the I1 steering switch 71 mV short at ff, 1.08 V and 85 C; wider cascodes only moved the shortfall to the source. The drift bench on the schematic with the channel's wiring (`signoff sim -j 3 records/drift_mismatch.toml drift --samples 0`, 2026-12-24) then read the trimmed K at ss_cold 0.36 % low at 1.08 V and 85 C, past the specification's 0.3 %, and its run at tt, 1.08 V and -40 C stopped with timestep too small at vbp.

Fix: the reference diode is back at 79 units (126.6 nA), so I1 is 14.9 uA and C1 reaches 0.21 V at tt, with the same finger ratios and so nearly the same K (64.05 at code 28 at tt with the preamplifier's input on C1). The lower current lowers the ramp step to about 1.76 mV, which raises the comparator's figures against a step and the jitter estimate.

The trim ladder's feed lost its cascode in the same change. With the feed cascode on VBC, the feed, the ladder's span and the lsb legs could not fit under 1.08 V at ff and 85 C with C2 at 0.34 V: the lsb leg was 118 mV short, and I2 at code 63 fell 0.44 % at 0.34 V. The ladder's gates now sit on a node one NMOS Vgs below VBC. A ladder gate raised on a follower with the feed cascode kept left the cascode 189 mV short.

## VBP and VBC pulled off level at wake-up with the sources cut

With I1, the I2 base and the preamplifier tails cut in power-down, the cut sources sit in triode with their whole channel and give part of that charge back through their gates on wake-up. In the analog core alone at tt (logic outputs held by sources, PD high at the operating point), VBP fell 63 mV and I1 was 22 % off 80 ns after PD fell, and still outside 0.1 % 560 ns after it; VBC rose 29 mV as the cascode gates brought their charge from VDDA. Holding the cut source's drain at its running level is not possible, because a source with its gate on VBP and its drain held there conducts I1.

Fix: two charge-balance gates, driven from PD, take the opposite charge on the same edge: about one source unit of PMOS gate on VBP for three cut units, and 71 fingers of 1/0.5 um PMOS gate on VBC. Sizing runs at tt: 160 um2 of gate on VBP left -31 mV and 320 um2 overshot by 6 mV; 100, 112 and 125 units left -8.4, -3.7 and +1.0 mV at 25 ns; on VBC 50, 70 and 90 fingers left +8.3, +1.7 and -4.8 mV. A 92 fF MIM capacitor to the wake node beside a smaller gate was worse at ss_cold and ff_hot, and was not kept. With 121 and 75 units on the earlier source counts, I1 was within 0.1 % 33 ns after PD fell at tt, 248 ns at ss_cold and 383 ns at ff_hot. With the preamplifier's tails counted (114 and 71 units) I1 at tt was within 0.1 % after 34 ns, and within 0.05 % at 100 ns. Without the preamplifier the VBP gate is 89 units, scaled by the cut units and not run again.

## Power-down current over 15 uA

The supply bench with PD held high from the operating point read 16.35 uA at tt (VDDA 15.03 uA, VDDD 1.32 uA) on the working tree of 2026-12-24 with the 20 uA bias. VDDA carries the 10 uA reference, about 3.8 uA in the VBC branch's two legs and 1.0 uA in the two ladder feeds. Halving the VBC branch would bring it under 15 uA, but VBC's headroom and its recovery after wake-up then need a new run, so it stayed pending.

Fix: the VBC branch runs at 4 source units a leg (0.51 uA) in place of 15, and its diode at two fingers of 0.345/8 um. An .op of tdc_core (commit b37b95e against the change, kit corners with no mismatch, PD high, trim 28) read VDDA at 15.46 uA before and 12.62 uA after at tt. VBC came within 1 mV of its earlier level at tt and at ff, 1.08 V and 85 C (0.506 and 0.451 V), where the sources' headroom was sized; it is 6 to 7 mV higher at ss, 1.08 V and both temperature extremes and 4 mV lower at ff, 1.32 V and 85 C. The diode's smaller gm leaves VBC's recovery after wake-up about four times slower, so the wake-up row judges it at every corner.

## Edge charge of a residue

A probe of the interpolator with the front end's steering drivers, its comparator unclocked and the channel's wire loads (20 uA design, ss, residues of 2.5 to 25 ns at reltol 1e-4) read V1 against the residue. The step V1(20 ns) - V1(10 ns) over I1 moved by at most 0.03 % between 1.2 V and 27 C and 1.08 V and -40 C, and by 0.11 % at 1.08 V and 85 C, where the I1 cascode was squeezed. The intercept, the charge of the residue's two edges, was -4.5 to -7.2 fC; it moved by about 2 fC between 1.08 and 1.32 V but hardly with V1, so it enters theta and not K. Releasing C1's reset 5 ns before the steering turns on moved the step by 0.014 %. C1 drooped by 0.005 to 0.013 mV/us with the comparator idle, and by 0.32 to 0.39 mV/us while the comparator was clocked in the channel. In the channel decks the step fell 0.153 % from 1.2 V and 27 C to 1.08 V and -40 C where the interpolator alone fell 0.034 %, so the rest comes from outside the interpolator, most likely the comparator's input while it is clocked; this has not been separated by a run, and no mend was kept.

## Stretch runs stopped at ss_cold with the K = 64 channel

In the run of .ci/run on e47d663 mismatch sample 2 of the stretch bench at ss_cold stopped with timestep too small at 634.2 ns, named at vbp; `signoff sim signoff/tdc.toml stretch --corner ss_cold` stopped it at the same time, and it was the only stop of 17. A copy of the run that saved every node showed the comparator 1.7 ns into an evaluation with C2 3.5 mV under C1: P and Q rising together, OP and ON both between -35 and +16 mV, and the step growing 0.04, 0.06, 0.1, 0.18 and 0.37 ns as the latch began to regenerate, before the stop (the mechanism of the entry on the named node above). The same run with its stop time cut to 634.3 ns, and so a different step sequence, went through. A largest step of 0.2 ns let sample 2 finish, but in the run of .ci/run on 358b83e (the VBC branch at 4 units) the run without mismatch at ss_cold then stopped at 635.0 ns, again within an evaluation just before the one-period crossing.

| Run, setting | Finished | K | CPU |
|---|---|---|---|
| sample 2, e47d663, committed (.tran 10n 2440n) | no, 634.2 ns | | |
| sample 2, e47d663, largest step 0.2 ns | yes | 63.347 | 226 s |
| sample 2, e47d663, largest step 0.1 ns | yes | 63.314 | 240 s |
| sample 2, e47d663, reltol 5e-4 | yes | 63.299 | 256 s |
| no mismatch, 358b83e, largest step 0.2 ns | no, 635.0 ns | | |
| no mismatch, 358b83e, largest step 0.1 ns | yes | 63.591 | 251 s |
| no mismatch, 358b83e, largest step 50 ps | yes | 63.462 | 356 s |
| no mismatch, 358b83e, trtol 0.5 | yes | 63.510 | 277 s |
| no mismatch, 358b83e, trtol 0.5 and largest step 0.2 ns | yes | 63.511 | 293 s |
| no mismatch, 358b83e, reltol 1e-4 | yes | 63.652 | 512 s |
| no mismatch, 358b83e, trapezoidal, largest step 0.2 ns | yes | 63.635 | 201 s |

The runs on 358b83e shared the machine with up to 20 other processes, so their CPU reads higher than a quiet machine gives. Samples 1, 3 and 5 and the run without mismatch at ss_cold took 193 to 224 CPU-s at the committed setting on e47d663. The latch's regeneration time constant is about 65 ps (estimated from its node capacitance and gm), and a step much longer than that as the latch leaves a near tie is where the runs stopped. Fix: the stretch deck limits its step to 50 ps. K across these settings spans 0.3 %, the solver spread that the entry on looser settings found, and 50 ps reads at its low end.

The step limit made every stretch run take about 61,600 time points, where trtol 1 alone takes about 26,400, and in the run of `.ci/run` on 0071e65 the bench's 51 runs took 460.7 CPU-minutes, the largest share of CI. Since 62d061f the deck runs at trtol 0.5 with no step limit, which keeps the step short wherever the latch moves and lets it grow where nothing does; the nominal run at tt took 32,794 time points to 2.44 us. The 50 ps figures below are those of the run on 0071e65, and the trtol 0.5 figures come from copies of its run folders, run on the morning of 2026-12-26 beside up to six other ngspice processes:

| Run | CPU, 50 ps | CPU, trtol 0.5 | K, 50 ps | K, trtol 0.5 |
|---|---|---|---|---|
| tt | 557.6 s | 425.7 s | 62.479 | 62.643 |
| ss_cold | 552.7 s | 485.6 s | 62.629 | 62.645 |
| ff_hot | 555.3 s | 414.9 s | 62.280 | 62.304 |
| ss_cold sample 2 | 505.3 s | 466.8 s | 62.342 | 62.436 |
| ss_cold sample 6 | 502.8 s | 512.4 s | 62.772 | 62.873 |
| ss_cold sample 14 | 571.1 s | 499.4 s | 62.840 | 62.939 |
| tt sample 11 | 518.5 s | 463.4 s | 62.184 | 62.375 |

That is 13 % less CPU on average, and K moves by +0.03 to +0.31 %, within the solver's spread. Samples 2, 6 and 14 are those that stopped at ss_cold under earlier settings. In the run of `.ci/run` on 62d061f all 51 runs went to their end (stretch_mismatch 61.898 to 63.247 at tt, 61.833 to 63.449 at ss_cold and 61.611 to 62.865 at ff_hot). The same commit stops each run at the comparator's trip on the two-period ramp, after the crossing it reads, because the quiet tail still took 73 time points a period against 150 while the comparator ran: the nominal run at tt read the same K, 62.64341, in 7 % less CPU.

## Clock gates without supply in the gate netlist

With the logic's blocks on sg13g2_lgcp_1 clock gates (commit 050e60b), the supply bench on the gate netlist at tt (`signoff sim -j 1 signoff/tdc.toml supply --corner tt`) read VDDD at 1.034 mA while converting and 965.8 uA with PD high, where commit 358b83e read 0.358 mA and 1.32 uA. rtl/synth.tcl adds VDD and VSS to every kit cell with a pattern that expects one space between the instance name and its parenthesis. The clock gates' instance names are escaped identifiers, such as `\counter_gate.gate`, which end in a space of their own, so the pattern missed all four and write_spice left their supply pins on unconnected nodes.

Fix: the pattern admits any run of spaces after the name, and synthesis stops when the number of cells that took the power pins differs from the number of kit cells (commit d3053b6). On 050e60b with that fix the same bench read VDDD at 0.179 mA and 1.31 uA. The routed netlist of the supply bench was never affected, because flow/routed_logic.py takes every cell's pins, VDD and VSS among them, from the kit's subcircuit.

## Trim ladder's top node slow after a short power-down

The settling record at tt (`signoff sim records/settling.toml settling --corner tt`, 2026-12-25, tree of bb2a0c4) is the first run of it on the power-down that cuts I1 and the ramp source's base and steers the trim ladder's outputs to VSS. K repeats within +0.0486 % against 0.05 %, but the start channel's ladder top node n5 reads 1.047 % above its level before power-down 1 us after PD falls, against 0.05 %. n5 is 0.8178 V at the operating point with PD high and 0.8180 V while converting, so its level in a long sleep is right. In a power-down of 1 us that follows a calibration it rises to 0.8295 V over about 0.8 us, and after PD falls it relaxes with a time constant of about 2 us (0.8261 V after 1 us, 0.8201 V after 3.3 us).

Probe: a transient of tdc_core alone (the settling bench's tt header and cells, the core's wiring, the clock running, START, STOP, ARM, CALGO, SYNC and CLR low, code 28), PD high from the operating point, low at 10 ns, high from 2.7 to 3.7 us, 7 us in all (about 8 CPU-minutes, beside a run of `.ci/run`), saving n5, the ladder's gate bias lg, nsk, VBP, VBC, VBCS and the summing node. It repeats the record without any calibration: n5 0.8295 V at 3.69 us, 0.8262 V at 4.7 us and 0.8203 V at 7 us.

| Node | Op, PD high | 2.69 us, awake | 2.71 us | 3.69 us, asleep | 3.71 us | 4.7 us | 7.0 us |
|---|---|---|---|---|---|---|---|
| VBC | 0.5047 | 0.5047 | 0.5290 | 0.5194 | 0.5196 | 0.5133 | 0.5072 |
| lg | 0.2634 | 0.2634 | 0.2644 | 0.2769 | 0.2768 | 0.2730 | 0.2663 |
| n5 | 0.8178 | 0.8177 | 0.8198 | 0.8295 | 0.8295 | 0.8262 | 0.8203 |
| VBP | 0.6085 | 0.6085 | 0.5919 | 0.6082 | 0.6026 | 0.6083 | 0.6085 |

Cause: VBC, which PD's rising edge lifts by 24 mV. The likely carrier is the charge-balance gate xbalc: as PD rises the cascode gates leave VBC through the transmission gate and are pulled to VDDA, but xbalc, sized to give up its channel as the cascodes return on wake-up, forms that channel again on the sleep edge (71 fingers of 1/0.5 um, of the order of 0.1 pC). A run without xbalc, which would separate it from the transmission gate's own charge, has not been made. VBC's 0.5 uA diode restores it with a time constant of about 2.5 us, so after 1 us of sleep it is still 15 mV high. On wake-up the two charges cancel as designed (a 20 mV dip that is gone within 10 ns), and the 15 mV that the sleep edge left remains and decays. The trim ladder's gate bias lg is a follower of VBC, and n5 sits one source-gate voltage above lg, so both carry VBC's step. VBP returns within 0.3 us on both edges. After a long sleep VBC has settled, so the conversion bench, whose runs start from the operating point with PD high, does not see it.

The same record at ff_hot (1.32 V, 85 C, tree of e499aba) read K +0.1336 % after the power-down, against 0.05 %, and the ladder node +0.900 %; at ss_cold (1.08 V, -40 C) K moved -0.0639 % and the ladder node +1.017 %.

Fix: none yet (settling_ladder in the pending list). The charge of the sleep edge has to leave VBC alone: xbalc's channel formed only on the wake edge (for example its plate driven through a one-way path that is released before VBCS is pulled up), or the cascode gates taken off VBC only after xbalc has acted, each to be checked by the same probe and the settling record at all three corners.

## Drawn comparator decided C2 above C1 at its first evaluations

The drawn channel passed DRC, LVS and the extracted drift, yet its comparator decided wrongly. No bench counted its decisions: the drift bench read K from V(C2) − V(C1) sampled in the comparator's reset half, and every bench that counts ran the schematic channel with the wiring of 13 nets and none of the comparator's inner nodes. In the whole macro with both channels taken from the extraction, both one-period calibrations at code 28 counted 0 and the two-period ones 100 at tt, so the production trim picked code 63 and 37.3 ns read +3.28 LSB. The rows decision_k_counts, decision_trip_low and decision_trip_high of the channel configuration were added to show it (`signoff sim signoff/channel.toml drift` and `trip` on the tree of d95f0dc, 2026-12-25): counts of 0 and 100 at tt, 0 and 96 at ss_cold and 0 and 104 at ff_hot, while K from the ramps read 64.9, and with C1 held at 0.1 V and C2 rising 2 mV a period the trip point at or below −150 mV at tt and ff_hot (−34 and −56 mV with C1 at 0.2 V).

Cause: the channel router ordered every channel's tracks and the risers alphabetically, so the comparator's nets ran among the rest of the channel's. The latch node on had 2.29 fF to ckb, the clock inverter's output, against 0.37 fF on op. CKB falls at the start of every evaluation and pulls ON down, so OP wins unless C2 lies far below C1. The latch nodes also carried 31 and 35 fF of wiring, up to 6.5 fF of it to trim bits, and q had 9.7 fF to ramp.

Fix: the comparator is one block of the layout script with a channel of its own between its nmos and pmos rows, drawn as mirror images about the tail's column. The input quad is crossed between the columns either side of the tail, each of on, op, p and q has vss and vdda as its neighbouring tracks, and only c1, c2, ckc, ramp, CMP and the supplies leave the block. Their risers stand left of it, so none crosses its channel. On and op carry 13.5 and 13.7 fF, and ckb's coupling to them is 0.42 and 0.45 fF. The steps to it, each run with `signoff sim` at tt unless named:

| Step | What was seen | Change |
|---|---|---|
| the block alone | trip 0 mV at C1 = 0.1 and 0.2 V, as the schematic in the same deck; counts 64 and 129, CMP 5.6 and 7.6 periods after V(C2) passed V(C1) against 3.5 for the schematic | C1's riser stood beside ckc's (7.0 fF) and ramp's (13 fF): risers reordered |
| risers reordered | counts 54 and 119; ramp's riser beside ckc's (16 fF) | vdda's riser between them, c1 and c2 clear of all three |
| ckc's track in the channel above the array beside chgb (8.7 fF), the I1 steering gate | the extracted drift at ss_cold −0.93 % at 1.32 V and −40 C | ckc's track sorted between the supplies; on and op, and p and q, no longer side by side (on to op 4.2 fF, now 1.9 fF) |
| the drift bench itself | at 1.32 V and 85 C at tt the drift read +0.314 % with steps of at most 50 ps and +0.085 % at 20 ps; C1 lost 2 to 10 uV each period while the comparator ran, and nothing when its clock was held low | the drift deck at reltol 1e-4, where C1 loses nothing and 10 ns and 50 ps step limits agree (+0.047 and +0.040 %); at 1e-4 the run at ff, 1.32 V and −40 C stopped with timestep too small at C2, so the deck runs at 2e-4, whose K there agreed within 0.004 % with 1e-4 at steps of at most 1 ns |

Result, from `signoff sim signoff/channel.toml drift` and `trip` at the three corners on the mended tree (2026-12-25): the calibrations at code 28, 1.2 V and 27 C count 54 and 119 at tt, 52 and 117 at ss_cold and 56 and 121 at ff_hot, so K from the counts is 65 at each, against 64.56, 64.64 and 64.44 from the ramps; the trim picks code 30 at each corner, and the drift reads −0.115 %, −0.157 % and +0.148 %. The trip point is 0 mV at C1 = 0.1 and 0.2 V at every corner, on the sweep's 2 mV grid. A working comparator evaluates through every ramp, about 190 times a run, so each of the drift bench's channel runs now takes 616 to 860 CPU-s (drift_cost in the pending list); the trip sweep was cut from 150 mV below C1 to 30 mV below it, which took its runs at tt from 290 to 106 CPU-s.

On the whole macro with both channels drawn (records/drawn.toml at tt, doc/records.md) the calibrations at code 28 count 55 and 120 on each channel, the trim picks code 32, 37.3 ns reads +0.081 and +0.829 LSB and the longest conversion takes 1.2424 us. In the run of `.ci/run` on a clean clone of aaef539, with that record sharing the machine, the drift bench had not finished after its 60 minutes at any corner, so the channel configuration failed with no drift figure; its time-out now lies past CI's own limit and catches only a hang.

The old layout's drift figures held only because its comparator tripped at the first evaluation and stopped its clock, so C1 met no evaluation while it held. The trip bench limits its steps to 50 ps, because at 10 ns its tripping edge moved by one or two periods.

## Schematic benches after the channel wiring was regenerated

benches/channel_wiring.sp, regenerated from the mended comparator's layout (865 against 854 fF on the same 13 nets), moved the schematic benches. In the tdc configuration's sign-off run of `.ci/run` on aaef539 (2026-12-25), which ran to its end after that run was cut, two rows that held on bb2a0c4 no longer did, and the schematic runs cost more:

| Row | bb2a0c4 | aaef539 |
|---|---|---|
| model_agreement at ss_cold | +0.296 % | +0.641 % (model 62.825, transistors 62.425), against ±0.5 % |
| the stretch bench's nominal run at tt, alone on the machine | 473 CPU-s | 589 CPU-s, and 453 with CKC at its old 30 fF; with the drift's rise, .ci/run no longer fits CI's 120 minutes |
| the conversion bench at ss_cold | every run finished | calibration_0 stopped with timestep too small at 482.5 ns, so the interval, conversion-time, wake-up and function rows have no ss_cold figure |

K at code 28 on the schematic moved from 63.392 to 62.569 at tt. At tt and ff_hot every conversion row still held (37.3 ns at −0.823 and +0.550 LSB at tt, +0.375 and +0.018 LSB at ff_hot; conversion time 1.3324 and 1.3424 us).

Cause: CKC, the comparator's clock, runs from the front end's and3_1 above the array to the comparator at the foot of the right strip: a riser of 117 um on metal5 at 0.4 um from the VSS and VDDA risers, and trunks of 97 um on metal4 between the VSS and VDDA tracks at 0.3 um. Of its 63 fF, 59 went to the two supplies, and its slower edge lengthened every evaluation. The miss of model_agreement at ss_cold came from the same load: with CKC at 30 fF and nothing else changed it read +0.256 % (`signoff sim signoff/tdc.toml model --corner ss_cold` on cb66f99, model 62.789 against 62.629). The stop at ss_cold did not: on cb66f99 calibration_0 ran to its end, but the wake run stopped with timestep too small at 1.8325 us, and at the same time again when its deck was rerun alone. The whole-macro deck carried none of the 100 Gohm shunts that the channel decks have carried since an operating point at ss_cold failed without them.

Fix: CKC's trunks have an empty track on each side and its riser 1.1 um of space on each side, so the comparator's row moves 1.4 um to the right and the channel is 184.7 x 206.3 um (cb66f99). CKC carries 30.4 fF (18.0 to VSS, 8.7 to VDDA), on and op 13.45 and 13.67 fF as before, and the wiring file 837 fF on its 13 nets. Alone on the machine the stretch bench's nominal run at tt took 423.2 CPU-s. The whole-macro deck has `.option rshunt=1e11` (6c02b0d), and with it the wake deck at ss_cold ran to its end; with abstol 1e-10 as well it stopped at 1.1825 us. On cb66f99 the extracted drift bench at tt counted 54 and 119 at code 28, trimmed to code 31 and drifted by −0.119 % at most, each of its channel runs in 477 to 513 CPU-s, and the trip bench read 0 mV at C1 = 0.1 and 0.2 V at every corner.

Result, in the run of `.ci/run` on a clean clone of 0071e65 (2026-12-26): model_agreement reads +0.187, +0.256 and +0.168 % at tt, ss_cold and ff_hot; the conversion bench ran every run to its end at every corner, and at ss_cold 37.3 ns read +0.353 and +0.080 LSB and the longest conversion took 1.3224 us; K at code 28 on the schematic reads 62.479, 62.629 and 62.280. The drawn channel counted 54 and 119, 52 and 117 and 56 and 121 at code 28, its trimmed K drifted by −0.119, −0.146 and +0.129 % at most, and its comparator tripped at 0 mV at every corner.

## Drawn channel's K at code 32 off the trim law

On the present layout the conversion record with both channels drawn (`signoff sim records/drawn.toml conversion --corner tt` on 5264e94, 2026-12-26) counted 55 and 120 at code 28 and chose code 32, as on aaef539, but its calibrations at codes 31, 32 and 33 counted 54 and 118, 53 and 117, and 54 and 117, and no K and θ meet all six with the trim law's ratios, so the record stopped with "counts disagree". K from the ramps of the same runs read 63.919, 63.340 and 63.418: code 33 above code 32, where the law puts it 0.43 % below.

The extracted channel alone shows the same (the drift bench's channel deck at tt, 1.2 V and 27 C, fingers merged, reltol 2e-4, run at codes 30 to 34 in a copy of 62d061f), and the schematic channel with its wiring estimate does not (the stretch deck at tt on 62d061f):

| Code | Drawn, K from the ramps | Step | Drawn, counts | Schematic, K from the ramps | Step |
|---|---|---|---|---|---|
| 30 | 64.202 | | 54 and 118 | | |
| 31 | 63.981 | −0.34 % | 54 and 118 | 61.894 | |
| 32 | 63.411 | −0.89 % | 53 and 117 | 61.593 | −0.49 % |
| 33 | 63.484 | +0.11 % | 53 and 117 | 61.353 | −0.39 % |
| 34 | 63.307 | −0.28 % | 53 and 117 | | |

So the drawn channel's K at code 32, the code with only the ladder's top bit on, lies about 0.5 % below the line through its neighbours: a step of 0.89 % against the specification's 0.6 %, and a reversal where the specification allows none, though the trim rows judge the schematic. The extracted wiring was then cut down in copies of the same deck, at codes 31, 32 and 33 (each run 217 to 327 CPU-s):

| Extracted wiring kept | K at 31 | K at 32 | K at 33 | Steps |
|---|---|---|---|---|
| all (1817.5 fF) | 63.981 | 63.411 | 63.484 | −0.89 %, +0.11 % |
| none | 64.591 | 64.291 | 64.040 | −0.46 %, −0.39 % |
| all but the 86.5 fF from the ramp source's ladder nodes (n0 to n5, o0 to o5, lg, nsk, sum) to signal nets | 63.728 | 63.162 | 63.213 | −0.89 %, +0.08 % |
| all but the 624.1 fF that touches the ladder nodes | 63.086 | 62.802 | 62.555 | −0.45 %, −0.39 % |
| only the 624.1 fF that touches the ladder nodes | 65.510 | 64.922 | 65.001 | −0.90 %, +0.12 % |
| only the ladder nodes' 262.6 fF to VSS and VDDA | 64.772 | 64.421 | 64.187 | −0.54 %, −0.36 % |
| only the 275.0 fF among the ladder nodes | 65.065 | 64.539 | 64.577 | −0.81 %, +0.06 % |
| only the couplings between lg and the other ladder nodes | 64.642 | 64.301 | 64.057 | −0.53 %, −0.38 % |
| only the couplings between sum and the other ladder nodes | 64.603 | 64.308 | 64.055 | −0.46 %, −0.39 % |
| only the couplings among n0 to n5 and o0 to o5 | 64.897 | 64.515 | 64.450 | −0.59 %, −0.10 % |
| all but the 137.6 fF between the bit outputs o0 to o5 | 63.780 | 63.208 | 63.137 | −0.90 %, −0.11 % |

Cause: the wiring of the bit outputs o0 to o5. Each bit's steering pair stands in the right strip, far from its ladder leg, so each output runs from its leg to the strip and carries 52 to 72 fF, with 17 to 35 fF between neighbouring outputs, whose tracks lie side by side. A bit that is on has its output at sum, which follows C2 up its ramp, so the output's wiring takes its charge from the ramp current as a load on C2; a bit that is off holds its output at VSS. The load on C2 so changes with the set of bits that are on, and most at the top bit's carry, where code 31 has five outputs on and code 32 one. No single group of those capacitances carries all of it, and the wiring that does not touch the ladder leaves the steps regular. The schematic's wiring estimate carries sum but none of the outputs. The schematic channel shows the mechanism when each of its outputs is given 60 fF to VSS (the stretch deck at tt on 62d061f with those six capacitors added): K reads 63.583, 61.929 and 62.030 at codes 31, 32 and 33, a step of 2.60 % and a reversal, against 61.894, 61.593 and 61.353 without them. The 240 fF more at code 31 than at 32 moves K by 2.2 % more than the law, as a load on C2's 10.7 pF (33 units of 216 um2 at 1.5 fF/um2) predicts.

Fix, not yet made: each bit's steering pair beside its ladder leg, so that the outputs are short and only sum, a load common to every code, runs to the right strip; then the wiring file, the extracted drift and trip benches and this record again. The record at ss_cold and ff_hot chose code 32 as well (counts 52 and 117, and 56 and 121, at code 28) and ran to its end there, because their whole counts at codes 31 to 33 (52 and 116, 51 and 115, 51 and 115 at ss_cold) still fit one K and θ, though K from the ramps shows the same dip (64.010, 63.462 and 63.513 at ss_cold).

## CI over its 120 minutes on a slower machine

CI's own run on 5264e94 did not finish within its 120 minutes. The run of `.ci/run` on a clean clone of 0071e65 had taken 178 minutes and 1137.3 CPU-minutes in its benches, where the run on bb2a0c4 took 93 minutes and 648.0 CPU-minutes. Two things added up. The drawn comparator's mend made every channel run of the extracted drift bench evaluate through its ramps (194.0 CPU-minutes for the three corners in place of about 65), and the machine ran slower: the stretch deck at trtol 0.5, nominal run at tt, took 425.7 CPU-s on the morning of 2026-12-26 and 176.9 CPU-s that afternoon on the same circuit, and the stretch deck at trtol 1 took 135 to 167 CPU-s on 2026-12-24. 1137 CPU-minutes fill 8 cores for 142 minutes whatever the schedule.

Fix (62d061f), against the share of each bench:

| Lever | Bench | Measured | Taken |
|---|---|---|---|
| trtol 0.5 in place of steps of at most 50 ps | stretch | 13 % less CPU over seven runs at the three corners, K +0.03 to +0.31 % (entry on stretch runs stopped at ss_cold) | yes |
| stop at the comparator's trip on the two-period ramp | stretch | the same K at tt (62.64341) in 7 % less CPU | yes |
| the five runs at the held code side by side | drift | the bench's chain two channel runs long in place of four; the same CPU | yes |
| xtrtol 2 | conversion, whole-macro deck | about 15 % less CPU, but at tt the one-period calibration at code 25 counted 64 in place of 63, so K from the counts read 63.270 against 63.635 (−0.57 %) and θ +0.230 against −0.498 | no |
| trtol 3 and 5 | drift | the drift at tt moved from −0.119 % to −0.063 and −0.079 % | no |

Result: the run of `.ci/run` on a clean clone of 62d061f (2026-12-26, on a fast afternoon, beside other simulations) took 80 minutes and 531.0 CPU-minutes: stretch 170.0, conversion 198.3, extracted drift 100.9, supply 18.9 and model 13.6. On bbd3053, which changed no bench, it took 72 minutes and 534.2 CPU-minutes alone on the machine. Every row read as on 0071e65 except the stretch rows and the model's agreement with them: K at code 28 62.643, 62.647 and 62.303 against 62.479, 62.629 and 62.280, and model_agreement −0.077, +0.227 and +0.130 % against +0.187, +0.256 and +0.168 %. On a machine as slow as that morning's the benches would take about 1,045 CPU-minutes (1137.3 less a fifth of the stretch bench's 460.7), at least 131 minutes on 8 cores, so the run fits CI's limit only on a faster machine (ci_time in the pending list). The cost sits in the kit's PSP evaluations, about 85 % of a channel run's CPU (perf on the stretch deck at tt), at the comparator's short steps.

## Bottom plates of the capacitor array too close over a long run

The kit's rule M5.f asks 0.6 um of space beside a metal5 line wider than 10 um where the parallel run is more than 10 um, and a gap between two parts of one shape counts. The array's bottom plates are the cap_cmim PCell's metal5 squares of 15.9 um, 0.3 um apart at the 16.2 um pitch, joined across each gap by one metal5 bridge from 2.0 to 5.0 um along the unit. Above each bridge the gap ran 10.3 um, so all 112 gaps of the 8 x 8 array broke the rule. signoff's DRC, which runs the kit's KLayout deck, passed the layout: the deck's M1.f and Mn.f measure each metal against its own parts wider than 10 um in a two-layer separation with shielding on, which on this machine finds nothing even between two separate plates 0.3 um apart (with shielding off it finds them).

Fix: each bridge runs from 2.0 to 5.5 um, which leaves runs of 2.6 and 9.8 um. The bridges join plates of one net (VSS), so LVS is unchanged; the extraction (`signoff extract signoff/channel.toml tdc_channel` on the trees of 651c298 and 78ea258, 2026-12-27) moved C2's wiring to VSS by 0.055 fF and C1's by 0.019 fF, and benches/channel_wiring.sp was written again unchanged. layout/wide_space.py checks M1.f to M5.f on the drawn channel in `make test` (`make wide_space`); on the layout of 651c298 it printed the 112, on that of 78ea258 none, and the planted case short_plate_bridges, the old bridges in a copy, fails it.
