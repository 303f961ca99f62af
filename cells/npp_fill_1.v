// ---------------------------------------------------------------------------
// npp_fill_1.v  Functional model, no logic
// ---------------------------------------------------------------------------
`timescale 1ns/1ps
module npp_fill_1 (
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR
);
endmodule
