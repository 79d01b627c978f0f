`timescale 1ns/1ps

// The stretch deck's sequence on the model: a one-period residue ending at
// 62.5 ns and a two-period residue ending at 932.5 ns, trim at its default.
module model_stretch_tb;

    logic clk = 1'b0;
    logic calgo = 1'b0;
    logic sync = 1'b0;
    logic clr = 1'b1;
    logic beg_start, beg_stop, cmp_start, cmp_stop;

    realtime cross_one, cross_two;
    int      count_one, count_two;

    tdc_model model (
        .clk        (clk),
        .start      (1'b0),
        .stop       (1'b0),
        .pd         (1'b0),
        .arm_start  (1'b0),
        .arm_stop   (1'b0),
        .calgo      (calgo),
        .sync_start (sync),
        .sync_stop  (sync),
        .clr_start  (clr),
        .clr_stop   (clr),
        .trim_start (6'd28),
        .trim_stop  (6'd28),
        .beg_start  (beg_start),
        .beg_stop   (beg_stop),
        .cmp_start  (cmp_start),
        .cmp_stop   (cmp_stop)
    );

    initial begin
        #2.5;
        forever begin
            clk = 1'b1;
            #5.0 clk = 1'b0;
            #5.0;
        end
    end

    initial begin
        #20.0  clr = 1'b0;
        #25.0  calgo = 1'b1;
        #10.0  calgo = 1'b0;
        sync = 1'b1;
        #785.0 sync = 1'b0;
        cross_one = model.start_channel.cross_time;
        count_one = model.start_channel.trip_edge;
        clr = 1'b1;
        #60.0  clr = 1'b0;
        #5.0   calgo = 1'b1;
        #10.0  calgo = 1'b0;
        #10.0  sync = 1'b1;
        #1505.0;
        cross_two = model.start_channel.cross_time;
        count_two = model.start_channel.trip_edge;
        $display("model_factor = %.6f", ((cross_two - 932.5) - (cross_one - 62.5)) / 10.0);
        $display("model_equation_factor = %.6f", model.start_channel.stretch(6'd28));
        $display("model_theta_calibration = %.4f", model.start_channel.theta(6'd28, 1'b1));
        $display("model_count_one = %0d", count_one);
        $display("model_count_two = %0d", count_two);
        $display("model_v1_two = %.6f", model.start_channel.v1_held);
        $finish;
    end

endmodule
