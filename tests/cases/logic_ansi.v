// afslice.views.logic reading ports: ANSI with inherited directions, wire types and an
// attribute; power pins only under USE_POWER_PINS.
`timescale 1ns / 1ps
module logic_ansi (
`ifdef USE_POWER_PINS
    input VPWR, VGND,
`endif
    (* keep *) input wire A, B,
    output Y
);
`ifdef USE_POWER_PINS
    assign Y = A & B & VPWR & ~VGND;
`else
    assign Y = A & B;
`endif
endmodule
