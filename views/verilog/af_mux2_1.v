// af_mux2_1: 2:1 multiplexer, X = S ? A1 : A0, pins as the kit's mux2_1. Functional model
// (as the kit's *_1.v views), with power pins under USE_POWER_PINS.
`timescale 1ns / 1ps
`celldefine
module af_mux2_1 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    input  A0,
    input  A1,
    input  S,
    output X
);
    assign X = S ? A1 : A0;
    // specify: written by `afslice lib` from afslice__tt_025C_1v80.lib, input transition 0.122474 ns,
    // load 0.00930174 pF (index 4 and 4 of 7); ns, worst over the arc's senses
    specify
        (A0 => X) = (0.228, 0.200);
        (A1 => X) = (0.239, 0.197);
        (S => X) = (0.274, 0.295);
    endspecify
    // end specify
endmodule
`endcelldefine
