// Cycle-by-cycle comparison of the cmp42r RTL (module cmp42r) with a gate-level netlist of
// it (the same module renamed cmp42r_gl) and with the sum the bench computes itself: the
// row's outputs must keep sum + 2 carry + 256 cout = x1 + x2 + x3 + x4 + cin of the inputs
// registered the cycle before (through the same two-cycle pipe and reset as the RTL), so a
// wrong RTL fails too. Seeded random vectors, limited by count; on a quarter of the cycles
// every x takes one value (long runs of equal bits), on another quarter x3 = ~x1 and
// x4 = ~x2 (x12 and x34 of every slice flip apart), else all random. Inputs change half a
// period after each rising edge; outputs are compared just before every rising edge.
// Prints one AFSIM line per mismatch (at most 10), the count of cycles with cout = 1 and
// with some carry bit set (the bench must reach them), and a final AFSIM DONE line.
`timescale 1ns / 1ps
module tb_cmp42r;
    parameter integer CYCLES = 2000;   // by count, not time
    parameter integer SEED   = 1;      // fixed: $random(seed) repeats run to run
    reg clk = 0, rst_n = 0;
    reg [7:0] x1 = 0, x2 = 0, x3 = 0, x4 = 0;
    reg cin = 0;
    wire [7:0] sum_rtl, carry_rtl, sum_gl, carry_gl;
    wire cout_rtl, cout_gl;
    reg  [9:0] rin = 0;                // reference: the registered inputs' total
    reg  [9:0] rq = 0;                 // reference: the total the outputs must show
    reg  [31:0] r;
    integer seed, cycle, errors, n_cout, n_carry;

    cmp42r    rtl (.clk(clk), .rst_n(rst_n), .x1(x1), .x2(x2), .x3(x3), .x4(x4), .cin(cin),
                   .sum(sum_rtl), .carry(carry_rtl), .cout(cout_rtl));
    cmp42r_gl gl  (.clk(clk), .rst_n(rst_n), .x1(x1), .x2(x2), .x3(x3), .x4(x4), .cin(cin),
                   .sum(sum_gl), .carry(carry_gl), .cout(cout_gl));

    // what the outputs stand for: sum + 2 carry + 256 cout
    wire [9:0] total_rtl = sum_rtl + (carry_rtl << 1) + (cout_rtl << 8);

    always #5 clk = ~clk;

    initial begin
        seed = SEED;
        errors = 0; n_cout = 0; n_carry = 0;
        for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
            #4;                                   // 1 ns before the rising edge
            if ({sum_rtl, carry_rtl, cout_rtl} !== {sum_gl, carry_gl, cout_gl}
                || total_rtl !== rq) begin
                errors = errors + 1;
                if (errors <= 10)
                    $display("AFSIM MISMATCH cycle=%0d rst_n=%b rtl=%h/%h/%b gl=%h/%h/%b total=%0d ref=%0d",
                             cycle, rst_n, sum_rtl, carry_rtl, cout_rtl, sum_gl, carry_gl, cout_gl,
                             total_rtl, rq);
            end
            n_cout = n_cout + cout_rtl;
            n_carry = n_carry + (carry_rtl != 0);
            #1;                                   // rising edge
            if (!rst_n) begin
                rin = 0; rq = 0;
            end else begin
                rq = rin;
                rin = x1 + x2 + x3 + x4 + cin;
            end
            #5;                                   // falling edge: new inputs
            r = $random(seed);
            x1 = $random(seed); x2 = $random(seed); x3 = $random(seed); x4 = $random(seed);
            cin = r[2];
            case (r[1:0])
                2'd0:    begin x2 = x1; x3 = x1; x4 = x1; end
                2'd1:    begin x3 = ~x1; x4 = ~x2; end
                default: ;
            endcase
            rst_n = (cycle >= 2);                 // reset for the first cycles
        end
        $display("AFSIM SEEN cout=%0d carry=%0d", n_cout, n_carry);
        $display("AFSIM DONE cycles=%0d mismatches=%0d", CYCLES, errors);
        $finish;
    end
endmodule
