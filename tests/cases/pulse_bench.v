`timescale 1ns / 1ps
module pulse_bench;
    parameter real CLOCK_TIME = 10.0;
    reg CLK = 0;
    wire P, PN;

    CSP3L_PG_X1 generator (.P(P), .PN(PN), .CLK(CLK));

    initial begin
        #(CLOCK_TIME) CLK = 1;
        #(CLOCK_TIME / 2) CLK = 0;
    end

    always @(P)
        $display("p %b %0.3f", P, $realtime);
    always @(PN)
        $display("pn %b %0.3f", PN, $realtime);

    initial #(2 * CLOCK_TIME) $finish;
endmodule
