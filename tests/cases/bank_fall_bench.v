`timescale 1ns / 1ps
module bank_fall_bench;
    parameter real CLOCK_TIME = 10.0;
    reg CLK = 0;
    reg [3:0] D = 4'b0000;
    wire [3:0] Q;
    integer edge_count = 0;

    CSP3L_B4_X1 bank (.Q(Q), .CLK(CLK), .D(D));

    always #(CLOCK_TIME / 2) CLK = ~CLK;

    // D for each edge, bit 3 first; bits fall while Q[0] holds 0, while it rises and while it falls
    always @(posedge CLK) begin
        edge_count = edge_count + 1;
        #(CLOCK_TIME / 4);
        case (edge_count)
            1: D = 4'b0110;
            2: D = 4'b0100;
            3: D = 4'b1000;
            4: D = 4'b0001;
            5: D = 4'b1010;
            6: D = 4'b0101;
            7: D = 4'b0000;
            8: $finish;
        endcase
    end

    always @(Q[0]) $display("q0 %b %0.4f", Q[0], $realtime);
    always @(Q[1]) $display("q1 %b %0.4f", Q[1], $realtime);
    always @(Q[2]) $display("q2 %b %0.4f", Q[2], $realtime);
    always @(Q[3]) $display("q3 %b %0.4f", Q[3], $realtime);
endmodule
