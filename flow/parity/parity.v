// parity: 16 registered inputs, a 4-level tree of 15 af_xnx2_1, registered parity and
// its complement. Level 1 passes on XN (inverted pair parity); level 2 XORs two inverted
// values, (~a)^(~b) = a^b, so from level 2 on X is plain parity: both outputs of the cell
// are used, and the last cell gives p (X) and pn (XN).
// (* keep *) holds the instances through synthesis; set_dont_touch (dont_touch.tcl) holds
// them through the resizer. (* dont_touch *) is not used: it crashes the ODB read (stoi).
module parity (
    input  wire        clk,
    input  wire        rst_n,
    input  wire [15:0] d,
    output reg         p,
    output reg         pn
);
    reg  [15:0] d_q;
    wire [7:0]  l1n, l1x;   // l1x: X of level 1, left open (only XN is used there)
    wire [3:0]  l2;
    wire [1:0]  l3;
    wire        l4, l4n;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) d_q <= 16'b0;
        else        d_q <= d;

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : g1
            (* keep *) af_xnx2_1 u (.A(d_q[2*i]), .B(d_q[2*i+1]), .X(l1x[i]), .XN(l1n[i]));
        end
        for (i = 0; i < 4; i = i + 1) begin : g2
            (* keep *) af_xnx2_1 u (.A(l1n[2*i]), .B(l1n[2*i+1]), .X(l2[i]), .XN());
        end
        for (i = 0; i < 2; i = i + 1) begin : g3
            (* keep *) af_xnx2_1 u (.A(l2[2*i]), .B(l2[2*i+1]), .X(l3[i]), .XN());
        end
    endgenerate
    (* keep *) af_xnx2_1 u4 (.A(l3[0]), .B(l3[1]), .X(l4), .XN(l4n));

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin p <= 1'b0; pn <= 1'b1; end
        else        begin p <= l4;   pn <= l4n;  end
endmodule
