# Figures not yet met

The one list of figures the project has set itself and does not meet yet. `.ci/run` prints
it; no release is cut while it holds a row.

| Figure | Target | Now | Issue |
|---|---|---|---|
| af_xnx2_1 worst delay, extracted, tt 1.80 V, paper's bench (extracted kit buf_1 drive and load), against the kit xor2_1 + xnor2_1 pair extracted the same way | <= 1.10x the pair | 1.40x (216.3 ps against 154.5 ps; the hand schematic without parasitics gives 135.4 ps, 0.88x) | 5 |
| af_xnx2_1 PDP (the cell's own supply), same bench | <= 0.45x the pair | 0.62x (1.140 fJ against 1.837 fJ) | 5 |
| Kit cells' internal power, characterised here against the kit's tt Liberty (single-output cells, load index 3..6, reports/characteriser_vs_kit.md) | every point within 30 % | 104 of 392 points outside: xor2_1 fall_power 28/56, xnor2_1 rise_power 13/56, xnor2_1 fall_power 42/56, mux2_1 fall_power 21/84 (the rise_power tables of xor2_1 and of mux2_1 pass). Ours is the mean over side states, the kit's one side state's; near the middle load the net energy is close to zero | 6 |
| af_mux2_1 area against the kit mux2_1 | <= 1.00x (11.26 um², 9 sites) | 1.22x (13.76 um², 11 sites). The transmission-gate form the sweep chose (least PDP) needs its select inverter between the two gates so S and SN reach their split poly without met1 (4 diffusion chains, 3 breaks), and the relaxed rules (li.3 0.19, poly.2 0.24) set its pad columns: the output gate's pad +0.13 um, the inverter's +0.11, R1 +0.07 | 7 |
