// ---------------------------------------------------------------------------
// npp_clkinv_2.v  Functional model of the clock inverter
// ---------------------------------------------------------------------------
module npp_clkinv_2 (
    input  A,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
    output Y
);
    assign Y = ~A;
endmodule
