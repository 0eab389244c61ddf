// Bad input for afslice.views.logic: output Z is never driven (reads z).
module logic_undriven (input A, output Y, output Z);
    assign Y = ~A;
endmodule
