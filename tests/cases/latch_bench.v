`timescale 1ns / 1ps
module latch_bench;
    parameter real OPEN_TIME = 10.0;
    parameter real DATA_TIME = 11.0;
    reg P = 0, D = 0;
    wire Q;

    CSP3L_X1 latch (.Q(Q), .D(D), .P(P), .PN(!P));

    // the first pulse stores 0, the second opens at OPEN_TIME for 2 ns
    initial begin
        #(OPEN_TIME / 2) P = 1;
        #1 P = 0;
        #(OPEN_TIME / 2 - 1) P = 1;
        #2 P = 0;
    end

    initial #(DATA_TIME) D = 1;

    always @(Q)
        $display("q %b %0.3f", Q, $realtime);

    initial #(2 * OPEN_TIME) $finish;
endmodule
