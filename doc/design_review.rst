Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
read only the specification and the plan. A second review of the plan followed
the first whole-circuit build. Each finding below is a failing case worked
through by hand, its severity, the fix taken into the design and the test or
run that covers it. "Covered" means that the named test runs in CI now, and
"later" means that the part which covers it is not built yet and stands in
``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - 37.3 ns through d_cosim with default adc_bridge thresholds. Icarus sees
       0 to x and x to 1 as two rising edges, so COARSE reads about 6 instead
       of 3 and a residue falls in (0, T].
     - blocking
     - Every bridge into the logic switches at half of VDDD with explicit
       delays. The event and end flip-flops are kit cells in tdc_frontend, so
       no residue edge passes a bridge.
     - Covered: ``make cosim`` (logic alone in d_cosim behind kit buffers,
       one CALGO period of 10 ns and COARSE of a known interval).
   * - DR2
     - K read at the comparator inputs. Kickback moves C1 and C2 by more than
       the ramp gains in half a period, so K is uncertain by about 0.8%.
     - serious
     - V(C2) - V(C1) is sampled once a period in the comparator's reset half
       and interpolated.
     - Covered: the stretch deck reads K this way. The conversion bench
       prints it beside K from counts at three trim codes (see R14).
   * - DR3
     - 37.3 ns with the channels trimmed to opposite sides of 64. A code
       formula with 64 leaves 0.65 LSB.
     - serious
     - The result uses each channel's stored K and offset.
     - Covered: the conversion bench at (r1, r2) near (17.3, 20) and
       (20, 12.7) ns. Recorded on the model (``make model_mismatch``): of 99
       mismatch samples at tt, 40 trimmed their channels to opposite sides of
       64, and their worst 37.3 ns error was +1.194 LSB.
   * - DR4
     - Wake-up with 50 to 140 pF on VBP pulled to VDDA in power-down. At 1 us
       the sources are barely on.
     - blocking
     - Trim DAC on its own branch, VBP under 10 pF and IBIAS flows in
       power-down. The sources were first cut at their cascode gate in
       power-down, and now run on through it (PR4).
     - Covered: wake_up at every corner, and the conversion bench prints the
       VBP error 0.9 us after release.
   * - DR5
     - supply_current with the logic in d_cosim, which draws nothing.
     - serious
     - The supply bench runs the logic as its gate-level netlist on kit cells.
     - Covered: the supply bench prints both currents and fails when VDDD
       reads zero.
   * - DR6
     - Binary trim units of 11.6 nA match to 3.4%, so many samples break a
       0.6% step.
     - blocking
     - Trim law I2 = u(208 + code) from an M-2M ladder fed by its own 64u
       branch, with no 11 nA device.
     - Covered: trim_step and trim_monotonic, 16 samples at each corner.
   * - DR7
     - 37.3 ns on silicon at the worst phase adds 2.3 to 2.7 LSB.
     - serious
     - Stored K, noise below 0.25 mV rms a channel, offsets from three trim
       codes.
     - Recorded on the model (``make model_phases``): 37.3 ns over 1000
       start phases with the noise bench's 0.308 mV rms read at worst +1.298
       LSB, 0.521 LSB rms, on the model before it took the comparator's offset
       and kick. On the present model one calibration a code under that
       noise gave counts that no K and theta meet, so the record repeats each
       calibration 16 times and fits the mean counts: worst +1.302 LSB, 0.475
       LSB rms (commit 74586e3). The conversion bench keeps its two
       phases, because the model's theta lies about a count from the whole
       circuit's (record_phase_sweep).
   * - DR8
     - conversion_time at ss_cold with a 10 mV comparator offset reaches
       1.41 us.
     - serious
     - Offset at most 5 mV at 3 sigma and VALID without an extra register
       period.
     - conversion_time at every corner is covered. The stress run with a
       +3 sigma offset at ss_cold (``make offset_stress``) read 1.332 us
       against 1.302 us without it (records).
   * - DR9
     - 10,235 ns with r1 = 11 ns and r2 = 16 ns needs Nc = 1024.
     - serious
     - The coarse counter keeps a carry bit, and OVERFLOW is raised past
       10.24 us.
     - Covered: the logic testbench (10,235 and 10,239 ns at 16 phases,
       10,245 ns raises OVERFLOW).
   * - DR10
     - START and STOP within a few ps of one edge resolve differently.
     - minor
     - A free-running counter is captured at each end edge and Nc is their
       signed difference.
     - Covered: the logic testbench, both events within 20 ps of an edge with
       each synchronizer outcome, COARSE checked against the outcome.
   * - DR11
     - CI time of the benches near the hard limit.
     - serious
     - Comparator clocks stop outside ramps, only read nodes are saved, every
       ngspice run but the supply bench's stays under 10 CPU-minutes and long
       runs are split.
     - Covered: ``.ci/run`` prints the CPU and wall time of every bench run.
   * - DR12
     - stretch_drift at ff_hot, where 0.94 nA on C1 takes the whole 0.3%.
     - serious
     - Thick-oxide reset switches (sg13_hv_nmos, L = 0.45 um) within a
       leakage budget of 0.2 nA on C1 and 1 nA on C2. Thin-oxide resets of
       L = 1 um leaked 13.8 nA into C1 at 1.32 V and 85 C.
     - Covered: the drift bench prints the leakage into C1 and C2 at each
       point (0.011 nA and 0.050 nA at ff_hot, 1.32 V and 85 C, on the
       schematic in the run of signoff on 2026-12-23).
   * - DR13
     - A channel armed for 1 ms with C1 out of reset drifts by leakage.
     - serious
     - C1 stays in reset until its event and C2 until its ramp starts.
     - Covered in part: the conversion bench's long wake-up case keeps the
       stop channel armed for 1 us before its event. The plan's 5 us wait is
       not run, to keep every simulation under 10 CPU-minutes.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - PR1
     - A signed 11-bit COARSE holds only -1024 to 1023, so 10,235 ns with
       r1 = 1.2T and r2 = 1.7T reads Nc = -1024.
     - serious
     - Coarse counter, captures, difference and COARSE are 12 bits wide.
     - Covered: the logic testbench, 10,235 ns at 16 phases and the case
       r1 = 1.2T, r2 = 1.7T (COARSE = 1024).
   * - PR2
     - A STOP that arrives after OVERFLOW and before the next START is kept
       and gives a false valid code.
     - serious
     - A stop whose start is not seen by the edge after its end edge is
       discarded, its channel cleared and rearmed while BUSY is high.
     - Covered: the logic testbench (late stop after OVERFLOW, stray stop
       before START, stray stop after a code overflow, stops two, one and no
       periods before the timeout edge). The planted fault
       early_stop_discarded is caught by it.
   * - PR3
     - The logic does not see PD, so a conversion cut by power-down ends with
       a false code after wake-up.
     - serious
     - PD is an asynchronous abort of tdc_control with synchronized release.
     - Covered: the logic testbench (power-down during a ramp and during a
       calibration, and during the start ramp with the stop arriving while
       powered down, each followed by 1100 quiet periods).
   * - PR4
     - A short interval in the wake-up bench hides bias settling that spoils
       a long one.
     - serious
     - Power-down no longer cuts any source, so no bias settles after
       wake-up. The conversion bench's wake run starts its 37.3 ns interval
       1 us after PD falls. Its other runs start 100 ns after PD falls,
       because a calibration at power-up and another 1 us after a power-down
       agreed within 0.005 % at tt, and the 1000.3 ns interval keeps the stop
       channel armed for 1.1 us.
     - Covered: the conversion bench's wake run (wake_up) and the settling
       record.
   * - PR5
     - Drift of the held comparator offsets under mismatch has no budget.
     - serious
     - Not fixed yet.
     - Covered, not met: comparator_offset_drift, 16 samples at tt,
       ss_cold and ff_hot. The run ``signoff sim -j 3 signoff/tdc.toml comparator --corner
       tt,ss_cold,ff_hot --samples 16`` read -0.03 +- 2.24 mV at tt and
       0.18 +- 2.79 mV at ff_hot (mean +- 3 sigma, limit 0.25 mV), and
       comparator_offset 3.48 +- 8.53 mV at ff_hot (limit 5 mV). Both are
       pending.

