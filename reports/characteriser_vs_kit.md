# Our characteriser against the kit's tt Liberty

Written by `afslice kitchar` (`make kitchar`): the kit cells below, Magic-extracted from the kit GDS with parasitic C (our recipe), characterised at tt_025C_1v80 by our characteriser (docs/liberty.md), against sky130_fd_sc_hd__tt_025C_1v80.lib.

Internal power: ours is the mean over an arc's side states. The kit's table holds one side state's events (for xor2_1 and xnor2_1, those with the other input at 1), so where the side states differ (an output fall that charges an internal node from the supply in one state and not in the other) the two disagree by that energy; around the middle load, where 1/2 C V^2 nearly cancels what the supply delivers, that is more than 30 %. UNMET.md lists the tables.

Ours: `build/kitchar/kit_tt.lib`; kit: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`; cells: sky130_fd_sc_hd__xor2_1, sky130_fd_sc_hd__xnor2_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__fa_1, sky130_fd_sc_hd__xor3_1, sky130_fd_sc_hd__maj3_1. Checked: library units and thresholds; pins; functions (truth tables); the (output, related_pin, timing_sense) arcs; index_1/index_2 of every compared table (relative 1e-05); every table point. Ratios are kit/ours.

Gates, on ours/kit: every timing point |ours/kit - 1| <= 0.3; every timing table |median(ours/kit) - 1| <= 0.25; output internal power of cells with one output, load index 3..6: |ours/kit - 1| <= 0.3 (power rows show those loads only). The worst point is the one farthest out by |ours/kit - 1|.

**Verdict: FAIL** (152 failures)

| cell | table | points | median kit/ours | worst kit/ours (where) | worst table median kit/ours | gates | verdict |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__xor2_1 | cell_rise | 196 | 0.916 | 0.852 (A->X positive_unate [6][0]) | 0.902 (A->X positive_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__xor2_1 | cell_fall | 196 | 0.932 | 0.785 (B->X negative_unate [6][0]) | 0.910 (B->X negative_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__xor2_1 | rise_transition | 196 | 0.896 | 0.886 (B->X positive_unate [1][6]) | 0.892 (B->X positive_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__xor2_1 | fall_transition | 196 | 0.950 | 0.885 (B->X negative_unate [1][0]) | 0.900 (A->X negative_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__xor2_1 | rise_power | 56 | 1.088 | 1.257 (A->X [5][3]) | - | power pass | pass |
| sky130_fd_sc_hd__xor2_1 | fall_power | 56 | 1.171 | -5.960 (B->X [6][3]) | - | power FAIL | FAIL |
| sky130_fd_sc_hd__xnor2_1 | cell_rise | 196 | 0.985 | 0.932 (A->Y positive_unate [6][0]) | 0.978 (B->Y negative_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__xnor2_1 | cell_fall | 196 | 1.006 | 1.323 (B->Y negative_unate [6][0]) | 1.024 (B->Y negative_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__xnor2_1 | rise_transition | 196 | 0.977 | 0.933 (A->Y negative_unate [3][0]) | 0.966 (A->Y negative_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__xnor2_1 | fall_transition | 196 | 0.996 | 0.938 (B->Y negative_unate [0][0]) | 0.969 (B->Y negative_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__xnor2_1 | rise_power | 56 | 0.877 | 0.671 (A->Y [4][3]) | - | power FAIL | FAIL |
| sky130_fd_sc_hd__xnor2_1 | fall_power | 56 | 0.731 | 0.016 (B->Y [6][4]) | - | power FAIL | FAIL |
| sky130_fd_sc_hd__mux2_1 | cell_rise | 196 | 0.879 | 0.819 (S->X positive_unate [1][6]) | 0.871 (A0->X positive_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__mux2_1 | cell_fall | 196 | 0.979 | 0.942 (A0->X positive_unate [0][0]) | 0.969 (A0->X positive_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__mux2_1 | rise_transition | 196 | 0.819 | 0.810 (S->X negative_unate [0][3]) | 0.815 (S->X negative_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__mux2_1 | fall_transition | 196 | 0.952 | 0.875 (A0->X positive_unate [6][3]) | 0.928 (A0->X positive_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__mux2_1 | rise_power | 84 | 0.999 | 0.811 (S->X [6][3]) | - | power pass | pass |
| sky130_fd_sc_hd__mux2_1 | fall_power | 84 | 1.029 | -0.117 (S->X [6][3]) | - | power FAIL | FAIL |
| sky130_fd_sc_hd__fa_1 | cell_rise | 441 | 0.902 | 0.845 (CIN->SUM positive_unate [6][0]) | 0.886 (CIN->SUM positive_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__fa_1 | cell_fall | 441 | 0.960 | 0.911 (B->SUM positive_unate [0][0]) | 0.938 (B->COUT positive_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__fa_1 | rise_transition | 441 | 0.902 | 0.849 (CIN->SUM positive_unate [0][0]) | 0.894 (A->COUT positive_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__fa_1 | fall_transition | 441 | 0.937 | 0.853 (A->SUM positive_unate [5][0]) | 0.904 (CIN->COUT positive_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__xor3_1 | cell_rise | 294 | 0.993 | 1.216 (C->X positive_unate [6][0]) | 1.051 (C->X positive_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__xor3_1 | cell_fall | 294 | 1.032 | 1.180 (B->X negative_unate [6][0]) | 1.066 (B->X negative_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__xor3_1 | rise_transition | 294 | 0.951 | 0.925 (C->X positive_unate [6][6]) | 0.941 (A->X positive_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__xor3_1 | fall_transition | 294 | 1.035 | 0.844 (A->X positive_unate [6][1]) | 1.056 (C->X positive_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__xor3_1 | rise_power | 84 | 1.042 | 1.304 (C->X [5][3]) | - | power pass | pass |
| sky130_fd_sc_hd__xor3_1 | fall_power | 84 | 1.017 | 0.006 (C->X [0][3]) | - | power FAIL | FAIL |
| sky130_fd_sc_hd__maj3_1 | cell_rise | 147 | 0.960 | 0.913 (B->X positive_unate [2][6]) | 0.939 (B->X positive_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__maj3_1 | cell_fall | 147 | 0.974 | 0.927 (C->X positive_unate [0][0]) | 0.939 (C->X positive_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__maj3_1 | rise_transition | 147 | 0.900 | 0.843 (C->X positive_unate [3][0]) | 0.893 (C->X positive_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__maj3_1 | fall_transition | 147 | 0.944 | 0.864 (C->X positive_unate [5][3]) | 0.935 (C->X positive_unate) | point pass, median pass | pass |
| sky130_fd_sc_hd__maj3_1 | rise_power | 84 | 1.062 | 1.282 (C->X [6][3]) | - | power pass | pass |
| sky130_fd_sc_hd__maj3_1 | fall_power | 84 | 1.031 | -0.123 (B->X [0][3]) | - | power FAIL | FAIL |

Reported, not gated (the kit's leakage disagrees with simulation by factors of 3 to 10):

| cell | quantity | points | median kit/ours | worst kit/ours (where) | note |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__xor2_1 | capacitance | 4 | 0.990 | 0.951 (B fall) | - |
| sky130_fd_sc_hd__xor2_1 | leakage | 4 | 2.068 | 3.057 (!A&!B) | cell_leakage_power kit/ours 1.77 |
| sky130_fd_sc_hd__xnor2_1 | capacitance | 4 | 0.997 | 0.957 (A fall) | - |
| sky130_fd_sc_hd__xnor2_1 | leakage | 4 | 0.634 | 0.459 (!A&B) | cell_leakage_power kit/ours 0.568 |
| sky130_fd_sc_hd__mux2_1 | capacitance | 6 | 0.846 | 0.799 (S fall) | - |
| sky130_fd_sc_hd__mux2_1 | leakage | 8 | 0.628 | 0.102 (A0&A1&S) | cell_leakage_power kit/ours 0.608 |
| sky130_fd_sc_hd__fa_1 | rise_power | 168 | 0.824 | 0.320 (B->COUT [5][3]) | 2 outputs: not gated |
| sky130_fd_sc_hd__fa_1 | fall_power | 168 | 0.778 | 0.121 (CIN->SUM [1][4]) | 2 outputs: not gated |
| sky130_fd_sc_hd__fa_1 | capacitance | 6 | 0.907 | 0.868 (A fall) | - |
| sky130_fd_sc_hd__fa_1 | leakage | 8 | 1.018 | 0.125 (A&B&CIN) | cell_leakage_power kit/ours 0.839 |
| sky130_fd_sc_hd__xor3_1 | capacitance | 6 | 0.877 | 0.795 (C fall) | - |
| sky130_fd_sc_hd__xor3_1 | leakage | 8 | 0.968 | 0.565 (A&!B&!C) | cell_leakage_power kit/ours 0.98 |
| sky130_fd_sc_hd__maj3_1 | capacitance | 6 | 0.894 | 0.804 (B fall) | - |
| sky130_fd_sc_hd__maj3_1 | leakage | 8 | 0.573 | 0.039 (A&B&C) | cell_leakage_power kit/ours 0.342 |

## Failures (152)

- sky130_fd_sc_hd__xor2_1 fall_power A->X [0][3]: ours/kit -0.0767 beyond 1 +- 0.3 (ours 0.000858702, kit -0.0111889)
- sky130_fd_sc_hd__xor2_1 fall_power A->X [0][4]: ours/kit 0.5070 beyond 1 +- 0.3 (ours -0.0123124, kit -0.0242864)
- sky130_fd_sc_hd__xor2_1 fall_power A->X [1][3]: ours/kit -0.0548 beyond 1 +- 0.3 (ours 0.000624777, kit -0.0114026)
- sky130_fd_sc_hd__xor2_1 fall_power A->X [1][4]: ours/kit 0.5121 beyond 1 +- 0.3 (ours -0.0125451, kit -0.0244974)
- sky130_fd_sc_hd__xor2_1 fall_power A->X [2][3]: ours/kit -0.0376 beyond 1 +- 0.3 (ours 0.00043482, kit -0.0115757)
- sky130_fd_sc_hd__xor2_1 fall_power A->X [2][4]: ours/kit 0.5155 beyond 1 +- 0.3 (ours -0.0127262, kit -0.0246865)
- sky130_fd_sc_hd__xor2_1 fall_power A->X [3][3]: ours/kit -0.0237 beyond 1 +- 0.3 (ours 0.00027813, kit -0.0117203)
- sky130_fd_sc_hd__xor2_1 fall_power A->X [3][4]: ours/kit 0.5183 beyond 1 +- 0.3 (ours -0.0128529, kit -0.0247961)
- sky130_fd_sc_hd__xor2_1 fall_power A->X [4][3]: ours/kit -0.0113 beyond 1 +- 0.3 (ours 0.000133199, kit -0.0118212)
- sky130_fd_sc_hd__xor2_1 fall_power A->X [4][4]: ours/kit 0.5211 beyond 1 +- 0.3 (ours -0.0129465, kit -0.0248442)
- sky130_fd_sc_hd__xor2_1 fall_power A->X [5][3]: ours/kit -0.0041 beyond 1 +- 0.3 (ours 4.79871e-05, kit -0.0116805)
- sky130_fd_sc_hd__xor2_1 fall_power A->X [5][4]: ours/kit 0.5210 beyond 1 +- 0.3 (ours -0.0130117, kit -0.0249758)
- sky130_fd_sc_hd__xor2_1 fall_power A->X [6][3]: ours/kit -0.0420 beyond 1 +- 0.3 (ours 0.000461467, kit -0.0109934)
- sky130_fd_sc_hd__xor2_1 fall_power A->X [6][4]: ours/kit 0.5199 beyond 1 +- 0.3 (ours -0.0126695, kit -0.024367)
- sky130_fd_sc_hd__xor2_1 fall_power B->X [0][3]: ours/kit -0.1077 beyond 1 +- 0.3 (ours 0.00104174, kit -0.009674)
- sky130_fd_sc_hd__xor2_1 fall_power B->X [0][4]: ours/kit 0.5353 beyond 1 +- 0.3 (ours -0.0122, kit -0.0227899)
- sky130_fd_sc_hd__xor2_1 fall_power B->X [1][3]: ours/kit -0.0850 beyond 1 +- 0.3 (ours 0.000831406, kit -0.0097795)
- sky130_fd_sc_hd__xor2_1 fall_power B->X [1][4]: ours/kit 0.5425 beyond 1 +- 0.3 (ours -0.0124035, kit -0.0228634)
- sky130_fd_sc_hd__xor2_1 fall_power B->X [2][3]: ours/kit -0.0641 beyond 1 +- 0.3 (ours 0.000636152, kit -0.0099259)
- sky130_fd_sc_hd__xor2_1 fall_power B->X [2][4]: ours/kit 0.5468 beyond 1 +- 0.3 (ours -0.0125799, kit -0.023008)
- sky130_fd_sc_hd__xor2_1 fall_power B->X [3][3]: ours/kit -0.0473 beyond 1 +- 0.3 (ours 0.000475726, kit -0.0100603)
- sky130_fd_sc_hd__xor2_1 fall_power B->X [3][4]: ours/kit 0.5488 beyond 1 +- 0.3 (ours -0.0126924, kit -0.0231291)
- sky130_fd_sc_hd__xor2_1 fall_power B->X [4][3]: ours/kit -0.0368 beyond 1 +- 0.3 (ours 0.000373635, kit -0.0101648)
- sky130_fd_sc_hd__xor2_1 fall_power B->X [4][4]: ours/kit 0.5483 beyond 1 +- 0.3 (ours -0.0127244, kit -0.0232061)
- sky130_fd_sc_hd__xor2_1 fall_power B->X [5][3]: ours/kit -0.0536 beyond 1 +- 0.3 (ours 0.000510682, kit -0.009522)
- sky130_fd_sc_hd__xor2_1 fall_power B->X [5][4]: ours/kit 0.5481 beyond 1 +- 0.3 (ours -0.012579, kit -0.0229492)
- sky130_fd_sc_hd__xor2_1 fall_power B->X [6][3]: ours/kit -0.1678 beyond 1 +- 0.3 (ours 0.00139499, kit -0.0083136)
- sky130_fd_sc_hd__xor2_1 fall_power B->X [6][4]: ours/kit 0.5452 beyond 1 +- 0.3 (ours -0.0118074, kit -0.0216575)
- sky130_fd_sc_hd__xnor2_1 rise_power A->Y [0][3]: ours/kit 1.4325 beyond 1 +- 0.3 (ours 0.0196087, kit 0.0136885)
- sky130_fd_sc_hd__xnor2_1 rise_power A->Y [1][3]: ours/kit 1.4423 beyond 1 +- 0.3 (ours 0.0194606, kit 0.0134927)
- sky130_fd_sc_hd__xnor2_1 rise_power A->Y [2][3]: ours/kit 1.4580 beyond 1 +- 0.3 (ours 0.019251, kit 0.0132036)
- sky130_fd_sc_hd__xnor2_1 rise_power A->Y [3][3]: ours/kit 1.4766 beyond 1 +- 0.3 (ours 0.0190163, kit 0.0128788)
- sky130_fd_sc_hd__xnor2_1 rise_power A->Y [4][3]: ours/kit 1.4910 beyond 1 +- 0.3 (ours 0.0188077, kit 0.0126143)
- sky130_fd_sc_hd__xnor2_1 rise_power A->Y [5][3]: ours/kit 1.4521 beyond 1 +- 0.3 (ours 0.0187468, kit 0.0129104)
- sky130_fd_sc_hd__xnor2_1 rise_power A->Y [6][3]: ours/kit 1.3930 beyond 1 +- 0.3 (ours 0.0192737, kit 0.0138364)
- sky130_fd_sc_hd__xnor2_1 rise_power B->Y [0][3]: ours/kit 1.3280 beyond 1 +- 0.3 (ours 0.0202272, kit 0.015231)
- sky130_fd_sc_hd__xnor2_1 rise_power B->Y [1][3]: ours/kit 1.3375 beyond 1 +- 0.3 (ours 0.0200427, kit 0.0149857)
- sky130_fd_sc_hd__xnor2_1 rise_power B->Y [2][3]: ours/kit 1.3558 beyond 1 +- 0.3 (ours 0.0197525, kit 0.014569)
- sky130_fd_sc_hd__xnor2_1 rise_power B->Y [3][3]: ours/kit 1.3771 beyond 1 +- 0.3 (ours 0.0194347, kit 0.0141126)
- sky130_fd_sc_hd__xnor2_1 rise_power B->Y [4][3]: ours/kit 1.3781 beyond 1 +- 0.3 (ours 0.019255, kit 0.0139722)
- ... and 112 more
