# cmp42r's constraints; every value is the flow specification's (flow/spec.csv, checked by
# tests/test_spec.py). The longest path: input flop clock-to-Q (kit dfrtp_1), slice i's
# X1..X4 -> COUT, slice i+1's CIN -> SUM or CARRY (COUT does not depend on CIN: one slice
# of ripple), the output flop's setup: about 3 ns at tt and 5 ns at ss (the slice's worst
# delay is 0.9 ns at tt, 1.5 ns at ss); 6 ns holds it at ss with maximum RC and the late
# derate (slack at every corner: afslice.block's STA).
current_design cmp42r
set clk_period 6.000

create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay  1.200 -clock core_clock [all_inputs -no_clocks]
set_output_delay 1.200 -clock core_clock [all_outputs]
# every input, the clock too, driven by a ramp of this 20-80 % transition
set_input_transition 0.100 [all_inputs]

set_max_transition  1.500 [current_design]
set_max_capacitance 0.100 [current_design]
set_max_fanout      10    [current_design]

# on-chip variation: every delay 5 % faster on early (hold) paths, 5 % slower on late
set_timing_derate -early 0.950
set_timing_derate -late  1.050
