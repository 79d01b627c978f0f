`timescale 1ns/1ps

module tdc_control_tb;

    localparam realtime PERIOD = 10.0;
    localparam real     LSB_PER_PERIOD = 64.0;
    localparam logic [5:0] TRIM = 6'd28;
    localparam int      CODE_LIMIT = 65536;

    localparam int NATURAL = 0;
    localparam int EARLY   = 1;
    localparam int LATE    = 2;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic [1:0] cal = 2'b00;

    // The macro's clock gate feeds the logic and the front ends alike. Its enable,
    // not PD, is latched while the clock is low.
    logic       clock_enable;
    logic       gclk;

    always_latch
        if (!clk)
            clock_enable = !pd;

    assign gclk = clk & clock_enable;

    logic        beg_start, beg_stop, cmp_start, cmp_stop;
    logic        arm_start, arm_stop, calgo, sync_start, sync_stop, clr_start, clr_stop;
    logic        valid, busy, overflow;
    logic [11:0] coarse;
    logic [7:0]  fine_start, fine_stop;
    logic [18:0] code;

    tdc_control dut (
        .clk        (gclk),
        .rst_n      (rst_n),
        .pd         (pd),
        .cal        (cal),
        .beg_start  (beg_start),
        .beg_stop   (beg_stop),
        .cmp_start  (cmp_start),
        .cmp_stop   (cmp_stop),
        .arm_start  (arm_start),
        .arm_stop   (arm_stop),
        .calgo      (calgo),
        .sync_start (sync_start),
        .sync_stop  (sync_stop),
        .clr_start  (clr_start),
        .clr_stop   (clr_stop),
        .valid      (valid),
        .busy       (busy),
        .overflow   (overflow),
        .coarse     (coarse),
        .fine_start (fine_start),
        .fine_stop  (fine_stop),
        .code       (code)
    );

    // The two channels are set apart, K near 63.1 and 65.4 and theta near 0.8 and
    // 1.6 counts, so a swapped channel or constant shows in the checks. The
    // model's terms that move a count with the residue (output conductance,
    // leakage, kick and the offset's slope) are set to zero, so its counts follow
    // N = ceil(K r / T + theta) exactly and a corrected interval stays within
    // one LSB.
    tdc_model #(
        .G1             (0.0),
        .G2             (0.0),
        .LEAK1          (0.0),
        .KICK1          (0.0),
        .KICK2          (0.0),
        .OFFSET_SLOPE   (0.0),
        .START_I1_SCALE (0.941),
        .STOP_I1_SCALE  (0.975),
        .START_OFFSET   (1.7e-3),
        .STOP_OFFSET    (3.2e-3)
    ) model (
        .clk        (gclk),
        .start      (1'b0),
        .stop       (1'b0),
        .pd         (pd),
        .arm_start  (arm_start),
        .arm_stop   (arm_stop),
        .calgo      (calgo),
        .sync_start (sync_start),
        .sync_stop  (sync_stop),
        .clr_start  (clr_start),
        .clr_stop   (clr_stop),
        .trim_start (TRIM),
        .trim_stop  (TRIM),
        .beg_start  (beg_start),
        .beg_stop   (beg_stop),
        .cmp_start  (cmp_start),
        .cmp_stop   (cmp_stop)
    );

    // each channel's stored constants, from the model's equations
    real k_start, theta_start, theta_cal_start;
    real k_stop, theta_stop, theta_cal_stop;

    initial begin
        k_start = model.start_channel.stretch(TRIM);
        theta_start = model.start_channel.theta(TRIM, 1'b0);
        theta_cal_start = model.start_channel.theta(TRIM, 1'b1);
        k_stop = model.stop_channel.stretch(TRIM);
        theta_stop = model.stop_channel.theta(TRIM, 1'b0);
        theta_cal_stop = model.stop_channel.theta(TRIM, 1'b1);
        $display("# start channel: K %0.3f, theta %0.3f, %0.3f in calibration", k_start, theta_start, theta_cal_start);
        $display("# stop channel: K %0.3f, theta %0.3f, %0.3f in calibration", k_stop, theta_stop, theta_cal_stop);
    end

    // rising edges at 5 ns + k * 10 ns
    always #(PERIOD / 2) clk = ~clk;

    // bookkeeping

    int checks = 0;
    int failures = 0;
    int seed = 20250611;

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endfunction

    function automatic real uniform();
        return real'($random(seed) & 32'h7fffffff) / 2147483648.0;
    endfunction

    function automatic realtime nearest_edge(input realtime t);
        return $floor((t - PERIOD / 2) / PERIOD + 0.5) * PERIOD + PERIOD / 2;
    endfunction

    function automatic realtime visible_time(input realtime t, input int mode);
        case (mode)
            EARLY:   return nearest_edge(t) - 0.002;
            LATE:    return nearest_edge(t) + 0.002;
            default: return t + 0.04;
        endcase
    endfunction

    function automatic string outcome(input int mode);
        if (mode == EARLY)
            return "early";
        return "late";
    endfunction

    function automatic real corrected(input int coarse_value, input int start_count, input int stop_count,
                                      input real k1, input real theta1, input real k2, input real theta2);
        return LSB_PER_PERIOD * coarse_value
             + LSB_PER_PERIOD * (start_count - theta1) / k1
             - LSB_PER_PERIOD * (stop_count - theta2) / k2;
    endfunction

    function automatic real corrected_lsb(input int coarse_value, input int start_count, input int stop_count);
        return corrected(coarse_value, start_count, stop_count, k_start, theta_start, k_stop, theta_stop);
    endfunction

    // unknown outputs after reset

    logic [56:0] unknown_mask = '0;
    bit          watch_unknown = 1'b0;
    wire  [56:0] outputs = {arm_start, arm_stop, calgo, sync_start, sync_stop, clr_start, clr_stop,
                            valid, busy, overflow, coarse, fine_start, fine_stop, code};

    always @(clk or outputs) begin
        if (watch_unknown) begin
            for (int i = 0; i < 57; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown_mask[i] = 1'b1;
        end
    end

    // status monitors

    int      calgo_pulses = 0;
    int      busy_gaps = 0;
    realtime calgo_rise = 0.0;

    always @(posedge calgo) begin
        calgo_pulses++;
        calgo_rise = $realtime;
        #0.1;
        check(!arm_start && !arm_stop, "both channels disarmed while CALGO is high");
    end

    always @(negedge calgo) begin
        if (rst_n && !pd)
            check($realtime - calgo_rise > PERIOD - 0.001 && $realtime - calgo_rise < PERIOD + 0.001,
                  $sformatf("CALGO high for one period (%0.3f ns)", $realtime - calgo_rise));
    end

    always @(negedge clk) begin
        if (rst_n && !pd && sync_start && !busy)
            busy_gaps++;
    end

    int gated_edges = 0;

    always @(posedge gclk)
        if (pd)
            gated_edges++;

    // waits

    task automatic wait_ready(output bit ok);
        ok = 1'b0;
        for (int n = 0; n < 3000; n++) begin
            @(negedge clk);
            if (arm_start && arm_stop && !busy && !clr_start && !clr_stop) begin
                ok = 1'b1;
                break;
            end
        end
    endtask

    task automatic wait_clear(input int periods, output bit ok, output realtime clear_time);
        ok = 1'b0;
        clear_time = 0.0;
        for (int n = 0; n < periods; n++) begin
            @(posedge clk);
            #0.5;
            if (clr_start) begin
                ok = 1'b1;
                clear_time = $realtime - 0.5;
                break;
            end
        end
    endtask

    task automatic wait_rearm(input realtime clear_edge, input string label);
        bit ok;
        ok = 1'b0;
        for (int n = 0; n < 20; n++) begin
            @(posedge clk);
            #0.5;
            if (!clr_start) begin
                ok = 1'b1;
                break;
            end
        end
        check(ok, {label, ": channels re-armed"});
        if (ok) begin
            check($realtime - 0.5 - clear_edge > 4 * PERIOD - 0.001 && $realtime - 0.5 - clear_edge < 4 * PERIOD + 0.001,
                  $sformatf("%s: channels cleared for %0.3f ns, 4 periods expected", label, $realtime - 0.5 - clear_edge));
            check(arm_start && arm_stop && !busy, {label, ": armed and not busy after clearing"});
        end
    endtask

    task automatic next_slot(output realtime slot);
        @(posedge clk);
        slot = $realtime + 3 * PERIOD;
    endtask

    // Check the registered result against the model: coarse from the end edges, fine
    // from the trip edges, the code arithmetic, the flags and the corrected interval.
    task automatic check_result(input realtime interval, input string label);
        int  coarse_value, code_value, expected_coarse, expected_code;
        bit  expected_overflow;
        real error;

        coarse_value = $signed(coarse);
        code_value = $signed(code);
        expected_coarse = $rtoi($floor((model.stop_channel.end_time - model.start_channel.end_time) / PERIOD + 0.5));
        expected_code = 64 * expected_coarse + model.start_channel.trip_edge - model.stop_channel.trip_edge;
        expected_overflow = expected_code > CODE_LIMIT;

        check(coarse_value == expected_coarse,
              $sformatf("%s: coarse %0d, expected %0d", label, coarse_value, expected_coarse));
        check(fine_start == model.start_channel.trip_edge,
              $sformatf("%s: fine_start %0d, expected %0d", label, fine_start, model.start_channel.trip_edge));
        check(fine_stop == model.stop_channel.trip_edge,
              $sformatf("%s: fine_stop %0d, expected %0d", label, fine_stop, model.stop_channel.trip_edge));
        check(code_value == 64 * coarse_value + fine_start - fine_stop,
              $sformatf("%s: code %0d against coarse %0d and fines %0d %0d", label, code_value,
                        coarse_value, fine_start, fine_stop));
        check(valid == !expected_overflow && overflow == expected_overflow,
              $sformatf("%s: valid %b overflow %b, overflow expected %b", label, valid, overflow, expected_overflow));
        if (!expected_overflow) begin
            error = corrected_lsb(coarse_value, fine_start, fine_stop) - interval * LSB_PER_PERIOD / PERIOD;
            check(error >= -1.0 && error <= 1.0,
                  $sformatf("%s: corrected interval off by %0.4f LSB", label, error));
        end
    endtask

    task automatic run_pair(input realtime start_time, input realtime stop_time,
                            input int start_mode, input int stop_mode, input string label);
        bit      ok;
        realtime clear_edge;

        fork
            model.start_channel.fire(start_time, visible_time(start_time, start_mode));
            model.stop_channel.fire(stop_time, visible_time(stop_time, stop_mode));
        join_none

        wait_clear(1500, ok, clear_edge);
        check(ok, {label, ": conversion finished"});
        if (!ok)
            return;
        check(busy, {label, ": busy at completion"});
        check($abs(model.start_channel.begin_time - start_time) < 0.0005
              && $abs(model.stop_channel.begin_time - stop_time) < 0.0005,
              {label, ": residues began at the intended events"});
        check_result(stop_time - start_time, label);
        wait_rearm(clear_edge, label);
    endtask

    task automatic convert(input realtime phase, input realtime interval, input string label);
        bit      ok;
        realtime slot;

        wait_ready(ok);
        check(ok, {label, ": ready"});
        next_slot(slot);
        run_pair(slot + phase, slot + phase + interval, NATURAL, NATURAL, label);
    endtask

    task automatic run_calibration(input logic [1:0] mode, output int start_count, output int stop_count);
        bit      ok;
        realtime clear_edge;
        real     periods, residue_start, residue_stop;
        string   label;

        label = $sformatf("calibration %b", mode);
        periods = (mode == 2'b01) ? 1.0 : 2.0;
        start_count = -1;
        stop_count = -1;

        wait_ready(ok);
        check(ok, {label, ": ready"});
        cal = mode;
        ok = 1'b0;
        for (int n = 0; n < 20; n++) begin
            @(negedge clk);
            if (calgo) begin
                ok = 1'b1;
                break;
            end
        end
        check(ok, {label, ": CALGO raised"});
        @(negedge calgo);
        cal = 2'b00;

        wait_clear(400, ok, clear_edge);
        check(ok, {label, ": conversion finished"});
        if (!ok)
            return;

        residue_start = model.start_channel.residue;
        residue_stop = model.stop_channel.residue;
        check(residue_start > periods * PERIOD - 0.001 && residue_start < periods * PERIOD + 0.001,
              $sformatf("%s: start residue %0.4f ns", label, residue_start));
        check(residue_stop > periods * PERIOD - 0.001 && residue_stop < periods * PERIOD + 0.001,
              $sformatf("%s: stop residue %0.4f ns", label, residue_stop));
        check(coarse == 12'd0, $sformatf("%s: coarse %0d", label, coarse));
        check(fine_start == model.start_channel.trip_edge && fine_stop == model.stop_channel.trip_edge,
              $sformatf("%s: fines %0d %0d, expected %0d %0d", label, fine_start, fine_stop,
                        model.start_channel.trip_edge, model.stop_channel.trip_edge));
        check($signed(code) == int'(fine_start) - int'(fine_stop),
              $sformatf("%s: code %0d", label, $signed(code)));
        check(valid && !overflow, $sformatf("%s: valid %b overflow %b", label, valid, overflow));
        check($abs(fine_start - (periods * k_start + theta_cal_start)) <= 1.0,
              $sformatf("%s: fine_start %0d far from K + theta", label, fine_start));
        check($abs(fine_stop - (periods * k_stop + theta_cal_stop)) <= 1.0,
              $sformatf("%s: fine_stop %0d far from K + theta", label, fine_stop));
        start_count = fine_start;
        stop_count = fine_stop;
        wait_rearm(clear_edge, label);
    endtask

    task automatic check_aborted(input string label);
        check(!valid && !busy && !overflow, $sformatf("%s: valid %b busy %b overflow %b", label, valid, busy, overflow));
        check(clr_start && clr_stop, {label, ": both channels cleared"});
        check(!arm_start && !arm_stop && !calgo, {label, ": disarmed, CALGO low"});
        check(!sync_start && !sync_stop, {label, ": SYNC low"});
    endtask

    // Release an abort input between edges and check that the logic holds the
    // channels cleared for at least two edges before it re-arms.
    task automatic check_release(input string label);
        int edges;

        edges = 0;
        while (!arm_start && edges < 20) begin
            @(posedge clk);
            #0.5;
            edges++;
            if (edges <= 2)
                check(clr_start && clr_stop && !arm_start, $sformatf("%s: still cleared at edge %0d", label, edges));
        end
        check(arm_start && arm_stop && edges >= 3 && edges <= 8,
              $sformatf("%s: re-armed %0d edges after release", label, edges));
    endtask

    task automatic check_quiet(input int periods, input string label);
        logic [18:0] code_before;
        bit          valid_before, overflow_before;
        int          busy_edges;

        code_before = code;
        valid_before = valid;
        overflow_before = overflow;
        busy_edges = 0;
        repeat (periods) begin
            @(negedge clk);
            busy_edges += busy;
        end
        check(busy_edges == 0 && valid == valid_before && overflow == overflow_before && code == code_before,
              $sformatf("%s: %0d quiet periods, busy at %0d, valid %b overflow %b code %0d", label, periods,
                        busy_edges, valid, overflow, $signed(code)));
    endtask

    // A stop with no start must leave the flags and the result alone, and its channel
    // must be cleared and rearmed while BUSY is high.
    task automatic stray_stop(input realtime offset, input string label);
        bit          ok, valid_before, overflow_before;
        realtime     slot;
        logic [18:0] code_before;
        logic [11:0] coarse_before;

        wait_ready(ok);
        check(ok, {label, ": ready"});
        next_slot(slot);
        valid_before = valid;
        overflow_before = overflow;
        code_before = code;
        coarse_before = coarse;
        fork
            model.stop_channel.fire(slot + offset, visible_time(slot + offset, NATURAL));
        join_none

        ok = 1'b0;
        for (int n = 0; n < 20; n++) begin
            @(negedge clk);
            if (clr_stop) begin
                ok = busy && !arm_stop;
                break;
            end
        end
        check(ok, {label, ": stop channel cleared while busy"});

        repeat (10) @(negedge clk);
        check(valid == valid_before && overflow == overflow_before && !clr_start,
              $sformatf("%s: no conversion, valid %b overflow %b kept", label, valid, overflow));
        check(code == code_before && coarse == coarse_before, {label, ": result kept"});
        check(arm_stop && !clr_stop && !busy, {label, ": stop channel re-armed"});
    endtask

    // Stop placed just ahead of an edge near the timeout edge, 1027 periods after the
    // start's end edge. Only a stop whose end edge comes before the timeout edge
    // converts, and every case ends with OVERFLOW.
    task automatic stop_at_timeout(input int periods, input int mode, input string label);
        bit          ok, converts;
        realtime     slot, start_time, stop_time, timeout_edge, clear_edge;
        logic [18:0] code_before;
        logic [11:0] coarse_before;
        logic [7:0]  start_before, stop_before;

        wait_ready(ok);
        check(ok, {label, ": ready"});
        next_slot(slot);
        code_before = code;
        coarse_before = coarse;
        start_before = fine_start;
        stop_before = fine_stop;
        start_time = slot + 2.5;
        timeout_edge = slot + (2 + 1027) * PERIOD;
        stop_time = timeout_edge + periods * PERIOD - 0.003;
        converts = periods + int'(mode == LATE) <= -2;
        fork
            model.start_channel.fire(start_time, visible_time(start_time, NATURAL));
            model.stop_channel.fire(stop_time, visible_time(stop_time, mode));
        join_none

        wait_clear(1200, ok, clear_edge);
        check(ok, {label, ": conversion ended"});
        if (!ok)
            return;
        check(overflow && !valid, $sformatf("%s: valid %b overflow %b", label, valid, overflow));
        if (converts) begin
            check($signed(coarse) == 1026, $sformatf("%s: coarse %0d, 1026 expected", label, $signed(coarse)));
            check_result(stop_time - start_time, label);
        end else begin
            check($abs(clear_edge - timeout_edge) < 0.001,
                  $sformatf("%s: timed out %0.3f ns from the timeout edge", label, clear_edge - timeout_edge));
            check(code == code_before && coarse == coarse_before && fine_start == start_before && fine_stop == stop_before,
                  {label, ": result kept"});
        end
        wait_rearm(clear_edge, label);
        check_quiet(20, label);
    endtask

    // test sequence

    initial begin : sequence_main
        bit      ok;
        realtime slot, start_time, clear_edge;
        int      one_start, one_stop, two_start, two_stop;
        int      pulses;
        real     phase, interval;
        real     offsets[5];
        int      modes[2];
        string   label;

        // corrected interval against hand values
        check($abs(corrected(10, 65, 68, 63.1, 1.3, 65.4, 2.2) - 640.217121) < 1e-4, "corrected interval, known case");
        check($abs(corrected(10, 68, 65, 63.1, 1.3, 65.4, 2.2) - 640.217121) > 2.0,
              "corrected interval, swapped fines differ");
        check($abs(corrected(-1, 130, 66, 63.1, 1.3, 65.4, 2.2) - 4.101407) < 1e-4, "corrected interval, negative coarse");

        // reset
        #1;
        rst_n = 1'b0;
        #0.1;
        watch_unknown = 1'b1;
        check(!$isunknown(outputs), $sformatf("outputs known right after reset: %b", outputs));
        check_aborted("reset");
        #(3 * PERIOD);
        rst_n = 1'b1;
        check_release("reset release");
        check(!$isunknown(outputs), "outputs known after reset release");

        // normal conversions
        for (int i = 0; i < 150; i++)
            convert(uniform() * PERIOD, uniform() * 200.0, $sformatf("short %0d", i));
        for (int i = 0; i < 150; i++)
            convert(uniform() * PERIOD, 200.0 + uniform() * 1800.0, $sformatf("medium %0d", i));
        for (int i = 0; i < 100; i++)
            convert(uniform() * PERIOD, 2000.0 + uniform() * 8200.0, $sformatf("long %0d", i));
        check(model.start_channel.faults == 0 && model.stop_channel.faults == 0, "front ends saw no event while disarmed");

        // calibration
        run_calibration(2'b01, one_start, one_stop);
        run_calibration(2'b10, two_start, two_stop);
        check($abs((two_start - one_start) - k_start) <= 1.0,
              $sformatf("start stretch from calibration %0d", two_start - one_start));
        check($abs((two_stop - one_stop) - k_stop) <= 1.0,
              $sformatf("stop stretch from calibration %0d", two_stop - one_stop));

        // a held calibration request repeats
        wait_ready(ok);
        pulses = calgo_pulses;
        cal = 2'b10;
        for (int n = 0; n < 1000 && calgo_pulses < pulses + 3; n++)
            @(negedge clk);
        cal = 2'b00;
        check(calgo_pulses == pulses + 3, $sformatf("held request gave %0d calibrations", calgo_pulses - pulses));
        wait_clear(400, ok, clear_edge);
        check(ok && valid && coarse == 12'd0, "last repeated calibration valid");
        wait_ready(ok);
        pulses = calgo_pulses;
        repeat (100) @(negedge clk);
        check(calgo_pulses == pulses && !busy, "no calibration once the request is removed");

        // cal = 11 measures
        cal = 2'b11;
        pulses = calgo_pulses;
        repeat (100) @(negedge clk);
        check(calgo_pulses == pulses && !busy, "cal 11 starts no calibration");
        convert(4.321, 123.456, "cal 11 conversion");
        cal = 2'b00;

        // full range
        for (int i = 0; i < 16; i++) begin
            convert((i + 0.37) * PERIOD / 16, 10235.0, $sformatf("10235 ns phase %0d", i));
            check(valid && !overflow, $sformatf("10235 ns phase %0d is valid", i));
        end
        for (int i = 0; i < 16; i++) begin
            convert((i + 0.83) * PERIOD / 16, 10239.0, $sformatf("10239 ns phase %0d", i));
            check(valid && !overflow, $sformatf("10239 ns phase %0d is valid", i));
        end
        wait_ready(ok);
        next_slot(slot);
        run_pair(slot + 0.8 * PERIOD, slot + 0.8 * PERIOD + 10235.0, NATURAL, NATURAL, "10235 ns r1 1.2T r2 1.7T");
        check(model.start_channel.residue > 11.99 && model.start_channel.residue < 12.01
              && model.stop_channel.residue > 16.99 && model.stop_channel.residue < 17.01,
              $sformatf("residues %0.3f %0.3f ns", model.start_channel.residue, model.stop_channel.residue));
        check($signed(coarse) == 1024, $sformatf("coarse %0d, 1024 expected", $signed(coarse)));
        for (int i = 0; i < 16; i++) begin
            convert((i + 0.61) * PERIOD / 16, 10245.0, $sformatf("10245 ns phase %0d", i));
            check(overflow && !valid, $sformatf("10245 ns phase %0d raises overflow", i));
        end
        stray_stop(3.7, "stop after a code overflow");
        convert(2.22, 2222.2, "pair after a code overflow");

        // edges within 20 ps, each synchronizer outcome
        offsets = '{-0.020, -0.007, 0.0, 0.007, 0.020};
        modes = '{EARLY, LATE};
        foreach (offsets[a])
            foreach (offsets[b])
                foreach (modes[m])
                    foreach (modes[n]) begin
                        wait_ready(ok);
                        next_slot(slot);
                        label = $sformatf("edge start %0.0f ps %s, stop %0.0f ps %s",
                                          offsets[a] * 1000, outcome(modes[m]), offsets[b] * 1000, outcome(modes[n]));
                        run_pair(slot + offsets[a], slot + offsets[b], modes[m], modes[n], label);
                        check($signed(coarse) == int'(modes[n] == LATE) - int'(modes[m] == LATE),
                              $sformatf("%s: coarse %0d from the synchronizer outcomes", label, $signed(coarse)));
                    end

        // missing stop, then a late stop, then a good pair
        wait_ready(ok);
        next_slot(slot);
        start_time = slot + 2.5;
        fork
            model.start_channel.fire(start_time, visible_time(start_time, NATURAL));
        join_none
        wait_clear(1200, ok, clear_edge);
        check(ok, "missing stop: conversion ended");
        check(overflow && !valid, "missing stop: overflow");
        check(clear_edge > model.start_channel.end_time + 1027 * PERIOD - 0.001
              && clear_edge < model.start_channel.end_time + 1027 * PERIOD + 0.001,
              $sformatf("missing stop: ended %0.3f periods after the start end edge",
                        (clear_edge - model.start_channel.end_time) / PERIOD));
        wait_rearm(clear_edge, "missing stop");
        stray_stop(6.0, "late stop");
        convert(7.77, 777.7, "pair after late stop");

        // stop on either side of the timeout edge
        for (int k = -2; k <= 0; k++)
            foreach (modes[m])
                stop_at_timeout(k, modes[m], $sformatf("stop %0d periods from the timeout edge, %s", k, outcome(modes[m])));
        convert(3.03, 303.3, "pair after the timeout cases");

        // stop before start is dropped, the next stop converts
        wait_ready(ok);
        next_slot(slot);
        start_time = slot + 35.0;
        fork
            model.stop_channel.fire(slot + 1.0, visible_time(slot + 1.0, NATURAL));
        join_none
        run_pair(start_time, start_time + 432.1, NATURAL, NATURAL, "stray stop before start");

        // repeated event edges during a conversion
        wait_ready(ok);
        next_slot(slot);
        fork
            model.start_channel.fire(slot + 15.0, visible_time(slot + 15.0, NATURAL));
            model.stop_channel.fire(slot + 412.0, visible_time(slot + 412.0, NATURAL));
        join_none
        run_pair(slot + 3.3, slot + 345.6, NATURAL, NATURAL, "second edges during residue");
        wait_ready(ok);
        next_slot(slot);
        fork
            model.start_channel.fire(slot + 650.0, visible_time(slot + 650.0, NATURAL));
            model.stop_channel.fire(slot + 800.0, visible_time(slot + 800.0, NATURAL));
        join_none
        run_pair(slot + 5.5, slot + 208.8, NATURAL, NATURAL, "second edges during ramp");
        check(model.start_channel.faults == 0 && model.stop_channel.faults == 0, "second edges found both channels armed");

        // power-down during a ramp
        convert(1.11, 111.1, "before power-down");
        check(valid, "valid before power-down");
        wait_ready(ok);
        next_slot(slot);
        fork
            model.start_channel.fire(slot + 2.2, visible_time(slot + 2.2, NATURAL));
            model.stop_channel.fire(slot + 402.2, visible_time(slot + 402.2, NATURAL));
        join_none
        while (model.stop_channel.ramp_edge < 20)
            @(negedge clk);
        #1;
        pd = 1'b1;
        #0.1;
        check_aborted("power-down during ramp");
        fork
            model.start_channel.fire($realtime + 53.0, $realtime + 53.04);
        join_none
        repeat (20) @(negedge clk);
        check_aborted("power-down held");
        #1.3;
        pd = 1'b0;
        check_release("power-down release");
        check_quiet(1100, "after power-down during ramp");
        convert(6.06, 606.06, "first pair after power-down");

        // power-down during the start ramp, its stop while powered down
        wait_ready(ok);
        next_slot(slot);
        fork
            model.start_channel.fire(slot + 4.4, visible_time(slot + 4.4, NATURAL));
        join_none
        while (model.start_channel.ramp_edge < 30)
            @(negedge clk);
        #1;
        pd = 1'b1;
        #0.1;
        check_aborted("power-down during start ramp");
        fork
            model.stop_channel.fire($realtime + 47.0, $realtime + 47.04);
        join_none
        repeat (10) @(negedge clk);
        check_aborted("stop while powered down");
        #2.6;
        pd = 1'b0;
        check_release("power-down release after start ramp");
        check_quiet(1100, "after power-down during start ramp");
        convert(4.04, 4040.4, "first pair after start ramp power-down");

        // power-down during a calibration
        wait_ready(ok);
        cal = 2'b01;
        @(negedge calgo);
        repeat (5) @(negedge clk);
        #2;
        pd = 1'b1;
        cal = 2'b00;
        #0.1;
        check_aborted("power-down during calibration");
        repeat (5) @(negedge clk);
        #3.7;
        pd = 1'b0;
        check_release("power-down release after calibration");
        run_calibration(2'b10, two_start, two_stop);

        // start, then power-down after the logic saw it and before its end edge; the stop comes after release
        wait_ready(ok);
        next_slot(slot);
        fork
            model.start_channel.fire(slot + 3.3, visible_time(slot + 3.3, NATURAL));
        join_none
        #(slot + 13.3 - $realtime);
        check(busy && sync_start && model.start_channel.running && model.start_channel.ramp_edge < 0,
              "start then power-down: start seen, residue running");
        pd = 1'b1;
        #0.1;
        check_aborted("start then power-down");
        check(!model.start_channel.running && !beg_start, "start then power-down: start residue discarded");
        repeat (30) @(negedge clk);
        check_aborted("start then power-down, held");
        #2.2;
        pd = 1'b0;
        check_release("release after start then power-down");
        check(!valid && !overflow && code == '0 && coarse == '0, "start then power-down: no result after release");
        stray_stop(4.4, "stop after start then power-down");
        check_quiet(1100, "after start then power-down");
        check(!valid && !overflow && code == '0, "start then power-down: no stray code");
        convert(3.9, 391.3, "first pair after start then power-down");

        // start and stop while powered down
        convert(2.7, 270.0, "before events in power-down");
        check(valid, "valid before events in power-down");
        @(negedge clk);
        #1.4;
        pd = 1'b1;
        #0.1;
        check_aborted("events in power-down");
        fork
            model.start_channel.fire($realtime + 12.3, $realtime + 12.34);
            model.stop_channel.fire($realtime + 49.6, $realtime + 49.64);
        join_none
        repeat (10) @(negedge clk);
        check_aborted("start and stop in power-down");
        check(!model.start_channel.running && !model.stop_channel.running && !beg_start && !beg_stop,
              "no residue began in power-down");
        check(code == '0 && coarse == '0 && fine_start == '0 && fine_stop == '0, "result cleared by power-down");
        #1.7;
        pd = 1'b0;
        check_release("release after events in power-down");
        check_quiet(1100, "after events in power-down");
        check(!valid && !overflow && code == '0, "events in power-down: no stray code");
        convert(5.55, 555.5, "first pair after events in power-down");

        // reset during a conversion
        wait_ready(ok);
        next_slot(slot);
        fork
            model.start_channel.fire(slot + 8.8, visible_time(slot + 8.8, NATURAL));
            model.stop_channel.fire(slot + 90.0, visible_time(slot + 90.0, NATURAL));
        join_none
        while (model.start_channel.ramp_edge < 5)
            @(negedge clk);
        #3;
        rst_n = 1'b0;
        #0.1;
        check_aborted("reset during conversion");
        repeat (3) @(negedge clk);
        #2.9;
        rst_n = 1'b1;
        check_release("reset release during run");
        convert(9.99, 9999.9, "first pair after reset");

        // summary
        check(busy_gaps == 0, $sformatf("busy low with the start seen at %0d edges", busy_gaps));
        check(gated_edges == 0, $sformatf("%0d clock edges reached the logic in power-down", gated_edges));
        check(model.start_channel.faults == 0 && model.stop_channel.faults == 0,
              $sformatf("front-end faults %0d %0d", model.start_channel.faults, model.stop_channel.faults));
        check(unknown_mask == '0, $sformatf("unknown output bits %b", unknown_mask));
        finish();
    end

    function automatic int count_ones(input logic [56:0] mask);
        int total;
        total = 0;
        for (int i = 0; i < 57; i++)
            total += mask[i];
        return total;
    endfunction

    task automatic finish();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", count_ones(unknown_mask));
        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish(0);
    endtask

    initial begin : watchdog
        #20ms;
        check(1'b0, "simulation time limit reached");
        finish();
    end

endmodule
