# af_xnx2_1 — dual-output XOR/XNOR, drive 1

The full-swing XOR-XNOR cell of Amini Valashani & Mirzakuchaki (2016), Fig. 3: one input
inverter shared by a 5-transistor XOR and a 5-transistor XNOR, plus a PMOS/NMOS feedback
pair (MPF gate X, MNF gate XN) that restores the weak level at AB=00 (XOR) and AB=11 (XNOR).
Both outputs come out at the same time, which is what a 4:2 compressor's multiplexer
selects want.

## Function

| A | B | X = A ^ B | XN = !(A ^ B) |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |

## Pins

| Pin | Direction | Layer | Note |
|---|---|---|---|
| A | input | li1 (+ one met1 lane) | drives gates and, through pass transistors, X/XN |
| B | input | li1 | drives the inverter, gates and pass transistors |
| X | output | li1 (+ one met1 lane) | XOR |
| XN | output | li1 (+ one met1 lane) | XNOR |
| VPWR, VGND | power | met1 rails | 0.48 um, kit-compatible |
| VPB, VNB | body | nwell / pwell | |

A and B feed pass transistors: the charge an input delivers grows with the load on X/XN,
so drive A and B from a real gate, not a weak net.

Their pin capacitance in the Liberty files is therefore the charge the input's driver
delivers (rise) or takes back (fall) over an input event, divided by the supply, with both
X and XN at the table's middle load, the worst over the other input's state. That load
stands for an output wired in a block, with routing and fanout of a few femtofarads:

| Corner | Middle load on X and XN | A capacitance (rise / fall) | B capacitance (rise / fall) |
|---|---|---|---|
| tt 25 C 1.80 V | 6.20 fF | 14.57 fF (13.36 / 15.79) | 16.00 fF (15.76 / 16.25) |
| ss 100 C 1.60 V | 8.99 fF | 17.35 fF (16.43 / 18.28) | 18.91 fF (18.80 / 19.02) |
| ff -40 C 1.95 V | 7.29 fF | 15.62 fF (13.67 / 17.58) | 17.19 fF (16.66 / 17.72) |

Taken with the outputs at the smallest table load (0.5 fF), the figure would leave out
most of the output charge the input's driver passes through the cell, and a tool given it
would undercount the driver's load (its delay) and the energy it delivers into A and B.
The independent Liberty bench re-simulates every figure of this table.

In a routed block (the comparator of the project's flow, reports/cmp16_e2e.md) OpenSTA with
these figures stays within 10 % of ngspice on the extracted block, but early: 5-7 % at tt
on the paths through this cell. The timing arcs are characterised from ideal input ramps,
while in a block the input's driver (there a kit dfrtp_1) also drives X and XN through the
pass transistors, so they switch slower than the tables say, and the next stage's delay
carries it: an af_mux2_1's S-to-X delay after this cell is 0.24 ns in STA and 0.34 ns
simulated. Until the arcs are characterised with a real driver, time paths through this
cell with that margin. With the capacitance above, the block's power in OpenSTA came to
0.875 of the simulated (0.84 with the smallest-load capacitance); the rest is mostly the
kit's own cells: with the data held and only the clock switching, the kit's flip-flops and
clock buffers came to 0.91 and 0.87 of their simulated power.

## Figures

| Figure | Value |
|---|---|
| Size | 11 sites x 1 row: 5.06 x 2.72 um = 13.7632 um² |
| Transistors | 10, L = 0.15: nfet_01v8 NI 0.42, N0 0.42, N1 0.47, N2 0.47, NF 0.42; pfet_01v8_hvt PI 0.825, P0 0.63, P1 0.825, P2 0.775, PF 0.42 (W in um) |
| Swing margin | 50 mV |
| Corners signed off | tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V, sf 25 C 1.80 V, fs 25 C 1.80 V |

Swing margin: at every settled state of the 12-transition bench, at every signed-off
corner, each output sits within this many millivolts of its rail (extracted netlist with
parasitic capacitance, kit buf_1 drive and load). `afslice signoff af_xnx2_1` checks it.

Delay, power and PDP beside the kit's xor2_1 and xnor2_1: reports/af_xnx2_1.md.

Timing, power and leakage for STA and power tools: views/lib/afslice__tt_025C_1v80.lib,
afslice__ss_100C_1v60.lib and afslice__ff_n40C_1v95.lib (7 x 7 tables on the kit xor2_1's
indices; how they are made, docs/liberty.md). X and XN switch on every input event; each
output's internal power carries its share of the event (docs/liberty.md). X rises through
the XOR's pass PMOS from A or B, so its load's charge comes from the input drivers, not
from VPWR, and X's rise_power is negative (about -1/2 C V^2 at large loads); XN's rising
load draws mostly on VPWR (through the input inverter and MP0, and the feedback PMOS), so
its rise_power is positive.

## Sizing

`afslice size af_xnx2_1` (reports/af_xnx2_1_sizing.md) benches the hand schematic, with the
drawn cell's wiring capacitance and diffusion estimated from the row template, over a grid
of widths and a local refinement, and keeps only points that hold function and swing at all
five corners. The chosen point has the least PDP among those this drawing holds: a strong
input inverter (BN must rise fast, since it finishes X's fall through MP0 and MNF when B
falls with A low), wide XOR pass PMOS (they carry B and A onto X), and narrow XNOR pass
NMOS, MN0 and feedback pair. The feedback pair is kept at the kit's minimum width: it
fights every B edge that flips X, and a strong pair breaks the cell at the skewed corners
(PF 0.825 / NF 0.9 um against minimum pass devices works at tt but latches the outputs at
fs; tests/test_sizing.py holds that case). A two-finger XOR pass pair (1.05 um) would buy
about 3 % of delay and PDP in the estimate; it does not fit this 11-site plan.

The estimate (198.5 ps, 4.79 uW at the chosen point) is 8 % faster than the extracted cell
(216.3 ps, 5.27 uW, reports/af_xnx2_1.md). It lumps each net's wiring to ground: moving the
extraction's signal-to-signal capacitors to ground (X to XN among them, which switch in
opposite directions) takes the extracted delay to 205.7 ps. The rest is diffusion: the
estimate gives every strip its minimum length, where the drawing widens some for its pads.

## Layout

Two diffusion chains: the inverter, MP0/MN0 and the feedback pair in one (broken at the
supply), MP1/MP2 over MN1/MN2 in the other. X is an n strip in the first and a p strip in the
second, XN the other way round, so the outputs cross: they do it in poly (MPF's and MNF's
gates run to pads at the cell's left end) and reach the second chain on one met1 lane each.
A's three pieces share a third met1 lane; everything else is li1. reports/af_xnx2_1.md lists
the met1 tracks the router keeps over the cell. The single contacts
(reports/af_xnx2_1_contacts.md) are where the shape holds one: narrow (0.42-0.47 um)
diffusion strips, poly contacts in the one-licon-tall pad band, and the mcons of the met1
lanes, which a second mcon would widen onto a neighbouring met1 track.

