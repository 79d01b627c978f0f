`timescale 1ns/1ps

// One interpolator channel. Currents in A, capacitances in F, voltages in V,
// times in ns. I1 charges C1 over the residue, C1 holds, and I2 ramps C2 from
// zero until the clocked comparator finds C2 above C1. Every number comes from
// block simulations at the corner (benches/model.py); the defaults are its
// figures at tt.
module tdc_model_channel #(
    parameter real     I1           = 16.172e-6,
    parameter real     G1           = 1.07e-9,
    parameter real     C1           = 1.3668e-12,
    parameter real     LEAK1        = 8.84e-12,
    parameter real     C2           = 10.649e-12,
    parameter real     I2_BASE      = 1.6558e-6,
    parameter real     I2_BIT0      = 8.048e-9,
    parameter real     I2_BIT1      = 16.035e-9,
    parameter real     I2_BIT2      = 31.993e-9,
    parameter real     I2_BIT3      = 63.814e-9,
    parameter real     I2_BIT4      = 127.183e-9,
    parameter real     I2_BIT5      = 253.306e-9,
    parameter real     G2           = 3.24e-9,
    parameter real     V_REF        = 0.17,
    parameter real     OFFSET       = 3.83e-3,
    parameter real     OFFSET_SLOPE = 1.27e-3,
    parameter real     KICK1        = 0.31e-6,
    parameter real     KICK2        = 0.042e-6,
    parameter real     EVENT_CHARGE = -3.22e-15,
    parameter real     CAL_CHARGE   = -3.04e-15,
    parameter real     NOISE        = 0.0,
    parameter int      SEED         = 1,
    parameter realtime EVENT_DELAY  = 0.463,
    parameter realtime CAL_DELAY    = 0.467,
    parameter realtime END_DELAY    = 0.307,
    parameter realtime RAMP_DELAY   = 0.384,
    parameter realtime SAMPLE_DELAY = 0.364,
    parameter realtime CMP_DELAY    = 2.03,
    parameter realtime CLK_TO_Q     = 0.04
) (
    input  logic       clk,
    input  logic       evt,
    input  logic       arm,
    input  logic       calgo,
    input  logic       sync,
    input  logic       clr,
    input  logic       pd,
    input  logic [5:0] trim,
    output logic       beg,
    output logic       cmp
);

    localparam realtime PERIOD = 10.0;
    localparam real     NS = 1.0e-9;
    localparam int      MAX_RAMP_EDGES = 256;

    // trim law: base plus six binary ladder bits
    function automatic real i2_of(input logic [5:0] code);
        return I2_BASE + code[0] * I2_BIT0 + code[1] * I2_BIT1 + code[2] * I2_BIT2
                       + code[3] * I2_BIT3 + code[4] * I2_BIT4 + code[5] * I2_BIT5;
    endfunction

    // A source of current i at V_REF and output conductance g charges c from zero for t seconds.
    function automatic real charged(input real i, input real g, input real c, input real t);
        real rate, x;
        rate = (i + g * V_REF) / c;
        x = g * t / c;
        if (x < 1.0e-6 && x > -1.0e-6)
            return rate * t * (1.0 - 0.5 * x);
        return rate * c / g * (1.0 - $exp(-x));
    endfunction

    // stretch factor and offset in counts, from the equations
    function automatic real stretch(input logic [5:0] code);
        return (C2 / C1) * (I1 / i2_of(code));
    endfunction

    function automatic real theta(input logic [5:0] code, input bit calibration);
        real begin_delay, charge;
        begin_delay = calibration ? CAL_DELAY : EVENT_DELAY;
        charge = calibration ? CAL_CHARGE : EVENT_CHARGE;
        return stretch(code) * (END_DELAY - begin_delay) / PERIOD + (RAMP_DELAY - SAMPLE_DELAY) / PERIOD
               + (OFFSET + charge / C1) * C2 / (i2_of(code) * PERIOD * NS);
    endfunction

    logic event_q = 1'b0;
    logic cal_q   = 1'b0;
    logic end_q   = 1'b0;
    logic reset;

    assign reset = clr | pd;
    assign beg = event_q | cal_q;

    initial cmp = 1'b0;

    bit      running = 1'b0;
    bit      tripped = 1'b0;
    realtime begin_time = 0.0;
    realtime charge_on = 0.0;
    realtime end_time = 0.0;
    realtime charge_off = 0.0;
    realtime ramp_on = 0.0;
    realtime cross_time = 0.0;
    real     residue = 0.0;
    real     v1_held = 0.0;
    real     edge_charge = 0.0;
    real     ramp_current = 0.0;
    int      ramp_edge = -1;
    int      trip_edge = -1;
    int      faults = 0;
    int      seed = SEED;

    // evaluations of the comparator before a time, each leaving its net kick on c1 and c2
    function automatic int evaluations(input realtime t);
        int edges;
        if (t <= end_time + SAMPLE_DELAY)
            return 0;
        edges = $rtoi($floor((t - end_time - SAMPLE_DELAY) / PERIOD)) + 1;
        return (trip_edge >= 0 && edges > trip_edge + 1) ? trip_edge + 1 : edges;
    endfunction

    // c1 droops by its leakage while it holds, c2 ramps from zero
    function automatic real v1_at(input realtime t);
        return v1_held - LEAK1 * (t - charge_off) * NS / C1 + KICK1 * evaluations(t);
    endfunction

    function automatic real v2_at(input realtime t);
        if (t <= ramp_on)
            return 0.0;
        return charged(ramp_current, G2, C2, (t - ramp_on) * NS) + KICK2 * evaluations(t);
    endfunction

    // where c2 crosses c1, by bisection over the longest ramp
    function automatic realtime crossing();
        realtime low, high, middle;
        low = ramp_on;
        high = ramp_on + MAX_RAMP_EDGES * PERIOD;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (v2_at(middle) > v1_at(middle))
                high = middle;
            else
                low = middle;
        end
        return 0.5 * (low + high);
    endfunction

    function automatic real gaussian();
        real u1, u2;
        u1 = ($urandom(seed) % 1000000 + 0.5) / 1000000.0;
        seed = seed + 1;
        u2 = ($urandom(seed) % 1000000 + 0.5) / 1000000.0;
        seed = seed + 1;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // clear and power-down
    always @(reset) begin
        if (reset) begin
            event_q   <= #CLK_TO_Q 1'b0;
            cal_q     <= #CLK_TO_Q 1'b0;
            end_q     <= #CLK_TO_Q 1'b0;
            cmp       <= #CMP_DELAY 1'b0;
            running   = 1'b0;
            tripped   = 1'b0;
            ramp_edge = -1;
        end
    end

    // Event flip-flop. The edge that clocks ARM is taken at t_physical, but BEG is
    // shown to the logic at t_visible, which lets a testbench force either outcome
    // of the synchronizer for an event close to a clock edge.
    task automatic fire(input realtime t_physical, input realtime t_visible);
        realtime first;
        bit      armed;

        first = (t_visible < t_physical) ? t_visible : t_physical;
        #(first - $realtime);
        armed = arm & ~reset;
        if (!armed && event_q) begin
            faults++;
            $display("MODEL %m: event edge with ARM low cleared a running event flip-flop at %0t", $realtime);
        end
        if (armed && !running) begin
            running    = 1'b1;
            begin_time = t_physical;
            charge_on  = t_physical + EVENT_DELAY;
            edge_charge = EVENT_CHARGE;
        end
        #(t_visible - $realtime);
        if (!reset)
            event_q = armed;
    endtask

    always @(posedge evt)
        fire($realtime, $realtime + CLK_TO_Q);

    always @(posedge clk) begin
        bit  evaluate;
        real decision;

        evaluate = 1'b0;
        if (!reset) begin
            // calibration flip-flop
            if (calgo && !running) begin
                running    = 1'b1;
                begin_time = $realtime;
                charge_on  = $realtime + CAL_DELAY;
                edge_charge = CAL_CHARGE;
            end
            cal_q <= #CLK_TO_Q calgo | cal_q;

            // end flip-flop: c1 stops charging, c2 starts its ramp
            if (sync && !end_q) begin
                if (!running) begin
                    faults++;
                    $display("MODEL %m: end edge without a residue at %0t", $realtime);
                end
                end_time     = $realtime;
                residue      = end_time - begin_time;
                charge_off   = end_time + END_DELAY;
                ramp_on      = end_time + RAMP_DELAY;
                v1_held      = charged(I1, G1, C1, (charge_off - charge_on) * NS) + edge_charge / C1;
                ramp_current = i2_of(trim);
                ramp_edge    = 0;
                trip_edge    = -1;
                tripped      = 1'b0;
                cross_time   = crossing();
                evaluate     = 1'b1;
            end else if (end_q && ramp_edge >= 0 && !tripped) begin
                ramp_edge++;
                evaluate = 1'b1;
            end
            end_q <= #CLK_TO_Q sync;

            // clocked comparator, stopped by its own trip
            if (evaluate) begin
                decision = v2_at($realtime + SAMPLE_DELAY) - v1_at($realtime + SAMPLE_DELAY)
                           - OFFSET - OFFSET_SLOPE * (v1_held - V_REF);
                if (NOISE > 0.0)
                    decision = decision + NOISE * gaussian();
                if (decision > 0.0) begin
                    tripped   = 1'b1;
                    trip_edge = ramp_edge;
                    cmp <= #CMP_DELAY 1'b1;
                end
            end
        end
    end

endmodule

// tdc_core: both channels on the channel's parameters. Bias and power-down
// are ideal here: the sources are cut in power-down, but the charge-balance
// gates return VBP and VBC to level within tens of ns of wake-up, so every
// conversion sees settled sources. The scales and offsets set the two
// channels apart.
module tdc_model #(
    parameter real     I1             = 16.172e-6,
    parameter real     G1             = 1.07e-9,
    parameter real     C1             = 1.3668e-12,
    parameter real     LEAK1          = 8.84e-12,
    parameter real     C2             = 10.649e-12,
    parameter real     I2_BASE        = 1.6558e-6,
    parameter real     I2_BIT0        = 8.048e-9,
    parameter real     I2_BIT1        = 16.035e-9,
    parameter real     I2_BIT2        = 31.993e-9,
    parameter real     I2_BIT3        = 63.814e-9,
    parameter real     I2_BIT4        = 127.183e-9,
    parameter real     I2_BIT5        = 253.306e-9,
    parameter real     G2             = 3.24e-9,
    parameter real     OFFSET         = 3.83e-3,
    parameter real     OFFSET_SLOPE   = 1.27e-3,
    parameter real     KICK1          = 0.31e-6,
    parameter real     KICK2          = 0.042e-6,
    parameter real     EVENT_CHARGE   = -3.22e-15,
    parameter real     CAL_CHARGE     = -3.04e-15,
    parameter real     NOISE          = 0.0,
    parameter int      SEED           = 1,
    parameter realtime EVENT_DELAY    = 0.463,
    parameter realtime CAL_DELAY      = 0.467,
    parameter realtime END_DELAY      = 0.307,
    parameter realtime RAMP_DELAY     = 0.384,
    parameter realtime SAMPLE_DELAY   = 0.364,
    parameter realtime CMP_DELAY      = 2.03,
    parameter real     START_I1_SCALE = 1.0,
    parameter real     STOP_I1_SCALE  = 1.0,
    parameter real     START_OFFSET   = 0.0,
    parameter real     STOP_OFFSET    = 0.0
) (
    input  logic       clk,
    input  logic       start,
    input  logic       stop,
    input  logic       pd,
    input  logic       arm_start,
    input  logic       arm_stop,
    input  logic       calgo,
    input  logic       sync_start,
    input  logic       sync_stop,
    input  logic       clr_start,
    input  logic       clr_stop,
    input  logic [5:0] trim_start,
    input  logic [5:0] trim_stop,
    output logic       beg_start,
    output logic       beg_stop,
    output logic       cmp_start,
    output logic       cmp_stop
);

    tdc_model_channel #(
        .I1 (I1 * START_I1_SCALE), .G1 (G1), .C1 (C1), .LEAK1 (LEAK1), .C2 (C2),
        .I2_BASE (I2_BASE), .I2_BIT0 (I2_BIT0), .I2_BIT1 (I2_BIT1), .I2_BIT2 (I2_BIT2),
        .I2_BIT3 (I2_BIT3), .I2_BIT4 (I2_BIT4), .I2_BIT5 (I2_BIT5), .G2 (G2),
        .OFFSET (OFFSET + START_OFFSET), .OFFSET_SLOPE (OFFSET_SLOPE), .KICK1 (KICK1), .KICK2 (KICK2),
        .EVENT_CHARGE (EVENT_CHARGE), .CAL_CHARGE (CAL_CHARGE),
        .NOISE (NOISE), .SEED (SEED),
        .EVENT_DELAY (EVENT_DELAY), .CAL_DELAY (CAL_DELAY), .END_DELAY (END_DELAY),
        .RAMP_DELAY (RAMP_DELAY), .SAMPLE_DELAY (SAMPLE_DELAY), .CMP_DELAY (CMP_DELAY)
    ) start_channel (
        .clk   (clk),
        .evt   (start),
        .arm   (arm_start),
        .calgo (calgo),
        .sync  (sync_start),
        .clr   (clr_start),
        .pd    (pd),
        .trim  (trim_start),
        .beg   (beg_start),
        .cmp   (cmp_start)
    );

    tdc_model_channel #(
        .I1 (I1 * STOP_I1_SCALE), .G1 (G1), .C1 (C1), .LEAK1 (LEAK1), .C2 (C2),
        .I2_BASE (I2_BASE), .I2_BIT0 (I2_BIT0), .I2_BIT1 (I2_BIT1), .I2_BIT2 (I2_BIT2),
        .I2_BIT3 (I2_BIT3), .I2_BIT4 (I2_BIT4), .I2_BIT5 (I2_BIT5), .G2 (G2),
        .OFFSET (OFFSET + STOP_OFFSET), .OFFSET_SLOPE (OFFSET_SLOPE), .KICK1 (KICK1), .KICK2 (KICK2),
        .EVENT_CHARGE (EVENT_CHARGE), .CAL_CHARGE (CAL_CHARGE),
        .NOISE (NOISE), .SEED (SEED + 7919),
        .EVENT_DELAY (EVENT_DELAY), .CAL_DELAY (CAL_DELAY), .END_DELAY (END_DELAY),
        .RAMP_DELAY (RAMP_DELAY), .SAMPLE_DELAY (SAMPLE_DELAY), .CMP_DELAY (CMP_DELAY)
    ) stop_channel (
        .clk   (clk),
        .evt   (stop),
        .arm   (arm_stop),
        .calgo (calgo),
        .sync  (sync_stop),
        .clr   (clr_stop),
        .pd    (pd),
        .trim  (trim_stop),
        .beg   (beg_stop),
        .cmp   (cmp_stop)
    );

endmodule
