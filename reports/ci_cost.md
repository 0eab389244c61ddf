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

## 8 cores

### 8 cores (0-7), commit 52b1cd4, 2026-12-18

`env HOME=/tmp/tmp.8YWBNC2S4w bash ../shared/tools/clean-ci`: exit 0, 942 s wall, 6010 core-s (6.38 cores busy on average); the machine's other load 0.02 cores on average over the run (8 cores, /proc/stat).

| test file | tests | wall s (sum of phases) | core-s |
|---|---|---|---|
| tests/test_liberty.py | 56 | 832 | 1748 |
| tests/test_e2e.py | 80 | 1461 | 1183 |
| tests/test_lib_independent.py | 113 | 454 | 859 |
| tests/test_cmp42_independent.py | 26 | 369 | 405 |
| tests/test_signoff.py | 82 | 202 | 323 |
| tests/test_charvskit.py | 132 | 532 | 313 |
| tests/test_abut.py | 28 | 372 | 250 |
| tests/test_block.py | 37 | 869 | 220 |
| tests/test_chain.py | 33 | 133 | 169 |
| tests/test_sizing.py | 28 | 47 | 91 |
| tests/test_drawing.py | 159 | 231 | 61 |
| tests/test_independent.py | 74 | 75 | 53 |
| tests/test_faults.py | 7 | 156 | 30 |
| tests/test_kit_names.py | 13 | 16 | 22 |
| tests/test_drc_limits.py | 20 | 41 | 22 |
| tests/test_references.py | 21 | 25 | 17 |
| tests/test_bench.py | 43 | 59 | 17 |
| tests/test_circuit.py | 36 | 62 | 16 |
| tests/test_store.py | 13 | 12 | 14 |
| tests/test_spec.py | 65 | 16 | 12 |
| tests/test_lef.py | 65 | 34 | 11 |
| tests/test_budget.py | 9 | 10 | 8 |
| tests/test_swing.py | 455 | 9 | 6 |
| tests/test_logic.py | 57 | 5 | 4 |
| tests/test_lvs_limits.py | 54 | 9 | 3 |
| tests/test_qa.py | 15 | 1 | 1 |
| tests/test_tracks.py | 45 | 0 | 0 |
| tests/test_gates_doc.py | 2 | 0 | 0 |
| tests/test_ngspice.py | 5 | 2 | 0 |
| tests/test_tech.py | 14 | 0 | 0 |
| tests/test_targets.py | 10 | 0 | 0 |
| tests/test_mission.py | 20 | 0 | 0 |
| tests/test_cicost.py | 9 | 0 | 0 |

The 15 costliest test phases (a session fixture is paid in the setup of the first test on its worker that asks for it):

| test | phase | wall s | core-s |
|---|---|---|---|
| tests/test_liberty.py::test_full_regeneration_matches | call | 664 | 1606 |
| tests/test_lib_independent.py::test_every_cell_benched_or_not_in_the_liberty_yet | setup | 381 | 809 |
| tests/test_e2e.py::test_sta_predicts_the_extracted_block | setup | 611 | 647 |
| tests/test_e2e.py::test_the_cone_gives_the_whole_blocks_path_delay[0] | setup | 187 | 310 |
| tests/test_charvskit.py::test_kit_cells_same_arcs_senses_conventions_and_timing | setup | 512 | 295 |
| tests/test_signoff.py::test_extracted_cell_works_at_every_datasheet_corner[af_cmp42_1] | call | 121 | 242 |
| tests/test_e2e.py::test_a_deck_written_apart_gives_the_same_path_delay_and_energy | call | 219 | 223 |
| tests/test_cmp42_independent.py::test_worst_arcs[tt] | setup | 323 | 221 |
| tests/test_cmp42_independent.py::test_the_sizings_chosen_point_on_its_ranking_walk | call | 32 | 170 |
| tests/test_abut.py::test_clean_beside_every_kit_cell[af_cmp42_1] | call | 135 | 138 |
| tests/test_block.py::test_block_signs_off[cmp42r] | call | 314 | 138 |
| tests/test_sizing.py::test_point_failing_one_corner_is_never_ranked | setup | 46 | 91 |
| tests/test_chain.py::test_broken_slice_join_fails_lvs_and_sim[cut] | call | 24 | 81 |
| tests/test_chain.py::test_broken_slice_join_fails_lvs_and_sim[apart] | call | 27 | 71 |
| tests/test_independent.py::test_one_level_on_the_wrong_side_alone[am] | setup | 57 | 39 |

