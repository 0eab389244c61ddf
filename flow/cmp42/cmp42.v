// cmp42: the 4:2 compressor slice as a design top for the flow's own synthesis on sky130hd
// (reference A of afslice.bench.references). Its function is af_cmp42_1's Verilog model
// (views/verilog/af_cmp42_1.v, the paper's Fig. 8(a) equations), read beside this file and
// synthesised with it: one writing of the function, the model's.
module cmp42 (
    input  X1,
    input  X2,
    input  X3,
    input  X4,
    input  CIN,
    output SUM,
    output CARRY,
    output COUT
);
    af_cmp42_1 slice (.X1(X1), .X2(X2), .X3(X3), .X4(X4), .CIN(CIN),
                      .SUM(SUM), .CARRY(CARRY), .COUT(COUT));
endmodule
