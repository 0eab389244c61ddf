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
| A | input | li1 (+ met1 strap) | drives gates and, through pass transistors, X/XN |
| B | input | li1 (+ met1 strap) | drives the inverter, gates and pass transistors |
| X | output | li1 | XOR |
| XN | output | li1 | XNOR |
| VPWR, VGND | power | met1 rails | 0.48 um, kit-compatible |
| VPB, VNB | body | nwell / pwell | |

A and B feed pass transistors: the charge an input delivers grows with the load on X/XN,
so drive A and B from a real gate, not a weak net.

## Figures

| Figure | Value |
|---|---|
| Size | 13 sites x 1 row: 5.98 x 2.72 um = 16.2656 um² |
| Transistors | 10 (5 nfet_01v8 W=0.63, 5 pfet_01v8_hvt W=0.825, L=0.15) |
| Swing margin | 50 mV |
| Corners signed off | tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V, sf 25 C 1.80 V, fs 25 C 1.80 V |

Swing margin: at every settled state of the 12-transition bench, at every signed-off
corner, each output sits within this many millivolts of its rail (extracted netlist with
parasitic capacitance, kit buf_1 drive and load). `afslice signoff af_xnx2_1` checks it.

Delay, power and PDP beside the kit's xor2_1 and xnor2_1: reports/af_xnx2_1.md.
