// Bad input for afslice.views.logic: the model ends the simulation after one state.
`timescale 1ns / 1ps
module logic_finish (input A, input B, output Y);
    assign Y = A & B;
    initial #150 $finish;
endmodule
