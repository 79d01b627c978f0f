`timescale 1ns/1ps

// Calibrations and conversions of the model through the conversion logic, as
// listed in two plain files. Each calibration line holds the start and stop trim
// codes, each conversion line the start phase after a rising clock edge and the
// interval, both in ns. Parameters come by defparam from a file compiled beside it.
module model_records_tb;

    localparam realtime PERIOD = 10.0;
    localparam realtime FIRST_EDGE = 2.5;
    localparam realtime PULSE = 20.0;
    localparam int      MAX_LINES = 100000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] cal = 2'b00;
    logic       start = 1'b0;
    logic       stop = 1'b0;
    logic [5:0] trim_start = 6'd28;
    logic [5:0] trim_stop = 6'd28;

    logic        beg_start, beg_stop, cmp_start, cmp_stop;
    logic        arm_start, arm_stop, calgo, sync_start, sync_stop, clr_start, clr_stop;
    logic        valid, busy, overflow;
    logic [11:0] coarse;
    logic [7:0]  fine_start, fine_stop;
    logic [18:0] code;

    tdc_control logic_core (
        .clk        (clk),
        .rst_n      (rst_n),
        .pd         (1'b0),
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

    tdc_model model (
        .clk        (clk),
        .start      (start),
        .stop       (stop),
        .pd         (1'b0),
        .arm_start  (arm_start),
        .arm_stop   (arm_stop),
        .calgo      (calgo),
        .sync_start (sync_start),
        .sync_stop  (sync_stop),
        .clr_start  (clr_start),
        .clr_stop   (clr_stop),
        .trim_start (trim_start),
        .trim_stop  (trim_stop),
        .beg_start  (beg_start),
        .beg_stop   (beg_stop),
        .cmp_start  (cmp_start),
        .cmp_stop   (cmp_stop)
    );

    initial begin
        #FIRST_EDGE;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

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

    // the result registers load on the edge that raises CLR_START
    task automatic wait_result(input int periods, output bit ok);
        ok = 1'b0;
        for (int n = 0; n < periods; n++) begin
            @(posedge clk);
            #0.5;
            if (clr_start) begin
                ok = 1'b1;
                break;
            end
        end
    endtask

    // runs

    task automatic calibrate(input logic [1:0] mode, output int start_count, output int stop_count);
        bit ok;

        start_count = -1;
        stop_count = -1;
        wait_ready(ok);
        if (!ok) begin
            fail("not ready for a calibration");
            return;
        end
        cal = mode;
        ok = 1'b0;
        for (int n = 0; n < 20 && !ok; n++) begin
            @(negedge clk);
            ok = calgo;
        end
        if (!ok) begin
            fail("CALGO not raised");
            cal = 2'b00;
            return;
        end
        @(negedge calgo);
        cal = 2'b00;
        wait_result(400, ok);
        if (!ok || !valid || coarse != 12'd0) begin
            fail($sformatf("calibration %b: finished %b, valid %b, coarse %0d", mode, ok, valid, $signed(coarse)));
            return;
        end
        start_count = fine_start;
        stop_count = fine_stop;
    endtask

    task automatic convert(input real phase, input real interval);
        bit      ok;
        realtime first;

        wait_ready(ok);
        if (!ok) begin
            fail("not ready for a conversion");
            return;
        end
        @(posedge clk);
        first = $realtime + 3 * PERIOD + phase;
        fork
            begin
                #(first - $realtime) start = 1'b1;
                #PULSE start = 1'b0;
            end
            begin
                #(first + interval - $realtime) stop = 1'b1;
                #PULSE stop = 1'b0;
            end
        join_none
        wait_result(1500, ok);
        if (!ok) begin
            fail($sformatf("conversion of %0.4f ns at phase %0.4f ns did not finish", interval, phase));
            return;
        end
        $display("conversion %0.6f %0.6f %0d %0d %0d %0d %0d", phase, interval, $signed(coarse), fine_start, fine_stop,
                 valid, overflow);
        wait fork;
    endtask

    // sequence

    initial begin : sequence_main
        string   path;
        int      file, found, code_start, code_stop, lines;
        int      one_start, one_stop, two_start, two_stop;
        real     phase, interval;

        // own noise draws for each run, since every run of the model starts from SEED
        if ($value$plusargs("seed=%d", found)) begin
            model.start_channel.seed = found;
            model.stop_channel.seed = found + 7919;
        end

        #(3 * PERIOD) rst_n = 1'b1;

        if ($value$plusargs("calibrations=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) begin
                fail({"cannot open ", path});
            end else begin
                lines = 0;
                while (!$feof(file) && lines < MAX_LINES) begin
                    found = $fscanf(file, "%d %d\n", code_start, code_stop);
                    if (found != 2)
                        break;
                    lines++;
                    trim_start = 6'(code_start);
                    trim_stop = 6'(code_stop);
                    calibrate(2'b01, one_start, one_stop);
                    calibrate(2'b10, two_start, two_stop);
                    $display("calibration %0d %0d %0d %0d %0d %0d", code_start, code_stop, one_start, one_stop,
                             two_start, two_stop);
                end
                $fclose(file);
            end
        end

        if ($value$plusargs("conversions=%s", path)) begin
            if (!$value$plusargs("trim_start=%d", code_start) || !$value$plusargs("trim_stop=%d", code_stop))
                fail("conversions need +trim_start and +trim_stop");
            trim_start = 6'(code_start);
            trim_stop = 6'(code_stop);
            file = $fopen(path, "r");
            if (file == 0) begin
                fail({"cannot open ", path});
            end else begin
                lines = 0;
                while (!$feof(file) && lines < MAX_LINES) begin
                    found = $fscanf(file, "%f %f\n", phase, interval);
                    if (found != 2)
                        break;
                    lines++;
                    convert(phase, interval);
                end
                $fclose(file);
            end
            $display("stretch %0d %0d %0.6f %0.6f", trim_start, trim_stop, model.start_channel.stretch(trim_start),
                     model.stop_channel.stretch(trim_stop));
        end

        if (model.start_channel.faults != 0 || model.stop_channel.faults != 0)
            fail("the model's front ends saw an event while disarmed");
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
