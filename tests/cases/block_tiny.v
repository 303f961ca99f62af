// ---------------------------------------------------------------------------
// block_tiny.v  Small gate netlist for the block report tests
// ---------------------------------------------------------------------------

module tiny (CLK, A, B, Y);
    input CLK;
    input A;
    input B;
    output Y;

    wire clkb;
    wire a_n;
    wire b_n;
    wire p;

    npp_clkinv_2 ck_0 (.A(CLK), .Y(clkb));
    npp_clkinv_2 in_a (.A(A), .Y(a_n));
    npp_clkinv_2 in_b (.A(B), .Y(b_n));
    npp_dp_1 dom_p (.A(A), .A_N(a_n), .B(B), .B_N(b_n), .CLK(clkb), .Y(p));
    npp_tspcdff_1 reg_y (.CLK(CLK), .D(p), .Q(Y));

endmodule
