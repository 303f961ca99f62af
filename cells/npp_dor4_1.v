// ---------------------------------------------------------------------------
// npp_dor4_1.v  Functional model of the domino OR4
// ---------------------------------------------------------------------------
// Y follows the OR while CLK is high and holds while CLK is low.
module npp_dor4_1 (
    input      A1,
    input      A2,
    input      A3,
    input      A4,
    input      CLK,
    inout      VGND,
    inout      VNB,
    inout      VPB,
    inout      VPWR,
    output reg Y
);
    always @*
        if (CLK)
            Y = A1 | A2 | A3 | A4;
endmodule
