// Bad input for afslice.views.logic: instantiates a module that exists nowhere.
module logic_submodule (input A, output Y);
    logic_nowhere u0 (.A(A), .Y(Y));
endmodule
