`timescale 1ns / 1ps
module bank_bench;
    parameter real CLOCK_TIME = 10.0;
    reg CLK = 0;
    reg [3:0] D = 4'b0000;
    wire [3:0] Q;

    CSP3L_B4_X1 bank (.Q(Q), .CLK(CLK), .D(D));

    // the first edge stores 0 in every bit, the second stores 0101 and the third 0011
    initial begin
        #(CLOCK_TIME / 2) CLK = 1;
        #(CLOCK_TIME / 4) CLK = 0;
        #(CLOCK_TIME / 4) CLK = 1;
        #(CLOCK_TIME / 2) CLK = 0;
        #(CLOCK_TIME / 2) CLK = 1;
    end

    initial begin
        #(CLOCK_TIME - 1) D = 4'b0101;
        #(CLOCK_TIME) D = 4'b0011;
    end

    always @(Q)
        $display("q %b %0.3f", Q, $realtime);

    initial #(3 * CLOCK_TIME) $finish;
endmodule
