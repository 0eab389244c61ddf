// Bad input for afslice.views.logic: a 2-bit output bus.
module logic_bus (input A, output [1:0] Q);
    assign Q = {A, ~A};
endmodule
