// Bad input for afslice.views.logic: a syntax error (no ';' after the assign).
module logic_syntax (input A, output Y);
    assign Y = ~A
endmodule
