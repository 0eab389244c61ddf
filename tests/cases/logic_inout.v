// Bad input for afslice.views.logic: an inout port.
module logic_inout (input A, inout P, output Y);
    assign Y = A & P;
endmodule
