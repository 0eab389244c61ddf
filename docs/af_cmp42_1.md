# af_cmp42_1 — 4:2 compressor slice, drive 1

The 4:2 compressor of Amini Valashani & Mirzakuchaki, "A Novel Fast, Low-Power and
High-Performance XOR-XNOR Cell" (2016), Sec. III.C and Fig. 8(a): two XOR-XNOR stages of
the paper's Fig. 3 circuit and four 2:1 mux stages of its Fig. 8(b), sized and drawn as one double-height cell (5.44 um, two of the kit's rows). It is in the
library's three corner Liberty files (`docs/liberty.md`: its outputs loaded together, fa_1's
indices), and the routed block `flow/cmp42r` places eight of it on double-height rows
(README, "The blocks").

## Function

X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT), with

| Output | Function |
|---|---|
| COUT | (X1 ^ X2) ? X3 : X1 (the majority of X1, X2, X3: it does not depend on CIN) |
| CARRY | XOR4 ? CIN : X4, where XOR4 = X1 ^ X2 ^ X3 ^ X4 |
| SUM | XOR4 ^ CIN |

A column of slices passes each slice's COUT to the next slice's CIN; since COUT does not
depend on CIN, nothing ripples further than one slice.

## Pins

| Pin | Direction | Layer | Note |
|---|---|---|---|
| X1, X2, X3, X4 | input | li1 | X1 and X3 also feed the COUT mux's transmission gates: drive them from a real gate |
| CIN | input | li1 | the !CIN inverter, the SUM mux's select pair; its met1 stub reaches the left edge at 0.85 um |
| SUM, CARRY | output | li1 | each driven by its mux's inner inverter |
| COUT | output | li1 | driven by the COUT mux's output inverter; its met1 stub reaches the right edge at 0.85 um, where an abutted slice's CIN starts |
| VPWR | power | met1 rail | the middle rail (2.72 um), 0.48 um wide |
| VGND | power | met1 rails | both outer rails (0 and 5.44 um), 0.48 um wide: two ports of one pin, joined by the power grid, not inside the cell (as the kit's double-height cells) |

No VPB or VNB pin: the slice carries its own well taps, which tie the nwell to VPWR and
the substrate to VGND (a chain of slices abutted by CIN and COUT has no kit tap between
them).

## Polarity plan

Each mux stage of Fig. 8(b) is a pair of transmission gates onto a node M, driven by a
select S and its complement, an inverter M -> MN, and an output inverter MN -> X. The slice
keeps only the inverters it needs:

| Stage | Select (S, complement) | Data (S = 0, S = 1) | M | Output |
|---|---|---|---|---|
| XOR-XNOR X1 X2 | | X1, X2 | | X12 = X1 ^ X2 and X12N; NX2 = !X2 inside |
| XOR-XNOR X3 X4 | | X3, X4 | | X34 = X3 ^ X4 and X34N; NX4 = !X4 inside |
| COUT mux | X12, X12N | X1, X3 | COUT | two inverters: COUT |
| XOR4 mux | X12, X12N | X34, X34N | XOR4 | inner XNOR4, output XOR4: both are selects or data downstream |
| SUM mux | CIN, CINN | XNOR4, XOR4 | !SUM | SUM from the inner inverter |
| CARRY mux | XOR4, XNOR4 | NX4, CINN | !CARRY | CARRY from the inner inverter |

Why:

- **No select inverters.** The XOR-XNOR stages give X12 and X12N together, and the XOR4
  mux gives XNOR4 (its inner node) and XOR4 (its output): the COUT, XOR4 and CARRY muxes
  take both polarities of their select from these, and the paper asks that a mux's two
  selects arrive together (Sec. III.C), which two outputs of one stage do.
- **SUM and CARRY from the inner node.** Feeding the SUM mux XNOR4 / XOR4 (rather than
  XOR4 / XNOR4) and the CARRY mux !X4 / !CIN (rather than X4 / CIN) puts the complement of
  each output on M, so the one inner inverter gives SUM and CARRY: one stage less on the
  two slowest paths (XOR-XNOR, XOR4 mux, then the SUM or CARRY mux).
- **!X4 for free.** The X3 X4 stage takes X4 on its B input, whose inverter it already has
  (Fig. 3's input inverter): that inverter's output NX4 = !X4 is the CARRY mux's data.
- **The late signal on data.** XOR4 arrives last. In the SUM mux it is data, not select:
  a transmission gate already on passes a data edge faster than a select edge turns the
  gate on. CIN, a primary input (or the previous slice's COUT, which does not wait for its
  own CIN), is the SUM mux's select.
- **!CIN the cheapest way.** One inverter of the kit's minimum widths (0.42 / 0.42 um): it
  drives two transmission-gate gates in the SUM mux and one data input of the CARRY mux.
- **COUT keeps two inverters.** Its data X1 and X3 come in true polarity only (the X1 X2
  stage's NX2 is !X2, which equals !X1 only when X12 = 0), and COUT is one stage deep,
  off the slow paths.

## Figures

| Figure | Value |
|---|---|
| Size | 34 sites x 2 rows: 15.64 x 5.44 um = 85.0816 um² |
| Site | afslice_dbl, 0.46 x 5.44 um (the size of the kit's unithddbl), declared in the library LEF |
| Transistors | 50, L = 0.15: nfet_01v8 ANI 0.42, AN0 0.42, AN1 0.42, AN2 0.42, ANF 0.42, BNI 0.42, BN0 0.42, BN1 0.42, BN2 0.42, BNF 0.42, ONA0 0.42, ONA1 0.42, ONM 0.42, ONO 0.575, XNA0 0.42, XNA1 0.42, XNM 0.42, XNO 0.42, IN 0.42, SNA0 0.42, SNA1 0.42, SNM 0.575, CNA0 0.42, CNA1 0.42, CNM 0.575; pfet_01v8_hvt API 0.825, AP1 0.825, AP2 0.825, AP0 0.63, APF 0.42, BPI 0.825, BP1 0.825, BP2 0.825, BP0 0.63, BPF 0.42, OPA0 0.42, OPA1 0.42, OPM 0.42, OPO 0.825, XPA0 0.42, XPA1 0.42, XPM 0.63, XPO 0.63, IP 0.42, SPA0 0.42, SPA1 0.42, SPM 0.825, CPA0 0.42, CPA1 0.42, CPM 0.825 (W in um) |
| met1 tracks free over the cell | 0 of 12 inner tracks (y in um: 0.51 blocked over 8.67 um, 0.85 blocked over 6.72 um, 1.19 blocked over 11.71 um, 1.53 blocked over 6.16 um, 1.87 blocked over 9.50 um, 2.21 blocked over 2.77 um, 3.23 blocked over 10.09 um, 3.57 blocked over 12.11 um, 3.91 blocked over 12.11 um, 4.25 blocked over 10.17 um, 4.59 blocked over 6.75 um, 4.93 blocked over 12.99 um) |
| Swing margin | 50 mV |
| Corners signed off | tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V, sf 25 C 1.80 V, fs 25 C 1.80 V |

Swing margin: at every settled state of the bench, at every signed-off corner, each output
sits within this many millivolts of its rail, and moved no more than that over the last
quarter of the state. `afslice signoff af_cmp42_1` checks it on the extracted cell (with
parasitic capacitance) over all 32 input states.

Delay and energy beside the synthesised slice: reports/af_cmp42_1.md. On the five-input
bench at tt, the drawn slice extracted takes 891.7 ps at worst (CARRY from CIN) and
72.2 + 45.6 fJ a transition (own + drawn from the drivers): against (A), the flow's
synthesis of the same RTL, 0.77x the delay, 0.98x the energy (own 0.66x) and 1.21x the
area; against two kit fa_1, 0.79x, 1.47x and 2.12x. The targets against (A), 0.75x,
0.85x and 1.00x, are not met (UNMET.md).

## Stages and widths

The sizing's choice (reports/af_cmp42_1_sizing.md), W in um, P / N:

| Stage | Devices |
|---|---|
| XOR-XNOR X1 X2, XOR-XNOR X3 X4 (each) | input inverter 0.825 / 0.42; XOR pass PMOS P1 0.825, P2 0.825, NMOS N0 0.42; XNOR pass NMOS N1 0.42, N2 0.42, PMOS P0 0.63; feedback pair 0.42 / 0.42 |
| COUT mux | transmission gates 0.42 / 0.42; inner inverter 0.42 / 0.42; output inverter 0.825 / 0.575 |
| XOR4 mux | transmission gates 0.42 / 0.42; inner inverter (XNOR4) 0.63 / 0.42; output inverter (XOR4) 0.63 / 0.42 |
| SUM mux, CARRY mux (each) | transmission gates 0.42 / 0.42; inner inverter (the output) 0.825 / 0.575 |
| !CIN inverter | 0.42 / 0.42 |

The outputs keep the kit's drive-1 output devices (as af_mux2_1's), the feedback pairs stay
weak (as af_xnx2_1's) and !CIN minimum: the sizing holds these and moves the rest.

## Bench and references

The paper's bench widened to five inputs: every ordered pair of the 32 states of X1 X2 X3
X4 CIN (992 transitions), each input driven by an extracted kit buf_1, each output loaded
by one; 2 ns a state at tt, ff, sf and fs, 4 ns at ss (two chained kit fa_1 need about
1.8 ns there). It runs in chunks of at most 56 transitions, each from the DC point of its
first state. Delays run from an input pin's 50 % crossing to the output's last 50 %
crossing in the state.

The slice is compared (reports/af_cmp42_1.md) with:

- (A) the slice's RTL (flow/cmp42) synthesised by the flow's own synthesis for sky130hd,
  instantiated from the kit's extracted cells. The flow maps the RTL's sum through its own
  adder map (not ABC): two kit fa_1 chained as in (B), and eight kit inv_1, one on each
  input and output (a full adder is self-dual, so they cancel), 70.07 um²;
- (B) two chained kit fa_1, extracted;
- (C) today's drawn cells composed: two af_xnx2_1, four af_mux2_1 and a kit inv_1 for
  !CIN, each extracted.

Every net joining two or more cells in (A), (B) and (C), and every net joining two or
more stages of the slice, carries the same route capacitance (ROUTE_C in
src/afslice/cells/af_cmp42_1.py).

## Sizing

`afslice size af_cmp42_1` (reports/af_cmp42_1_sizing.md).

## Layout

One cell two rows tall: the kit's row template in the lower row and the same template
flipped in the upper row, so VGND runs on both outer rails, VPWR is shared in the middle
and kit cells abut above and below. The six stages are the library's own drawn stages,
placed edge to edge with the inverters the polarity plan has no use for left out:

| Row | Stages, left to right |
|---|---|
| upper (flipped) | CARRY mux (no output inverter) · XOR4 mux (mirrored) · XOR-XNOR X3 X4 |
| lower | SUM mux (its select inverter is !CIN) · XOR-XNOR X1 X2 · COUT mux |

The XOR4 mux sits over the X1 X2 stage that selects it and beside the X3 X4 stage that
feeds it, and its outputs face the CARRY mux; the COUT mux sits under the X3 X4 stage that
gives it X3 and ends at the right edge. Inside a row the stages are joined on met1 lanes;
six nets cross between the rows (X12, X12N, X3, XOR4, XNOR4, CINN), each on one met2
column through a via at each end, since li1 and met1 cannot pass the middle VPWR rail.
The met2 columns are obstructions in the LEF.

CIN and COUT meet by abutment: CIN's met1 stub reaches the cell's left edge and COUT's its
right edge, both on the 0.85 um track, so two slices abutted in a row join the first's
COUT to the second's CIN with no routing. 0.85 um is the one height at which no kit cell
carries met1 within m1.2 of its edges (the sign-off places every kit cell beside the
slice).

Well taps: the slice's last two sites are its own tap column (a p+ tap by each VGND rail,
an n+ tap by the VPWR rail in each row, the implants as the kit's row template has them at
a cell's edge). Without it a slice between two abutted slices has diffusion more than
15 um from any tap (LU.2, LU.3); with it every diffusion of a chain of slices is within
14.8 um of one. One site cannot hold a tap with licon.7 and difftap.3 to the stages'
diffusion on both sides.

No met1 track is free over the whole cell: the stages' own lanes and the slice's wiring
each block part of every inner track (the Figures' row gives how much).
Contacts: 141 single (reports/af_cmp42_1_contacts.md): the stages' narrow (0.42 um)
diffusion strips and their one-licon poly pads, the landings on the one-licon pads and
strips, the p+ taps (one licon tall) and three vias: on the XOR4 mux's S pad and SN stripe, and on
the SUM mux's A0 strip between the CIN stub and the rail, where a second via would come
within m1.2 of a lane; every other via of the met2 columns is doubled.
