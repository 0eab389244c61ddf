// Cycle-by-cycle comparison of the parity RTL (module parity) with a gate-level netlist
// of it (the same module renamed parity_gl), on seeded random vectors. Both get the same
// inputs, changed half a period after each rising edge; outputs are compared just before
// every rising edge, also against the reference ^d delayed by two cycles. Prints one
// AFSIM line per mismatch (at most 10) and a final AFSIM DONE line.
`timescale 1ns / 1ps
module tb_parity;
    parameter integer CYCLES = 2000;   // by count, not time
    parameter integer SEED   = 1;      // fixed: $random(seed) repeats run to run
    reg clk = 0, rst_n = 0;
    reg [15:0] d = 0;
    wire p_rtl, pn_rtl, p_gl, pn_gl;
    reg  [1:0] ref_pipe = 2'b00;       // parity of d one and two cycles back
    integer seed, cycle, errors;

    parity    rtl (.clk(clk), .rst_n(rst_n), .d(d), .p(p_rtl), .pn(pn_rtl));
    parity_gl gl  (.clk(clk), .rst_n(rst_n), .d(d), .p(p_gl),  .pn(pn_gl));

    always #5 clk = ~clk;

    initial begin
        seed = SEED;
        errors = 0;
        for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
            #4;                                   // 1 ns before the rising edge
            if (p_rtl !== p_gl || pn_rtl !== pn_gl || p_rtl !== (rst_n ? ref_pipe[1] : 1'b0)
                || pn_rtl !== ~p_rtl) begin
                errors = errors + 1;
                if (errors <= 10)
                    $display("AFSIM MISMATCH cycle=%0d rst_n=%b rtl=%b%b gl=%b%b ref=%b",
                             cycle, rst_n, p_rtl, pn_rtl, p_gl, pn_gl, ref_pipe[1]);
            end
            #1;                                   // rising edge
            ref_pipe = rst_n ? {ref_pipe[0], ^d} : 2'b00;
            #5;                                   // falling edge: new inputs
            d = $random(seed);
            rst_n = (cycle >= 2);                 // reset for the first cycles
        end
        $display("AFSIM DONE cycles=%0d mismatches=%0d", CYCLES, errors);
        $finish;
    end
endmodule
