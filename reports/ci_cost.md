# What CI costs

`make bench-ci CPUS=...` (python -m afslice.qa.cicost) runs the test suite as `make test`
does (or, given `-- ../shared/tools/clean-ci`, CI itself on a fresh clone), under
`taskset -c CPUS`, and writes its section here: wall and core-seconds per test file, the
costliest test phases, each expensive step (an artefact the store made, or a step recorded
where it runs; a step made twice shows twice in its count), and what a cell and a block add.
Core-seconds of a test phase are its worker's process tree's while it ran (a worker runs
one test at a time); those of a step are its own tool processes' (wait4) and its thread's.
A section replaced by a new run keeps its heading; the other sections stay as they were.

## Summary

Each figure below is from a section of this file, made by the command it names.

| run | cores | wall | core-s | tests |
|---|---|---|---|---|
| before: 6087cc5, the suite one test at a time in a clone (`python -m afslice.qa.cicost --cpus 6,7`, the machine's other cores busy: 3.5 cores of other load) | 2 | 3144 s | 5394 | 1776 passed |
| before: the same (`--cpus 0-7`, 3.9 cores of other load) | 8 | 3095 s | 6505 | 1776 passed |
| after: `python -m afslice.qa.cicost --cpus 0,1 -- env HOME=$(mktemp -d) bash ../shared/tools/clean-ci`, 6e39925, the machine otherwise idle | 2 | 3134 s (52 min) | 5846 | 1828 passed |
| after: the same with `--cpus 0-7`, 52b1cd4 | 8 | 942 s (16 min) | 6010 | 1828 passed |
| after: the same with `--cpus 0-7`, cbefaf5 (the 8-core section below; the same work, the machine's cores about 15 % slower per test this time) | 8 | 1101 s (18 min) | 6996 | 1828 passed |
| the own deck added (issue 33): the same with `--cpus 0-7`, 42c23bf, on a machine about 1.8x slower per core-second (the section '8 cores, 42c23bf' below) | 8 | 2004 s (33 min) | 13458 | 1892 passed |

Targets (issue: CI on its cores): at most 20 minutes on 8 cores and 60 on 2. The runs to
cbefaf5 met both. The 42c23bf run missed the 8-core one (UNMET.md), and the cause is the
machine, not the suite's added work. The test files that the own deck did not touch took
1.68 to 1.87 times their cbefaf5 core-seconds (test_liberty 1,997 to 3,702; test_e2e
1,393 to 2,340; test_lib_independent 1,033 to 1,897; test_charvskit 371 to 678;
test_cmp42_independent 483 to 902): 1.80x taken together. What the own deck adds (test_rules
343 core-s; test_signoff, test_drawing and test_drc_limits together about 380 more than
1.80 times their cbefaf5 core-s) is about 720 core-s on that machine, about 400 at
cbefaf5's speed: about 5 % of the suite. At the speed of the 2-core run below, that
projects its 3,134 s to about 3,350 s, within the 60 minutes. On the slow machine a 2-core
clean-ci of e953af0 (`--cpus 0,1`) had run about 300 of the 1,892 tests, the costliest
first, after 4,760 s, and was stopped there: past the 60 minutes, with no total. The before runs are the old suite in a clone, without the clone's venv
being made (about a minute): they were not clean-ci runs, and the session that filed the
work measured the old code's clean-ci at 5,067 s (5772a39, idle) and 7,032 s (6087cc5, other
cores busy) on 2 cores, CI's own at 3,302 and 3,864 s on 8.

On 2 cores the suite keeps both cores busy (1.87 on average, 93 %); on 8 it keeps 6.4
busy (79 to 80 %). What is left on 2 cores is the work itself (the 2-core section's steps):
the Liberty regeneration (test_liberty 1,678 core-s, af_cmp42_1's three corners 1,390 of
it: UNMET.md's row on it says why that is its floor at the Liberty's accuracy), the
end-to-end comparison (test_e2e 1,232: the comparison on the cones 522, the six
whole-block rows its test needs 321), the independent Liberty bench (860, 761 of it
af_cmp42_1's), the slice's independent re-simulations (438), the kit's characterisation
(317).

What one more cell or block costs, from the after runs' owners tables: a single-height
cell about 170 to 196 core-s, a double-height cell like af_cmp42_1 about 3,081 to 3,748
(three corners of a five-input characterisation and its independent re-simulations), a
block about 678 to 806. The release (13 single-height and 2 double-height cells, 4
blocks) comes to about 12,100 to 14,300 core-s: about 108 minutes on 2 cores and 32 to
38 on 8 at these runs' use of their cores, over both targets (UNMET.md). (The before sections'
owners tables undercount a cell: those runs recorded no steps, so a cell's share of the
tests of every cell stayed in the rest.)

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

### 8 cores (0-7), commit cbefaf5, 2026-12-19

`env HOME=/tmp/tmp.2srrURUYzh bash ../shared/tools/clean-ci`: exit 0, 1101 s wall, 6996 core-s (6.36 cores busy on average); the machine's other load 0.02 cores on average over the run (8 cores, /proc/stat).

| test file | tests | wall s (sum of phases) | core-s |
|---|---|---|---|
| tests/test_liberty.py | 56 | 989 | 1997 |
| tests/test_e2e.py | 80 | 1337 | 1393 |
| tests/test_lib_independent.py | 113 | 558 | 1033 |
| tests/test_cmp42_independent.py | 26 | 462 | 483 |
| tests/test_charvskit.py | 132 | 677 | 371 |
| tests/test_signoff.py | 82 | 210 | 371 |
| tests/test_abut.py | 28 | 471 | 315 |
| tests/test_block.py | 37 | 1253 | 288 |
| tests/test_chain.py | 33 | 188 | 165 |
| tests/test_sizing.py | 28 | 50 | 82 |
| tests/test_drawing.py | 159 | 256 | 69 |
| tests/test_independent.py | 74 | 96 | 51 |
| tests/test_drc_limits.py | 20 | 34 | 31 |
| tests/test_faults.py | 7 | 160 | 28 |
| tests/test_kit_names.py | 13 | 15 | 20 |
| tests/test_bench.py | 43 | 70 | 20 |
| tests/test_circuit.py | 36 | 77 | 20 |
| tests/test_references.py | 21 | 23 | 18 |
| tests/test_store.py | 13 | 12 | 14 |
| tests/test_spec.py | 65 | 12 | 11 |
| tests/test_lef.py | 65 | 31 | 11 |
| tests/test_budget.py | 9 | 13 | 11 |
| tests/test_swing.py | 455 | 8 | 5 |
| tests/test_logic.py | 57 | 7 | 4 |
| tests/test_lvs_limits.py | 54 | 55 | 3 |
| tests/test_qa.py | 15 | 1 | 1 |
| tests/test_tracks.py | 45 | 0 | 0 |
| tests/test_gates_doc.py | 2 | 0 | 0 |
| tests/test_ngspice.py | 5 | 16 | 0 |
| tests/test_tech.py | 14 | 0 | 0 |
| tests/test_mission.py | 20 | 0 | 0 |
| tests/test_targets.py | 10 | 0 | 0 |
| tests/test_cicost.py | 9 | 0 | 0 |

The 15 costliest test phases (a session fixture is paid in the setup of the first test on its worker that asks for it):

| test | phase | wall s | core-s |
|---|---|---|---|
| tests/test_liberty.py::test_full_regeneration_matches | call | 825 | 1860 |
| tests/test_lib_independent.py::test_every_cell_benched_or_not_in_the_liberty_yet | setup | 467 | 966 |
| tests/test_e2e.py::test_sta_predicts_the_extracted_block | setup | 704 | 800 |
| tests/test_e2e.py::test_the_cone_gives_the_whole_blocks_path_delay[0] | setup | 126 | 353 |
| tests/test_charvskit.py::test_kit_cells_same_arcs_senses_conventions_and_timing | setup | 653 | 349 |
| tests/test_signoff.py::test_extracted_cell_works_at_every_datasheet_corner[af_cmp42_1] | call | 155 | 291 |
| tests/test_cmp42_independent.py::test_worst_arcs[tt] | setup | 396 | 270 |
| tests/test_e2e.py::test_a_deck_written_apart_gives_the_same_path_delay_and_energy | call | 237 | 236 |
| tests/test_cmp42_independent.py::test_the_sizings_chosen_point_on_its_ranking_walk | call | 49 | 197 |
| tests/test_block.py::test_block_signs_off[cmp42r] | call | 387 | 175 |
| tests/test_abut.py::test_clean_beside_every_kit_cell[af_cmp42_1] | call | 173 | 173 |
| tests/test_sizing.py::test_point_failing_one_corner_is_never_ranked | setup | 50 | 82 |
| tests/test_chain.py::test_broken_slice_join_fails_lvs_and_sim[apart] | call | 23 | 74 |
| tests/test_chain.py::test_broken_slice_join_fails_lvs_and_sim[cut] | call | 20 | 73 |
| tests/test_block.py::test_a_slice_row_fault_fails_the_power_check[fault_row_in_pdn.patch] | call | 84 | 41 |

Expensive steps (each artefact the store built, and the steps recorded where they run; a step made on two workers shows twice in the count):

| step | made | wall s | core-s |
|---|---|---|---|
| independent Liberty bench af_cmp42_1 | 157 | 914 | 914 |
| e2e cmp16 | 1 | 321 | 642 |
| char af_cmp42_1-tt | 8 | 2359 | 590 |
| char af_cmp42_1-ss | 8 | 1303 | 572 |
| char af_cmp42_1-ff | 8 | 1047 | 527 |
| block cmp42r | 1 | 387 | 174 |
| char sky130_fd_sc_hd__fa_1-tt | 16 | 1376 | 169 |
| block cmp16 | 1 | 382 | 157 |
| chain-sim af_cmp42_1 | 2 | 193 | 152 |
| block cmp42r flow | 1 | 116 | 117 |
| block cmp16 flow | 1 | 106 | 108 |
| char sky130_fd_sc_hd__xor3_1-tt | 8 | 425 | 77 |
| kit-neighbour deck af_cmp42_1 | 1 | 90 | 73 |
| e2e-whole cmp16-row0 | 1 | 63 | 62 |
| e2e-whole cmp16-row4 | 1 | 64 | 60 |
| e2e-whole cmp16-row2 | 1 | 63 | 60 |
| e2e-whole cmp16-row3 | 1 | 60 | 58 |
| e2e-whole cmp16-row5 | 1 | 62 | 57 |
| e2e-whole cmp16-row1 | 1 | 57 | 56 |
| kit-neighbour deck af_xnx2_1 | 2 | 90 | 51 |
| block cmp42r merged-GDS sign-off | 1 | 159 | 46 |
| block cmp16 merged-GDS sign-off | 1 | 151 | 38 |
| char sky130_fd_sc_hd__maj3_1-tt | 8 | 114 | 35 |
| independent Liberty bench af_mux2_1 | 33 | 32 | 32 |
| char sky130_fd_sc_hd__mux2_1-tt | 8 | 279 | 31 |
| sim af_cmp42_1-ss-001 | 1 | 37 | 31 |
| char af_xnx2_1-ss | 16 | 169 | 30 |
| sim af_cmp42_1-ss-000 | 1 | 34 | 30 |
| sim af_cmp42_1-ss-002 | 1 | 32 | 29 |
| char af_mux2_1-ss | 8 | 423 | 29 |
| char af_xnx2_1-tt | 16 | 407 | 29 |
| char af_xnx2_1-ff | 16 | 153 | 28 |
| independent Liberty bench af_xnx2_1 | 27 | 28 | 28 |
| char af_mux2_1-tt | 8 | 506 | 27 |
| kit-neighbour deck af_mux2_1 | 1 | 42 | 25 |
| char af_mux2_1-ff | 8 | 197 | 25 |
| sim af_cmp42_1-fs-000 | 1 | 120 | 20 |
| sim af_cmp42_1-fs-001 | 1 | 122 | 18 |
| sim af_cmp42_1-tt-002 | 1 | 22 | 17 |
| sim af_cmp42_1-sf-000 | 1 | 104 | 17 |
| sim af_cmp42_1-ff-000 | 1 | 22 | 16 |
| sim af_cmp42_1-sf-001 | 1 | 113 | 16 |
| sim af_cmp42_1-tt-001 | 1 | 19 | 16 |
| sim af_cmp42_1-tt-000 | 1 | 18 | 16 |
| sim af_cmp42_1-ff-001 | 1 | 22 | 16 |
| sim af_cmp42_1-ff-002 | 1 | 90 | 16 |
| sim af_cmp42_1-fs-002 | 1 | 118 | 16 |
| sim af_cmp42_1-sf-002 | 1 | 116 | 16 |
| char sky130_fd_sc_hd__xor2_1-tt | 8 | 696 | 16 |
| char sky130_fd_sc_hd__xnor2_1-tt | 8 | 203 | 14 |
| refs af_cmp42_1 | 1 | 140 | 6 |
| sim af_mux2_1-ss-000 | 1 | 7 | 6 |
| sim af_mux2_1-ff-000 | 1 | 6 | 5 |
| sim af_mux2_1-tt-000 | 1 | 6 | 5 |
| sim af_mux2_1-fs-000 | 1 | 6 | 5 |
| sim af_mux2_1-sf-000 | 1 | 6 | 5 |
| sim af_xnx2_1-fs-000 | 1 | 4 | 1 |
| sim af_xnx2_1-sf-000 | 1 | 5 | 1 |
| sim af_xnx2_1-tt-000 | 1 | 4 | 1 |
| sim af_xnx2_1-ff-000 | 1 | 4 | 1 |
| sim af_xnx2_1-ss-000 | 1 | 4 | 1 |
| ext af_xnx2_1 | 2 | 2 | 1 |
| kit-pex sky130_fd_sc_hd__xor3_1 | 1 | 55 | 1 |
| kit-pex sky130_fd_sc_hd__buf_1 | 1 | 25 | 1 |
| pex af_xnx2_1 | 1 | 18 | 1 |
| kit-pex sky130_fd_sc_hd__maj3_1 | 1 | 25 | 0 |
| pex af_mux2_1 | 1 | 1 | 0 |
| kit-pex sky130_fd_sc_hd__xnor2_1 | 1 | 28 | 0 |
| kit-pex sky130_fd_sc_hd__mux2_1 | 1 | 28 | 0 |
| pex af_cmp42_1 | 1 | 0 | 0 |
| kit-pex sky130_fd_sc_hd__inv_1 | 1 | 103 | 0 |
| kit-pex sky130_fd_sc_hd__fa_1 | 1 | 31 | 0 |
| kit-pex sky130_fd_sc_hd__xor2_1 | 1 | 112 | 0 |
| kit-pex sky130_fd_sc_hd__mux2i_1 | 1 | 42 | 0 |
| ext af_cmp42_1 | 1 | 1 | 0 |
| ext af_mux2_1 | 1 | 2 | 0 |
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
| af_xnx2_1 | 203 |
| af_mux2_1 | 190 |
| af_cmp42_1 | 3748 |
| block cmp16 | 1419 |
| block cmp42r | 193 |
| the rest (every cell at once, the kit's, the tools') | 1062 |

An added single-height cell: about 196 core-s (the mean of af_xnx2_1, af_mux2_1); a double-height one about 3748; an added block about 806. The release (13 single-height and 2 double-height cells, 4 blocks): 14335 core-s, at this run's use of its 8 cores (79%) about 38 minutes.

## 2 cores

### 2 cores (0,1), commit 6e39925, 2026-12-19

`env HOME=/tmp/tmp.SQzPFLuuEg bash ../shared/tools/clean-ci`: exit 0, 3134 s wall, 5846 core-s (1.87 cores busy on average); the machine's other load 0.01 cores on average over the run (8 cores, /proc/stat).

| test file | tests | wall s (sum of phases) | core-s |
|---|---|---|---|
| tests/test_liberty.py | 56 | 2012 | 1678 |
| tests/test_e2e.py | 80 | 824 | 1232 |
| tests/test_lib_independent.py | 113 | 872 | 860 |
| tests/test_cmp42_independent.py | 26 | 435 | 438 |
| tests/test_charvskit.py | 132 | 508 | 317 |
| tests/test_signoff.py | 82 | 210 | 296 |
| tests/test_abut.py | 28 | 225 | 240 |
| tests/test_block.py | 37 | 267 | 212 |
| tests/test_sizing.py | 28 | 63 | 84 |
| tests/test_drawing.py | 159 | 265 | 71 |
| tests/test_chain.py | 33 | 65 | 58 |
| tests/test_independent.py | 74 | 58 | 58 |
| tests/test_faults.py | 7 | 32 | 32 |
| tests/test_lef.py | 65 | 30 | 27 |
| tests/test_drc_limits.py | 20 | 41 | 25 |
| tests/test_references.py | 21 | 19 | 18 |
| tests/test_kit_names.py | 13 | 17 | 17 |
| tests/test_bench.py | 43 | 20 | 16 |
| tests/test_circuit.py | 36 | 16 | 16 |
| tests/test_store.py | 13 | 18 | 13 |
| tests/test_spec.py | 65 | 10 | 10 |
| tests/test_budget.py | 9 | 10 | 8 |
| tests/test_swing.py | 455 | 8 | 5 |
| tests/test_logic.py | 57 | 5 | 5 |
| tests/test_lvs_limits.py | 54 | 3 | 3 |
| tests/test_qa.py | 15 | 1 | 1 |
| tests/test_tracks.py | 45 | 1 | 0 |
| tests/test_gates_doc.py | 2 | 0 | 0 |
| tests/test_ngspice.py | 5 | 0 | 0 |
| tests/test_tech.py | 14 | 0 | 0 |
| tests/test_targets.py | 10 | 0 | 0 |
| tests/test_mission.py | 20 | 0 | 0 |
| tests/test_cicost.py | 9 | 0 | 0 |

The 15 costliest test phases (a session fixture is paid in the setup of the first test on its worker that asks for it):

| test | phase | wall s | core-s |
|---|---|---|---|
| tests/test_liberty.py::test_full_regeneration_matches | call | 1794 | 1545 |
| tests/test_lib_independent.py::test_every_cell_benched_or_not_in_the_liberty_yet | setup | 785 | 812 |
| tests/test_e2e.py::test_sta_predicts_the_extracted_block | setup | 419 | 642 |
| tests/test_e2e.py::test_the_cone_gives_the_whole_blocks_path_delay[0] | setup | 168 | 321 |
| tests/test_charvskit.py::test_kit_cells_same_arcs_senses_conventions_and_timing | setup | 489 | 298 |
| tests/test_e2e.py::test_a_deck_written_apart_gives_the_same_path_delay_and_energy | call | 233 | 266 |
| tests/test_cmp42_independent.py::test_worst_arcs[tt] | setup | 294 | 213 |
| tests/test_signoff.py::test_extracted_cell_works_at_every_datasheet_corner[af_cmp42_1] | call | 126 | 209 |
| tests/test_cmp42_independent.py::test_the_sizings_chosen_point_on_its_ranking_walk | call | 99 | 169 |
| tests/test_abut.py::test_clean_beside_every_kit_cell[af_cmp42_1] | call | 115 | 136 |
| tests/test_block.py::test_block_signs_off[cmp42r] | call | 160 | 132 |
| tests/test_sizing.py::test_point_failing_one_corner_is_never_ranked | setup | 62 | 84 |
| tests/test_independent.py::test_one_level_on_the_wrong_side_alone[am] | setup | 45 | 45 |
| tests/test_cmp42_independent.py::test_signoff_worst_delays_at_tt | setup | 28 | 42 |
| tests/test_liberty.py::test_pin_capacitance_of_the_centre_run_matches_a_run_of_its_own[af_cmp42_1-tt] | call | 32 | 32 |

Expensive steps (each artefact the store built, and the steps recorded where they run; a step made on two workers shows twice in the count):

| step | made | wall s | core-s |
|---|---|---|---|
| independent Liberty bench af_cmp42_1 | 157 | 761 | 761 |
| e2e cmp16 | 1 | 291 | 522 |
| char af_cmp42_1-tt | 8 | 1058 | 472 |
| char af_cmp42_1-ff | 8 | 625 | 463 |
| char af_cmp42_1-ss | 8 | 593 | 455 |
| char sky130_fd_sc_hd__fa_1-tt | 16 | 575 | 145 |
| block cmp42r | 1 | 160 | 131 |
| block cmp16 | 1 | 128 | 119 |
| block cmp42r flow | 1 | 66 | 88 |
| chain-sim af_cmp42_1 | 2 | 65 | 85 |
| block cmp16 flow | 1 | 76 | 79 |
| char sky130_fd_sc_hd__xor3_1-tt | 8 | 250 | 63 |
| e2e-whole cmp16-row4 | 1 | 61 | 60 |
| e2e-whole cmp16-row5 | 1 | 62 | 58 |
| kit-neighbour deck af_cmp42_1 | 1 | 59 | 58 |
| e2e-whole cmp16-row0 | 1 | 53 | 52 |
| e2e-whole cmp16-row2 | 1 | 52 | 51 |
| e2e-whole cmp16-row3 | 1 | 53 | 50 |
| e2e-whole cmp16-row1 | 1 | 50 | 49 |
| kit-neighbour deck af_xnx2_1 | 2 | 38 | 37 |
| block cmp42r merged-GDS sign-off | 1 | 44 | 35 |
| block cmp16 merged-GDS sign-off | 1 | 39 | 31 |
| char sky130_fd_sc_hd__maj3_1-tt | 8 | 44 | 29 |
| char sky130_fd_sc_hd__mux2_1-tt | 8 | 35 | 29 |
| char af_xnx2_1-ss | 16 | 673 | 27 |
| sim af_cmp42_1-ss-002 | 1 | 29 | 27 |
| sim af_cmp42_1-ss-000 | 1 | 28 | 27 |
| sim af_cmp42_1-ss-001 | 1 | 29 | 27 |
| char af_xnx2_1-ff | 16 | 115 | 27 |
| independent Liberty bench af_mux2_1 | 33 | 26 | 26 |
| char af_mux2_1-ss | 8 | 161 | 25 |
| char af_xnx2_1-tt | 16 | 49 | 25 |
| independent Liberty bench af_xnx2_1 | 27 | 24 | 24 |
| char af_mux2_1-ff | 8 | 90 | 23 |
| char af_mux2_1-tt | 8 | 217 | 23 |
| kit-neighbour deck af_mux2_1 | 1 | 18 | 18 |
| sim af_cmp42_1-ff-000 | 1 | 17 | 15 |
| sim af_cmp42_1-ff-002 | 1 | 18 | 15 |
| sim af_cmp42_1-ff-001 | 1 | 18 | 15 |
| sim af_cmp42_1-tt-002 | 1 | 15 | 14 |
| sim af_cmp42_1-tt-001 | 1 | 14 | 14 |
| sim af_cmp42_1-sf-000 | 1 | 18 | 14 |
| sim af_cmp42_1-sf-001 | 1 | 17 | 14 |
| sim af_cmp42_1-sf-002 | 1 | 17 | 14 |
| sim af_cmp42_1-fs-001 | 1 | 17 | 14 |
| sim af_cmp42_1-fs-002 | 1 | 17 | 14 |
| sim af_cmp42_1-tt-000 | 1 | 14 | 14 |
| char sky130_fd_sc_hd__xnor2_1-tt | 8 | 28 | 13 |
| sim af_cmp42_1-fs-000 | 1 | 17 | 13 |
| char sky130_fd_sc_hd__xor2_1-tt | 8 | 26 | 13 |
| sim af_mux2_1-tt-000 | 1 | 6 | 6 |
| sim af_mux2_1-ss-000 | 1 | 6 | 6 |
| sim af_mux2_1-sf-000 | 1 | 12 | 6 |
| sim af_mux2_1-fs-000 | 1 | 8 | 6 |
| sim af_mux2_1-ff-000 | 1 | 6 | 5 |
| refs af_cmp42_1 | 1 | 24 | 5 |
| sim af_xnx2_1-tt-000 | 1 | 4 | 2 |
| sim af_xnx2_1-ss-000 | 1 | 2 | 1 |
| sim af_xnx2_1-ff-000 | 1 | 3 | 1 |
| sim af_xnx2_1-sf-000 | 1 | 3 | 1 |
| sim af_xnx2_1-fs-000 | 1 | 3 | 1 |
| ext af_xnx2_1 | 2 | 1 | 1 |
| kit-pex sky130_fd_sc_hd__mux2i_1 | 1 | 0 | 0 |
| ext af_cmp42_1 | 1 | 0 | 0 |
| kit-pex sky130_fd_sc_hd__buf_1 | 1 | 6 | 0 |
| kit-pex sky130_fd_sc_hd__maj3_1 | 1 | 0 | 0 |
| kit-pex sky130_fd_sc_hd__xor3_1 | 1 | 0 | 0 |
| kit-pex sky130_fd_sc_hd__fa_1 | 1 | 8 | 0 |
| kit-pex sky130_fd_sc_hd__xnor2_1 | 1 | 7 | 0 |
| kit-pex sky130_fd_sc_hd__mux2_1 | 1 | 2 | 0 |
| kit-pex sky130_fd_sc_hd__xor2_1 | 1 | 3 | 0 |
| pex af_cmp42_1 | 1 | 0 | 0 |
| ext af_mux2_1 | 1 | 1 | 0 |
| pex af_mux2_1 | 1 | 0 | 0 |
| kit-pex sky130_fd_sc_hd__inv_1 | 1 | 1 | 0 |
| pex af_xnx2_1 | 1 | 0 | 0 |
| gds af_cmp42_1 | 1 | 0 | 0 |
| gds af_xnx2_1 | 3 | 0 | 0 |
| pair af_cmp42_1 | 2 | 0 | 0 |
| gds af_mux2_1 | 1 | 0 | 0 |
| k2 y | 1 | 0 | 0 |
| k together | 1 | 1 | 0 |
| k x | 16 | 0 | 0 |

What a cell and a block add (core-seconds of this run by owner: a test whose id names one cell or block alone is its own, and a store step named after one, run inside a test of every cell, is moved to it):

| owner | core-s |
|---|---|
| af_xnx2_1 | 173 |
| af_mux2_1 | 167 |
| af_cmp42_1 | 3081 |
| block cmp16 | 1252 |
| block cmp42r | 146 |
| the rest (every cell at once, the kit's, the tools') | 921 |

An added single-height cell: about 170 core-s (the mean of af_xnx2_1, af_mux2_1); a double-height one about 3081; an added block about 699. The release (13 single-height and 2 double-height cells, 4 blocks): 12085 core-s, at this run's use of its 2 cores (93%) about 108 minutes.

## 8 cores, 42c23bf: the own deck (issue 33), a slower machine

### 8 cores (0-7), commit 42c23bf, 2026-12-19

`env HOME=/tmp/tmp.W1dwPrMu6w bash ../shared/tools/clean-ci`: exit 0, 2004 s wall, 13458 core-s (6.72 cores busy on average); the machine's other load 0.02 cores on average over the run (8 cores, /proc/stat).

| test file | tests | wall s (sum of phases) | core-s |
|---|---|---|---|
| tests/test_liberty.py | 56 | 1829 | 3702 |
| tests/test_e2e.py | 80 | 2684 | 2340 |
| tests/test_lib_independent.py | 113 | 1037 | 1897 |
| tests/test_cmp42_independent.py | 26 | 812 | 902 |
| tests/test_signoff.py | 82 | 431 | 791 |
| tests/test_charvskit.py | 132 | 1227 | 678 |
| tests/test_abut.py | 28 | 869 | 610 |
| tests/test_block.py | 37 | 2057 | 525 |
| tests/test_rules.py | 59 | 305 | 343 |
| tests/test_chain.py | 33 | 389 | 337 |
| tests/test_drawing.py | 160 | 372 | 332 |
| tests/test_sizing.py | 28 | 101 | 164 |
| tests/test_independent.py | 74 | 175 | 113 |
| tests/test_drc_limits.py | 23 | 137 | 106 |
| tests/test_faults.py | 7 | 323 | 59 |
| tests/test_circuit.py | 36 | 154 | 37 |
| tests/test_references.py | 21 | 50 | 37 |
| tests/test_bench.py | 43 | 124 | 35 |
| tests/test_kit_names.py | 13 | 83 | 34 |
| tests/test_store.py | 13 | 21 | 25 |
| tests/test_spec.py | 65 | 24 | 21 |
| tests/test_budget.py | 10 | 26 | 20 |
| tests/test_lef.py | 65 | 63 | 19 |
| tests/test_swing.py | 455 | 14 | 9 |
| tests/test_logic.py | 57 | 7 | 8 |
| tests/test_lvs_limits.py | 54 | 113 | 6 |
| tests/test_qa.py | 15 | 2 | 2 |
| tests/test_tracks.py | 45 | 1 | 0 |
| tests/test_gates_doc.py | 2 | 0 | 0 |
| tests/test_ngspice.py | 5 | 25 | 0 |
| tests/test_tech.py | 14 | 0 | 0 |
| tests/test_targets.py | 10 | 0 | 0 |
| tests/test_mission.py | 20 | 0 | 0 |
| tests/test_cicost.py | 9 | 0 | 0 |

The 15 costliest test phases (a session fixture is paid in the setup of the first test on its worker that asks for it):

| test | phase | wall s | core-s |
|---|---|---|---|
| tests/test_liberty.py::test_full_regeneration_matches | call | 1540 | 3458 |
| tests/test_lib_independent.py::test_every_cell_benched_or_not_in_the_liberty_yet | setup | 847 | 1782 |
| tests/test_e2e.py::test_sta_predicts_the_extracted_block | setup | 1291 | 1344 |
| tests/test_charvskit.py::test_kit_cells_same_arcs_senses_conventions_and_timing | setup | 1187 | 639 |
| tests/test_e2e.py::test_the_cone_gives_the_whole_blocks_path_delay[0] | setup | 269 | 588 |
| tests/test_signoff.py::test_extracted_cell_works_at_every_datasheet_corner[af_cmp42_1] | call | 273 | 541 |
| tests/test_cmp42_independent.py::test_worst_arcs[tt] | setup | 717 | 511 |
| tests/test_e2e.py::test_a_deck_written_apart_gives_the_same_path_delay_and_energy | call | 372 | 401 |
| tests/test_cmp42_independent.py::test_the_sizings_chosen_point_on_its_ranking_walk | call | 71 | 366 |
| tests/test_block.py::test_block_signs_off[cmp42r] | call | 705 | 331 |
| tests/test_abut.py::test_clean_beside_every_kit_cell[af_cmp42_1] | call | 306 | 327 |
| tests/test_sizing.py::test_point_failing_one_corner_is_never_ranked | setup | 101 | 164 |
| tests/test_chain.py::test_broken_slice_join_fails_lvs_and_sim[apart] | call | 48 | 160 |
| tests/test_chain.py::test_broken_slice_join_fails_lvs_and_sim[cut] | call | 44 | 145 |
| tests/test_drc_limits.py::test_at_the_minimum_every_check_passes | setup | 136 | 105 |

Expensive steps (each artefact the store built, and the steps recorded where they run; a step made on two workers shows twice in the count):

| step | made | wall s | core-s |
|---|---|---|---|
| independent Liberty bench af_cmp42_1 | 157 | 1677 | 1677 |
| char af_cmp42_1-ff | 8 | 1907 | 1073 |
| e2e cmp16 | 1 | 590 | 1058 |
| char af_cmp42_1-ss | 8 | 2130 | 1022 |
| char af_cmp42_1-tt | 8 | 4252 | 1021 |
| block cmp42r | 1 | 704 | 330 |
| chain-sim af_cmp42_1 | 2 | 347 | 311 |
| char sky130_fd_sc_hd__fa_1-tt | 16 | 2137 | 303 |
| block cmp16 | 1 | 700 | 284 |
| block cmp42r flow | 1 | 216 | 212 |
| block cmp16 flow | 1 | 153 | 186 |
| char sky130_fd_sc_hd__xor3_1-tt | 8 | 1112 | 138 |
| kit-neighbour deck af_cmp42_1 | 1 | 169 | 137 |
| e2e-whole cmp16-row0 | 1 | 121 | 104 |
| e2e-whole cmp16-row2 | 1 | 123 | 103 |
| e2e-whole cmp16-row4 | 1 | 105 | 97 |
| e2e-whole cmp16-row3 | 1 | 118 | 96 |
| block cmp42r merged-GDS sign-off | 1 | 270 | 96 |
| kit-neighbour deck af_xnx2_1 | 2 | 165 | 96 |
| e2e-whole cmp16-row5 | 1 | 103 | 96 |
| e2e-whole cmp16-row1 | 1 | 97 | 92 |
| block cmp16 merged-GDS sign-off | 1 | 323 | 76 |
| char sky130_fd_sc_hd__maj3_1-tt | 8 | 312 | 64 |
| char af_xnx2_1-ss | 16 | 430 | 61 |
| char sky130_fd_sc_hd__mux2_1-tt | 8 | 511 | 61 |
| independent Liberty bench af_mux2_1 | 33 | 59 | 59 |
| sim af_cmp42_1-ss-001 | 1 | 90 | 59 |
| sim af_cmp42_1-ss-002 | 1 | 67 | 59 |
| char af_xnx2_1-ff | 16 | 396 | 57 |
| char af_xnx2_1-tt | 16 | 929 | 56 |
| sim af_cmp42_1-ss-000 | 1 | 87 | 56 |
| independent Liberty bench af_xnx2_1 | 27 | 55 | 55 |
| char af_mux2_1-ss | 8 | 863 | 54 |
| char af_mux2_1-tt | 8 | 936 | 52 |
| char af_mux2_1-ff | 8 | 413 | 52 |
| kit-neighbour deck af_mux2_1 | 1 | 66 | 46 |
| sim af_cmp42_1-fs-000 | 1 | 213 | 34 |
| sim af_cmp42_1-fs-001 | 1 | 204 | 32 |
| sim af_cmp42_1-fs-002 | 1 | 184 | 31 |
| sim af_cmp42_1-sf-001 | 1 | 115 | 31 |
| sim af_cmp42_1-ff-000 | 1 | 32 | 31 |
| sim af_cmp42_1-tt-001 | 1 | 39 | 31 |
| sim af_cmp42_1-ff-002 | 1 | 87 | 30 |
| sim af_cmp42_1-tt-000 | 1 | 31 | 30 |
| char sky130_fd_sc_hd__xor2_1-tt | 8 | 1381 | 30 |
| sim af_cmp42_1-sf-002 | 1 | 177 | 30 |
| sim af_cmp42_1-ff-001 | 1 | 36 | 30 |
| sim af_cmp42_1-tt-002 | 1 | 31 | 30 |
| char sky130_fd_sc_hd__xnor2_1-tt | 8 | 473 | 29 |
| sim af_cmp42_1-sf-000 | 1 | 85 | 27 |
| refs af_cmp42_1 | 1 | 252 | 13 |
| sim af_mux2_1-ff-000 | 1 | 21 | 12 |
| sim af_mux2_1-fs-000 | 1 | 21 | 10 |
| sim af_mux2_1-sf-000 | 1 | 20 | 10 |
| sim af_mux2_1-tt-000 | 1 | 18 | 10 |
| sim af_mux2_1-ss-000 | 1 | 17 | 9 |
| sim af_xnx2_1-sf-000 | 1 | 7 | 3 |
| sim af_xnx2_1-ff-000 | 1 | 7 | 3 |
| sim af_xnx2_1-fs-000 | 1 | 6 | 3 |
| sim af_xnx2_1-ss-000 | 1 | 6 | 3 |
| sim af_xnx2_1-tt-000 | 1 | 6 | 2 |
| ext af_xnx2_1 | 2 | 4 | 2 |
| kit-pex sky130_fd_sc_hd__fa_1 | 1 | 80 | 1 |
| pex af_cmp42_1 | 1 | 1 | 1 |
| kit-pex sky130_fd_sc_hd__xor3_1 | 1 | 104 | 1 |
| kit-pex sky130_fd_sc_hd__inv_1 | 1 | 160 | 1 |
| kit-pex sky130_fd_sc_hd__mux2_1 | 1 | 37 | 1 |
| kit-pex sky130_fd_sc_hd__buf_1 | 1 | 51 | 1 |
| kit-pex sky130_fd_sc_hd__mux2i_1 | 1 | 55 | 1 |
| pex af_xnx2_1 | 1 | 32 | 1 |
| ext af_mux2_1 | 1 | 2 | 1 |
| kit-pex sky130_fd_sc_hd__xor2_1 | 1 | 182 | 1 |
| kit-pex sky130_fd_sc_hd__xnor2_1 | 1 | 50 | 1 |
| pex af_mux2_1 | 1 | 1 | 1 |
| kit-pex sky130_fd_sc_hd__maj3_1 | 1 | 49 | 1 |
| ext af_cmp42_1 | 1 | 4 | 1 |
| gds af_cmp42_1 | 1 | 0 | 0 |
| gds af_xnx2_1 | 3 | 0 | 0 |
| gds af_mux2_1 | 1 | 0 | 0 |
| pair af_cmp42_1 | 2 | 0 | 0 |
| k x | 17 | 0 | 0 |
| k together | 1 | 1 | 0 |
| k2 y | 1 | 0 | 0 |

What a cell and a block add (core-seconds of this run by owner: a test whose id names one cell or block alone is its own, and a store step named after one, run inside a test of every cell, is moved to it):

| owner | core-s |
|---|---|
| af_xnx2_1 | 431 |
| af_mux2_1 | 395 |
| af_cmp42_1 | 7012 |
| block cmp16 | 2386 |
| block cmp42r | 365 |
| the rest (every cell at once, the kit's, the tools') | 2565 |

An added single-height cell: about 413 core-s (the mean of af_xnx2_1, af_mux2_1); a double-height one about 7012; an added block about 1376. The release (13 single-height and 2 double-height cells, 4 blocks): 27458 core-s, at this run's use of its 8 cores (84%) about 68 minutes.
