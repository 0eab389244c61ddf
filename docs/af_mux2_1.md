# af_mux2_1 — 2:1 multiplexer, drive 1

The 2:1 multiplexer of the paper's 4:2 compressor (Fig. 8(b)), used there four times: an
inverting mux stage driven by the select and its complement, then an output inverter
that gives the cell its drive. Pins and function as the kit's mux2_1.

## Function

| S | A0 | A1 | X = S ? A1 : A0 |
|---|---|---|---|
| 0 | 0 | x | 0 |
| 0 | 1 | x | 1 |
| 1 | x | 0 | 0 |
| 1 | x | 1 | 1 |

## Pins

| Pin | Direction | Layer | Note |
|---|---|---|---|
| A0 | input | li1 | through transmission gate TG0 onto M while S = 0 |
| A1 | input | li1 | through transmission gate TG1 onto M while S = 1 |
| S | input | li1 | gates of the select inverter, TG0's PMOS and TG1's NMOS |
| X | output | li1 | |
| VPWR, VGND | power | met1 rails | 0.48 um, kit-compatible |
| VPB, VNB | body | nwell / pwell | |

A0 and A1 feed transmission gates: the selected input's driver charges node M (the gate of
the inverter M -> MN and the transmission gates' diffusion), so drive them from a real
gate, not a weak net. X is driven by the output inverter alone.

## Figures

| Figure | Value |
|---|---|
| Size | 11 sites x 1 row: 5.06 x 2.72 um = 13.7632 um² |
| Transistors | 10, L = 0.15: nfet_01v8 NS 0.42, NA0 0.42, NA1 0.42, NM 0.42, NO 0.575; pfet_01v8_hvt PS 0.42, PA0 0.68, PA1 0.53, PM 0.63, PO 0.825 (W in um) |
| Swing margin | 50 mV |
| Corners signed off | tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V, sf 25 C 1.80 V, fs 25 C 1.80 V |

Swing margin: at every settled state of the 56-transition bench, at every signed-off
corner, the output sits within this many millivolts of its rail (extracted netlist with
parasitic capacitance, kit buf_1 drive and load). `afslice signoff af_mux2_1` checks it.

Delay, power and PDP beside the kit's mux2_1 and mux2i_1: reports/af_mux2_1.md. On the
paper's bench (every ordered pair of the 8 input states, 56 transitions), extracted cell
against the extracted kit mux2_1 at tt: worst delay 0.78x, own power 0.81x, PDP 0.63x; the
power drawn from the input drivers is 1.46x (the transmission gates carry M's charge from
A0 and A1), so PDP counting both is 0.82x. Area is 1.22x the kit mux2_1's (UNMET.md).

Timing, power and leakage for STA and power tools: views/lib/afslice__tt_025C_1v80.lib,
afslice__ss_100C_1v60.lib and afslice__ff_n40C_1v95.lib (7 x 7 tables on the kit mux2_1's
indices; how they are made, docs/liberty.md).

## Form and sizing

Two forms of the inverting stage are benched on the paper's bench by `afslice size
af_mux2_1` (reports/af_mux2_1_sizing.md), each over its own grid with diffusion estimated
from the row template: the complementary form (two clocked inverters sharing M, the kit
mux2_1's topology, 12 transistors with the select inverter) and the transmission-gate form
(two transmission gates onto M and an inverter M -> MN, 10 transistors). The
transmission-gate form has the least PDP, by the cell's own supply and counting the
drivers too: its stage draws M's charge from the selected input instead of the supply,
and its select inverter and gates are lightly loaded. The output inverter, which sets the
cell's drive, is held at the widest the drawing holds (PO 0.825 um one finger, NO 0.575
um at the cell's edge under the kit's nsdm step), next to the kit mux2_1's 1.0 / 0.65.

The sweep over the transmission-gate form's grid, with the drawn cell's wiring, then a
local refinement, chooses: minimum select inverter and transmission-gate NMOS, wider
transmission-gate PMOS (PA0 0.68, PA1 0.53: they pass the rising input onto M) and a
0.63 um PMOS in the inverter M -> MN. The optimum is flat: several points within 1 %
(reports/af_mux2_1_sizing.md); the sweep keeps the drawn point while it stays within 1 %
of the least PDP, so the drawing settles.

## Layout

Four diffusion chains: TG0, the select inverter, TG1, and the two inverters sharing their
supply strip. The select inverter stands between the transmission gates, so S and SN
reach both gates' split poly from the middle in poly and li1 alone (src/afslice/cells/
af_mux2_1.py has the plan). One met1 lane joins the two halves of M and the inverter's
gate, on the kit's 1.19 um met1 track: the other five inner met1 tracks stay free over the
cell (reports/af_mux2_1.md). The single contacts (reports/af_mux2_1_contacts.md) are on
strips narrower than 0.63 um, the poly contacts and the lane's three mcons.

The select inverter is a separable block (R0, GS, SN and the SN pads beside it): in the
compressor slice, where the XOR-XNOR cell supplies S and SN together (the paper wants
them to arrive together, against glitches), it is left out and S and SN arrive on the
poly arms and pads it leaves.
