// ---------------------------------------------------------------------------
// npp_fill_1.v  Functional model, no logic
// ---------------------------------------------------------------------------
module npp_fill_1 (
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR
);
endmodule