Expensive steps (each artefact the store built, and the steps recorded where they run; a step made on two workers shows twice in the count):

| step | made | wall s | core-s |
|---|---|---|---|
| independent Liberty bench af_cmp42_1 | 157 | 761 | 761 |
| e2e cmp16 | 1 | 298 | 522 |
| char af_cmp42_1-ff | 8 | 638 | 520 |
| char af_cmp42_1-tt | 8 | 1874 | 469 |
| char af_cmp42_1-ss | 8 | 941 | 459 |
| block cmp42r | 1 | 314 | 137 |
| char sky130_fd_sc_hd__fa_1-tt | 16 | 959 | 136 |
| chain-sim af_cmp42_1 | 2 | 160 | 135 |
| block cmp16 | 1 | 313 | 124 |
| block cmp42r flow | 1 | 93 | 92 |
| block cmp16 flow | 1 | 83 | 84 |
| char sky130_fd_sc_hd__xor3_1-tt | 8 | 327 | 65 |
| kit-neighbour deck af_cmp42_1 | 1 | 73 | 59 |
| e2e-whole cmp16-row0 | 1 | 54 | 53 |
| e2e-whole cmp16-row4 | 1 | 58 | 52 |
| e2e-whole cmp16-row2 | 1 | 54 | 52 |
| e2e-whole cmp16-row5 | 1 | 53 | 51 |
| e2e-whole cmp16-row1 | 1 | 52 | 51 |
| e2e-whole cmp16-row3 | 1 | 57 | 51 |
| kit-neighbour deck af_xnx2_1 | 2 | 70 | 39 |
| block cmp42r merged-GDS sign-off | 1 | 120 | 35 |
| char sky130_fd_sc_hd__maj3_1-tt | 8 | 95 | 32 |
| block cmp16 merged-GDS sign-off | 1 | 129 | 29 |
| char sky130_fd_sc_hd__mux2_1-tt | 8 | 255 | 28 |
| char af_xnx2_1-ss | 16 | 112 | 28 |
| independent Liberty bench af_mux2_1 | 33 | 28 | 28 |
| char af_xnx2_1-ff | 16 | 268 | 27 |
| sim af_cmp42_1-ss-001 | 1 | 31 | 26 |
| sim af_cmp42_1-ss-000 | 1 | 29 | 26 |
| sim af_cmp42_1-ss-002 | 1 | 32 | 26 |
| independent Liberty bench af_xnx2_1 | 27 | 26 | 26 |
| char af_mux2_1-ff | 8 | 336 | 26 |
| char af_xnx2_1-tt | 16 | 369 | 26 |
| char af_mux2_1-ss | 8 | 304 | 25 |
| char af_mux2_1-tt | 8 | 435 | 23 |
| kit-neighbour deck af_mux2_1 | 1 | 34 | 22 |
| sim af_cmp42_1-sf-000 | 1 | 30 | 14 |
| char sky130_fd_sc_hd__xor2_1-tt | 8 | 641 | 14 |
| sim af_cmp42_1-ff-002 | 1 | 31 | 14 |
| sim af_cmp42_1-fs-000 | 1 | 93 | 14 |
| sim af_cmp42_1-tt-001 | 1 | 15 | 14 |
| sim af_cmp42_1-sf-001 | 1 | 89 | 14 |
| char sky130_fd_sc_hd__xnor2_1-tt | 8 | 188 | 14 |
| sim af_cmp42_1-ff-001 | 1 | 18 | 14 |
| sim af_cmp42_1-ff-000 | 1 | 18 | 14 |
| sim af_cmp42_1-fs-001 | 1 | 92 | 13 |
| sim af_cmp42_1-sf-002 | 1 | 90 | 13 |
| sim af_cmp42_1-tt-002 | 1 | 17 | 13 |
| sim af_cmp42_1-tt-000 | 1 | 15 | 13 |
| sim af_cmp42_1-fs-002 | 1 | 89 | 13 |
| sim af_mux2_1-fs-000 | 1 | 10 | 6 |
| sim af_mux2_1-ss-000 | 1 | 8 | 6 |
| sim af_mux2_1-tt-000 | 1 | 9 | 6 |
| sim af_mux2_1-ff-000 | 1 | 8 | 5 |
| sim af_mux2_1-sf-000 | 1 | 9 | 5 |
| refs af_cmp42_1 | 1 | 109 | 5 |
| sim af_xnx2_1-fs-000 | 1 | 12 | 1 |
| sim af_xnx2_1-ff-000 | 1 | 11 | 1 |
| sim af_xnx2_1-ss-000 | 1 | 10 | 1 |
| sim af_xnx2_1-tt-000 | 1 | 10 | 1 |
| sim af_xnx2_1-sf-000 | 1 | 11 | 1 |
| ext af_xnx2_1 | 2 | 1 | 1 |
| kit-pex sky130_fd_sc_hd__fa_1 | 1 | 29 | 0 |
| kit-pex sky130_fd_sc_hd__mux2i_1 | 1 | 32 | 0 |
| ext af_cmp42_1 | 1 | 0 | 0 |
| kit-pex sky130_fd_sc_hd__maj3_1 | 1 | 25 | 0 |
| kit-pex sky130_fd_sc_hd__xnor2_1 | 1 | 22 | 0 |
| kit-pex sky130_fd_sc_hd__inv_1 | 1 | 76 | 0 |
| kit-pex sky130_fd_sc_hd__buf_1 | 1 | 21 | 0 |
| kit-pex sky130_fd_sc_hd__mux2_1 | 1 | 17 | 0 |
| kit-pex sky130_fd_sc_hd__xor3_1 | 1 | 37 | 0 |
| kit-pex sky130_fd_sc_hd__xor2_1 | 1 | 87 | 0 |
| ext af_mux2_1 | 1 | 0 | 0 |
| pex af_cmp42_1 | 1 | 0 | 0 |
| pex af_xnx2_1 | 1 | 15 | 0 |
| pex af_mux2_1 | 1 | 1 | 0 |
| gds af_cmp42_1 | 1 | 0 | 0 |
| gds af_xnx2_1 | 3 | 0 | 0 |
| gds af_mux2_1 | 1 | 0 | 0 |
| pair af_cmp42_1 | 2 | 0 | 0 |
| k together | 1 | 1 | 0 |
| k x | 16 | 0 | 0 |
| k2 y | 1 | 0 | 0 |

What a cell and a block add (core-seconds of this run by owner: a test whose id names one cell or block alone is its own, and a store step named after one, run inside a test of every cell, is moved to it):

| owner | core-s |
|---|---|
| af_xnx2_1 | 178 |
| af_mux2_1 | 172 |
| af_cmp42_1 | 3191 |
| block cmp16 | 1204 |
| block cmp42r | 152 |
| the rest (every cell at once, the kit's, the tools') | 960 |

An added single-height cell: about 175 core-s (the mean of af_xnx2_1, af_mux2_1); a double-height one about 3191; an added block about 678. The release (13 single-height and 2 double-height cells, 4 blocks): 12331 core-s, at this run's use of its 8 cores (80%) about 32 minutes.
