# What CI costs

`make bench-ci CPUS=...` (python -m afslice.qa.cicost) runs the test suite as `make test`
does, under `taskset -c CPUS`, and writes its section here: wall and core-seconds per
test file, the costliest test phases, and each expensive step the store built (a step
built on two workers, or twice, shows in its count). Core-seconds of a test phase are its
worker's process tree's while it ran (a worker runs one test at a time); those of a step
are its process's while it ran, shared with whatever else that process ran beside it. A
section replaced by a new run keeps its heading; the other sections stay as they were.

## 2 cores, before: 6087cc5, the suite one test at a time

### 2 cores (6,7), commit 6087cc5, 2026-12-18

`/work/main/.venv/bin/python -m pytest -q -p afslice.qa.cicost -rs --durations=40`: exit 0, 3144 s wall, 5394 core-s (1.72 cores busy on average); the machine's other load 3.46 cores on average over the run (8 cores, /proc/stat).

| test file | tests | wall s (sum of phases) | core-s |
|---|---|---|---|
| tests/test_liberty.py | 50 | 843 | 1636 |
| tests/test_lib_independent.py | 113 | 475 | 899 |
| tests/test_e2e.py | 68 | 504 | 851 |
| tests/test_cmp42_independent.py | 25 | 339 | 653 |
| tests/test_block.py | 37 | 284 | 340 |
| tests/test_charvskit.py | 132 | 166 | 309 |
| tests/test_abut.py | 28 | 200 | 269 |
| tests/test_sizing.py | 28 | 38 | 70 |
| tests/test_signoff.py | 82 | 39 | 67 |
| tests/test_chain.py | 33 | 43 | 57 |
| tests/test_drawing.py | 159 | 54 | 54 |
| tests/test_independent.py | 74 | 31 | 47 |
| tests/test_faults.py | 7 | 26 | 26 |
| tests/test_drc_limits.py | 20 | 12 | 23 |
| tests/test_bench.py | 43 | 17 | 19 |
| tests/test_circuit.py | 36 | 17 | 17 |
| tests/test_references.py | 21 | 14 | 14 |
| tests/test_spec.py | 65 | 7 | 8 |
| tests/test_kit_names.py | 13 | 6 | 7 |
| tests/test_lef.py | 65 | 7 | 7 |
| tests/test_lvs_limits.py | 54 | 4 | 4 |
| tests/test_logic.py | 57 | 3 | 3 |
| tests/test_swing.py | 455 | 3 | 3 |
| tests/test_qa.py | 15 | 1 | 1 |
| tests/test_tracks.py | 45 | 0 | 0 |
| tests/test_gates_doc.py | 2 | 0 | 0 |
| tests/test_tech.py | 14 | 0 | 0 |
| tests/test_ngspice.py | 5 | 0 | 0 |
| tests/test_targets.py | 10 | 0 | 0 |
| tests/test_mission.py | 20 | 0 | 0 |

The 15 costliest test phases (a session fixture is paid in the setup of the first test on its worker that asks for it):

| test | phase | wall s | core-s |
|---|---|---|---|
| tests/test_liberty.py::test_full_regeneration_matches | call | 798 | 1592 |
| tests/test_lib_independent.py::test_every_cell_benched_or_not_in_the_liberty_yet | setup | 427 | 851 |
| tests/test_e2e.py::test_sta_predicts_the_extracted_block | setup | 331 | 623 |
| tests/test_charvskit.py::test_kit_cells_same_arcs_senses_conventions_and_timing | setup | 148 | 291 |
| tests/test_cmp42_independent.py::test_signoff_worst_delays_at_tt | call | 123 | 242 |
| tests/test_e2e.py::test_a_deck_written_apart_gives_the_same_path_delay_and_energy | call | 173 | 228 |
| tests/test_cmp42_independent.py::test_worst_arcs[tt] | setup | 111 | 219 |
| tests/test_cmp42_independent.py::test_the_sizings_chosen_point_on_its_ranking_walk | call | 87 | 173 |
| tests/test_abut.py::test_clean_beside_every_kit_cell[af_cmp42_1] | call | 96 | 154 |
| tests/test_block.py::test_block_signs_off[cmp42r] | call | 110 | 142 |
| tests/test_block.py::test_block_signs_off[cmp16] | call | 98 | 119 |
| tests/test_sizing.py::test_point_failing_one_corner_is_never_ranked | setup | 38 | 70 |
| tests/test_independent.py::test_one_level_on_the_wrong_side_alone[am] | setup | 22 | 35 |
| tests/test_abut.py::test_npc_at_the_edge_above_the_kit_band_fails_beside_kit_cells | call | 29 | 33 |
| tests/test_block.py::test_a_slice_row_fault_fails_the_power_check[fault_slice_off_row.patch] | call | 26 | 27 |

What a cell and a block add (core-seconds of this run by owner: a test whose id names one cell or block alone is its own, and a store step named after one, run inside a test of every cell, is moved to it):

| owner | core-s |
|---|---|
| af_xnx2_1 | 47 |
| af_mux2_1 | 59 |
| af_cmp42_1 | 172 |
| block cmp16 | 989 |
| block cmp42r | 155 |
| the rest (every cell at once, the kit's, the tools') | 3963 |

