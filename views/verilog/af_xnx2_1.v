// af_xnx2_1: dual-output XOR-XNOR. Functional model (as the kit's *_1.v views), with
// power pins under USE_POWER_PINS.
`timescale 1ns / 1ps
`celldefine
module af_xnx2_1 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    input  A,
    input  B,
    output X,
    output XN
);
    assign X  = A ^ B;
    assign XN = ~(A ^ B);
endmodule
`endcelldefine
