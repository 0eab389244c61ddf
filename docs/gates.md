## Simulation and characterisation

The gates on what the benches, the characteriser and the sizing measure, and the independent
re-simulations that hold their figures. Each is tried on stored results or damaged copies of
committed files (no new long simulation): a case just inside the limit passes, cases just past
it on each side and of each kind fail, and where the gate runs over several items (corners,
outputs, states, arcs, tables, cells, corner files) one item is put just past the limit while
the others stay as simulated, and that item alone is reported. "Datasheet" is the cell's
datasheet (Figures: Swing margin, Corners signed off); "Liberty views" is *The library's Liberty
views: how they are characterised* (Table entries); "the kit's limit" is the kit Liberty's
default_max_transition of the same corner (1.5 ns).

| Gate | What it checks | Limit | Just inside (passes) | Just past (fails) | Tests |
|---|---|---|---|---|---|
| Bench: function | Every output, in every settled state of the bench's walk, on the side of VDD/2 its Verilog model gives; every output sampled; a walk at all | VDD/2 | 1 mV on the right side (then judged by the swing gate), each output (X, XN) at each level, each of the five corners | 1 mV on the wrong side, at the other rail, an output not sampled, no states; each output and level, each corner, the other output and states as simulated | tests/test_swing.py::test_swing_and_function_gates, tests/test_swing.py::test_an_unsampled_output_is_not_functional, tests/test_swing.py::test_no_states_is_not_functional, tests/test_swing.py::test_extracted_cell_passes |
| Bench: swing margin | Every settled output within the margin of its ideal rail, either way (short of it, or coupled past it) | Datasheet swing margin (50 mV), at each corner's supply | 1 mV inside the margin from the high rail, the low rail, above VDD and below ground; at the margin exactly (sizing) | 1 mV past it from each rail and beyond each rail, each output at each level, each corner; a netlist without the feedback pair fails at AB=00 only | tests/test_swing.py::test_swing_and_function_gates, tests/test_bench.py::test_broken_feedback_fails_swing_at_00, tests/test_bench.py::test_schematic_tt, tests/test_faults.py::test_feedback_gate_cut_fails_swing_at_00 |
| Bench: delays measured | Every (input, output) arc of every transition that switches the output measured, and positive | delay > 0 | 1 fs | 0, -1 fs, or not measured: that one arc of the 16 missing and the result not functional, the others intact; at each corner in the sign-off | tests/test_bench.py::test_a_delay_must_be_measured_and_positive, tests/test_swing.py::test_a_missing_delay_is_not_functional |
| Bench: run complete | The supplies' averages and every state's sample came back from ngspice | all present | every measure present | one of them missing: a one-line error naming the log | tests/test_bench.py::test_a_missing_supply_or_sample_is_an_error_naming_the_log, tests/test_bench.py::test_bad_input_is_refused |
| Sign-off sim, over corners | The cell's sim checks at every corner the datasheet lists, each judged as above; the command fails if any does | every corner passes | one corner with one output 1 mV inside the margin from either rail or beyond it, the other four as simulated: five PASS, exit 0 | one corner 1 mV past from either rail or beyond it, on the wrong side of VDD/2, or missing a delay, the other four clean: that corner alone FAIL, 4/5, exit 1; each of the five corners | tests/test_swing.py::test_one_corner_past_the_margin_fails_the_cell, tests/test_swing.py::test_one_corner_missing_a_delay_fails_the_cell, tests/test_swing.py::test_all_corners_as_simulated_pass, tests/test_signoff.py::test_extracted_cell_works_at_every_datasheet_corner |
| Datasheet corners and margin | The corners signed off are the bench's own (name, temperature, supply), each once; the margin row is read in mV | the bench's values exactly | tt 25 C 1.80 V ... as the bench runs them; "50 mV", "49.5 mV" | 26 C and 24 C, 1.61 V and 1.59 V, an unknown or repeated corner, a margin without its unit, in V, unreadable or missing: one-line errors naming the datasheet | tests/test_signoff.py::test_bad_datasheet_corners_are_one_line_errors, tests/test_signoff.py::test_sign_off_runs_the_corners_the_datasheet_lists, tests/test_swing.py::test_datasheet_swing_margin_row |
| Kit pair | A kit pair (xor2_1 with xnor2_1) as one: the slower cell's worst delay, the sum of the powers | max of the delays | either cell the slower, listed first or second; one cell alone is its own figures | the faster delay (a min for a max, or the first cell's) | tests/test_bench.py::test_kit_pair_takes_the_slower_delay_and_both_powers, tests/test_bench.py::test_kit_pair_takes_the_slower_delay_whichever_cell_comes_first |
| ngspice errors | A .meas that finds no crossing is a missing figure; any other ngspice error, at exit 0 or 1, or a transient that stops early, is a one-line error naming the log and ngspice's cause | no error line | a deck whose one measure misses: the others returned | an unknown subckt (exit 1), a bad expression (exit 0), "Timestep too small" (exit 1, memory statistics last); an older log in the folder does not speak for a later run | tests/test_ngspice.py::test_measure_without_crossing_is_missing_not_fatal, tests/test_ngspice.py::test_other_ngspice_error_is_one_line, tests/test_ngspice.py::test_transient_stopped_early_names_its_cause |
| Characteriser: settling | Every output ends every event within 1 % of the supply of its rail, else the run is redone with twice the settling time, four times at most | 1 % of VDD | 0.99 % from either rail, toward or past it | 1.01 %, above and below either rail; never settling: a one-line error naming the log | tests/test_liberty.py::test_settling_limit |
| Characteriser: complete | Every sense the model gives found, every table entry filled before a cell is written | all | every row filled | a row missing ("an event is missing"), one sense missing | tests/test_liberty.py::test_characterisation_must_be_complete, tests/test_liberty.py::test_failed_run_leaves_the_libraries |
| max_capacitance rule | The load where the output's worst transition, over its arcs and both edges, for input transitions up to the middle, reaches the kit's limit (linear between loads); the largest load if never | the kit's limit | 1.5 ns - 1e-9 at the last load (the largest load); a slower input past it at every load (not a load limit) | 1.5 ns + 1e-6 at the last load (a hair under it), in the rise or the fall table of either arc of the output, the others inside; another output's arc moves nothing | tests/test_liberty.py::test_max_capacitance_rule, tests/test_liberty.py::test_max_capacitance_rule_takes_the_worst_edge_and_arc |
| One max_transition | Every pin and the library carry the one default_max_transition of the kit cells whose indices are used | equal | 1.5 and 1.5 | 1.5 and 1.501: refused | tests/test_liberty.py::test_one_max_transition_for_the_library |
| Sign-off liberty, rows | Per corner file: the middle row (index 4 of 7) of every timing table of the cell's first output re-simulated, against the file | 1 %, or 0.5 ps where 1 % is less | 0.99 % and 0.49 ps off, up and down, each of cell_rise, cell_fall, rise_transition, fall_transition | 1.01 % and 0.51 ps off, up and down, each table: that entry alone reported with its place; an arc the file lacks; one corner failing, the other two pass | tests/test_liberty.py::test_row_check_limits, tests/test_liberty.py::test_row_check_names_a_table_the_file_lacks, tests/test_liberty.py::test_rebench_matches_committed_row, tests/test_liberty.py::test_signoff_liberty_one_corner_failing |
| Sign-off liberty, OpenSTA | OpenSTA reads each corner file without an error or warning and finds its cells | no warning | each committed file | a truncated file; a function naming a port the cell lacks in one corner's file (the other two pass) | tests/test_liberty.py::test_sta_reads_each_corner, tests/test_liberty.py::test_sta_rejects_truncated_lib, tests/test_liberty.py::test_signoff_liberty_one_corner_failing |
| Regeneration | A full re-characterisation gives every figure of each corner file again | 1 % of the figure, or 0.5 ps in a timing table, or 0.05 fJ in an internal-power table | 0.99 x the allowance off, up and down, for cell_rise, cell_fall, rise/fall_transition, the outputs' and the input pins' rise/fall_power (in each regime the file has), capacitance, rise/fall_capacitance, a leakage state, cell_leakage_power, max_capacitance, max_transition, default_max_transition | 1.01 x off, up and down, each of those: that figure alone reported; outside the timing tables 0.49 ps' worth fails, outside the power tables 0.049 fJ' worth; a figure missing or extra; one corner file damaged, the other two clean | tests/test_liberty.py::test_regeneration_allowance_limits, tests/test_liberty.py::test_regeneration_floors_belong_to_their_tables, tests/test_liberty.py::test_regeneration_missing_or_extra_figure_fails, tests/test_liberty.py::test_regeneration_one_corner_damaged, tests/test_liberty.py::test_full_regeneration_matches |
| Verilog specify delays | Each path of the Verilog view's specify block is the worst cell_rise / cell_fall of the tt file at index (4, 4), as printed | 0.5 ps (3 decimals) | 0.4 ps off, up and down, rise and fall, on one path | 0.6 ps off, up and down, rise and fall, on one path, the others as written; a path missing; a path the file has no arc for | tests/test_liberty.py::test_verilog_delay_check_limits, tests/test_liberty.py::test_verilog_delays_come_from_tt |
| Liberty tables read | Every table's values fit its indices, one timing group per (output, related pin, sense), the file reads to its end; a bad file is a one-line error naming it | exact | the committed files; the kit's four cells cut out of its Liberty | a row one value long, two groups with one key, a timing group left open, a truncated file, an unreadable number or function, a 3 x 3 table against the kit's 7 x 7 | tests/test_charvskit.py::test_corrupt_ours_names_file, tests/test_charvskit.py::test_three_point_table_fails, tests/test_liberty.py::test_parser_names_file_on_corrupt_input, tests/test_liberty.py::test_sta_rejects_truncated_lib |
| Independent Liberty bench: timing | Two points of every cell_rise, cell_fall, rise_transition and fall_transition table of every arc, every cell, every corner file, against a bench written apart | 3 %, or 0.5 ps | 0.99 x the allowance off, up and down, each table type in each regime, in every file and cell | 1.01 x off, up and down, each table type and regime, file and cell: that entry alone reported; x2, x0.5, rise/fall swapped, senses flipped | tests/test_lib_independent.py::test_tolerance_edges, tests/test_lib_independent.py::test_gate_edges, tests/test_lib_independent.py::test_factor_two_fails, tests/test_lib_independent.py::test_rise_fall_swap_fails, tests/test_lib_independent.py::test_flipped_sense_fails, tests/test_lib_independent.py::test_file_matches_independent_bench |
| Independent Liberty bench: internal power | Two points of every rise_power and fall_power table of every output, and of every input pin's internal power | 5 %, or 0.05 x 1/2 C V^2 of the point's load | 0.99 x (4.95 %) off, up and down, each of the four types in each regime | 1.01 x (5.05 %) off, each type and regime, that entry alone; x2, x0.5, rise/fall swapped | tests/test_lib_independent.py::test_tolerance_edges, tests/test_lib_independent.py::test_gate_edges, tests/test_lib_independent.py::test_factor_two_fails, tests/test_lib_independent.py::test_rise_fall_swap_fails |
| Independent Liberty bench: pin capacitance | rise_capacitance, fall_capacitance (the worst side state) and capacitance of every input pin | 3 % | 0.99 x off, up and down, each of the three | 1.01 x off, each of the three, that one alone; the min over side states given for the max | tests/test_lib_independent.py::test_tolerance_edges, tests/test_lib_independent.py::test_min_capacitance_for_max_fails, tests/test_lib_independent.py::test_factor_two_fails |
| Independent Liberty bench: leakage | Every input state's leakage_power and cell_leakage_power, by .op | 1 %, or 1e-5 nW | 0.99 x off, up and down, a state and the mean | 1.01 x off, each, that one alone; x10 | tests/test_lib_independent.py::test_tolerance_edges, tests/test_lib_independent.py::test_leakage_x10_fails |
| Independent Liberty bench: max_capacitance | The worst transition simulated at the file's max_capacitance is the kit's limit, within 3 % of it plus the curve's bend between the table loads (at the largest load: not above) | the kit's limit +- (45 ps + bend) | limit +- 0.99 x the tolerance below the largest load; + 0.99 x and any amount under at the largest load; the largest load +- 0.99e-9 pF | +- 1.01 x below the largest load, + 1.01 x at it, the largest load +- 1.01e-9 pF: that output alone; x2, x0.5, missing | tests/test_lib_independent.py::test_max_capacitance_edges, tests/test_lib_independent.py::test_largest_load_edges, tests/test_lib_independent.py::test_limit_gate_edges, tests/test_lib_independent.py::test_max_capacitance_x2_fails |
| Independent Liberty bench: bend | The bend absorbed into the max_capacitance tolerance | 3 % of the kit's limit | 0.99 x, bending either way | 1.01 x, either way | tests/test_lib_independent.py::test_bend_gate_edges |
| Independent Liberty bench: max_transition | Every pin's max_transition and the library's default_max_transition are the kit's | 1e-9 ns | +- 0.99e-9 on each pin and the default | +- 1.01e-9 on each, that one alone; x2, x0.5, +- 0.1 ns | tests/test_lib_independent.py::test_max_transition_edges, tests/test_lib_independent.py::test_max_transition_changed_fails |
| Independent Liberty bench: settling | Every output ends every slot of its walk within 0.2 % of VDD of its rail, else the copy is re-run longer | 0.2 % of VDD | 0.99 x away from the rail an output should reach | 1.01 x away, high and low levels | tests/test_lib_independent.py::test_settle_gate |
| Independent bench deck: delays | The bench's worst delay and each of its arcs (every transition, switching input, output) against a deck written apart | 0.2 % | 0.98 x (0.99 x for the gate alone) off, up and down, on one arc whose output rises and one whose output falls, of each output of each of the six cells | 1.02 x off, each of those: that arc alone; an arc missing; x2, a swapped edge or sense, the best delay for the worst, the first input's delay for all | tests/test_independent.py::test_one_arc_just_past_the_limit_fails_alone, tests/test_independent.py::test_gate_just_past_the_limit, tests/test_independent.py::test_gate_limits, tests/test_independent.py::test_every_arc_and_edge, tests/test_independent.py::test_worst_delay, tests/test_independent.py::test_gross_faults_fail |
| Independent bench deck: powers | The cell's own power and the power it draws through its inputs | 0.5 % each | 0.98 x off, up and down | 1.02 x off, up and down; x2, x0.5, the two swapped | tests/test_independent.py::test_gate_just_past_the_limit, tests/test_independent.py::test_own_power, tests/test_independent.py::test_input_power, tests/test_independent.py::test_gross_faults_fail |
| Independent bench deck: function | Every output in every state of the deck's own walk on the side of VDD/2 its function gives | VDD/2 | 1 mV on the right side, a high and a low level of each output | 1 mV on the wrong side: that level alone | tests/test_independent.py::test_one_level_on_the_wrong_side_alone, tests/test_independent.py::test_both_decks_are_functional |
| Characteriser against the kit: points | Every point of the four timing tables of xor2_1, xnor2_1, mux2_1 and fa_1 characterised here against the kit's tt Liberty | ours/kit within 1 +- 0.30 | 1.30 - 1e-6 and 0.70 + 1e-6, each timing table | 1.30 + 1e-6 and 0.70 - 1e-6 at one point of one table of one cell, all four compared: that point alone, for each timing and power table of each cell | tests/test_charvskit.py::test_point_gate, tests/test_charvskit.py::test_one_point_past_its_gate_among_all_cells, tests/test_charvskit.py::test_worst_is_farthest_as_the_gate_measures, tests/test_charvskit.py::test_point_of_opposite_sign_fails |
| Characteriser against the kit: medians | The median of ours/kit over each 7 x 7 timing table | 1 +- 0.25 | 1.25 - 1e-6 and 0.75 + 1e-6, each of the four timing tables | 1.25 + 1e-6 and 0.75 - 1e-6, each table, one table of one cell among all four | tests/test_charvskit.py::test_median_gate |
| Characteriser against the kit: internal power | Output internal power of the single-output cells at load index 3..6 | ours/kit within 1 +- 0.30 | 1.30 - 1e-6, 0.70 + 1e-6; below the middle load any amount (not gated) | 1.30 + 1e-6, 0.70 - 1e-6, rise and fall, that point alone; fa_1 (two outputs) reported, not gated | tests/test_charvskit.py::test_power_gate, tests/test_charvskit.py::test_one_point_past_its_gate_among_all_cells, tests/test_charvskit.py::test_power_of_two_output_cell_is_reported_not_gated |
| Characteriser against the kit: indices and conventions | Table indices, library units and thresholds, pins, functions, arcs and senses the kit's | indices 1e-5 relative | 0.5e-5; the kit's own rounding of an index | 2e-5 and 0.5; a threshold, unit, pin, function, arc or sense changed | tests/test_charvskit.py::test_index_gate, tests/test_charvskit.py::test_kit_rounding_of_its_own_index_passes, tests/test_charvskit.py::test_library_conventions, tests/test_charvskit.py::test_function_by_truth_table, tests/test_charvskit.py::test_missing_arc_fails, tests/test_charvskit.py::test_flipped_sense_fails, tests/test_charvskit.py::test_pins_must_match |
| Characteriser against the kit: committed report and listing | The committed report *Our characteriser against the kit's tt Liberty* regenerates; each failing power table is listed in *Figures not yet met* with its count, and the total | 1 %, or 0.001 under 0.1; counts exact | 0.99 % and 0.00099 off, up and down; the worst point's place moved | 1.01 % and 0.00101 off, up and down, that ratio alone; a verdict turned; a row lost; one count one off, a failing table unlisted, a passing one listed, the total one off | tests/test_charvskit.py::test_report_comparison_limits, tests/test_charvskit.py::test_committed_report_regenerates, tests/test_charvskit.py::test_kit_power_listing_one_table_off, tests/test_charvskit.py::test_kit_internal_power_gate_or_listed_unmet |
| Targets and *Figures not yet met* | Each cell's targets (ratios to its kit reference on the report's bench): met and unlisted, or past and listed with the report's ratio | the target; the listed ratio within 0.005 | at the target, 0.001 under; listed 0.004 off | 0.001 past and unlisted; listed 0.006 off; met but listed; one target of three past while the others are met, each in turn; another cell's row or a 'PDP both' row does not list PDP | tests/test_targets.py::test_gate_at_its_limits, tests/test_targets.py::test_one_target_of_several_past_it, tests/test_targets.py::test_targets_met_or_listed, tests/test_targets.py::test_report_and_unmet_parsers |
| Sizing: a point's verdict | Each benched point at each corner: the bench's verdict at the datasheet's margin | Datasheet swing margin | 1 mV inside or at the margin, from either rail and beyond either, at each of the five corners | 1 mV past it from either rail and beyond either, the wrong side of VDD/2, a delay missing, each corner, points sharing a run | tests/test_sizing.py::test_swing_limit_decides_each_point |
| Sizing: every corner | A point is ranked only if it held at tt and at every other corner it was checked at | all five | all four other corners holding | one of ss, ff, sf, fs failing alone, each in turn, or not yet checked; a real point failing at fs alone is never ranked, listed or chosen | tests/test_sizing.py::test_a_point_failing_one_corner_is_not_ranked, tests/test_sizing.py::test_point_failing_one_corner_is_never_ranked |
| Sizing: delay cap | The chosen point's estimated worst delay within the kit reference's | 1.00 x the kit's | at the cap and 1 fs under | 1 fs over ranks after them; an undrawable point last | tests/test_sizing.py::test_choice_prefers_drawable_then_the_delay_cap_then_pdp |
| Sizing: settle | The point already drawn is kept when its PDP is within the tie of the least and it ranks with it otherwise | 1 % of the least PDP | 0.99 % | 1.01 %; failing a corner; over the delay cap; one the drawing no longer holds | tests/test_sizing.py::test_settle_keeps_the_drawn_point_within_the_tie_only |
| Sizing: drawable widths | A width is one finger from the kit's minimum to the row's largest finger, or two equal fingers up to twice that | MIN_WIDTH, finger_max, and twice each | each limit exactly | one 5 nm grid step past each; refused before a netlist is written | tests/test_sizing.py::test_drawable_width_limits, tests/test_sizing.py::test_undrawable_width_is_refused, tests/test_sizing.py::test_grid_groups_must_name_every_device_once_known |
| Sizing: wiring capacitance | Each internal net of the schematic matched to exactly one extracted net by its devices and their pins | one candidate | af_xnx2_1's BN; af_mux2_1's SN and MN told apart | no candidate, two candidates, two nets the pins cannot tell apart | tests/test_sizing.py::test_wiring_caps_refuse_an_unmatched_internal_net, tests/test_sizing.py::test_wiring_caps_refuse_nets_their_pins_cannot_tell_apart, tests/test_sizing.py::test_wiring_caps_tell_apart_nets_on_the_same_kinds_of_devices |

What the project's own sign-off liberty step does not re-simulate: it re-runs the first output
of each cell at the middle input transition, timing tables only. The second output (af_xnx2_1's
XN), the internal power, capacitance and leakage are held by the independent Liberty bench and
the full regeneration instead.
