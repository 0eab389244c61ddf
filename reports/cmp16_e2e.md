# cmp16: the library's timing and power end to end

OpenSTA with the Liberty files and the routed block's parasitics (OpenRCX with the kit's rules for the corner) against ngspice on Magic's flat extraction of the same routed GDS with parasitic C (kit cells from their layout, the library's from theirs, every side load in place). Written by `make e2e` (afslice.e2e); the gates and their tests are in docs/gates.md.

## Slack at the specification's corners (derates on)

| Corner | Liberty | RC | Setup slack (ns) | Hold slack (ns) |
|---|---|---|---|---|
| tt | tt_025C_1v80 | nom | +3.700 | +0.607 |
| ss | ss_100C_1v60 | max | +0.603 | +1.179 |
| ff | ff_n40C_1v95 | min | +5.044 | +0.409 |

## Register-to-register paths through the library's cells (derates off)

The 3 worst paths OpenSTA lists at tt that a vector exercises, each timed at tt and ss: from the launch clock edge at the clock port to the capture flop's D (50 % to 50 %). 3 worse paths were passed over: no port vector makes them switch as OpenSTA times them (docs/gates.md, exercise()). Limit: STA / ngspice within 1 +- 0.10.

| Path | From | To | Corner | OpenSTA (ns) | ngspice (ns) | STA / ngspice |
|---|---|---|---|---|---|---|
| 1 | a_q[0]$_DFF_PN0_ | lt$_DFF_PN0_ | tt | 4.3182 | 4.5708 | 0.945 |
| 1 | a_q[0]$_DFF_PN0_ | lt$_DFF_PN0_ | ss | 7.3289 | 7.6058 | 0.964 |
| 2 | b_q[0]$_DFF_PN0_ | lt$_DFF_PN0_ | tt | 4.2944 | 4.5881 | 0.936 |
| 2 | b_q[0]$_DFF_PN0_ | lt$_DFF_PN0_ | ss | 7.3338 | 7.6387 | 0.960 |
| 3 | b_q[1]$_DFF_PN0_ | lt$_DFF_PN0_ | tt | 4.2441 | 4.5696 | 0.929 |
| 3 | b_q[1]$_DFF_PN0_ | lt$_DFF_PN0_ | ss | 7.2669 | 7.5962 | 0.957 |

Path 1 at tt, net by net (arrival after the launch edge, ns):

| Net | OpenSTA | ngspice |
|---|---|---|
| a_q[0] | 0.7937 | 0.7673 |
| x[0] | 0.9421 | 0.9736 |
| g[1] | 1.1839 | 1.3171 |
| g[2] | 1.3795 | 1.5235 |
| g[3] | 1.5785 | 1.7303 |
| g[4] | 1.7688 | 1.9182 |
| g[5] | 1.9586 | 2.1090 |
| g[6] | 2.1471 | 2.3009 |
| g[7] | 2.3400 | 2.5033 |
| g[8] | 2.5392 | 2.7179 |
| g[9] | 2.7302 | 2.9105 |
| g[10] | 2.9380 | 3.1256 |
| g[11] | 3.1415 | 3.3361 |
| g[12] | 3.3436 | 3.5461 |
| g[13] | 3.5701 | 3.7796 |
| g[14] | 3.7848 | 3.9969 |
| g[15] | 3.9775 | 4.1926 |
| g[16] | 4.1643 | 4.4032 |
| _05_ | 4.2188 | 4.4633 |
| _00_ | 4.3181 | 4.5708 |

## Power at tt

16 clock cycles of seeded random data (seed 20261217) after the pipeline is filled; OpenSTA's report_power with the activity of the routed netlist simulated in Icarus on the same vectors, against the energy ngspice's supply delivers over the same cycles. The library's cells: in ngspice, the current through their own supply connections. Limit: total STA / ngspice within 1 +- 0.15.

| | OpenSTA (uW) | ngspice (uW) | STA / ngspice |
|---|---|---|---|
| block | 477.8 | 546.0 | 0.875 |
| library's cells | 38.1 (8.0%) | 44.8 (8.2%) | 0.850 |
