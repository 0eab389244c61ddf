# 8 ns. The longest path is the gt ripple: input flop clock-to-Q (kit dfrtp_1), af_xnx2_1
# A->X, 16 af_mux2_1 (S->X once, then A0->X fifteen times: about 0.2 ns each in the tt
# Liberty), the lt NOR and the flop's setup. Routed at tt its data path is 3.94 ns (setup
# slack +3.9 ns); the slow corner needs about 1.95x the typical period (TOOLCHAIN.md),
# about 7.7 ns here, so 8 ns also holds at ss.
current_design cmp16
set clk_name  core_clock
set clk_port_name clk
set clk_period 8.0
set clk_io_pct 0.2

set clk_port [get_ports $clk_port_name]
create_clock -name $clk_name -period $clk_period $clk_port

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay  [expr $clk_period * $clk_io_pct] -clock $clk_name $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_outputs]
