// Bad input for afslice.views.logic: output Y is x when A and B differ (a fight).
module logic_xout (input A, input B, output Y);
    assign Y = A;
    assign Y = B;
endmodule