Review of the first landing
---------------------------

A review of the first whole-circuit landing measured the schematic at tt and
found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The first calibration ramp after power-up ran fast, so the whole
       circuit read K = 68.03 where the channel bench read 60.86. At ss_cold
       the function bench then read -3.87 LSB.
     - serious
     - Benches power up with PD high and the logic in reset, so the front ends
       start cleared. The ramp source's idle current, off bits and ladder
       terminator run to VSS, where C2 starts every ramp, so the ladder no
       longer sits in triode while idle (see the design failures).
     - Covered: the conversion bench at every corner. Recorded:
       ``make settling`` calibrates at power-up and again 1 us after a power-down
       of 1 us, and prints the change of K and of the ladder's top node. At tt,
       on the schematic (doc/records.md), K moved by 0.004 % and the top node by
       0.004 %.
   * - R2
     - Comparator kickback lifts C1 by about 30 mV at every evaluation, so the
       trip edge depends on the solver's step limit.
     - serious
     - Open. A comparator with sampled inputs (each input through an NMOS
       switch onto one cap_cmim unit, with eight more units on C2) cut the kick
       on C1 from 28.5 to 0.87 mV and gave the same first trip at step limits
       of 10 ns and 1 ns. It was not taken, because in its first mismatch
       sample the offset moved by about 2 mV with supply, temperature and V1,
       and its bench did not yet print its figures. Since then the
       comparator's tail node is reset to VSS with the inner nodes and its
       input pair is halved to 2.5 um2 a side, which stopped the C2 ramp
       reaching the held C1 through the floating tail (see the design
       failures). Measured again on the stretch deck at tt with the
       comparator's output saved, each evaluation now lifts C1 by 16.4 mV and
       C2 by 3.0 to 3.2 mV, of which at most 0.9 mV is its own ramp. The first
       trips of both ramps came at 734.793 and 2284.692 ns with a 10 ns step
       limit and at 734.796 and 2284.693 ns with 1 ns, and K from the ramps moved by
       0.0025 %.
     - Covered, not met: the comparator bench measures it, and ``signoff sim -j 3
       signoff/tdc.toml comparator --corner tt,ss_cold,ff_hot --samples 16``
       read comparator_threshold_v1 as 0.20 and 0.24 mV at tt (from V1 =
       0.15 V to 0.31 and 0.34 V, limit 0.1 mV), comparator_kick_c1 as 0.12
       to 0.33 uV at tt and 1.34 to 2.57 uV at ff_hot (limit 0.42 uV),
       comparator_kick_c2 as at most 0.35 uV (met) and comparator_kick_v1
       as -1.23 uV at ff_hot. The missed rows are pending.
   * - R3
     - Mismatch runs of the stretch bench stopped with "timestep too small",
       and a deck printed a figure from a cut waveform.
     - serious
     - Every deck and command bench prints no figure unless its transient
       reached its end. Trapezoidal integration rang at the buffer-driven
       nodes, which is where the runs stopped, so the project's solver is
       Gear at reltol 1e-3 (see the design failures for the comparison).
       Runs still stopped at vbp and in the front end's flip-flops; the
       channel bench now sets abstol to 0.1 nA and a 100 Gohm shunt on every
       node, and no MOS device sits at vds = 0 on vbp any more. 3 of 48
       mismatch runs at ss_cold and one drift run at tt still stop.
     - See R13 for what the stops turned out to be and the setting that followed.
   * - R4
     - CI time near the hard limit.
     - blocking
     - Each bench simulates only what its rows need, every run stays under 10
       CPU-minutes (the supply bench's longest, 8.6 in the run of ``.ci/run``
       on 206970e), and the conversion bench carries the function rows.
     - Covered: ``.ci/run`` prints the CPU and wall time of every bench run.
       The 30-minute aim is not met (ci_time).
   * - R5
     - Two calibration counts bracket each channel's theta only to within one
       count.
     - serious
     - Superseded by R14: both constants now come from the counts of one- and
       two-period calibrations at three adjacent codes.
     - Covered: the conversion bench (R14).
   * - R6
     - The noise estimate used a fixed ramp step and left out the ramp source
       and kT/C.
     - serious
     - The noise bench takes the ramp slope from the circuit at each corner and
       adds the ramp source's current noise and the kT/C of C1 and C2.
     - Covered: the jitter row at every corner.
   * - R7
     - Devices without the reasons for their sizes.
     - minor
     - Every device or group carries its reason.
     - Checked by reading every circuit file.
   * - R8
     - The whole-circuit testbench was assembled line by line in Python.
     - minor
     - benches/whole_tb.sp is a complete deck with its record, transient and
       checks. The command benches write only the corner lines, the trim ties,
       the pin sources and the stop time before including it.
     - Covered: the unit test of the generated deck.

