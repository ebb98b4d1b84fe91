`timescale 1ns / 1ps
module late_data_bench;
    parameter real CLOCK_TIME = 10.0;
    parameter real DATA_TIME = 9.0;
    reg CLK = 0, D = 0;
    wire Q;

    CP3L_X1 latch (.Q(Q), .CLK(CLK), .D(D));

    // first edge stores 0, second edge is measured
    initial begin
        #(CLOCK_TIME / 2) CLK = 1;
        #(CLOCK_TIME / 4) CLK = 0;
        #(CLOCK_TIME / 4) CLK = 1;
    end

    initial #(DATA_TIME) D = 1;

    always @(Q)
        $display("q %b %0.3f", Q, $realtime);

    initial #(2 * CLOCK_TIME) $finish;
endmodule
