* af_cmp42_1: 4:2 compressor slice (Amini Valashani & Mirzakuchaki, 2016, Fig. 8(a)):
* X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT), COUT independent of CIN.
* Hand-written schematic, not derived from any layout.
* Two XOR-XNOR stages of the paper's Fig. 3 circuit and four 2:1 mux stages of its
* Fig. 8(b) (transmission-gate form: TG0 passes A0 while the select is 0, TG1 passes A1
* while it is 1; each gate's PMOS and NMOS take the select and its complement), with the
* polarity plan of docs/af_cmp42_1.md: no mux needs a select inverter, SUM and CARRY are
* taken from their mux's inner inverted node, !CIN is one minimum inverter.
* Units: the kit models set .option scale=1.0u, so w/l are microns.
* The slice carries its own well taps (a chain of slices abutted by CIN and COUT has no kit
* tap between them): the nwell is VPWR and the substrate VGND, so the bodies are on the
* rails and the cell has no VPB or VNB pin (as the kit's tapvpwrvgnd_1).
.subckt af_cmp42_1 X1 X2 X3 X4 CIN SUM CARRY COUT VGND VPWR
* XOR-XNOR stage A (Fig. 3): A = X1, B = X2 -> X12 = X1 ^ X2, X12N; NX2 = !X2
XAPI NX2 X2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.825 l=0.15
XANI NX2 X2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAP1 X12 X1 X2 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.825 l=0.15
XAP2 X12 X2 X1 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.825 l=0.15
XAN0 X12 X1 NX2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAN1 X12N X1 X2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAN2 X12N X2 X1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAP0 X12N X1 NX2 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XAPF X12N X12 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XANF X12 X12N VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XOR-XNOR stage B (Fig. 3): A = X3, B = X4 -> X34 = X3 ^ X4, X34N; NX4 = !X4 (CARRY's data)
XBPI NX4 X4 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.825 l=0.15
XBNI NX4 X4 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBP1 X34 X3 X4 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.825 l=0.15
XBP2 X34 X4 X3 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.825 l=0.15
XBN0 X34 X3 NX4 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBN1 X34N X3 X4 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBN2 X34N X4 X3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBP0 X34N X3 NX4 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XBPF X34N X34 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XBNF X34 X34N VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* COUT mux: select X12 / X12N (no select inverter); MO = X12 ? X3 : X1 = COUT; two inverters
XOPA0 MO X12 X1 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XONA0 MO X12N X1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOPA1 MO X12N X3 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XONA1 MO X12 X3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOPM MON MO VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XONM MON MO VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOPO COUT MON VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.825 l=0.15
XONO COUT MON VGND VGND sky130_fd_pr__nfet_01v8 w=0.575 l=0.15
* XOR4 mux: select X12 / X12N; M4 = X12 ? X34N : X34 = XOR4; its inner node XNOR4 and its
* output XOR4 are both selects downstream, so both inverters stay
XXPA0 M4 X12 X34 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XXNA0 M4 X12N X34 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XXPA1 M4 X12N X34N VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XXNA1 M4 X12 X34N VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XXPM XNOR4 M4 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XXNM XNOR4 M4 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XXPO XOR4 XNOR4 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XXNO XOR4 XNOR4 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* !CIN: one minimum inverter
XIP CINN CIN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XIN CINN CIN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* SUM mux: select CIN / CINN, data the late XOR4 pair; MS = CIN ? XOR4 : XNOR4 = !SUM;
* SUM from the inner inverter
XSPA0 MS CIN XNOR4 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSNA0 MS CINN XNOR4 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSPA1 MS CINN XOR4 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSNA1 MS CIN XOR4 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSPM SUM MS VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.825 l=0.15
XSNM SUM MS VGND VGND sky130_fd_pr__nfet_01v8 w=0.575 l=0.15
* CARRY mux: select XOR4 / XNOR4; MC = XOR4 ? CINN : NX4 = !CARRY; CARRY from the inner inverter
XCPA0 MC XOR4 NX4 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCNA0 MC XNOR4 NX4 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCPA1 MC XNOR4 CINN VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCNA1 MC XOR4 CINN VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCPM CARRY MC VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.825 l=0.15
XCNM CARRY MC VGND VGND sky130_fd_pr__nfet_01v8 w=0.575 l=0.15
.ends af_cmp42_1
