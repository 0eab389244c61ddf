// Cycle-by-cycle comparison of the cmp16 RTL (module cmp16) with a gate-level netlist of
// it (the same module renamed cmp16_gl) and with a reference the bench computes itself
// ($unsigned compare through a two-cycle pipe, reset as the RTL's), so a wrong RTL fails
// too. Seeded random vectors, limited by count; on a quarter of the cycles b = a, on
// another quarter b = a with one bit flipped (eq and every ripple stage get exercised),
// else b is random. Inputs change half a period after each rising edge; outputs are
// compared just before every rising edge. Prints one AFSIM line per mismatch (at most
// 10), the count of each outcome seen, and a final AFSIM DONE line.
`timescale 1ns / 1ps
module tb_cmp16;
    parameter integer CYCLES = 2000;   // by count, not time
    parameter integer SEED   = 1;      // fixed: $random(seed) repeats run to run
    reg clk = 0, rst_n = 0;
    reg [15:0] a = 0, b = 0;
    wire gt_rtl, eq_rtl, lt_rtl, gt_gl, eq_gl, lt_gl;
    reg  [15:0] ra = 0, rb = 0;        // reference: the input registers
    reg  [2:0]  rq = 3'b010;           // reference: {gt, eq, lt} registers
    reg  [31:0] r;
    integer seed, cycle, errors, n_gt, n_eq, n_lt;

    cmp16    rtl (.clk(clk), .rst_n(rst_n), .a(a), .b(b), .gt(gt_rtl), .eq(eq_rtl), .lt(lt_rtl));
    cmp16_gl gl  (.clk(clk), .rst_n(rst_n), .a(a), .b(b), .gt(gt_gl),  .eq(eq_gl),  .lt(lt_gl));

    always #5 clk = ~clk;

    initial begin
        seed = SEED;
        errors = 0; n_gt = 0; n_eq = 0; n_lt = 0;
        for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
            #4;                                   // 1 ns before the rising edge
            if ({gt_rtl, eq_rtl, lt_rtl} !== {gt_gl, eq_gl, lt_gl}
                || {gt_rtl, eq_rtl, lt_rtl} !== rq) begin
                errors = errors + 1;
                if (errors <= 10)
                    $display("AFSIM MISMATCH cycle=%0d rst_n=%b rtl=%b%b%b gl=%b%b%b ref=%b",
                             cycle, rst_n, gt_rtl, eq_rtl, lt_rtl, gt_gl, eq_gl, lt_gl, rq);
            end
            n_gt = n_gt + rq[2]; n_eq = n_eq + rq[1]; n_lt = n_lt + rq[0];
            #1;                                   // rising edge
            if (!rst_n) begin
                ra = 0; rb = 0; rq = 3'b010;
            end else begin
                rq = {$unsigned(ra) > $unsigned(rb), ra == rb, $unsigned(ra) < $unsigned(rb)};
                ra = a; rb = b;
            end
            #5;                                   // falling edge: new inputs
            a = $random(seed);
            r = $random(seed);
            case (r[1:0])
                2'd0:    b = a;
                2'd1:    b = a ^ (16'd1 << r[5:2]);
                default: b = $random(seed);
            endcase
            rst_n = (cycle >= 2);                 // reset for the first cycles
        end
        $display("AFSIM SEEN gt=%0d eq=%0d lt=%0d", n_gt, n_eq, n_lt);
        $display("AFSIM DONE cycles=%0d mismatches=%0d", CYCLES, errors);
        $finish;
    end
endmodule
