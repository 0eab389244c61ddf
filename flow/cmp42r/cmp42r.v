// cmp42r: registered 8-bit 4:2 compressor row, eight af_cmp42_1 slices. Slice i takes bit i
// of x1..x4; its COUT is the next slice's CIN (slice 0 takes cin), so the row adds
// x1 + x2 + x3 + x4 + cin = sum + 2 carry + 256 cout (COUT does not depend on CIN: the
// ripple is one slice deep). Inputs and outputs are registered (async reset, rst_n low).
// The placer puts each slice where it likes on the double-height rows (config.mk); the
// COUT -> CIN nets are routed like any other.
// (* keep *) holds the instances through synthesis; dont_touch.tcl holds them through the
// resizer. (* dont_touch *) is not used: it crashes the ODB read (stoi, TOOLCHAIN.md).
module cmp42r (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [7:0] x1,
    input  wire [7:0] x2,
    input  wire [7:0] x3,
    input  wire [7:0] x4,
    input  wire       cin,
    output reg  [7:0] sum,
    output reg  [7:0] carry,
    output reg        cout
);
    reg  [7:0] x1_q, x2_q, x3_q, x4_q;
    reg        cin_q;
    wire [7:0] s, c;
    wire [8:0] ci;          // ci[i]: slice i's CIN; ci[i+1] its COUT
    assign ci[0] = cin_q;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin x1_q <= 8'b0; x2_q <= 8'b0; x3_q <= 8'b0; x4_q <= 8'b0; cin_q <= 1'b0; end
        else        begin x1_q <= x1;   x2_q <= x2;   x3_q <= x3;   x4_q <= x4;   cin_q <= cin;  end

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : sl
            (* keep *) af_cmp42_1 u (.X1(x1_q[i]), .X2(x2_q[i]), .X3(x3_q[i]), .X4(x4_q[i]),
                                    .CIN(ci[i]), .SUM(s[i]), .CARRY(c[i]), .COUT(ci[i+1]));
        end
    endgenerate

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin sum <= 8'b0; carry <= 8'b0; cout <= 1'b0;  end
        else        begin sum <= s;    carry <= c;    cout <= ci[8]; end
endmodule
