# Figures not yet met

The one list of figures the project has set itself and does not meet yet. `.ci/run` prints
it; no release is cut while it holds a row.

| Figure | Target | Now |
|---|---|---|
| af_xnx2_1 worst delay, extracted, tt 1.80 V, paper's bench (extracted kit buf_1 drive and load), against the kit xor2_1 + xnor2_1 pair extracted the same way | <= 1.10x the pair | 1.40x (216.3 ps against 154.5 ps; the hand schematic without parasitics gives 135.4 ps, 0.88x) |
| af_xnx2_1 PDP (the cell's own supply), same bench | <= 0.45x the pair | 0.62x (1.140 fJ against 1.837 fJ) |
| Kit cells' internal power, characterised here against the kit's tt Liberty (single-output cells, load index 3..6, reports/characteriser_vs_kit.md) | every point within 30 % | 152 of 728 points outside: xor2_1 fall_power 28/56, xnor2_1 rise_power 13/56, xnor2_1 fall_power 42/56, mux2_1 fall_power 21/84, xor3_1 fall_power 27/84, maj3_1 fall_power 21/84 (the rise_power tables of xor2_1, mux2_1, xor3_1 and maj3_1 pass). Ours is the mean over side states, the kit's one side state's; near the middle load the net energy is close to zero |
| af_mux2_1 area against the kit mux2_1 | <= 1.00x (11.26 um², 9 sites) | 1.22x (13.76 um², 11 sites). The transmission-gate form the sweep chose (least PDP) needs its select inverter between the two gates so S and SN reach their split poly without met1 (4 diffusion chains, 3 breaks), and the relaxed rules (li.3 0.19, poly.2 0.24) set its pad columns: the output gate's pad +0.13 um, the inverter's +0.11, R1 +0.07 |
| Characteriser settling guess (`char.settle_guess`) tests | the worst event in both orders, and the 64 ns cap | tests/test_liberty.py plants the one slow event and output at event 17's CARRY only (the greatest over events is not tested with the slow one first and last), and no test plants a guess past the 64 ns cap |
| CI at the release (15 cells: 13 single-height and 2 double-height; 4 blocks), projected from today's per-cell and per-block costs (`reports/ci_cost.md`, Summary) | <= 60 min on 2 cores, <= 20 min on 8 | about 108 min on 2 cores and 32 to 38 on 8 (12,100 to 14,300 core-s at 93 % and 79 to 80 % use of the cores). Earlier CI met both targets: clean-ci of 6e39925 under `taskset -c 0,1` 3,134 s, of 52b1cd4 and cbefaf5 under `taskset -c 0-7` 942 s and 1,101 s, the machine otherwise idle, empty HOME (today's: the row below). Each single-height cell adds about 170 to 196 core-s, a double-height cell like af_cmp42_1 about 3,100 to 3,700 (its five-input characterisation at three corners is 1,390, its independent Liberty bench 761, on the 2-core run), a block about 680 to 810. The slice's characterisation (the row below) and its independent checks set most of it |
| CI today, clean-ci on 8 cores and on 2 (`python -m afslice.qa.cicost --cpus 0-7 -- env HOME=$(mktemp -d) bash ../shared/tools/clean-ci`, `reports/ci_cost.md`, Summary) | <= 20 min on 8 cores, <= 60 on 2 | 33 min on 8 (2,004 s, 13,458 core-s, exit 0, 1,892 passed) for 42c23bf on 19 December 2026, on a machine about 1.8x slower per core-second than cbefaf5's run: the test files the own deck did not touch took 1.68 to 1.87 times their core-seconds. The own deck adds about 400 core-s at the earlier speed (about 5 %), so the same suite at that speed projects to about 1,160 s on 8 cores and 3,350 s on 2. On the slow machine the 2-core run is past the 60-minute limit: clean-ci of e953af0 under `taskset -c 0,1` (by cicost) had run about 300 of 1,892 tests (the costliest first) after 4,760 s and was stopped there, so it gave no total |
| af_cmp42_1 characterisation at one corner (`make bench-char`: ngspice core-seconds, 7 x 7 tables and power, pin capacitances, leakage) | <= 300 core-s a corner | 468 at tt, 462 at ss, 480 at ff, the middle of three runs (443 to 581 at tt, 461 to 571 at ss, 474 to 538 at ff: `afslice bench-char af_cmp42_1` under `taskset -c 4,5` on this 8-core machine with other runs on its other cores, 18 December 2026; the same code before the change below gave 489 to 546, 526 to 544 and 536 to 620; an earlier session measured 716, 727 and 843 on a busier machine). What was cut: the pin capacitances come from the centre table run (its middle-load copy, charge integrators on the inputs: within 0.35 % of the separate run at tt, ss and ff), so that run (24 to 26 core-s a corner) is gone; earlier the leakage (an .op per state on one copy: 53 core-s to 0.5) and the settling reruns at ss. Why 300 is out of reach at this accuracy (measured on the characteriser's own decks at tt and ss, every per-event figure kept): the 49 table runs are nearly all of it, and each walks all 160 events of the five inputs, because the power tables are means over every event of the related pin that switches the output (SUM switches in all 160): a mean over one event fewer breaks the regeneration allowance (1 % or 0.05 fJ) in 19 to 76 % of entries; the worst side state of a delay or transition table moves across the 7 x 7 grid in 81 of 84 table kinds, so keeping only the events worst at the grid's corners and centre misses the true worst by up to 85 ps (SUM from X1, falling) and leaves ss 1.5x past the allowance; even a perfect choice of events would leave 0.57x the time. An event takes 140 to 210 ngspice time points on 50 transistors; looser step control breaks the independent bench's 3 % on transitions (trtol 0.02: 2.1 % off at the smallest load, 0.05: 5.8 %), seven loads in one deck cost 2x seven decks, gear, KLU and HSPICE mode gave nothing. So CI gets faster by running the 49 table runs on every core given and never twice (`reports/ci_cost.md`), not by simulating less |
| af_cmp42_1 worst delay, the hand schematic with estimated parasitics, five-input bench (992 transitions, extracted kit buf_1 drive and load), tt 1.80 V, against (A) the flow's synthesis of the slice (2 kit fa_1 + 8 inv_1, extracted) | <= 0.65x (A) | 0.68x (785.9 ps against 1160.5 ps). The worst arc is SUM on 01011 -> 10001: X1 and X2 swap, X12 glitches and the XOR4 mux's select with it. The sizing chose the least energy x delay: on its ranking walk the fastest point listed takes 724.2 ps against the chosen point's 782.1 ps, for 8 % more energy (reports/af_cmp42_1_sizing.md) |
| af_cmp42_1 energy per transition (own + drawn from the drivers), same bench | <= 0.75x (A) | 0.90x (108.4 fJ against 120.1 fJ). The slice's own energy is 0.60x (65.1 against 109.1 fJ), but its inputs feed pass devices: the drivers give 43.3 fJ against (A)'s 11.0 fJ, whose inputs see one inverter each |
| af_cmp42_1 drawn worst delay, extracted (Magic, parasitic C), five-input bench (992 transitions, extracted kit buf_1 drive and load), tt 1.80 V, against (A) the flow's synthesis | <= 0.75x (A) | 0.77x (891.7 ps against 1160.5 ps; at ss 0.76x, 1519.0 against 2008.7 ps). The worst arc is CARRY on 01100 -> 00101 from CIN. The schematic with the sizing's parasitic estimate takes 785.9 ps: the layout adds 13 %, mostly on X12, X12N, XOR4 and XNOR4, which run on met1 lanes and cross the middle rail on met2 columns to reach stages in the other row |
| af_cmp42_1 drawn energy per transition (own + drawn from the drivers), same bench | <= 0.85x (A) | 0.98x (117.8 fJ against 120.1 fJ). Its own supply takes 72.2 fJ, 0.66x (A)'s 109.1 fJ; its inputs feed pass devices, and the drivers give 45.6 fJ against (A)'s 11.0 fJ |
| af_cmp42_1 drawn area | <= 1.00x (A) (70.07 um²) | 1.21x (85.08 um², 34 sites x 2 rows). The six stages are the library's own drawn stages placed edge to edge (32 sites; the XOR-XNOR stages and the muxes with an output inverter 11 sites each), and the slice's own well taps take two more |

## The mission not built yet

| Cell, row or fault | What it is |
|---|---|
| 8-slice macro | af_cmp42_1 tiled eight times with its own LEF, beside a Yosys/OpenROAD build of the same RTL |
| af_xnx2_2 | the XOR-XNOR cell at the second drive |
| af_xor2_1 | single-output XOR, drive 1 |
| af_xor2_2 | single-output XOR, drive 2 |
| af_xnor2_1 | single-output XNOR, drive 1 |
| af_xnor2_2 | single-output XNOR, drive 2 |
| af_mux2_2 | the mux at the second drive |
| af_mux2i_1 | the inverting mux |
| af_ha_1 | half adder |
| af_fa_1 | full adder, drive 1 |
| af_fa_2 | full adder, drive 2 |
| af_cmp42_2 | the slice at the second drive |
| Study cell af_xnxs_tg | the paper's rival XOR-XNOR of two transmission gates and three inverters, drawn and benched beside af_xnx2_1 |
| Study cell af_xnxs_cc | the paper's rival ten-transistor XOR-XNOR with cross-coupled PMOS, drawn and benched beside af_xnx2_1 |
| Study cell af_xnxs_8t | the paper's rival eight-transistor XOR-XNOR with a single inverter, drawn and benched beside af_xnx2_1 |
| Supply sweep | every cell from 0.6 to 1.2 V (reports/supply_sweep.md) |
| Remaining corners | the library's Liberty at every corner of the kit's sky130_fd_sc_hd beyond tt, ss and ff |
| Broken cout-to-cin abutment fault | a damaged 8-slice macro whose one slice's COUT no longer reaches the next slice's CIN, caught by the macro's checks (the slice pair's is caught by the sign-off: qa/damage.py) |
