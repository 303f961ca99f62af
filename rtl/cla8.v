// ---------------------------------------------------------------------------
// cla8.v  Behavioural 8-bit pipelined adder
// ---------------------------------------------------------------------------
`timescale 1ns/1ps
module cla8 (
    input            CLK,
    input      [7:0] A,
    input      [7:0] B,
    output reg [7:0] S,
    output reg       CO
);
    localparam LATENCY = 3;

    reg [7:0] a_reg;
    reg [7:0] b_reg;
    reg [8:0] sum [0:LATENCY-1];
    integer   stage;

    // operand registers
    always @(negedge CLK) begin
        a_reg <= A;
        b_reg <= B;
    end

    // sum pipeline
    always @(negedge CLK) begin
        sum[0] <= {1'b0, a_reg} + {1'b0, b_reg};
        for (stage = 1; stage < LATENCY; stage = stage + 1)
            sum[stage] <= sum[stage-1];
    end

    // result registers
    always @(posedge CLK)
        {CO, S} <= sum[LATENCY-1];
endmodule
