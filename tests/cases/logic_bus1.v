// Bad input for afslice.views.logic: a 1-bit bus [0:0] is still a bus, not a scalar pin.
module logic_bus1 (input [0:0] D, output Y);
    assign Y = D[0];
endmodule
