// ---------------------------------------------------------------------------
// domino_stage.v  One npp_dor4_1 behind a clock inverter, Y to a port
// ---------------------------------------------------------------------------
module domino_stage (CLKN, A, Y);
    input  CLKN, A;
    output Y;
    wire   clk;

    npp_clkinv_2 clock_inverter (.A(CLKN), .Y(clk));
    npp_dor4_1 writer (.A1(A), .A2(A), .A3(A), .A4(A), .CLK(clk), .Y(Y));
endmodule
