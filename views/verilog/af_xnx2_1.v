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
    // specify: written by `afslice lib` from afslice__tt_025C_1v80.lib, input transition 0.122474 ns,
    // load 0.00620138 pF (index 4 and 4 of 7); ns, worst over the arc's senses
    specify
        (A => X) = (0.160, 0.190);
        (A => XN) = (0.266, 0.106);
        (B => X) = (0.160, 0.219);
        (B => XN) = (0.298, 0.110);
    endspecify
    // end specify
endmodule
`endcelldefine