Review of the corners and the drawn channel
-------------------------------------------

A review of the landing with the drawn channel measured cost, structure and
the runs that stopped, on the schematic at tt unless named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R9
     - The logic's co-simulation seemed to double every whole-circuit run
       (0.6 us idle: 130 to 145 CPU-s with d_cosim, 66 s with the logic's
       levels from DC sources).
     - serious
     - Most of the difference is the truncation tolerance, which ngspice sets
       to 1 for any deck with an XSPICE device (see the design failures). The
       testbench now bridges only the logic's own nets and takes the trim
       levels from sources, 10 % less on an idle run and 5 % on a
       calibration. A 40 % cut was not reached. The levers that large
       (xtrtol, a looser charge tolerance, a clock without breakpoints)
       lengthen the comparator latch's steps, so its decisions move (a
       one-period count 5 to 7 lower) or runs stop. Verilator and KLU saved
       nothing, and the transistors' evaluation took 93 % of a channel run.
     - Open: listed as cosim_cost. ``make cosim`` still covers DR1.
   * - R10
     - The conversion and function benches each trimmed and calibrated at
       every corner, two chains of whole-circuit runs.
     - serious
     - The conversion bench runs the production trim once a corner and
       converts the 37.3 ns pair, the wake-up case and the function rows'
       4.1 ns and 1000.3 ns intervals with it. The function bench is gone.
     - Covered: interval, wake_up, conversion_time, function_typical and
       function_corners, all from the conversion bench.
   * - R11
     - The drawn channel's drift was simulated only in a record of an older
       layout.
     - serious
     - signoff/channel.toml runs the drift bench on the extracted channel at
       tt, ss_cold and ff_hot, with its parallel fingers merged into one kit
       device each (the operating point agrees to 3 nV).
     - Covered: drift_extracted in CI.
   * - R12
     - benches/channel_wiring.sp was rounded from an extraction by hand and
       went stale when the layout moved.
     - minor
     - layout/channel_wiring.py writes it from ``signoff extract`` of the drawn
       channel, lumping every capacitor on a net to VSS, and ``make layout``
       runs it.
     - Covered: tests/test_channel_wiring.py extracts a fresh copy of the
       layout and fails on a difference above 0.5 fF.
   * - R13
     - 3 of 48 stretch mismatch runs and one drift run stopped with
       "timestep too small", so stretch_mismatch was not measured.
     - serious
     - The whole solution had turned NaN while a comparator latched, and the
       named node was only the first on ngspice's list. Every channel deck
       now integrates at truncation tolerance 1, as the whole circuit does
       (see the design failures for the measured stop counts).
     - Covered: stretch_mismatch at every corner, with no run stopped in the
       stretch bench's 51 runs.
   * - R14
     - The held constants read analog nodes: K came from V(C2) - V(C1) of the
       whole-circuit record, which a tester can't see.
     - serious
     - The production trim works from counts alone. A calibration at the
       default code picks each channel's code, and one- and two-period
       calibrations at that code and its two neighbours bound K and theta
       jointly, K at each code following the DC trim table. K + theta and
       2K + theta are set to the middle of their spans, so a residue between
       one and two periods is read at most half the larger span off, and an
       interval at most the sum of both channels' halves. At tt the spans were
       0.25 and 0.47 count, so at most 0.24 LSB a channel and 0.47 LSB an
       interval, against the plan's 0.3 LSB for the offset constants. A wider
       set of codes narrows the spans only slowly (in a model of ideal counts,
       seven codes three apart still leave spans up to 0.32 count), because K
       moves by a quarter count a code. K from the ramps is printed beside it
       as a record. In the run of ``.ci/run`` on ab6b82a the two agreed within
       0.07 % at tt and ss_cold, and at ff_hot the counts read 0.41 % lower,
       with a one-period span of 0.49 count.
     - Covered: the conversion bench prints each channel's spans, K from
       counts and from ramps. The bound over 0.3 LSB stands in the pending list
       as constants_bracket.
   * - R15
     - Wall-clock time-outs inside the benches failed CI when the machine was
       busy.
     - serious
     - No bench carries a wall-clock limit. signoff's bench minutes catch a
       hung run, and every loop in a bench is bounded by a count.
     - Covered: ``.ci/run`` prints every run's CPU from its rusage.


