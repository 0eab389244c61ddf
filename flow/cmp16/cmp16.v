// cmp16: registered 16-bit unsigned magnitude comparator, built on every row cell.
// Per bit i one af_xnx2_1 gives x[i] = a^b (X) and e[i] = ~(a^b) (XN); one af_mux2_1
// ripples the "greater" flag LSB first: g[i+1] = x[i] ? a[i] : g[i], g[0] = 0, so
// g[16] = (a > b): where the bits differ a's bit decides, where they agree the lower
// bits' verdict passes on. eq = &e is left to synthesis (kit cells); lt = ~gt & ~eq.
// Inputs and outputs are registered (async reset, rst_n low): the outputs reset to the
// comparison of the reset inputs (0 == 0), so exactly one of gt, eq, lt is always 1.
// (* keep *) holds the instances through synthesis; dont_touch.tcl holds them through the
// resizer. (* dont_touch *) is not used: it crashes the ODB read (stoi, TOOLCHAIN.md).
module cmp16 (
    input  wire        clk,
    input  wire        rst_n,
    input  wire [15:0] a,
    input  wire [15:0] b,
    output reg         gt,
    output reg         eq,
    output reg         lt
);
    reg  [15:0] a_q, b_q;
    wire [15:0] x, e;
    wire [16:0] g;          // g[i]: a > b over bits i-1..0
    assign g[0] = 1'b0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin a_q <= 16'b0; b_q <= 16'b0; end
        else        begin a_q <= a;     b_q <= b;     end

    genvar i;
    generate
        for (i = 0; i < 16; i = i + 1) begin : sl
            (* keep *) af_xnx2_1 ux (.A(a_q[i]), .B(b_q[i]), .X(x[i]), .XN(e[i]));
            (* keep *) af_mux2_1 um (.A0(g[i]), .A1(a_q[i]), .S(x[i]), .X(g[i+1]));
        end
    endgenerate

    wire eq_d = &e;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin gt <= 1'b0;  eq <= 1'b1;  lt <= 1'b0;          end
        else        begin gt <= g[16]; eq <= eq_d;  lt <= ~g[16] & ~eq_d; end
endmodule
