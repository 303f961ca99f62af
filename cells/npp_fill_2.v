// ---------------------------------------------------------------------------
// npp_fill_2.v  Functional model, no logic
// ---------------------------------------------------------------------------
module npp_fill_2 (
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR
);
endmodule
