# cmp42 is combinational: a virtual clock (no clock port) times its input-to-output paths.
# The flow hands ABC the clock period as its delay target, read from this file's first
# `set clk_period` line or period option by a sed over the text, comments included: no
# comment here may name the option. 2 ns: the paper's bench gives an input state 2 ns.
current_design cmp42
set clk_period 2.000

create_clock -name vclk -period $clk_period
set_input_delay  0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.100 [all_inputs]
