# Gates

Every gate of the project: what it checks, its limit, and the tests that hold it on each
side. Each gate has a case just inside its limit that passes and cases just past it, on
each side and of each kind, that fail; a check over several items (corners, ports, pins,
layers, arrangements, tools) also has planted cases in which one item fails just past the
limit while all the others pass. Tests are named `file::function` under `tests/`; a
`[...]` after a name is one of its parameter sets. Lengths are in um; one grid step is the
kit's 5 nm manufacturing grid (x.1b). Rule names are the kit's (its periphery rules).

## Layout and views

| Gate | What it checks | Limit | Just inside (passes) | Just past (fails) | Tests |
|---|---|---|---|---|---|
| Cell DRC (`signoff.check_drc`) | Magic drc(full), the kit's KLayout deck (feol, beol, offgrid on) and the project's own deck (`tech/afslice.drc`, the kit cells' own faults at the same place subtracted), each on the cell between two kit taps and in the abutment array (beside itself, mirrored, a flipped second row): six checks; each line gives the count and the three rules with the most errors, ties by name | 0 errors in each of the six | every cell as drawn, and at every WIDTH_MAX and its smallest widths; af_xnx2_1 with a li1 gap of exactly li.3 (0.170), a met1 lane narrowed to exactly m1.1 (0.140) and li1 0.170 apart across an abutment | li1 gap 0.165 and met1 width 0.135: every check fails, each tool naming li.3 and m1.1 (Magic: met1.1) in each arrangement; li1 0.165 apart only across the abutment: the array fails in both tools on li.3 alone while the cell between taps passes (the own deck, which tests neither rule, passes all three copies); one error planted in one of the six checks fails that check alone; a rule with the fewest errors but first by name is left out of the line, one with as many as the third listed by name | test_signoff.py::test_drc_zero_between_taps_and_in_array, test_drc_limits.py::test_the_damage_is_what_it_says, test_drc_limits.py::test_at_the_minimum_every_check_passes, test_drc_limits.py::test_one_step_under_fails_every_check_naming_the_rule, test_drc_limits.py::test_only_abutment_brings_it_too_near_the_array_fails, test_drc_limits.py::test_one_error_in_one_check_fails_that_check_alone, test_drc_limits.py::test_the_line_lists_the_rules_with_the_most_errors, test_drawing.py::test_drawn_clean_at_every_maximum, test_drawing.py::test_xnx_drawn_clean_at_the_smallest_it_holds, test_drawing.py::test_mux_drawn_clean_at_the_smallest_it_holds, test_drawing.py::test_mux_select_inverter_comes_away_whole, test_drawing.py::test_slice_drawn_clean_at_the_smallest_it_holds, test_drawing.py::test_mux_pa1_one_step_past_its_maximum_fails_the_own_deck |
| Every rule tested on a cell (`qa/coverage.py`, docs/rules.md) | each rule of rules.csv as a probe (a small structure with the cell's markers) at its limit and one grid step past it (a size: under and over), all in one layout; Magic drc(full) and the kit's deck on the cases at the kit's minimum, the own deck on those at the drawn value; a tool tests a side when it reports on the case past the limit what it does not report on the case at it; the committed table against a fresh run | every side of every rule past its limit fails at least one tool; the table equal to the run | every probe at its limit; the own deck on every probe at the drawn value (0 errors) | each rule one step past on each side: docs/rules.md lists what each tool names (54 rules: Magic every side of 37, the kit's deck of 31, the own deck of 11; 9 tested by the own deck alone); npc.4 at 0.095, between the kit's 0.090 and the drawn 0.100: the own deck names it, the kit's deck not; an error outside every probe and a probe too large for its place are errors | test_rules.py::test_every_rule_of_the_table_has_a_probe, test_rules.py::test_the_committed_table_is_what_the_tools_find, test_rules.py::test_every_side_of_every_rule_past_its_limit_fails_a_tool, test_rules.py::test_the_own_deck_tests_exactly_its_rules, test_rules.py::test_each_tool_is_judged_against_its_own_limit, test_rules.py::test_an_error_outside_every_probe_is_an_error, test_rules.py::test_a_probe_too_large_for_its_place_is_refused |
| Own deck (`tech/afslice.drc`, `tools/klayout_drc.own`, `signoff.own_faults`) | the table's rules no other tool tests on a cell, at the drawn value: licon.1 and ct.1 (every cut exactly 0.170 square, touching cuts merged), difftap.2 (channel width of each gate edge on its poly), hvtp.3, npc.4, licon.13, licon.15, licon.9 (each a separation or enclosure, euclidian, and the overlap or crossing kind), psd.5a, psd.5b (implant round each diff or tap; abutting nsdm and psdm together), psd.7 (each implant to the other's diff or tap); on the cell's arrangements, less the faults the kit cells alone carry at the same place by the same rule | 0 errors | every own rule's probe at the drawn value, all in one layout with one case past; each drawn cell between taps and in its array; af_mux2_1 with PA1 at its maximum 0.68 | each own rule's probe one step past on each side and of each kind (crossing the other shape's edge; psdm to an n tap; a pfet; a cut one step long; two cuts touching), the others at their limit: that rule alone, in that case alone; one licon of af_xnx2_1's 27 one step long: licon.1 once between taps and six times in the array, Magic and the kit's deck pass; the campaign's faults (`tests/cases/fault_*.json`: af_cmp42_1's npc 5 nm west of a poly licon, npc deleted round a poly contact of af_xnx2_1 and of af_mux2_1, a doubled licon of af_mux2_1 moved into one 0.170 x 0.175 cut; each measured on the shapes apart from any deck: npc enclosure 0.100 as drawn, 0.095 moved, none deleted; the cut 0.170 x 0.175): the own deck names licon.15 or licon.1 alone, Magic and the kit's deck pass; PA1 at 0.685: psd.5a; a layer the rules read missing from the cell (each of nine), a missing or garbled GDS, a rule value missing: one-line errors; a kit cell's fault one more, elsewhere or of another rule is the cell's, and in both orders | test_rules.py::test_one_item_past_its_limit_fails_alone_among_all_at_theirs, test_signoff.py::test_drc_zero_between_taps_and_in_array, test_rules.py::test_one_licon_of_a_cell_one_step_long_fails_it_alone, test_rules.py::test_the_fault_cases_are_the_campaigns_three, test_rules.py::test_each_campaign_fault_fails_the_own_deck_alone, test_rules.py::test_each_npc_fault_is_what_it_says_on_the_shapes, test_rules.py::test_the_licon_fault_makes_one_cut_5_nm_long, test_rules.py::test_a_fault_that_no_longer_lands_is_an_error, test_rules.py::test_a_cell_without_a_layer_the_rules_read_is_an_error, test_rules.py::test_a_missing_or_garbled_gds_is_an_error, test_rules.py::test_a_rule_value_missing_is_an_error, test_rules.py::test_own_faults_are_the_arrangements_beyond_the_kit_cells, test_rules.py::test_own_faults_in_both_orders, test_drawing.py::test_mux_pa1_one_step_past_its_maximum_fails_the_own_deck |
| Beside every kit cell (`signoff.check_abut`, `arrange.kit_neighbours`) | the kit's KLayout deck on the cell abutted by every single-row kit cell on both sides, the cell as drawn and mirrored (each kit cell meeting each of its edges with each of its sides), flat; against the kit cells alone | no fault beyond 4 x the kit cells' own, per rule (a cell of several rows: each kit cell stacked in its rows, flipped in odd ones, alone as beside it; the four stacks counted from the placements) | every cell as drawn (0 new); a double-height stand-in beside kit cells with faults of their own (tapvgnd_1's m1.6 in both rows): 0 new | af_xnx2_1 with npc carried to its left edge above the kit's edge band (as it was once drawn): clean between taps and in its array, npc.2 here; the double-height stand-in with that npc in its top row or in its bottom row: npc.2; one fault more than the kit's own of a rule, or of a rule the kit has none of; a kit cell placed once more than the others is an error | test_abut.py::test_clean_beside_every_kit_cell, test_abut.py::test_double_height_beside_the_kit_subtracts_exactly_the_kits_own, test_abut.py::test_double_height_edge_npc_in_either_row_fails_beside_kit_cells, test_abut.py::test_kit_stacks_stand_in_every_row_and_are_counted, test_abut.py::test_an_uneven_kit_placement_is_an_error, test_abut.py::test_npc_at_the_edge_above_the_kit_band_fails_beside_kit_cells, test_abut.py::test_kit_faults_are_the_cells_beyond_the_kits_own, test_abut.py::test_every_kit_cell_of_one_row_is_a_neighbour, test_abut.py::test_the_kit_band_top_is_the_kits |
| Abutment chain LVS (`chain.run_lvs`, the abut step's `abut.chain.lvs`) | for a cell whose module declares ABUT = (OUT, IN): two copies abutted (the second at the cell's width), flat, each copy's labels renamed PIN_0 / PIN_1, OUT_0 and IN_1 unlabelled (an internal net), the power and body labels on the first copy only (Magic joins unconnected shapes of one label by name, so the second copy's rails are named only through the metal that meets the first's); its Magic extraction against a pair schematic of two instances of the hand schematic's subcircuit, OUT of the first on IN of the second, by netgen (its verdict as the LVS verdict row's), the pair's (model, W, L) against twice the hand schematic's, and each supply rail of the second copy followed through metal alone (li1, mcon, met1, via, met2: no wells, substrate or join by name) to a label of its name on the first copy | netgen's match, the sizes equal exactly, every rail joined in metal | the stand-in pair (af_xnx2_1 mirrored, A carried to its left edge and X to its right at one height); af_cmp42_1's pair; a cell without ABUT gets no such check | the second copy one site (0.46) further, or 5 nm of the joining met1 cut at the boundary (`damage.break_cout_cin`), on the stand-in and on af_cmp42_1; the stand-in's VGND rail cut 5 nm at the boundary (netgen matches it if the second copy keeps its VGND label; the metal check names it either way); each of af_cmp42_1's three rails alone cut 5 nm at the boundary (netgen matches through its taps' wells; the metal check names that rail); a pair schematic joining XN instead of X; one device of the pair 0.005 wider (netgen matches it, the sizes name it); ABUT not an output and an input (naming the cell's module), a pin without a label or without met1 reaching its edge: one-line errors | test_chain.py::test_intact_stand_in_pair_passes_lvs_and_sim, test_chain.py::test_broken_stand_in_join_fails_lvs_and_sim, test_chain.py::test_the_cut_is_5_nm_of_the_joining_metal_at_the_boundary, test_chain.py::test_a_rail_that_does_not_meet_fails_lvs_only_named_once, test_chain.py::test_slice_rail_that_does_not_meet_fails_lvs, test_chain.py::test_lvs_against_a_pair_joined_elsewhere_fails, test_chain.py::test_pair_lvs_compares_sizes_exactly, test_chain.py::test_pair_ports_schematic_and_model, test_chain.py::test_the_stand_in_is_af_xnx2_1_with_stubs_at_its_edges, test_chain.py::test_slice_chain_checks_pass, test_chain.py::test_broken_slice_join_fails_lvs_and_sim, test_chain.py::test_a_cell_without_abut_gets_no_chain_checks, test_chain.py::test_abut_pins_must_be_an_output_and_an_input, test_chain.py::test_a_wrong_abut_names_the_cells_module, test_chain.py::test_a_pin_that_does_not_reach_its_edge_is_an_error, test_abut.py::test_clean_beside_every_kit_cell |
| Abutment chain simulation (`chain.run_sim`, `chain.judge`, the abut step's `abut.chain.sim`) | the pair's extraction with parasitic C on the bench (kit buf_1 drivers and loads; no reference drivers; a 20 ps step) at tt with the cell's STATE_TIME, over the Gray-code walk of its inputs (every state once: 8 on the stand-in, 512 on af_cmp42_1 in ten runs, which stop once a run fails), against the pair's model (two instances of the cell's Verilog model, OUT_0 on IN_1, simulated in Icarus); per output per state: on the model's side of VDD/2, within the datasheet's swing margin of its rail either way, settled (no more than the margin between the sample a quarter state early and the settled one); every delay measured; every state sampled; the walk run to its end | the datasheet's swing margin (50 mV) | both intact pairs; each stand-in output high and low 1 mV inside the margin from its rail, above and below; an early sample exactly the margin away | each stand-in output, high and low, 1 mV past the margin above or below its rail, or 1 mV across VDD/2, every other sample as simulated: that one alone named; an early sample 1 mV further, up or down; one delay missing; one state missing; a stopped walk; on af_cmp42_1's 512 states each output, high and low, 1 mV across VDD/2 in one state alone; both broken joins on the stand-in and on af_cmp42_1. The pair model against the slice model's table applied twice in the test (COUT of the first on CIN of the second); the 512 states against an independent .op deck (each output's side and within 1 mV of its settled sample; the swing margin within 1 mV); the stand-in pair's runs (no reference drivers, 20 ps) against the cell bench's own (reference drivers, 5 ps): every sample within 0.1 mV | test_chain.py::test_intact_stand_in_pair_passes_lvs_and_sim, test_chain.py::test_one_output_one_state_past_the_margin_fails, test_chain.py::test_one_output_still_moving_fails, test_chain.py::test_a_missing_delay_a_missing_state_or_a_stopped_walk_fails, test_chain.py::test_broken_stand_in_join_fails_lvs_and_sim, test_chain.py::test_slice_chain_checks_pass, test_chain.py::test_slice_pair_one_output_wrong_in_one_state_of_512_fails, test_chain.py::test_broken_slice_join_fails_lvs_and_sim, test_chain.py::test_slice_pair_model_composes_the_slice_model, test_chain.py::test_gray_walk_visits_every_state_once_one_input_a_step, test_chain.py::test_slice_pair_states_against_an_independent_dc_deck, test_chain.py::test_the_pair_bench_runs_without_reference_drivers |
| DRC counts (`tools/magic.drc`, `tools/klayout_drc.count_lyrdb`) | Magic's error boxes from `drc listall why`, summed per reason, each box located at its centre; the deck's `<item>` entries per category, each at the mean of its first value's points | 0 is clean | Magic's real output with every reason removed; the deck's real report with every item removed | one box of one reason, or one item of one category, is 1 error and not clean, at its place; a reason listed twice is summed; Magic stopping before its end marker, a missing cell, a box counted but not located or located but not counted, an item with no location or an unreadable report is a one-line error | test_drc_limits.py::test_magic_count_one_box_fails_none_passes, test_drc_limits.py::test_magic_stopped_early_or_no_cell_is_an_error, test_drc_limits.py::test_klayout_count_one_item_fails_none_passes, test_drc_limits.py::test_klayout_unreadable_report_is_an_error, test_drc_limits.py::test_klayout_items_are_located_at_their_values_centre |
| DRC arrangements (`arrange.arrangements`, `layout.rows_of`) | cells abut by their prBoundary box; the kit tap is placed, not copied; a cell's rows are its boundary's height in 2.72 um rows, equal to its ROWS (1 without); a cell of several rows has a tap in each row (flipped in odd ones), its array two bands of its chain and kit rows below (flipped) and above across the whole width | a prBoundary (or areaid.standardc) box a whole number of rows tall; a readable GDS | every cell arranged (above); boundaries of one and two rows | a cell without the box, a corrupt GDS, a boundary one grid step taller or shorter than two rows: one-line errors | test_drc_limits.py::test_a_cell_without_its_placement_box_is_an_error, test_signoff.py::test_corrupt_or_missing_gds_names_the_file, test_abut.py::test_rows_are_read_from_the_boundary, test_abut.py::test_each_cells_rows_are_its_boundarys, test_abut.py::test_double_height_arrangements_tap_every_row_and_close_with_kit_rows |
| DRC across a shared rail (a double-height cell's arrangements) | the kit's deck on the array of a double-height stand-in (the row template's frame, no devices) with npc near its outer rails: against conb_1's npc in the kit rows below and above (0.135 from its rail) and against its own top or bottom across the VGND between the array's bands | npc.2 (0.270) across the rail | every planted npc exactly 0.270 from what it meets: all four checks pass | one of the three a grid step nearer (0.265), the other two at the limit: the array fails in the deck on npc.2 alone; the cell between taps passes (Magic makes its own npc and reads none from GDS) | test_abut.py::test_npc_at_the_limit_across_every_shared_rail_passes, test_abut.py::test_npc_one_step_nearer_across_one_rail_fails_the_array |
| LVS device properties (netgen with the kit's setup) | W and L of each device, extracted against the hand schematic | the kit's netgen setup: within 1 % (relative) | one device of ten with W (0.825) or L (0.15) 0.9 % above or below | the same device 1.1 % above or below, for W and for L: property errors alone | test_lvs_limits.py::test_one_device_just_inside_or_past_the_tolerance |
| LVS device sizes (`tools/netgen.size_differences`, in `signoff.check_lvs`) | the multiset of (model, W, L) of the extracted cell against the hand schematic's, W and L in um (a number in um after its SPICE suffix, the models' scale being 1u; m=K is K devices, nf=N N fingers of W/N): what netgen's 1 % lets through | equal, exactly | each cell as drawn; the schematic written in the kit's form (825000u); the kit's xor2_1 netlist against its own extraction; nf=2 and m=2 against the fingers and copies Magic extracts | each device of each cell alone with W or L one grid step (0.005) up or down, the others as drawn: that device's sizes alone named on each side; through the sign-off on af_xnx2_1, XPI's W 0.830 or 0.820 (netgen alone matches it) and XNF's L 0.155 or 0.145 fail naming the sizes; one copy or finger fewer, one finger 0.005 wider; an expression, no w= or l=, a subcircuit instance, nf=1.5, no such .subckt or a missing file is a one-line error | test_signoff.py::test_lvs_matches_hand_schematic, test_lvs_limits.py::test_one_device_of_many_one_step_off_is_named_alone, test_lvs_limits.py::test_signoff_lvs_fails_on_one_device_one_step_off, test_lvs_limits.py::test_the_same_sizes_in_the_kits_form_are_equal, test_lvs_limits.py::test_a_kit_cells_netlist_equals_its_extraction, test_lvs_limits.py::test_netlist_forms_read_as_their_devices, test_lvs_limits.py::test_unreadable_device_sizes_are_one_line_errors |
| LVS verdict (`tools/netgen.verdict`) | from netgen's JSON: no bad nets, no bad devices, no property errors, equal pin sets, equal device and net counts, in every circuit; from its text: none of "Netlists do not match", "Property errors were found", "failed pin matching", and "Circuits match uniquely" present | each term clean | netgen's real report on each cell; the same with one side's pins in another order | each term alone on a planted copy of the real report: one bad net, one bad device, one property error, one pin renamed or missing, one device or net more or fewer, each failure line, the unique match line gone, one subcircuit's pins; a missing or unreadable report is a one-line error; real faults: a contact removed, a net cut, a pin on an inner node, select and data swapped in layout or schematic, a schematic without the feedback pair | test_signoff.py::test_lvs_matches_hand_schematic, test_lvs_limits.py::test_real_report_has_several_circuits, test_lvs_limits.py::test_the_good_report_and_its_pins_reordered_match, test_lvs_limits.py::test_each_term_alone_fails, test_lvs_limits.py::test_a_missing_report_is_an_error, test_lvs_limits.py::test_an_unreadable_json_report_is_a_one_line_error, test_lvs_limits.py::test_a_missing_netlist_is_an_error, test_faults.py::test_only_contact_removed_fails_lvs, test_faults.py::test_inner_net_cut_fails_lvs, test_faults.py::test_pin_on_inner_node_fails_lvs, test_faults.py::test_mux_select_and_data_swapped_in_layout_fails_lvs_and_bench, test_faults.py::test_mux_select_and_data_swapped_in_schematic_fails_lvs_and_bench, test_signoff.py::test_signoff_exits_nonzero_on_a_failing_check |
| Single contacts (`qa/contacts.py`, `signoff.check_contacts`) | conductor pairs joined by exactly one cut, against the committed report | equal to the report, row for row | each cell as drawn; a pair with two cuts is not listed, with one it is | one row of the report moved 5 nm; one cut of a doubled landing removed (one single contact more, the new row named); a pair with no cut is not listed; a missing report is an error | test_signoff.py::test_single_contacts_match_committed_report, test_qa.py::test_single_contacts_synthetic, test_qa.py::test_single_contacts_one_cut_listed_none_not, test_qa.py::test_single_contacts_kit_xor2, test_qa.py::test_report_written_atomically, test_qa.py::test_contacts_report_one_location_one_step_off_fails, test_qa.py::test_one_cut_of_a_doubled_contact_removed_fails |
| LEF regeneration (`views/lef.lef_matches`) | each cell's MACRO regenerated from the layout against the committed library LEF: attributes, pins, directions, PORT counts, merged geometry per layer, text; a double-height macro's SITE afslice_dbl declared in that file as the library declares it (0.46 x 5.44, the size of the kit's unithddbl) | equal (geometry by XOR of merged areas; text byte for byte) | the committed LEF; the macro inside a library holding other macros | one pin's rectangle (A, B, X, XN on li1; A on met1) moved 5 nm left, right, down or up: that pin alone named; SIZE 5 nm wider, narrower, taller or shorter (each cell: also off its site); an OBS rectangle 0.02 shorter; a formatting difference; a library without the macro; the afslice_dbl declaration missing, 5 nm taller, shorter, wider or narrower, one row tall, of symmetry X Y or formatted otherwise: the double-height macro fails on the site alone, the single-height ones still match; VGND's two rails in one PORT | test_signoff.py::test_committed_lef_matches_layout, test_lef.py::test_the_double_height_site_is_the_size_of_the_kits, test_lef.py::test_double_height_macro_stands_on_the_librarys_site, test_lef.py::test_a_site_missing_or_off_fails_lef_matches, test_lef.py::test_vgnd_in_one_port_fails_lef_matches, test_lef.py::test_a_pin_moved_one_grid_step_fails_the_lef_check, test_lef.py::test_the_size_one_grid_step_off_fails_the_lef_check, test_lef.py::test_lef_matches_detects_change, test_lef.py::test_our_lef_matches_fresh, test_lef.py::test_library_macro_compared_alone, test_faults.py::test_lef_pin_moved_off_its_shape_fails |
| LEF pins on their net (`views/lef.pin_on_shape`) | every pin rectangle lies on the li1/met1 shapes of its own net (the labelled shape and what mcon joins to it); each macro stands on a site declared in the LEF or the kit's tech LEF, as tall as the site and a whole number of its width | inside or on the edge; heights equal, width / site width whole (1e-6) | the committed LEF; a pin rectangle moved 5 nm along the shape it is part of (the regeneration compare above catches that one) | a pin rectangle moved 5 nm off its net's shapes: that pin alone; moved 0.3 to 1 um; the macro's SIZE 5 nm off; afslice_dbl undeclared, one row tall, 5 nm taller or wider: the double-height macro alone | test_lef.py::test_a_pin_moved_one_grid_step_fails_the_lef_check, test_lef.py::test_pin_on_shape_needs_the_macros_site_declared_and_fitting, test_lef.py::test_the_size_one_grid_step_off_fails_the_lef_check, test_lef.py::test_pin_on_shape_passes_then_fails_when_moved, test_lef.py::test_our_pin_on_shape_passes_then_fails_when_moved |
| LEF writer inputs (`views/lef.pin_shapes`, `macro_lines`) | each label sits on a shape; one shape carries one pin; each signal pin has a direction from the cell's Verilog model, one LEF knows | as stated | a label exactly on its shape's edge; directions input, output, inout | a label 5 nm beyond its shape; two pins joined through met1; a pin the model does not name; a direction LEF does not know; a missing or corrupt GDS or cell (the old LEF kept) | test_lef.py::test_label_on_a_shapes_edge_is_its_pin_one_step_off_is_an_error, test_lef.py::test_label_off_shape_is_an_error, test_lef.py::test_two_pins_joined_through_met1_is_an_error, test_lef.py::test_directions_table, test_lef.py::test_a_direction_lef_does_not_know_is_an_error, test_lef.py::test_bad_input_one_line_and_old_output_kept |
| LEF antenna areas (`views/nets.antenna_areas`) | gate and diffusion area of each pin's net, as the kit's LEF states them | within 1e-6 um² of the kit's, on every kit pin that carries one | over 1,500 kit pins equal | only the two pins the kit books otherwise (diode_2 DIODE, macro_sparecell LO) differ: any other is a failure | test_lef.py::test_antenna_areas_equal_the_kits_on_every_kit_cell, test_lef.py::test_lef_geometry_equals_kit |
| LEF read by OpenROAD | the kit tech LEF then the committed library LEF in OpenROAD: no warning, each macro on its site at its SIZE, a double-height VGND's two pins | no WARNING or ERROR line | the committed LEF | the same LEF without afslice_dbl's declaration: ODB-0186 names the double-height macro, which has no site | test_lef.py::test_openroad_reads_the_library_lef_on_its_sites |
| Kit copy (`qa/kitxor.py`, `signoff.check_kit_copy`) | a cell's diff, poly, li1 and met1, in all eight orientations, XOR against every kit cell | any difference on any compared layer: no copy | the kit's xor2_1 itself and mirrored are found (a copy), as is one whose nwell (not compared) moved: the check fails on the kit cell under our name | diff, poly, li1 or met1 alone 5 nm off, the other three equal: no copy, the check passes; each cell as drawn is no copy | test_signoff.py::test_no_kit_cell_equal, test_qa.py::test_kitxor_finds_a_copy, test_qa.py::test_kitxor_finds_a_mirrored_copy, test_qa.py::test_kitxor_misses_a_modified_copy, test_qa.py::test_kitxor_one_compared_layer_one_step_off_is_no_copy, test_qa.py::test_kitxor_other_layers_do_not_hide_a_copy, test_qa.py::test_kit_copy_check_fails_on_a_renamed_kit_cell, test_qa.py::test_kitxor_unknown_cell |
| met1 tracks (`qa/tracks.py`) | an inner met1 track of the kit's tech LEF is blocked where the cell's met1 (rails aside) comes nearer than the kit's met1 spacing; a cell of several rows has a rail on every row edge, its middle VPWR's two tracks left out like the outer rails' | at exactly the spacing the track is free | a box 5 nm farther or exactly the spacing from the track, above or below; boxes at the cell's ends, a cell away from the origin; on two rows, the top row's first track (3.23) with a box above it or one standing on the middle rail at the spacing or 5 nm farther | 1 nm and 5 nm nearer, above and below; above and below over the same x counted once; on two rows the same nearer boxes block that track alone; a boundary 5 nm off two rows is a one-line error; a tech LEF without met1, PITCH, SPACINGTABLE, or with PITCH 0 or garbled is a one-line error | test_tracks.py::test_box_above_a_track, test_tracks.py::test_box_below_a_track, test_tracks.py::test_boxes_above_and_below_over_the_same_x, test_tracks.py::test_boxes_above_and_below_apart, test_tracks.py::test_boxes_at_the_cell_ends, test_tracks.py::test_box_blocking_two_tracks, test_tracks.py::test_cell_away_from_the_origin, test_tracks.py::test_empty_cell_all_inner_tracks_free, test_tracks.py::test_kit_xor2_1_all_tracks_free, test_tracks.py::test_kit_met1_read_from_tech_lef, test_tracks.py::test_kit_met1_garbled_tech_lef, test_tracks.py::test_kit_met1_missing_tech_lef, test_tracks.py::test_kit_met1_fake_good_lef_passes, test_tracks.py::test_met1_tracks_broken_tech_lef, test_tracks.py::test_met1_tracks_bad_gds, test_tracks.py::test_double_height_empty_cell_twelve_inner_tracks, test_tracks.py::test_double_height_box_above_a_top_row_track, test_tracks.py::test_double_height_box_next_to_the_middle_rail, test_tracks.py::test_a_boundary_off_whole_rows_is_an_error |
| met1 tracks in the report | each cell's row (in its report, its datasheet, or both: every one that states it, at least one) against the tracks found: count, free count, each height and blocked length | lengths within half a printed digit (0.005) | each cell's report or datasheet; a length exactly 0.005 off either way | the next printed value either way, a height 0.01 off, a free track listed blocked, the free count one off: that one named; a cell stating it nowhere | test_tracks.py::test_cell_tracks_match_report, test_tracks.py::test_track_rows_are_read_from_report_and_datasheet, test_tracks.py::test_report_row_one_track_off_is_caught, test_tracks.py::test_report_tracks_parser |
| Device widths a drawing holds (`misfit`, `parts.checked`) | each device from the kit's minimum channel width (difftap.2, 0.42) to the cell's WIDTH_MAX; af_xnx2_1's X strip two licons wide; af_cmp42_1: each stage's own limits, its X3 X4 stage's MP1/MP2 strip tall enough for the lowered X lane's mcon (0.66), each stage exactly its sites | both ends held | every WIDTH_MAX and the smallest widths drawn and DRC-clean; each device alone at 0.42; XP1 or XP2 at 0.63 | each device alone one grid step over its WIDTH_MAX or under 0.42 is refused by misfit() and by the drawing; XP1 and XP2 both 0.625 | test_drawing.py::test_one_step_past_a_maximum_is_refused, test_drawing.py::test_one_step_under_the_minimum_is_refused, test_drawing.py::test_one_step_under_the_x_strip_rule_is_refused, test_drawing.py::test_chosen_sizing_is_drawn, test_drawing.py::test_drawn_clean_at_every_maximum, test_drawing.py::test_one_step_under_the_slice_x_lane_rule_is_refused, test_drawing.py::test_a_slice_stage_wider_than_its_sites_is_refused, test_drawing.py::test_slice_drawn_clean_at_the_smallest_it_holds |
| Drawing geometry (`cells/draw.py`, `cells/row.py`, `cells/parts.py`) | coordinates on the 5 nm grid, Manhattan wires, no empty rectangle; a cell whole sites wide; the raised nsdm over n diffusion psd.2 from the edge; two licons on a strip from 0.63 | as stated | 0.500 on the grid; a rectangle one grid step wide; 10 sites; an implant exactly psd.2 from either edge; 0.63 takes two licons | 0.501 off the grid; a diagonal wire; an empty rectangle; a width 5 nm off whole sites; an island one step nearer the edge; 0.625 takes one licon; fit_sites takes one more site 5 nm past one | test_tech.py::test_wire_is_manhattan_on_grid, test_drawing.py::test_rectangle_one_grid_step_drawn_empty_refused, test_drawing.py::test_cell_width_whole_sites_one_step_off_refused, test_drawing.py::test_fit_sites_rounds_up_one_step_past_a_site, test_drawing.py::test_n_diffusion_at_the_edge_limit_and_one_step_past, test_drawing.py::test_two_licons_from_the_two_licon_width_one_step_under_one |
| Rule table (`tech/rules.csv`, `tech/rules.py`) | every minimum is the kit's (read by rule name from the kit's periphery rules); drawn = minimum + margin, margin at least 0 | equal; margin >= 0 | the table; a rule drawn at its minimum (margin 0) | poly.2 one grid step under or over the kit's, named alone; li.3 drawn one step under its minimum; m1.1 drawn one step off min + margin either way | test_tech.py::test_minima_are_the_kits, test_tech.py::test_a_minimum_one_step_off_the_kits_is_caught, test_tech.py::test_drawn_is_minimum_plus_margin, test_tech.py::test_drawn_at_the_minimum_passes_one_step_under_fails, test_tech.py::test_drawn_one_step_off_min_plus_margin_is_caught, test_tech.py::test_cross_sections_follow_the_tables |
| Layer map (`tech/layers.py`) | each drawing layer's layer/datatype is one the kit's layer table gives that name | equal | the 15 drawing layers | li1 one layer number or one datatype off either way: li1 alone named | test_tech.py::test_layer_numbers_are_the_kits, test_tech.py::test_a_layer_one_number_off_is_caught |
| Verilog model (`views/logic.read_model`) | Icarus compiles the model; every input state simulated; every output 0 or 1 at every state; single-bit inputs and outputs; functions and senses equal the kit Liberty's on the kit's own cells | as stated | both cells' models; the kit's xor2_1, xnor2_1, mux2_1, fa_1, buf_1, inv_1, conb_1 | a syntax error; a missing submodule or module; an output z, or x at one state of four; a one-bit bus; an inout; a bench that ends after one state of four; a missing file; a Liberty function naming an unknown pin or unbalanced | test_logic.py::test_bad_model, test_logic.py::test_xnx2_model, test_logic.py::test_xnx2_against_kit, test_logic.py::test_kit_cell, test_logic.py::test_kit_style_constant_and_one_literal, test_logic.py::test_kit_unknown_cell, test_logic.py::test_eval_function, test_logic.py::test_eval_function_bad, test_signoff.py::test_expectations_come_from_the_verilog_model |
| Datasheet corners row (`signoff.datasheet_corners`) | each corner listed is one ngspice runs, at the bench's own temperature and supply, listed once | equal | the five corners; a row of two | 26 C or 24 C for 25; 1.61 V or 1.59 V for 1.60; an unknown or misspelt corner; one listed twice; a malformed or missing row: one line naming the datasheet, the sign-off exits 2 and writes no results | test_signoff.py::test_datasheet_lists_the_five_corners, test_signoff.py::test_sign_off_runs_the_corners_the_datasheet_lists, test_signoff.py::test_bad_datasheet_corners_are_one_line_errors, test_signoff.py::test_unknown_datasheet_corner_stops_signoff |
| Datasheet swing-margin row (`signoff.swing_margin_mv`) | a number of mV | a number followed by mV | 90 mV, 45.5 mV, 0.5mV | 1.2.3 mV, 90 V, -5 mV, no unit, no number, an empty or missing row, a missing datasheet: one line naming the datasheet | test_signoff.py::test_swing_margin_row_read, test_signoff.py::test_bad_swing_margin_row_is_a_one_line_error, test_signoff.py::test_missing_datasheet_is_a_one_line_error, test_signoff.py::test_datasheet_states_the_swing_margin |
| Datasheet Size and Transistors rows | sites, rows (ROWS, 1 without), width, height (rows x 2.72) and area as drawn; the device count, L and each W as the hand schematic (held to the layout by LVS) and the cell's widths | equal | each cell's datasheet | each of sites, width, height, area, count, L and one W one grid step (a count: one) up or down: that one alone named | test_signoff.py::test_datasheet_states_the_drawn_size_and_widths, test_signoff.py::test_datasheet_size_row_one_step_off_is_caught |
| Kit present (`tools.pdk_root`, `signoff.preflight`, the tests' `have_kit`) | $PDK_ROOT/$PDK holds the kit before any check runs; the tests ask the same question | present | the kit on this machine: `have_kit()` is true | PDK=nokit, or PDK_ROOT at a folder without the kit: `afslice signoff` exits 2, one stderr line naming the kit folder and cause, nothing written; `have_kit()` is false and a test taking the kit skips as `nokit` | test_kit_names.py::test_unknown_kit_is_one_line_exit_2_and_writes_nothing, test_signoff.py::test_missing_kit_is_one_line_and_touches_nothing, test_kit_names.py::test_have_kit_agrees_with_the_tools, test_kit_names.py::test_have_kit_finds_the_kit_here, test_kit_names.py::test_a_test_needing_the_kit_skips_as_nokit_without_it |
| Kits named in the project | every token shaped as a process name (letters and a technology node number) in the project's files has a stem present on this machine (a kit under $PDK_ROOT, a library, a flow platform) or is one of the project's flow designs; the kit's own copied documents aside | none foreign | every file of the project; every name on the machine | a name built at run time from nokit and a node; the machine's letters with another node | test_kit_names.py::test_the_shape_finds_a_made_up_kit_and_passes_the_kits_here, test_kit_names.py::test_no_file_names_a_kit_that_is_not_here |
| Tool runs (`tools.run`) and the sign-off's exit | a tool's exit code; the command's exit code and results file | exit 0; a failing check exits 1, a tool error 2 | a tool exiting 0 | exit 1 or 3: one line naming the log, code and first error line; a tool missing from PATH is its own error naming no kit; a failing check exits 1 and is recorded; a tool error exits 2 and keeps the last results; an unknown cell is one line | test_kit_names.py::test_a_tool_exit_code_other_than_0_fails_naming_its_log, test_kit_names.py::test_a_missing_tool_is_its_own_one_line_error, test_signoff.py::test_signoff_exits_nonzero_on_a_failing_check, test_signoff.py::test_tool_failure_keeps_earlier_results, test_signoff.py::test_unknown_cell_is_one_line_error |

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
| Sign-off sim, over corners | The cell's sim checks at every corner the datasheet lists, each judged as above; the command fails if any does | every corner passes | one corner with one output 1 mV inside the margin from either rail or beyond it, the other four as simulated: five PASS, exit 0; the same on af_cmp42_1 (five inputs) on results planted from its model, the output moved in the middle one of the corner's three chunks | one corner 1 mV past from either rail or beyond it, on the wrong side of VDD/2, or missing a delay, the other four clean: that corner alone FAIL, 4/5, exit 1; each of the five corners; the same on af_cmp42_1's planted results | tests/test_swing.py::test_one_corner_past_the_margin_fails_the_cell, tests/test_swing.py::test_one_corner_missing_a_delay_fails_the_cell, tests/test_swing.py::test_all_corners_as_simulated_pass, tests/test_signoff.py::test_extracted_cell_works_at_every_datasheet_corner, tests/test_swing.py::test_five_input_one_corner_past_the_margin_fails_the_cell, tests/test_swing.py::test_five_input_sign_off_runs_the_walk_in_chunks_at_every_corner |
| Sign-off sim walk (`signoff.sim_walk`) | Up to three inputs every ordered pair of states (the paper's bench, as before); more inputs every single-input toggle from every state (160 for five), in chunks of at most the bench's CHUNK, each from its first state's DC point, at the module's STATE_TIME; a module's own SIGNOFF_WALK must visit every state and take every single-input toggle | nothing left out | the toggles walk of five inputs (3 chunks of 53, 54, 53); af_cmp42_1's ranking walk as its own walk (224 transitions); chunks finishing in any order keep the corners' order | a walk one state short, or with every state but one toggle short: a one-line error naming the module; a walk visiting states {0, 1, 3} of two inputs: state 2 and its four toggles named | tests/test_swing.py::test_a_five_input_walk_visits_every_state_and_single_input_arc, tests/test_swing.py::test_coverage_gaps_name_each_state_and_toggle_left_out, tests/test_swing.py::test_a_module_walk_that_leaves_a_state_or_toggle_out_is_an_error, tests/test_swing.py::test_chunks_finishing_out_of_order_keep_the_corners_order |
| Sign-off sim, every state of five inputs | Every output judged in every sampled state of the walk, every one of the 2^n input states sampled, settled before its state ends; a failing line names its first fault (output and state) | each output right in each of the 32 states | a planted result of af_cmp42_1 from its model at each corner; an output's early sample exactly the margin off its settled one | one output (each of SUM, CARRY, COUT) 1 mV on the wrong side of VDD/2 in one of the 32 states (each), the rest right: WRONG LOGIC naming it; 1 mV on the right side: a swing failure naming it; each output at each level 1 mV past the margin from either rail or beyond it; one state never sampled (31/32); an early sample 1 mV past the margin (still moving) | tests/test_swing.py::test_one_output_wrong_in_one_of_32_states_fails, tests/test_swing.py::test_five_input_swing_and_function_gates, tests/test_swing.py::test_a_state_never_sampled_fails, tests/test_swing.py::test_a_five_input_output_still_moving_fails, tests/test_swing.py::test_a_clean_five_input_result_passes |
| Datasheet corners and margin | The corners signed off are the bench's own (name, temperature, supply), each once; the margin row is read in mV | the bench's values exactly | tt 25 C 1.80 V ... as the bench runs them; "50 mV", "49.5 mV" | 26 C and 24 C, 1.61 V and 1.59 V, an unknown or repeated corner, a margin without its unit, in V, unreadable or missing: one-line errors naming the datasheet | tests/test_signoff.py::test_bad_datasheet_corners_are_one_line_errors, tests/test_signoff.py::test_sign_off_runs_the_corners_the_datasheet_lists |
| Steps not met yet (NOT_YET, `signoff.unmet_check`) | A sign-off step a registered cell's module lists in NOT_YET is not run on it; its line is UNMET (no pass, exit unchanged) while a row of UNMET.md's mission table holds it (mission.unmet_row), FAIL otherwise; everything that covers every cell for that step (`afslice lib`, `bench-char`, `cells --step`, the blocks' cell list, e2e, the tests over the cells) names the cell so instead of leaving it out | the row present | af_xnx2_1 planted with liberty, block or sim in NOT_YET and its row present: UNMET, exit 0, "1/2 checks pass, 1 unmet"; af_cmp42_1, once held so, listed by no step now and FAIL if its block were listed again; the row of an item holding another cell's step holds it too | the row missing: FAIL, exit 1 (`signoff`, `lib` before characterising, `bench-char`, `cells --step` with nothing listed); a row of another section or one holding another step; NOT_YET naming no step: a one-line error naming the module | tests/test_signoff.py::test_a_step_not_yet_met_is_unmet_with_its_row_and_fails_without, tests/test_signoff.py::test_every_not_yet_step_is_a_sign_off_step_held_in_unmet, tests/test_signoff.py::test_not_yet_naming_no_step_is_a_one_line_error, tests/test_signoff.py::test_cells_for_a_step_name_the_ones_left_out, tests/test_mission.py::test_the_row_holding_a_step_not_yet_met, tests/test_mission.py::test_no_registered_cell_is_listed, tests/test_liberty.py::test_lib_and_bench_char_name_a_cell_not_in_the_liberty_yet, tests/test_liberty.py::test_cells_not_in_the_liberty_yet_are_named_not_skipped, tests/test_lib_independent.py::test_every_cell_benched_or_not_in_the_liberty_yet, tests/test_block.py::test_a_planted_cell_not_yet_in_the_blocks_leaves_the_list, tests/test_e2e.py::test_a_cell_not_in_the_block_yet_is_named |
| Kit pair | A kit pair (xor2_1 with xnor2_1) as one: the slower cell's worst delay, the sum of the powers | max of the delays | either cell the slower, listed first or second; one cell alone is its own figures | the faster delay (a min for a max, or the first cell's) | tests/test_bench.py::test_kit_pair_takes_the_slower_delay_and_both_powers, tests/test_bench.py::test_kit_pair_takes_the_slower_delay_whichever_cell_comes_first |
| ngspice errors | A .meas that finds no crossing is a missing figure; any other ngspice error, at exit 0 or 1, or a transient that stops early, is a one-line error naming the log and ngspice's cause | no error line | a deck whose one measure misses: the others returned | an unknown subckt (exit 1), a bad expression (exit 0), "Timestep too small" (exit 1, memory statistics last); an older log in the folder does not speak for a later run | tests/test_ngspice.py::test_measure_without_crossing_is_missing_not_fatal, tests/test_ngspice.py::test_other_ngspice_error_is_one_line, tests/test_ngspice.py::test_transient_stopped_early_names_its_cause |
| Characteriser: settling | Every output ends every event within 1 % of the supply of its rail, else the run is redone with twice the settling time, four times at most | 1 % of VDD | 0.99 % from either rail, toward or past it | 1.01 %, above and below either rail; never settling: a one-line error naming the log | tests/test_liberty.py::test_settling_limit |
| Characteriser: settling carried from load to load (`char.run_timing`) | A run's copies (loads growing with their number) each start at the settling time the copy before needed | the previous copy's final time | copy 2 late at 8 ns: rerun at 16, copies 3 to 6 at 16; copies 0 and 1 at 8 | each copy back at 8 ns (the rule undone on a copy of the code): fails | tests/test_liberty.py::test_each_copy_starts_at_the_settling_time_the_one_before_needed |
| Characteriser: settling foretold from the loads before (`char.settle_guess`) | From copy 2 on, a copy starts at the settling time (8 ns doubled) that covers each event's delay plus 2.82 transitions of each measured output (an RC's 50 % to 1 %), both extrapolated along the load from the two copies before; the settling gate above still reruns a copy that ends late | the next doubling of 8 ns | one event's output needing 7.99 ns: 8; 15.99: 16; every other event and output quick; copies 0 and 1 at 8 | 8.01 ns: 16; 16.01: 32 | tests/test_liberty.py::test_a_copy_starts_at_the_settling_time_the_loads_before_it_foretell |
| Characteriser: complete | Every sense the model gives found, every table entry filled before a cell is written | all | every row filled | a row missing ("an event is missing"), one sense missing | tests/test_liberty.py::test_characterisation_must_be_complete, tests/test_liberty.py::test_failed_run_leaves_the_libraries |
| Characteriser: pin capacitance | rise/fall_capacitance: each event's input charge / VDD at the middle input transition with every output at its own table's middle load, every event walked, the worst over side states; measured in the middle-load copy of the table run at the middle input transition where that copy is such (af_cmp42_1, af_mux2_1: each input's charge on an integrator, no run of their own), else (af_xnx2_1) in a run of its own per cell and corner, one copy; no other table copy measures charge; from the table run within the regeneration's allowance of a run of their own | the worst side state; 1 % of a run of their own | X and XN on indices of their own: each at its own fourth load; one side state's charge 1 % above the others', each pin, rise and fall, and for the table run the first and the last of each pin's and edge's events: that one taken, one 1 % below: not taken; af_cmp42_1 and af_mux2_1 at tt and ss: every pin's rise, fall and mean from the centre table run within 1 % of a run of their own; 0.99 % off, up and down, rise, fall, both | a second copy, a load other than the middle, a charge measured in a table run that is not at the middle input transition and load, a middle copy with another output at the smallest load, a walk of fewer than every event, the other side states' charge (1 % less) taken, a table filled by the charge run: each fails the test; 1.01 % off, up and down, rise, fall, both (with the mean), that figure alone; a pin missing on either side; a figure not above zero | tests/test_liberty.py::test_pin_capacitance_run, tests/test_liberty.py::test_pin_capacitance_from_the_centre_table_run, tests/test_liberty.py::test_pin_capacitance_agreement_limits, tests/test_liberty.py::test_pin_capacitance_of_the_centre_run_matches_a_run_of_its_own |
| Characteriser: one output's walk (`logic.Model.walk` with the events wanted, `char.events`) | A closed walk from all-zeros, one input a move, holding every event that switches the output once (for the first output also every event that switches none), joined by moves that switch it not | every wanted event exactly once | af_cmp42_1: SUM 160 of 160, CARRY 80 in 82 moves, COUT 48 in 56; af_mux2_1's first output all 24, X's 12 alone in a shorter walk | a wanted rise whose fall is not wanted: a one-line error naming the model; nothing wanted: an empty walk | tests/test_logic.py::test_one_output_walk_of_the_slice, tests/test_logic.py::test_one_output_walk_keeps_the_events_that_switch_nothing, tests/test_logic.py::test_walk_refuses_a_wanted_event_whose_reverse_is_not |
| max_capacitance rule | The load where the output's worst transition, over its arcs and both edges, for input transitions up to the middle, reaches the kit's limit (linear between loads); the largest load if never | the kit's limit | 1.5 ns - 1e-9 at the last load (the largest load); a slower input past it at every load (not a load limit) | 1.5 ns + 1e-6 at the last load (a hair under it), in the rise or the fall table of either arc of the output, the others inside; another output's arc moves nothing | tests/test_liberty.py::test_max_capacitance_rule, tests/test_liberty.py::test_max_capacitance_rule_takes_the_worst_edge_and_arc |
| One max_transition | Every pin and the library carry the one default_max_transition of the kit cells whose indices are used | equal | 1.5 and 1.5 | 1.5 and 1.501: refused | tests/test_liberty.py::test_one_max_transition_for_the_library |
| Sign-off liberty, rows | Per corner file: the middle row (index 4 of 7) of every timing table of the cell's first output re-simulated, against the file | 1 %, or 0.5 ps where 1 % is less | 0.99 % and 0.49 ps off, up and down, each of cell_rise, cell_fall, rise_transition, fall_transition | 1.01 % and 0.51 ps off, up and down, each table: that entry alone reported with its place; an arc the file lacks; one corner failing, the other two pass | tests/test_liberty.py::test_row_check_limits, tests/test_liberty.py::test_row_check_names_a_table_the_file_lacks, tests/test_liberty.py::test_rebench_matches_committed_row, tests/test_liberty.py::test_signoff_liberty_one_corner_failing |
| Sign-off liberty, OpenSTA | OpenSTA reads each corner file without an error or warning and finds its cells | no warning | each committed file | a truncated file; a function naming a port the cell lacks in one corner's file (the other two pass) | tests/test_liberty.py::test_sta_reads_each_corner, tests/test_liberty.py::test_sta_rejects_truncated_lib, tests/test_liberty.py::test_signoff_liberty_one_corner_failing |
| Regeneration | A full re-characterisation gives every figure of each corner file again | 1 % of the figure, or 0.5 ps in a timing table, or 0.05 fJ in an internal-power table | 0.99 x the allowance off, up and down, for cell_rise, cell_fall, rise/fall_transition, the outputs' and the input pins' rise/fall_power (in each regime the file has), capacitance, rise/fall_capacitance, a leakage state, cell_leakage_power, max_capacitance, max_transition, default_max_transition | 1.01 x off, up and down, each of those: that figure alone reported; outside the timing tables 0.49 ps' worth fails, outside the power tables 0.049 fJ' worth; a figure missing or extra; one corner file damaged, the other two clean | tests/test_liberty.py::test_regeneration_allowance_limits, tests/test_liberty.py::test_regeneration_floors_belong_to_their_tables, tests/test_liberty.py::test_regeneration_missing_or_extra_figure_fails, tests/test_liberty.py::test_regeneration_one_corner_damaged, tests/test_liberty.py::test_full_regeneration_matches |
| Verilog specify delays | Each path of the Verilog view's specify block is the worst cell_rise / cell_fall of the tt file at index (4, 4), as printed | 0.5 ps (3 decimals) | 0.4 ps off, up and down, rise and fall, on one path | 0.6 ps off, up and down, rise and fall, on one path, the others as written; a path missing; a path the file has no arc for | tests/test_liberty.py::test_verilog_delay_check_limits, tests/test_liberty.py::test_verilog_delays_come_from_tt |
| Liberty tables read | Every table's values fit its indices, one timing group per (output, related pin, sense), the file reads to its end; a bad file is a one-line error naming it | exact | the committed files; the kit's four cells cut out of its Liberty | a row one value long, two groups with one key, a timing group left open, a truncated file, an unreadable number or function, a 3 x 3 table against the kit's 7 x 7 | tests/test_charvskit.py::test_corrupt_ours_names_file, tests/test_charvskit.py::test_three_point_table_fails, tests/test_liberty.py::test_parser_names_file_on_corrupt_input, tests/test_liberty.py::test_sta_rejects_truncated_lib |
| Independent Liberty bench: timing | Nine points (the four corners, the centre, the four edge middles) of every cell_rise, cell_fall, rise_transition and fall_transition table of every arc, every cell, every corner file, against a bench written apart with a Liberty reader of its own | 3 %, or 0.5 ps | 0.99 x the allowance off, up and down, each table type in each regime, in every file and cell | 1.01 x off, up and down, each table type and regime, file and cell: that entry alone reported; x2, x0.5, rise/fall swapped, senses flipped; one entry at each of the nine points of each table type (x2, 1.01 x either way; 0.99 x passes): that entry alone | tests/test_lib_independent.py::test_tolerance_edges, tests/test_lib_independent.py::test_gate_edges, tests/test_lib_independent.py::test_factor_two_fails, tests/test_lib_independent.py::test_rise_fall_swap_fails, tests/test_lib_independent.py::test_flipped_sense_fails, tests/test_lib_independent.py::test_file_matches_independent_bench, tests/test_lib_independent.py::test_one_point_damaged_alone_fails, tests/test_lib_independent.py::test_every_point_of_every_table_checked, tests/test_lib_independent.py::test_points_of_a_table |
| Independent Liberty bench: internal power | Nine points of every rise_power and fall_power table of every output, and three (both ends, the middle) of every input pin's internal power | 5 %, or 0.05 x 1/2 C V^2 of the point's load | 0.99 x (4.95 %) off, up and down, each of the four types in each regime | 1.01 x (5.05 %) off, each type and regime, that entry alone; x2, x0.5, rise/fall swapped; one entry at each of the nine (three) points of each power table type (x2, 1.01 x either way; 0.99 x passes): that entry alone | tests/test_lib_independent.py::test_tolerance_edges, tests/test_lib_independent.py::test_gate_edges, tests/test_lib_independent.py::test_factor_two_fails, tests/test_lib_independent.py::test_rise_fall_swap_fails, tests/test_lib_independent.py::test_one_point_damaged_alone_fails |
| Independent Liberty bench: pin capacitance | rise_capacitance, fall_capacitance (the worst side state) and capacitance of every input pin, simulated with every output at its middle table load | 3 % | 0.99 x off, up and down, each of the three | 1.01 x off, each of the three, that one alone; the min over side states given for the max; the walk at the middle loads left out: that pin's three alone | tests/test_lib_independent.py::test_tolerance_edges, tests/test_lib_independent.py::test_min_capacitance_for_max_fails, tests/test_lib_independent.py::test_factor_two_fails, tests/test_lib_independent.py::test_capacitance_benched_at_the_middle_loads |
| Datasheet pin capacitance | af_xnx2_1's table of A's and B's capacitance, rise and fall, at each corner, against the independent Liberty bench's simulation (every output at its middle load), and the middle load it names against the corner file's | 3 %; the load 0.005 fF (its printed rounding) | 0.99 x off, up and down, a capacitance, a rise, a fall figure and the load | 1.01 x off, up and down, each of them: that one alone; a corner's row missing: its figures alone; no table, or a figure that does not read: a one-line error naming the datasheet | tests/test_lib_independent.py::test_datasheet_pin_capacitance, tests/test_lib_independent.py::test_datasheet_caps_refuses |
| Independent Liberty bench: leakage | Every input state's leakage_power and cell_leakage_power, by .op | 1 %, or 1e-5 nW | 0.99 x off, up and down, a state and the mean | 1.01 x off, each, that one alone; x10 | tests/test_lib_independent.py::test_tolerance_edges, tests/test_lib_independent.py::test_leakage_x10_fails |
| Independent Liberty bench: max_capacitance | The worst transition simulated at the file's max_capacitance is the kit's limit, within 3 % of it plus the curve's bend between the table loads (at the largest load: not above) | the kit's limit +- (45 ps + bend) | limit +- 0.99 x the tolerance below the largest load; + 0.99 x and any amount under at the largest load; the largest load +- 0.99e-9 pF | +- 1.01 x below the largest load, + 1.01 x at it, the largest load +- 1.01e-9 pF: that output alone; x2, x0.5, missing | tests/test_lib_independent.py::test_max_capacitance_edges, tests/test_lib_independent.py::test_largest_load_edges, tests/test_lib_independent.py::test_limit_gate_edges, tests/test_lib_independent.py::test_max_capacitance_x2_fails |
| Independent Liberty bench: bend | The bend absorbed into the max_capacitance tolerance | 3 % of the kit's limit | 0.99 x, bending either way | 1.01 x, either way | tests/test_lib_independent.py::test_bend_gate_edges |
| Independent Liberty bench: max_transition | Every pin's max_transition and the library's default_max_transition are the kit's | 1e-9 ns | +- 0.99e-9 on each pin and the default | +- 1.01e-9 on each, that one alone; x2, x0.5, +- 0.1 ns | tests/test_lib_independent.py::test_max_transition_edges, tests/test_lib_independent.py::test_max_transition_changed_fails |
| Independent Liberty bench: settling | Every output ends every slot of its walk within 0.2 % of VDD of its rail, else the copy is re-run longer | 0.2 % of VDD | 0.99 x away from the rail an output should reach | 1.01 x away, high and low levels | tests/test_lib_independent.py::test_settle_gate |
| Independent bench deck: delays | The bench's worst delay and each of its arcs (every transition, switching input, output) against a deck written apart | 0.2 % | 0.98 x (0.99 x for the gate alone) off, up and down, on one arc whose output rises and one whose output falls, of each output of each of the six cells | 1.02 x off, each of those: that arc alone; an arc missing; x2, a swapped edge or sense, the best delay for the worst, the first input's delay for all | tests/test_independent.py::test_one_arc_just_past_the_limit_fails_alone, tests/test_independent.py::test_gate_just_past_the_limit, tests/test_independent.py::test_gate_limits, tests/test_independent.py::test_every_arc_and_edge, tests/test_independent.py::test_worst_delay, tests/test_independent.py::test_gross_faults_fail |
| Independent bench deck: powers | The cell's own power and the power it draws through its inputs | 0.5 % each | 0.98 x off, up and down | 1.02 x off, up and down; x2, x0.5, the two swapped | tests/test_independent.py::test_gate_just_past_the_limit, tests/test_independent.py::test_own_power, tests/test_independent.py::test_input_power, tests/test_independent.py::test_gross_faults_fail |
| Independent bench deck: function | Every output in every state of the deck's own walk on the side of VDD/2 its function gives | VDD/2 | 1 mV on the right side, a high and a low level of each output | 1 mV on the wrong side: that level alone | tests/test_independent.py::test_one_level_on_the_wrong_side_alone, tests/test_independent.py::test_both_decks_are_functional |
| Characteriser against the kit: points | Every point of the four timing tables of xor2_1, xnor2_1, mux2_1, fa_1, xor3_1 and maj3_1 characterised here against the kit's tt Liberty | ours/kit within 1 +- 0.30 | 1.30 - 1e-6 and 0.70 + 1e-6, each timing table | 1.30 + 1e-6 and 0.70 - 1e-6 at one point of one table of one cell, all four compared: that point alone, for each timing and power table of each cell | tests/test_charvskit.py::test_point_gate, tests/test_charvskit.py::test_one_point_past_its_gate_among_all_cells, tests/test_charvskit.py::test_worst_is_farthest_as_the_gate_measures, tests/test_charvskit.py::test_point_of_opposite_sign_fails |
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
| A state long enough (`transitions.State.settled`, in `BenchResult.passes`) | every output sampled a quarter state before the settled sample too: it must not have moved more than the swing margin in between (the state was long enough for the netlist) | the datasheet's swing margin (50 mV), each output, toward either rail | an output of three that moved 1 mV less than the margin or exactly it, high and low; af_xnx2_1's schematic in 2 ns states | 1 mV more, up or down, for a high and a low output: the result is functional with full swing but fails, naming the state; af_xnx2_1's schematic in 0.25 ns states; af_xnx2_1 with a strong feedback pair at ss (1.1 ns in 2 ns states) rejected by the sizing | test_bench.py::test_settle_gate_at_its_limit, test_bench.py::test_a_state_too_short_is_reported_not_passed, test_sizing.py::test_point_failing_one_corner_is_never_ranked |
| Delay to the last crossing (`transitions._copy_lines`) | an output's delay runs to its last 50 % crossing in the state, not its first | the state's window | a planted DUT whose output crosses once when one input moves (under 30 ps) | the same DUT crossing, returning and crossing again about 360 ps later when both inputs move: the later crossing is the delay (the first would be under 30 ps) | test_bench.py::test_delay_runs_to_the_last_crossing |
| Chunked runs (`transitions.chunks`, `merge`) | a long walk cut into runs of at most 56 transitions, each from its first state's DC point, gives the one run's figures; energies weighted by each chunk's transitions | each delay within 0.5 %, powers within 1 % | af_mux2_1's 56 transitions in one run and in three; 10 transitions at 1 uW and 30 at 3 uW merge to 2.5 uW | an unweighted mean (2.0), the last chunk's (3.0) or a sum (4.0); a piece longer than the limit, a gap or an overlap between pieces | test_bench.py::test_chunked_runs_give_the_one_runs_figures, test_bench.py::test_merge_weights_each_chunk_by_its_transitions, test_bench.py::test_chunks_cover_the_walk_in_order |
| Walks (`transitions.euler_walk`, `toggles_and_pairs`) | each transition once, from state 0 back to it; the sizing's subset holds every single-input toggle from every state and its seeded multi-input pairs both ways | exact | 992 of five inputs; the subset's 224 | an unbalanced set, a transition that does not change the state, one out of reach: errors; another seed gives another walk | test_bench.py::test_euler_walk_takes_each_pair_once_and_refuses_an_unbalanced_set, test_bench.py::test_the_ranking_subset_of_five_inputs, test_bench.py::test_sequence_of_n_inputs_takes_every_ordered_pair_once |
| The slice's model (`views/verilog/af_cmp42_1.v`) | X1+X2+X3+X4+CIN = SUM + 2(CARRY+COUT), COUT independent of CIN, the paper's Fig. 8(a) outputs, over all 32 states | exact | the model | a damaged copy with CARRY's data swapped fails the identity and Fig. 8(a) | test_circuit.py::test_model_is_the_compressor, test_circuit.py::test_a_wrong_model_is_refused |
| The references' function (`bench/references.py`) | (A), (B) and (C), read back from their SPICE, compute the slice's model in all 32 states; ROUTE_C on exactly the nets joining two or more cells; (B) from the kit's netlist (the slowdown's counterpart): the model, the kit's fa_1 devices as its spice file gives them, no capacitor, (B)'s cells and area | exact | the three references; (B) from the kit's netlist | X3 and X4 swapped in (B), a wrong data input in (C): refused, the good file kept; a net on one cell given a route, or none on a shared one | test_references.py::test_synthesised_netlist_is_the_model, test_references.py::test_reference_spice_is_the_model, test_references.py::test_fa_chain_is_the_slice_by_the_kit_liberty, test_references.py::test_planted_wrong_connections_fail, test_references.py::test_route_c_on_each_shared_net_only, test_references.py::test_route_c_planted_nets_on_one_cell, test_references.py::test_fa_chain_from_the_kit_netlist, test_references.py::test_kit_netlist_of_an_unknown_cell_names_the_file |
| The slice's wiring estimate (`sizing.stage_wiring`) | each net carries its stages' drawn wiring on the mapped nets, plus ROUTE_C when it joins two or more stages; every schematic net covered | exact | the slice's nets | a stage map that leaves a net out, or maps a net its cell has not: one-line errors naming it | test_circuit.py::test_stage_wiring, test_circuit.py::test_stage_wiring_refuses_a_bad_map |
| The slice's comparison and sizing against a deck of their own (`tests/test_cmp42_independent.py`) | reports/af_cmp42_1.json and .md re-simulated apart from the bench: each output's worst arc of each netlist at tt and ss (and its reverse), the schematic with estimated parasitics, the three references and, once drawn, the drawn slice's extraction, its bare hand schematic and (B) from the kit's netlist (written by the test); the first run's energies at tt; energy per transition as the chunks' sum; the md as the JSON, the drawn slice's ratio lines and the slowdown table included; each slowdown cell's worst arc per output from schematic and from extraction (and its reverse) at tt and ss; the sizing report's chosen point on its ranking walk (worst delay at tt and ss, energies at tt) | delays 0.5 %, energies 1 %, sums 1e-9, printed figures half their last digit | each figure at 0.98 of its tolerance, either way; the committed reports (within 0.01 %) | each at 1.02 of its tolerance either way, doubled or halved; an arc with its states swapped, from an input that does not switch or one the output ignores; a faster arc given for the worst; a chunk halved, the energy from the smallest chunk, a chunk dropped; one md figure edited (a slowdown figure or ratio, the drawn slice's ratio included); one slowdown cell's arc moved, swapped or from an input that does not switch; the sizing report's delay or energy 2 % off or doubled: each alone | test_cmp42_independent.py::test_worst_arcs, test_cmp42_independent.py::test_first_run_energy, test_cmp42_independent.py::test_energy_is_the_chunks_sum, test_cmp42_independent.py::test_md_is_the_json, test_cmp42_independent.py::test_gates_at_their_limits, test_cmp42_independent.py::test_delay_gate_alone, test_cmp42_independent.py::test_swapped_edge_and_wrong_input_fail, test_cmp42_independent.py::test_energy_gate_alone, test_cmp42_independent.py::test_energy_sum_fails, test_cmp42_independent.py::test_md_faults_alone, test_cmp42_independent.py::test_an_arc_from_an_input_the_output_ignores_is_refused, test_cmp42_independent.py::test_cells_worst_arcs, test_cmp42_independent.py::test_cell_gate_alone, test_cmp42_independent.py::test_the_sizings_chosen_point_on_its_ranking_walk, test_cmp42_independent.py::test_sizing_figures_parser_fails_a_changed_report |
| The sign-off's worst delays of af_cmp42_1 against a deck of their own (`tests/test_cmp42_independent.py`) | each output's slowest arc of the sign-off's walk at tt (`afslice signoff`'s sim.tt line), re-simulated from the DC point of its from-state on the extracted slice with the file's own deck and measurements | within 0.5 % (TOL_DELAY) | each output as simulated; one output's figure 0.99 of the tolerance above (and below, where that arc stays the output's worst) | one output's figure doubled, halved, or 1.01 of the tolerance off either way: that output alone named | test_cmp42_independent.py::test_signoff_worst_delays_at_tt, test_cmp42_independent.py::test_signoff_walk_is_rebuilt_here |
| The comparison's netlists hold the bench (`circuit.run`) | every netlist of the slice's comparison (the slice's schematic, its three references and, drawn, its extraction, its bare hand schematic, (B) from the kit's netlist, and each slowdown cell from schematic and from extraction) at tt and ss holds the bench's verdict: settled in its state, right at every state, full swing | each term, each netlist | all passing | one netlist failing one term at ss (the slice's schematic, reference B, the drawn slice, the bare schematic, (B) from the kit's netlist, a slowdown cell), the others passing: a one-line error naming its netlist, the corner and the cause | test_circuit.py::test_every_netlist_must_hold_the_bench |
| A circuit's targets (`TARGETS` of af_cmp42_1, against (A) at tt) | worst delay and energy per transition (own + drivers) of the schematic with estimated parasitics against the flow's synthesis, in its report; a target not met is a row of UNMET.md with the report's ratio | 0.65x, 0.75x | at the target; just under | 0.001 past and unlisted; listed with another ratio; a row of 'energy own' listing 'energy' | test_targets.py::test_circuit_targets_met_or_listed, test_targets.py::test_energy_own_row_is_not_the_energy_row |
| A drawn circuit's targets (`DRAWN_TARGETS` of af_cmp42_1, against (A) at tt) | area, worst delay and energy per transition (own + drivers) of the drawn slice's Magic extraction with parasitic C against the flow's synthesis, in its report's line '<cell> drawn against (A) ...'; a target not met is a row '<cell> drawn <figure>' of UNMET.md with the report's ratio, apart from the schematic's rows | 1.00x, 0.75x, 0.85x | at the target; just under | 0.001 past and unlisted; listed with another ratio; the schematic's row for the drawn figure or the drawn row for the schematic's; the schematic's line for the drawn | test_targets.py::test_drawn_circuit_targets_met_or_listed, test_targets.py::test_drawn_rows_are_not_the_schematics, test_targets.py::test_one_target_of_several_past_it, test_targets.py::test_gate_at_its_limits |
| The mission not built yet (`mission.problems`) | UNMET.md's table lists exactly the mission's items not built | exact | the table as it is | one item built and still listed; one not built and missing (each in turn); a row of no item; a cell registered as drawn | test_mission.py::test_unmet_lists_exactly_what_is_not_built, test_mission.py::test_no_registered_cell_is_listed, test_mission.py::test_one_item_wrong_each_way, test_mission.py::test_a_cell_registered_as_drawn_must_leave_the_table, test_mission.py::test_a_missing_row_fails |

What the project's own sign-off liberty step does not re-simulate: it re-runs the first output
of each cell at the middle input transition, timing tables only. The second output (af_xnx2_1's
XN), the internal power, capacitance and leakage are held by the independent Liberty bench and
the full regeneration instead.

## Block and flows

| Gate | What it checks | Limit | Just inside (passes) | Just past (fails) | Tests |
|---|---|---|---|---|---|
| Block cells placed (`BlockResult.placed`) | every cell a block's RTL places (`block.rtl_cells`) is in that block, every instance synthesis made is in the routed netlist (none lost, swapped or added) | routed = synthesised > 0, for each cell | 16 of 16 for each cell | one lost (16/15), one added (16/17), absent (0/0), a cell missing from the counts, an unregistered af_* master, a block with no cell | test_block.py::test_cell_count_gate, test_block.py::test_block_signs_off, test_signoff.py::test_block_checks_at_their_limits |
| Every cell in a block (`block.unplaced`, `block.rtl_cells`, views.mk) | every registered cell the block step covers is placed by one of the blocks (cmp16, cmp42r): an instance line of its RTL, a comment is none; views.mk takes the cells `afslice cells --block NAME` lists | none left out | the committed blocks | the blocks cut to cmp42r: the comparator's cells named and their block.flow failing; a comment naming a cell; an unregistered master or an RTL placing none: one-line errors naming the file; the listing command failing stops the make | test_block.py::test_every_registered_cell_is_placed_by_a_block, test_block.py::test_a_cell_no_block_places_is_named, test_block.py::test_rtl_cells_reads_instances_not_mentions, test_block.py::test_views_mk_takes_the_cells_its_rtl_places, test_mission.py::test_a_block_places_a_cell_by_instance_not_by_mention |
| Power grid on every row (`block.power_check`, `BlockResult.power_ok`) | each supply pin shape of every placed instance (kit cells, taps, fill, the library's cells, the slice's three rails) overlaps the power grid's shapes of its own net and of no other; before routing, the design's own global connection rules give unconnected pins their nets | every pin on its own net's rail alone; some pins seen | the routed blocks; cmp42r at detailed placement | one kit flop (both blocks) or one slice moved one unithd row: exactly its pins named; the slice rows one unithd row up (fault_slice_off_row.patch) and a slice row left in the PDN step (fault_row_in_pdn.patch) on a copy of flow/: the check fails; buffers without a supply net named; a missing or garbled ODB: one-line error | test_block.py::test_the_power_check_finds_one_cell_off_its_rails, test_block.py::test_a_slice_row_fault_fails_the_power_check, test_block.py::test_the_power_check_sees_a_pin_on_no_net, test_block.py::test_the_power_check_that_cannot_run_fails, test_block.py::test_power_gate, test_block.py::test_block_signs_off |
| The slice's rows (`flow/pre_pdn.tcl`, `flow/post_pdn.tcl`) | every af_cmp42_1 of cmp42r on a double-height row of the library's site, the rows cut clear of the power stacks on their middle rail; the kit's taps in columns, one in every unithd row | all 8 slices on such rows | the routed cmp42r | the two row faults above | test_block.py::test_the_slices_stand_on_their_own_rows, test_block.py::test_a_slice_row_fault_fails_the_power_check |
| Block DRC and LVS | Magic drc(full) and the kit's KLayout deck on the merged GDS; Magic extraction against openroad's netlist in netgen | 0 errors; a unique match | each routed block | a 0.05 um met2 sliver inside each cell of each block (both tools); two pins of a cell of each block exchanged in the netlist (LVS) | test_block.py::test_block_signs_off, test_block.py::test_drc_finds_a_fault_inside_each_cell, test_block.py::test_lvs_finds_swapped_pins |
| Block simulation | Icarus: RTL, synthesised and routed netlists against each other and the bench's own reference | 0 mismatches in 2000 seeded cycles | each block | two pins of a cell of each block exchanged (the slice's CARRY and COUT, equal weights in the row's sum, seen only against the RTL); each block's RTL wrong | test_block.py::test_sim_finds_swapped_pins, test_block.py::test_sim_finds_a_wrong_rtl, test_block.py::test_the_bench_sees_every_outcome |
| Slack at every corner (`BlockResult.timing_met`) | OpenSTA on the routed block at each corner of the flow specification, with that corner's Liberty, its RC (OpenRCX, the kit's rules) and the SDC's derates: worst setup and worst hold slack | >= 0 ns at every corner, both kinds; STA ran; nothing differs from the specification | 0 ps at one corner and kind, every other met by 1 ps; the block as routed | -1 ps at one corner and kind (each of tt, ss, ff; setup and hold) while the others are met; no STA; one difference from the specification | test_spec.py::test_slack_gate_one_corner, test_spec.py::test_slack_gate_needs_sta_and_the_specification, test_signoff.py::test_block_checks_at_their_limits, test_block.py::test_block_signs_off |
| The block's SDC (`sta.sdc_mismatches`) | every value the SDC sets (as tclsh runs it, each SDC command recorded) against the flow specification: clock port and period, input and output delay, input transition, max transition / capacitance / fanout on the design, early and late derate on every delay | equal (to 1e-9 relative); one clock | the committed SDC; the flow's own SDC naming every port | each value one step off either way (1 ps, 0.001, one fanout) fails alone and is named; a derate, or the fanout limit, left out; a derate on cell delays only; a second clock; the clock on another port; one port of each block one step off either way, or without its input delay, named alone; each block's SDC, specification rows and flow configuration; a command the specification does not cover is an error | test_spec.py::test_the_block_sdc_is_the_specification, test_spec.py::test_one_item_one_step_off_fails_alone, test_spec.py::test_a_missing_line_fails, test_spec.py::test_a_derate_on_cell_delays_only_fails, test_spec.py::test_clock_on_another_port_or_a_second_clock_fails, test_spec.py::test_a_flow_sdc_naming_every_port, test_spec.py::test_an_sdc_command_the_specification_does_not_cover_is_an_error |
| The flow's configuration (`sta.config_mismatches`) | PLATFORM, OR_SEED, RCX_RULES (the first corner's RC) and SDC_FILE as ORFS's make prints them | equal | the committed configuration | each one changed alone (another platform, seed 8, the maximum RC rules, another SDC) is named | test_spec.py::test_the_flow_uses_the_specification |
| Corner/RC pairs STA read (`sta.sta_mismatches`) | the Liberty libraries (their names, from the files read) and the OpenRCX rule file openroad loaded at each corner | the specification's pair at every corner, every corner there | every pair as specified | ss and ff RC swapped (both named); one corner with the nominal RC; one corner with another corner's kit Liberty; a corner missing | test_spec.py::test_sta_pairs_as_the_specification |
| The specification file | flow/spec.csv has the block, every item once, the kit has the RC rules it names | present, once | the committed file | a missing file, block, item; an item twice; another file's columns; an RC set the kit lacks: one-line errors naming the file | test_spec.py::test_a_bad_specification_is_one_line, test_spec.py::test_the_specification_has_every_item_and_the_kits_corners |
| Path delay end to end (`e2e.Result`) | OpenSTA's arrival at the capture pin (derates off, the corner's SPEF) against ngspice on Magic's flat extraction of the routed block, for the 3 worst paths through the library's cells that a vector exercises, at tt and ss | STA / ngspice within 1 +- 0.10 on every path at every corner; all 6 present | 1.099 and 0.901 on one path at one corner, the others at 1; the block | 1.101 and 0.899 on one path at one corner (each of the six) while the others are at 1, that one alone reported; five of six results, none | test_e2e.py::test_timing_gate_one_path_at_one_corner, test_e2e.py::test_every_path_at_every_corner_is_needed, test_e2e.py::test_sta_predicts_the_extracted_block, test_e2e.py::test_the_committed_report_is_this_run, test_e2e.py::test_a_deck_written_apart_gives_the_same_path_delay_and_energy, test_e2e.py::test_the_cone_gives_the_whole_blocks_path_delay |
| A path's cone against the whole block (`e2e.cone`, `e2e.check_cone`, `e2e.cone_agrees`) | each compared path's arrival at its capture pin simulated on its cone (the path's instances, the drivers that pass their level to it, every side load: every other instance with a pin on a net those drive; every capacitor and resistor touching their nodes; every other net they reach held as the path's stimulus sets it) against the same deck on the whole flat block, for the 3 paths at tt and ss; the cone's netlist as written against the block it was cut from | cone / whole block within 1 +- 0.01 on each path at each corner; the netlist exact: every device and element, every undriven net held | 1.0099 and 0.9901, either way round; the six committed rows; each cone as the comparison writes it | 1.0101 and 0.9899; a copy of path 1's cone (tt) with, by a planted patch, one side load cut out (each in turn), one driver, one capacitor of the capture pin's net or one held net's source (an input left floating): refused, naming it | test_e2e.py::test_cone_gate, test_e2e.py::test_the_cone_gives_the_whole_blocks_path_delay, test_e2e.py::test_a_cone_missing_a_side_load_is_refused, test_e2e.py::test_a_deck_written_apart_gives_the_same_path_delay_and_energy |
| Power end to end (`e2e.Result.power_ok`) | OpenSTA's report_power with the routed netlist's activity on seeded vectors (Icarus VCD) against the energy ngspice's supply delivers over the same cycles | total STA / ngspice within 1 +- 0.15 | 1.149, 0.851; the block | 1.151, 0.849 | test_e2e.py::test_power_gate, test_e2e.py::test_sta_predicts_the_extracted_block, test_e2e.py::test_chunks_put_end_to_end_are_the_window, test_e2e.py::test_a_deck_written_apart_gives_the_same_path_delay_and_energy |
| A path exercised as STA times it (`e2e.exercise`) | port vectors under which every gate of the path switches with STA's edges, its output held until the path input switches whatever the order of its other inputs, and final once it has for every input that may still arrive later | every gate of the path | a mux select switched by an XOR while the mux's data input, from the same flop, settles earlier; a mux data path whose select settles first | the same data input arriving after the select; the select arriving after the data path; edges no vector makes (select up while the data falls); a data input that switches the output early while the select still holds it | test_e2e.py::test_a_path_exercised_with_its_side_input_settled_early, test_e2e.py::test_a_side_input_that_may_arrive_after_the_path_is_refused, test_e2e.py::test_a_path_whose_edges_no_vector_makes_is_refused, test_e2e.py::test_a_side_input_that_cannot_switch_the_output_early_passes, test_e2e.py::test_a_side_input_that_switches_the_output_early_is_refused |
| A path simulated as exercised (`e2e.read_path`) | every path net on the far side of VDD/2 just before the launch edge and on its final side at the end, and its last crossing measured | each net, each side | every net switched | one net on the wrong side before, or after, or never crossing; no launch edge | test_e2e.py::test_read_path, test_e2e.py::test_a_net_that_did_not_switch_is_an_error |
| Nets on the extraction's nodes (`e2e.node_map`, `e2e.device_owners`) | each placed instance found in Magic's extraction by master, orientation and origin; each net on one node and no two nets on one; each flat device inside the instance whose inner nodes it touches | exact | the block; a planted two-inverter netlist | an instance one grid step off or flipped; a net on two nodes (open); two nets on one node (short); a device touching another instance's inner node; a device count that differs | test_e2e.py::test_node_map, test_e2e.py::test_node_map_open_and_short, test_e2e.py::test_device_owners |
| Liberty functions and netlists read for the logic (`logic.compile_function`, `e2e.read_netlist`) | every operator and precedence of Liberty's function syntax on every lane; escaped names and buses | exact | each operator | unreadable functions; assign statements; no module | test_e2e.py::test_functions_on_every_lane, test_e2e.py::test_unreadable_functions_are_errors, test_e2e.py::test_netlist_reader, test_e2e.py::test_logic_reset_and_edges, test_e2e.py::test_parse_paths |

## The test run itself

| Gate | What it checks | Limit | Just inside (passes) | Just past (fails) | Tests |
|---|---|---|---|---|---|
| Core budget (`tools.slots`, `tools.run(threads=N)`) | every tool process (ngspice, Magic, KLayout, netgen, OpenROAD, the flow's make) holds one slot of the one budget its process and every worker share (AFSLICE_SLOTS, a folder of N slot files, held by flock), a run of N threads N slots; slots taken by one asker at a time | at most N slots held at once; the budget used to the full | two worker processes of six one-slot runs each on three slots reach exactly three at once; runs of two threads beside runs of one on four slots reach exactly four; a request for more than the budget takes all of it | the same runs on a copy of the package with the slot lock patched out (a deliberate test bug) go past three; the measure itself: one overlapping run more than N reads N + 1, back-to-back runs read 1, a two-thread run 2; a budget folder without slots is a one-line error | test_budget.py::test_two_workers_never_exceed_the_budget, test_budget.py::test_a_slot_taken_without_its_lock_lets_runs_past_the_budget, test_budget.py::test_runs_of_several_threads_hold_as_many_slots, test_budget.py::test_peak_counts_one_run_past_the_budget, test_budget.py::test_asking_for_more_than_the_budget_takes_all_of_it, test_budget.py::test_a_budget_without_slots_is_an_error, test_budget.py::test_the_suite_runs_on_the_budget |
| Workers and their order (tests/conftest.py) | one pytest-xdist worker per CPU of the process's affinity (`-n auto`), each building in a folder of its own; the costliest tests (conftest.FIRST) collected first, in that order | as stated | under `taskset -c 0` the count is 1; each worker's build folder is named after it; every FIRST entry names a collected test and the collection puts them first | a FIRST entry naming no test fails; afslice imported before conftest sets the folder is refused | test_budget.py::test_worker_count_is_the_affinity, test_budget.py::test_each_worker_builds_in_its_own_folder, test_budget.py::test_the_costliest_tests_named_first_exist |
| Artefact store (`store.artefact`) | an artefact is made once per key (its kind, name, parameters, every input file's content, the source, the kit and the tools) and served to every later request, in the same process or another, while its folder's every file has the bytes its manifest lists; an artefact is stored only when every input is the project's, the kit's or the store's own and no patch of the project is in place | served only when intact; stored only from the project's own | a second request and a second process are served; two processes asking at once make it once; the same input given back is served again; an input the store made, copied elsewhere, is the project's own; a cell's drawing and extraction each come from one folder | a parameter, an input's content or the source changed is made anew; a stored file changed in place (same size, even with its mtime put back), a file added or removed, or the manifest lost or garbled: made anew, never served; an input from a test's folder, or any attribute of the project patched (a fixture's or a context's monkeypatch): made in the caller's folder and nothing stored (without such a folder, a one-line error); a failed make stores nothing; a missing input is a one-line error; a drawing made while a cell's build() is replaced is not the one the store gives afterwards | test_store.py::test_second_request_served_from_the_first, test_store.py::test_another_process_is_served, test_store.py::test_two_processes_at_once_make_it_once, test_store.py::test_changed_parameter_input_or_source_is_made_anew, test_store.py::test_an_input_made_by_the_store_counts_as_the_projects, test_store.py::test_damaged_copy_is_never_served, test_store.py::test_same_size_same_mtime_damage_is_found, test_store.py::test_damaged_input_is_never_written_into_the_store, test_store.py::test_a_failed_make_stores_nothing, test_store.py::test_missing_input_is_one_line, test_store.py::test_cell_drawing_and_extraction_served, test_store.py::test_a_planted_fault_shuts_the_store, test_store.py::test_a_drawing_with_a_planted_fault_is_not_stored |
| CI cost ledger (`qa/cicost`, `make bench-ci`) | the ledger's lines summed per test file and per store step, listed costliest first; a step charged the core-seconds of its own tool processes (on its thread or a tools.Pool's), not those of a step beside it; core-seconds split by owner (a block's test, a cell's test, a cell's step inside a test of every cell moved to it, the rest) and the release projected from them; a report section replaced alone | as stated | two files and two steps, and the owners' rows, given in either order | the costlier file listed second in either order fails the test; a garbled ledger line or kept run is a one-line error naming the file, and a failed suite leaves the report as it was | test_cicost.py::test_costs_split_by_owner, test_cicost.py::test_projection_of_the_release, test_cicost.py::test_a_step_counts_its_own_tool_runs, test_cicost.py::test_files_and_steps_summed_costliest_first, test_cicost.py::test_section_replaced_alone, test_cicost.py::test_garbled_ledger_names_the_file, test_cicost.py::test_garbled_kept_run_names_the_file_and_writes_nothing, test_cicost.py::test_a_failed_suite_leaves_the_report, test_cicost.py::test_the_ledger_records_a_step |
