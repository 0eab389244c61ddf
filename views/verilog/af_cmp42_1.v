// af_cmp42_1: 4:2 compressor slice, drive 1 (Amini Valashani & Mirzakuchaki, 2016, Fig. 8(a)).
// X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT); COUT does not depend on CIN, so a
// column of slices ripples COUT into the next slice's CIN without a carry chain.
// Functional model (as the kit's *_1.v views), with power pins under USE_POWER_PINS: VPWR
// and VGND only, since the slice ties its wells to them through its own taps.
`timescale 1ns / 1ps
`celldefine
module af_cmp42_1 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
`endif
    input  X1,
    input  X2,
    input  X3,
    input  X4,
    input  CIN,
    output SUM,
    output CARRY,
    output COUT
);
    wire x12 = X1 ^ X2;
    wire xor4  = x12 ^ X3 ^ X4;
    assign COUT  = x12 ? X3 : X1;
    assign CARRY = xor4 ? CIN : X4;
    assign SUM   = xor4 ^ CIN;
    // specify: written by `afslice lib` from afslice__tt_025C_1v80.lib, input transition 0.122474 ns,
    // load 0.00884774 pF (index 4 and 4 of 7); ns, worst over the arc's senses
    specify
        (CIN => CARRY) = (0.300, 0.458);
        (CIN => SUM) = (0.443, 0.308);
        (X1 => CARRY) = (0.887, 0.875);
        (X1 => COUT) = (0.408, 0.515);
        (X1 => SUM) = (0.767, 0.886);
        (X2 => CARRY) = (0.914, 0.902);
        (X2 => COUT) = (0.419, 0.542);
        (X2 => SUM) = (0.792, 0.913);
        (X3 => CARRY) = (0.779, 0.692);
        (X3 => COUT) = (0.239, 0.224);
        (X3 => SUM) = (0.665, 0.778);
        (X4 => CARRY) = (0.601, 0.764);
        (X4 => SUM) = (0.809, 0.946);
    endspecify
    // end specify
endmodule
`endcelldefine
