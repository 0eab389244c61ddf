# cmp16's constraints; every value is the flow specification's (flow/spec.csv, checked by
# tests/test_spec.py). The longest path is the gt ripple: input flop clock-to-Q (kit
# dfrtp_1), af_xnx2_1 A->X, 16 af_mux2_1 (S->X once, then A0->X fifteen times), the lt
# logic and the flop's setup: about 4 ns at tt, and 8 ns holds it at ss with maximum RC
# and the late derate (slack at every corner: afslice.block's STA).
current_design cmp16
set clk_period 8.000

create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay  1.600 -clock core_clock [all_inputs -no_clocks]
set_output_delay 1.600 -clock core_clock [all_outputs]
# every input, the clock too, driven by a ramp of this 20-80 % transition
set_input_transition 0.100 [all_inputs]

set_max_transition  1.500 [current_design]
set_max_capacitance 0.100 [current_design]
set_max_fanout      10    [current_design]

# on-chip variation: every delay 5 % faster on early (hold) paths, 5 % slower on late
set_timing_derate -early 0.950
set_timing_derate -late  1.050
