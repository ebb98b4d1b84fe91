`timescale 1ns / 1ps
`celldefine
module CP3L_X1 (Q, CLK, D);
    output reg Q;
    input CLK, D;

    always @(posedge CLK)
        Q <= D;
endmodule
`endcelldefine
