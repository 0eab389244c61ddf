// cmp42: the 4:2 compressor slice's function as plain RTL, for the flow's own synthesis
// on sky130hd (reference A of afslice.bench.references): the paper's Fig. 8(a) equations
// (Amini Valashani & Mirzakuchaki, 2016), X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT),
// as af_cmp42_1's Verilog model states them, without the model's cell wrapper (celldefine,
// power pins) that a design top does not take. The references refuse a synthesis result
// that differs from the model in any input state, so the two cannot drift apart unseen.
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
    wire x12  = X1 ^ X2;
    wire xor4 = x12 ^ X3 ^ X4;
    assign COUT  = x12 ? X3 : X1;
    assign CARRY = xor4 ? CIN : X4;
    assign SUM   = xor4 ^ CIN;
endmodule
