`timescale 1ns/1ps

module frontend_model #(
    parameter real K     = 64.0,
    parameter real THETA = 2.0
) (
    input  logic clk,
    input  logic arm,
    input  logic calgo,
    input  logic sync,
    input  logic clr,
    output logic beg,
    output logic cmp
);

    localparam realtime PERIOD = 10.0;
    localparam realtime TCQ    = 0.04;
    localparam realtime TCMP   = 0.3;

    logic event_q = 1'b0;
    logic cal_q   = 1'b0;
    logic end_q   = 1'b0;

    assign beg = event_q | cal_q;

    initial cmp = 1'b0;

    bit      running = 1'b0;
    realtime begin_time = 0.0;
    realtime end_time = 0.0;
    real     residue = 0.0;
    int      ramp_edge = -1;
    int      trip_edge = -1;
    int      faults = 0;

    // flip-flop clears

    always @(clr) begin
        if (clr) begin
            event_q   <= #TCQ 1'b0;
            cal_q     <= #TCQ 1'b0;
            end_q     <= #TCQ 1'b0;
            running   = 1'b0;
            ramp_edge = -1;
        end
    end

    // Event flip-flop. The edge that clocks ARM is taken at t_physical, but BEG is
    // shown to the logic at t_visible, which lets a test force either outcome of the
    // synchronizer for an event close to a clock edge.
    task automatic fire(input realtime t_physical, input realtime t_visible);
        realtime first;
        bit      armed;

        first = (t_visible < t_physical) ? t_visible : t_physical;
        #(first - $realtime);
        armed = arm & ~clr;
        if (!armed && event_q) begin
            faults++;
            $display("MODEL %m: event edge with ARM low cleared a running event flip-flop at %0t", $realtime);
        end
        if (armed && !running) begin
            running    = 1'b1;
            begin_time = t_physical;
        end
        #(t_visible - $realtime);
        if (!clr)
            event_q = armed;
    endtask

    always @(posedge clk) begin
        bit evaluate;

        evaluate = 1'b0;
        if (!clr) begin
            // calibration flip-flop
            if (calgo && !running) begin
                running    = 1'b1;
                begin_time = $realtime;
            end
            cal_q <= #TCQ calgo;

            // end flip-flop
            if (sync && !end_q) begin
                if (!running) begin
                    faults++;
                    $display("MODEL %m: end edge without a residue at %0t", $realtime);
                end
                end_time  = $realtime;
                residue   = end_time - begin_time;
                ramp_edge = 0;
                trip_edge = -1;
                evaluate  = 1'b1;
            end else if (end_q && ramp_edge >= 0) begin
                ramp_edge++;
                evaluate = 1'b1;
            end
            end_q <= #TCQ sync;

            // clocked comparator
            if (evaluate) begin
                if (ramp_edge >= K * residue / PERIOD + THETA) begin
                    if (trip_edge < 0)
                        trip_edge = ramp_edge;
                    cmp <= #(TCQ + TCMP) 1'b1;
                end else begin
                    cmp <= #(TCQ + TCMP) 1'b0;
                end
            end
        end
    end

endmodule