Review of the interpolator, the model and the comparator plan
-------------------------------------------------------------

A review of the drawn channel's landing (P1 to P4), a review of the model,
logic and datasheet landings (R16 to R21) and a review of the comparator,
power-down and 20 uA plan (CR1 to CR5) found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - K at the default code read 67.05 at tt, because I1 was 127 source
       units against 236 of I2 at code 28, so the trim settled near code 39.
     - serious
     - I1 is 118 units, eight times I2 at code 28, and C2 has a 33rd unit
       that makes up for C1's larger share of wiring and device capacitance.
     - Covered: stretch_process prints K at code 28 at every corner.
   * - P2
     - I1 was 16.1 uA where the specification sets 20 uA.
     - serious
     - 20 uA was built and left the I1 cascode 104 mV short of its headroom at
       ss, 1.08 V and 85 C, where the trimmed K fell 0.36 %. I1 is 14.9 uA
       with the same finger ratios, and the run stands in the design
       failures.
     - Recorded: the design failures, "I1 at 20 uA out of headroom".
   * - P3
     - Power-down was one buffer, and the macro drew 0.344 mA with PD high.
     - serious
     - PD cuts I1 and the I2 base at a switched cascode gate, steers every
       trim ladder output to VSS with the ladder's feed kept on, and stops the
       clock of the front ends and the logic at one kit clock gate.
       Charge-balance gates on VBP and VBC restore them on wake-up.
     - Covered: power_down_current and wake_up. The current is over its
       15 uA and stands in the pending list.
   * - P4
     - About half of the nominal drift at ss sat in charge at the residues'
       edges.
     - serious
     - Measured against V1, supply and temperature on the interpolator: the
       edge charge hardly depends on V1, so it enters theta, and the rest of
       the channel's drift comes from outside the interpolator. No mend was
       kept.
     - Recorded: the design failures, "Edge charge of a residue";
       drift_extracted.
   * - R16
     - supply_current has 71 uA of margin on logic without routed wiring.
     - serious
     - The supply bench takes the logic as the flow routed it, with its clock
       tree, port and hold buffers, and each routed net's capacitance from the
       SPEF (flow/routed_logic.py, make logic_wiring), and prints VDDA and
       VDDD apart beside the power-down current.
     - The supply bench at tt on d3053b6 read 0.368 mA converting (VDDA
       0.078 mA, VDDD 0.290 mA) and 14.06 uA in power-down.
   * - R17
     - The held constants took the neighbour codes' ratios from a DC table of
       the ramp source, which no tester has.
     - serious
     - The ratios come from the trim law, 236/(208 + code) about the chosen
       code. The DC table's ratios are printed beside them.
     - Covered: the conversion bench.
   * - R18
     - The wake-up conversion started 1.0053 us after PD fell, and the guard
       failed an earlier start.
     - serious
     - The wake run starts on the last edge within 1 us of PD falling, and
       the guard fails a later start.
     - Covered: wake_up, with the start printed as wake_start_ns.
   * - R19
     - The jitter row printed one channel's noise.
     - serious
     - The figure is an interval's, sqrt(2) times one channel's noise in
       counts times 64/K, and the channel's stays as channel_jitter_counts.
     - Covered: jitter.
   * - R20
     - The comparator rows assumed a 2.4 mV ramp step.
     - serious
     - Later: the rows in counts of the circuit's own step were built with
       the preamplifier and withdrawn with it.
     - Later.
   * - R21
     - The comparator's offset moves by 2.2 to 2.8 mV at 3 sigma to the
       supply and temperature extremes.
     - serious
     - A two-stage preamplifier held it to 0.21 to 0.36 mV at 3 sigma on the
       schematic, but on the drawn channel it moved the trimmed K by up to
       0.36 %, so it was withdrawn.
     - Pending: comparator_offset_drift, with the attempts in the design
       failures.
   * - CR1
     - A cut trim ladder needs 2 us or more after a long sleep.
     - blocking
     - The ladder's feed stays on in power-down with every output steered to
       VSS, and every whole-circuit run starts from the operating point with
       PD high.
     - Covered: wake_up at every corner.
   * - CR2
     - The preamplifier's gain and its change with temperature were not in
       the drift budget.
     - serious
     - Measured: gain 23.7 to 63.4 over the corners, moving by up to 44 %
       over temperature, which leaves the latch's share near a third of the
       drift.
     - Recorded: the design failures, "Comparator offset drift with a
       preamplifier".
   * - CR3
     - The trim stores the I1/I2 mismatch at 27 C, and its drift moves with
       the sources' gm/Id.
     - serious
     - Later: the drift bench over 8 mismatch samples at each corner is a
       make target (``make drift_mismatch``), not run yet.
     - Later.
   * - CR4
     - PD while a conversion is armed or ramping, with the clock gated.
     - minor
     - PD's asynchronous clear is kept.
     - Covered: the logic testbench, START then PD before STOP and an event
       while PD is high.
   * - CR5
     - A clock gate that acts only in power-down saves nothing while
       converting.
     - serious
     - Kit clock gates (sg13g2_lgcp_1) stop the coarse counter once both end
       edges have passed, clock each coarse capture only on the edge that
       loads it and the result registers only when a conversion completes.
       The sequencer's registers stay on the clock, since gating them would
       compare every next value with the present one.
     - Covered: the logic testbench and the co-simulation, unchanged. The
       supply bench on the gate netlist at tt read VDDD at 0.179 mA against
       0.358 mA on 358b83e.
   * - R22
     - Drawn channel at tt: ON coupled 2.29 fF to CKB, so calibrations
       counted 0 and 100.
     - blocking
     - Comparator drawn as a mirrored block with its own channel.
     - Covered: decision_k_counts, decision_trip_low, decision_trip_high.