An added single-height cell: about 53 core-s (the mean of af_xnx2_1, af_mux2_1); a double-height one about 172; an added block about 572. The release (13 single-height and 2 double-height cells, 4 blocks): 7279 core-s, at this run's use of its 2 cores (86%) about 71 minutes.

## 8 cores, before: 6087cc5, the suite one test at a time

### 8 cores (0-7), commit 6087cc5, 2026-12-18

`/work/main/.venv/bin/python -m pytest -q -p afslice.qa.cicost -rs --durations=40`: exit 0, 3095 s wall, 6505 core-s (2.10 cores busy on average); the machine's other load 3.91 cores on average over the run (8 cores, /proc/stat).

| test file | tests | wall s (sum of phases) | core-s |
|---|---|---|---|
| tests/test_liberty.py | 50 | 650 | 2035 |
| tests/test_e2e.py | 68 | 557 | 1077 |
| tests/test_lib_independent.py | 113 | 559 | 1055 |
| tests/test_cmp42_independent.py | 25 | 353 | 733 |
| tests/test_block.py | 37 | 298 | 383 |
| tests/test_charvskit.py | 132 | 149 | 333 |
| tests/test_abut.py | 28 | 170 | 260 |
| tests/test_chain.py | 33 | 53 | 169 |
| tests/test_signoff.py | 82 | 31 | 85 |
| tests/test_sizing.py | 28 | 28 | 83 |
| tests/test_drawing.py | 159 | 70 | 71 |
| tests/test_independent.py | 74 | 32 | 54 |
| tests/test_faults.py | 7 | 30 | 30 |
| tests/test_drc_limits.py | 20 | 12 | 28 |
| tests/test_circuit.py | 36 | 19 | 18 |
| tests/test_bench.py | 43 | 16 | 18 |
| tests/test_references.py | 21 | 17 | 17 |
| tests/test_kit_names.py | 13 | 9 | 12 |
| tests/test_spec.py | 65 | 9 | 10 |
| tests/test_lef.py | 65 | 9 | 9 |
| tests/test_logic.py | 57 | 4 | 5 |
| tests/test_lvs_limits.py | 54 | 5 | 5 |
| tests/test_swing.py | 455 | 4 | 4 |
| tests/test_qa.py | 15 | 1 | 1 |
| tests/test_tracks.py | 45 | 0 | 0 |
| tests/test_gates_doc.py | 2 | 0 | 0 |
| tests/test_ngspice.py | 5 | 0 | 0 |
| tests/test_tech.py | 14 | 0 | 0 |
| tests/test_mission.py | 20 | 0 | 0 |
| tests/test_targets.py | 10 | 0 | 0 |

The 15 costliest test phases (a session fixture is paid in the setup of the first test on its worker that asks for it):

| test | phase | wall s | core-s |
|---|---|---|---|
| tests/test_liberty.py::test_full_regeneration_matches | call | 598 | 1982 |
| tests/test_lib_independent.py::test_every_cell_benched_or_not_in_the_liberty_yet | setup | 499 | 996 |
| tests/test_e2e.py::test_sta_predicts_the_extracted_block | setup | 349 | 802 |
| tests/test_charvskit.py::test_kit_cells_same_arcs_senses_conventions_and_timing | setup | 129 | 314 |
| tests/test_cmp42_independent.py::test_signoff_worst_delays_at_tt | call | 107 | 294 |
| tests/test_e2e.py::test_a_deck_written_apart_gives_the_same_path_delay_and_energy | call | 207 | 274 |
| tests/test_cmp42_independent.py::test_worst_arcs[tt] | setup | 132 | 234 |
| tests/test_cmp42_independent.py::test_the_sizings_chosen_point_on_its_ranking_walk | call | 95 | 186 |
| tests/test_block.py::test_block_signs_off[cmp42r] | call | 109 | 148 |
| tests/test_abut.py::test_clean_beside_every_kit_cell[af_cmp42_1] | call | 73 | 148 |
| tests/test_block.py::test_block_signs_off[cmp16] | call | 100 | 136 |
| tests/test_sizing.py::test_point_failing_one_corner_is_never_ranked | setup | 27 | 83 |
| tests/test_chain.py::test_broken_slice_join_fails_lvs_and_sim[apart] | call | 18 | 83 |
| tests/test_chain.py::test_broken_slice_join_fails_lvs_and_sim[cut] | call | 18 | 70 |
| tests/test_independent.py::test_one_level_on_the_wrong_side_alone[am] | setup | 22 | 40 |

What a cell and a block add (core-seconds of this run by owner: a test whose id names one cell or block alone is its own, and a store step named after one, run inside a test of every cell, is moved to it):

| owner | core-s |
|---|---|
| af_xnx2_1 | 56 |
| af_mux2_1 | 69 |
| af_cmp42_1 | 173 |
| block cmp16 | 1233 |
| block cmp42r | 164 |
| the rest (every cell at once, the kit's, the tools') | 4799 |

An added single-height cell: about 62 core-s (the mean of af_xnx2_1, af_mux2_1); a double-height one about 173; an added block about 699. The release (13 single-height and 2 double-height cells, 4 blocks): 8749 core-s, at this run's use of its 8 cores (26%) about 69 minutes.
