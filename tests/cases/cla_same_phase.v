// ---------------------------------------------------------------------------
// cla_same_phase.v  One-bit adder with a planted same-phase input
// ---------------------------------------------------------------------------
// Deliberate test case, written here as a planted case with exactly one
// same-phase connection. dom_y3_1/A4 reads np_0, the held output of the
// CLK-phase dom_np_0, in place of y2_1 from the CLKB-phase pass stage, and
// dom_y3_1 evaluates in the CLK phase too. Everything else is the 1-bit
// netlist of nipipe.block.cla with OR width 4.

module cla8 (CLK, A, B, S, CO);
    input CLK;
    input [0:0] A;
    input [0:0] B;
    output [0:0] S;
    output CO;

    wire ck_1_0;
    wire ck_2_0;
    wire ck_2_1;
    wire ck_2_2;
    wire ck_3_0;
    wire ck_3_1;
    wire na_0;
    wire qa_0;
    wire a_0;
    wire nb_0;
    wire qb_0;
    wire b_0;
    wire np_0;
    wire ng_0;
    wire y2_0;
    wire t_0_0;
    wire y3_0;
    wire y2_1;
    wire y3_1;
    wire y4_0;
    wire nc_1;
    wire y4_1;
    wire qs_0;
    wire qco;

    npp_clkinv_2 clk_1_0 (.A(CLK), .Y(ck_1_0));
    npp_clkinv_2 clk_2_0 (.A(ck_1_0), .Y(ck_2_0));
    npp_clkinv_2 clk_2_1 (.A(ck_1_0), .Y(ck_2_1));
    npp_clkinv_2 clk_2_2 (.A(ck_1_0), .Y(ck_2_2));
    npp_clkinv_2 clk_3_0 (.A(ck_2_1), .Y(ck_3_0));
    npp_clkinv_2 clk_3_1 (.A(ck_2_2), .Y(ck_3_1));
    npp_clkinv_2 buf_a_0 (.A(A[0]), .Y(na_0));
    npp_tspcdff_1 reg_a_0 (.CLK(ck_3_0), .D(na_0), .Q(qa_0));
    npp_clkinv_2 inv_a_0 (.A(qa_0), .Y(a_0));
    npp_clkinv_2 buf_b_0 (.A(B[0]), .Y(nb_0));
    npp_tspcdff_1 reg_b_0 (.CLK(ck_3_0), .D(nb_0), .Q(qb_0));
    npp_clkinv_2 inv_b_0 (.A(qb_0), .Y(b_0));
    npp_dp_1 dom_np_0 (.A(a_0), .A_N(qa_0), .B(b_0), .B_N(qb_0), .CLK(ck_2_0), .Y(np_0));
    npp_dg_1 dom_ng_0 (.A_N(qa_0), .B_N(qb_0), .CLK(ck_2_0), .Y(ng_0));
    npp_dor4_1 dom_y2_0 (.A1(ng_0), .A2(ng_0), .A3(ng_0), .A4(ng_0), .CLK(ck_3_0), .Y(y2_0));
    npp_clkinv_2 inv_t_0_0 (.A(y2_0), .Y(t_0_0));
    npp_dor4_1 dom_y3_0 (.A1(t_0_0), .A2(t_0_0), .A3(t_0_0), .A4(t_0_0), .CLK(ck_2_0), .Y(y3_0));
    npp_dor4_1 dom_y2_1 (.A1(np_0), .A2(np_0), .A3(np_0), .A4(np_0), .CLK(ck_3_1), .Y(y2_1));
    npp_dor4_1 dom_y3_1 (.A1(y2_1), .A2(y2_1), .A3(y2_1), .A4(np_0), .CLK(ck_2_0), .Y(y3_1));
    npp_dor4_1 dom_y4_0 (.A1(y3_1), .A2(y3_1), .A3(y3_1), .A4(y3_1), .CLK(ck_3_1), .Y(y4_0));
    npp_clkinv_2 inv_nc_1 (.A(y3_0), .Y(nc_1));
    npp_dor4_1 dom_y4_1 (.A1(nc_1), .A2(nc_1), .A3(nc_1), .A4(nc_1), .CLK(ck_3_1), .Y(y4_1));
    npp_tspcdff_1 reg_s_0 (.CLK(ck_2_0), .D(y4_0), .Q(qs_0));
    npp_clkinv_2 buf_s_0 (.A(qs_0), .Y(S[0]));
    npp_tspcdff_1 reg_co (.CLK(ck_2_0), .D(y4_1), .Q(qco));
    npp_clkinv_2 buf_co (.A(qco), .Y(CO));

endmodule
