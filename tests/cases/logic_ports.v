// afslice.views.logic reading ports: non-ANSI with a comma list, declarations in another
// order than the header, a supply pin that is not a logic pin, constant and one-literal outputs.
`timescale 1ns / 1ps
module logic_ports (HI, Y, B, YN, A, LO, VPWR);
    output Y, YN;
    input  A;
    output HI;
    input  B;
    output LO;
    input  VPWR;
    assign Y  = B;
    assign YN = ~A;
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
