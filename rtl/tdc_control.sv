`timescale 1ns/1ps

module tdc_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [1:0]  cal,
    input  logic        beg_start,
    input  logic        beg_stop,
    input  logic        cmp_start,
    input  logic        cmp_stop,
    output logic        arm_start,
    output logic        arm_stop,
    output logic        calgo,
    output logic        sync_start,
    output logic        sync_stop,
    output logic        clr_start,
    output logic        clr_stop,
    output logic        valid,
    output logic        busy,
    output logic        overflow,
    output logic [11:0] coarse,
    output logic [7:0]  fine_start,
    output logic [7:0]  fine_stop,
    output logic [18:0] code
);

    localparam int CLEAR_PERIODS = 4;
    localparam logic [11:0] TIMEOUT_PERIODS = 12'd1027;
    localparam logic signed [18:0] CODE_LIMIT = 19'sd65536;

    localparam logic [2:0] S_RESET   = 3'd0;
    localparam logic [2:0] S_CLEAR   = 3'd1;
    localparam logic [2:0] S_IDLE    = 3'd2;
    localparam logic [2:0] S_MEASURE = 3'd3;
    localparam logic [2:0] S_CAL_ARM = 3'd4;
    localparam logic [2:0] S_CAL_GO  = 3'd5;
    localparam logic [2:0] S_CAL_RUN = 3'd6;

    // reset and power-down release

    logic       abort;
    logic [1:0] release_sync;
    logic       reset;

    assign abort = ~rst_n | pd;

    always_ff @(posedge clk or posedge abort) begin
        if (abort)
            release_sync <= 2'b11;
        else
            release_sync <= {release_sync[0], 1'b0};
    end

    assign reset = release_sync[1];

    // coarse counter

    logic [2:0]  state;
    logic        cal_one;
    logic        force_sync;
    logic        start_seen, start_ended, start_done;
    logic        stop_seen, stop_ended, stop_done;
    logic [11:0] start_capture, stop_capture;
    logic [7:0]  start_fine, stop_fine;
    logic [11:0] counter;
    logic        counter_clk;

    // Only the difference of the two captures is used, so the counter may stop once both
    // end edges have passed and restart from where it stopped after the channels clear.
    tdc_clock_gate counter_gate (
        .clk       (clk),
        .enable    (~(start_ended & stop_ended)),
        .gated_clk (counter_clk)
    );

    always_ff @(posedge counter_clk or posedge reset) begin
        if (reset)
            counter <= '0;
        else
            counter <= counter + 12'd1;
    end

    // channels

    assign force_sync = (state == S_CAL_GO) & cal_one;

    tdc_channel start_channel (
        .clk        (clk),
        .reset      (reset),
        .clear      (clr_start),
        .beg        (beg_start),
        .force_sync (force_sync),
        .cmp        (cmp_start),
        .counter    (counter),
        .seen       (start_seen),
        .ended      (start_ended),
        .done       (start_done),
        .capture    (start_capture),
        .fine       (start_fine)
    );

    tdc_channel stop_channel (
        .clk        (clk),
        .reset      (reset),
        .clear      (clr_stop),
        .beg        (beg_stop),
        .force_sync (force_sync),
        .cmp        (cmp_stop),
        .counter    (counter),
        .seen       (stop_seen),
        .ended      (stop_ended),
        .done       (stop_done),
        .capture    (stop_capture),
        .fine       (stop_fine)
    );

    assign sync_start = start_seen;
    assign sync_stop  = stop_seen;

    logic busy_hold;

    assign busy = busy_hold | start_seen;

    // result arithmetic

    logic [11:0]        difference;
    logic signed [18:0] result;
    logic [11:0]        elapsed;
    logic               start_captured, stop_pending, stop_discard, timeout, complete;

    assign difference = stop_capture - start_capture;
    assign result = $signed({{7{difference[11]}}, difference, 6'b0})
                  + $signed({11'b0, start_fine})
                  - $signed({11'b0, stop_fine});
    assign elapsed = counter - start_capture;

    assign start_captured = start_seen & ~start_ended & ~clr_start;
    assign timeout = (state == S_MEASURE) & start_ended & ~stop_ended
                   & (elapsed == TIMEOUT_PERIODS);
    assign complete = ((state == S_MEASURE) | (state == S_CAL_RUN)) & start_done & stop_done;

    // A captured stop is kept only if the start was seen by the following edge, which
    // accepts a stop whose synchronizer resolved one edge ahead of the start's.
    logic stop_checked;
    logic [2:0] stop_hold;

    assign stop_pending = stop_ended & ~stop_checked & ~clr_stop;
    assign stop_discard = stop_pending & ~(start_seen | start_ended)
                        & ((state == S_IDLE) | (state == S_MEASURE));

    // sequencer

    logic [2:0]  state_next;
    logic [1:0]  wait_count, wait_next;
    logic [2:0]  hold_next;
    logic        checked_next;
    logic        cal_one_next;
    logic        valid_next, overflow_next;
    logic        cal_request;

    assign cal_request = (cal == 2'b01) | (cal == 2'b10);

    always_comb begin
        state_next    = state;
        wait_next     = wait_count;
        hold_next     = stop_hold;
        checked_next  = stop_checked;
        cal_one_next  = cal_one;
        valid_next    = valid;
        overflow_next = overflow;

        if (start_captured) begin
            valid_next    = 1'b0;
            overflow_next = 1'b0;
        end

        // stray stop
        if (clr_stop)
            checked_next = 1'b0;
        if (stop_hold != 3'd0)
            hold_next = stop_hold - 3'd1;
        else if (stop_discard)
            hold_next = 3'(CLEAR_PERIODS);
        else if (stop_pending)
            checked_next = 1'b1;

        case (state)
            S_RESET, S_CLEAR: begin
                if (wait_count == 2'(CLEAR_PERIODS - 1))
                    state_next = S_IDLE;
                else
                    wait_next = wait_count + 2'd1;
            end

            S_IDLE: begin
                if (start_seen) begin
                    state_next = S_MEASURE;
                end else if (cal_request & ~stop_seen & ~clr_stop & (stop_hold == 3'd0)) begin
                    state_next   = S_CAL_ARM;
                    wait_next    = 2'd0;
                    cal_one_next = (cal == 2'b01);
                end
            end

            S_MEASURE: begin
                if (timeout) begin
                    state_next    = S_CLEAR;
                    wait_next     = 2'd0;
                    valid_next    = 1'b0;
                    overflow_next = 1'b1;
                end
            end

            // An event that slipped in before the arms fell aborts the calibration.
            S_CAL_ARM: begin
                if (start_seen | stop_seen) begin
                    state_next = S_CLEAR;
                    wait_next  = 2'd0;
                end else if (wait_count == 2'd1) begin
                    state_next = S_CAL_GO;
                end else begin
                    wait_next = wait_count + 2'd1;
                end
            end

            S_CAL_GO:
                state_next = S_CAL_RUN;

            S_CAL_RUN: ;

            default: begin
                state_next = S_CLEAR;
                wait_next  = 2'd0;
            end
        endcase

        if (complete) begin
            state_next    = S_CLEAR;
            wait_next     = 2'd0;
            valid_next    = (result <= CODE_LIMIT);
            overflow_next = (result > CODE_LIMIT);
        end

        if (state_next == S_CLEAR)
            hold_next = 3'd0;
    end

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state        <= S_RESET;
            wait_count   <= 2'd0;
            stop_hold    <= 3'd0;
            stop_checked <= 1'b0;
            cal_one      <= 1'b0;
            arm_start    <= 1'b0;
            arm_stop     <= 1'b0;
            clr_start    <= 1'b1;
            clr_stop     <= 1'b1;
            calgo        <= 1'b0;
            busy_hold    <= 1'b0;
            valid        <= 1'b0;
            overflow     <= 1'b0;
        end else begin
            state        <= state_next;
            wait_count   <= wait_next;
            stop_hold    <= hold_next;
            stop_checked <= checked_next;
            cal_one      <= cal_one_next;
            valid        <= valid_next;
            overflow     <= overflow_next;

            clr_start <= (state_next == S_RESET) | (state_next == S_CLEAR);
            clr_stop  <= (state_next == S_RESET) | (state_next == S_CLEAR) | (hold_next != 3'd0);
            arm_start <= (state_next == S_IDLE) | (state_next == S_MEASURE);
            arm_stop  <= ((state_next == S_IDLE) | (state_next == S_MEASURE)) & (hold_next == 3'd0);
            calgo     <= (state_next == S_CAL_GO);
            busy_hold <= ((state_next != S_IDLE) & (state_next != S_RESET)) | (hold_next != 3'd0);
        end
    end

    // result registers

    logic result_clk;

    tdc_clock_gate result_gate (
        .clk       (clk),
        .enable    (complete),
        .gated_clk (result_clk)
    );

    always_ff @(posedge result_clk or posedge reset) begin
        if (reset) begin
            coarse     <= '0;
            fine_start <= '0;
            fine_stop  <= '0;
            code       <= '0;
        end else begin
            coarse     <= difference;
            fine_start <= start_fine;
            fine_stop  <= stop_fine;
            code       <= result;
        end
    end

endmodule

// Fine count convention: the comparator decision taken at an edge is used at the next
// one, so fine equals the index of the first ramp edge whose decision is high, counting
// the end edge itself as 0. An interpolator that trips N edges after its end edge
// therefore reads N, and any offset from this lands in theta.
module tdc_channel (
    input  logic        clk,
    input  logic        reset,
    input  logic        clear,
    input  logic        beg,
    input  logic        force_sync,
    input  logic        cmp,
    input  logic [11:0] counter,
    output logic        seen,
    output logic        ended,
    output logic        done,
    output logic [11:0] capture,
    output logic [7:0]  fine
);

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            seen    <= 1'b0;
            ended   <= 1'b0;
            done    <= 1'b0;
            fine    <= '0;
        end else if (clear) begin
            seen  <= 1'b0;
            ended <= 1'b0;
            done  <= 1'b0;
            fine  <= '0;
        end else begin
            // beg is asynchronous and must reach exactly one flip-flop
            seen  <= seen | beg | force_sync;
            ended <= seen;

            if (ended & ~done) begin
                if (cmp | (fine == 8'hff))
                    done <= 1'b1;
                else
                    fine <= fine + 8'd1;
            end
        end
    end

    // coarse capture, clocked only on the edge that loads it

    logic capture_clk;

    tdc_clock_gate capture_gate (
        .clk       (clk),
        .enable    (seen & ~ended & ~clear),
        .gated_clk (capture_clk)
    );

    always_ff @(posedge capture_clk or posedge reset) begin
        if (reset)
            capture <= '0;
        else
            capture <= counter;
    end

endmodule

// Synthesis takes the kit's integrated clock gate. The model below is the same latch and AND,
// the latch open while the clock is low so that the enable settles before the rising edge.
module tdc_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );
`else
    logic enable_latch;

    always_latch begin
        if (!clk)
            enable_latch <= enable;
    end

    assign gated_clk = clk & enable_latch;
`endif

endmodule
