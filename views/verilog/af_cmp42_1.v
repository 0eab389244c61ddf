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
endmodule
`endcelldefine
