module register (input clock, input data, output reg stored);
    always @(posedge clock)
        stored <= data;
endmodule
