# cmp16: the library's timing and power end to end

OpenSTA with the Liberty files and the routed block's parasitics (OpenRCX with the kit's rules for the corner) against ngspice on Magic's flat extraction of the same routed GDS with parasitic C (kit cells from their layout, the library's from theirs, every side load in place). Written by `make e2e` (afslice.e2e); the gates and their tests are in docs/gates.md.

## Slack at the specification's corners (derates on)

| Corner | Liberty | RC | Setup slack (ns) | Hold slack (ns) |
|---|---|---|---|---|
| tt | tt_025C_1v80 | nom | +3.692 | +0.619 |
| ss | ss_100C_1v60 | max | +0.596 | +1.185 |
| ff | ff_n40C_1v95 | min | +5.040 | +0.417 |

## Register-to-register paths through the library's cells (derates off)

The 3 worst paths OpenSTA lists at tt that a vector exercises, each timed at tt and ss: from the launch clock edge at the clock port to the capture flop's D (50 % to 50 %). 2 worse paths were passed over: no port vector makes them switch as OpenSTA times them (docs/gates.md, exercise()). Limit: STA / ngspice within 1 +- 0.10.

| Path | From | To | Corner | OpenSTA (ns) | ngspice (ns) | STA / ngspice |
|---|---|---|---|---|---|---|
| 1 | a_q[0]$_DFF_PN0_ | lt$_DFF_PN0_ | tt | 4.3322 | 4.5568 | 0.951 |
| 1 | a_q[0]$_DFF_PN0_ | lt$_DFF_PN0_ | ss | 7.3457 | 7.5768 | 0.969 |
| 2 | b_q[0]$_DFF_PN0_ | lt$_DFF_PN0_ | tt | 4.2943 | 4.5509 | 0.944 |
| 2 | b_q[0]$_DFF_PN0_ | lt$_DFF_PN0_ | ss | 7.3239 | 7.5734 | 0.967 |
| 3 | b_q[1]$_DFF_PN0_ | lt$_DFF_PN0_ | tt | 4.2562 | 4.4936 | 0.947 |
| 3 | b_q[1]$_DFF_PN0_ | lt$_DFF_PN0_ | ss | 7.2808 | 7.4693 | 0.975 |

Path 1 at tt, net by net (arrival after the launch edge, ns):

| Net | OpenSTA | ngspice |
|---|---|---|
| a_q[0] | 0.8015 | 0.7787 |
| x[0] | 0.9500 | 0.9931 |
| g[1] | 1.1893 | 1.3293 |
| g[2] | 1.4010 | 1.5498 |
| g[3] | 1.6098 | 1.7604 |
| g[4] | 1.8075 | 1.9658 |
| g[5] | 1.9999 | 2.1645 |
| g[6] | 2.1890 | 2.3539 |
| g[7] | 2.3768 | 2.5424 |
| g[8] | 2.5673 | 2.7324 |
| g[9] | 2.7552 | 2.9182 |
| g[10] | 2.9552 | 3.1240 |
| g[11] | 3.1530 | 3.3262 |
| g[12] | 3.3914 | 3.5670 |
| g[13] | 3.6109 | 3.7862 |
| g[14] | 3.8084 | 3.9856 |
| g[15] | 4.0015 | 4.1870 |
| g[16] | 4.1865 | 4.3965 |
| _05_ | 4.2341 | 4.4501 |
| _00_ | 4.3321 | 4.5568 |

## Power at tt

16 clock cycles of seeded random data (seed 20261217) after the pipeline is filled; OpenSTA's report_power with the activity of the routed netlist simulated in Icarus on the same vectors, against the energy ngspice's supply delivers over the same cycles. The library's cells: in ngspice, the current through their own supply connections. Limit: total STA / ngspice within 1 +- 0.15.

| | OpenSTA (uW) | ngspice (uW) | STA / ngspice |
|---|---|---|---|
| block | 478.1 | 544.3 | 0.878 |
| library's cells | 38.0 (7.9%) | 44.4 (8.1%) | 0.856 |
