* af_xnx2_1: full-swing dual-output XOR-XNOR cell (Amini Valashani & Mirzakuchaki, 2016, Fig. 3).
* Hand-written schematic, not derived from the layout: LVS compares the extraction against it.
* One input inverter (B -> BN) shared by a 5T XOR (MP1, MP2, MN0) and a 5T XNOR (MN1, MN2, MP0);
* the feedback pair MPF (gate X) / MNF (gate XN) restores full swing at AB=00 and AB=11.
* Widths: the minimum-PDP sizing chosen in reports/af_xnx2_1_sizing.md (afslice size).
* Units: the kit models set .option scale=1.0u, so w/l are microns.
.subckt af_xnx2_1 A B VGND VNB VPB VPWR X XN
* input inverter
XPI BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.825 l=0.15
XNI BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XOR (Fig. 2a): MP1 passes B when A=0, MP2 passes A when B=0, MN0 passes BN when A=1
XP1 X A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.825 l=0.15
XP2 X B A VPB sky130_fd_pr__pfet_01v8_hvt w=0.775 l=0.15
XN0 X A BN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XNOR (Fig. 2b): MN1 passes B when A=1, MN2 passes A when B=1, MP0 passes BN when A=0
XN1 XN A B VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
XN2 XN B A VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
XP0 XN A BN VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* feedback pair: kept weak, so B and A pull X and XN through the pass devices against it
XPF XN X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNF X XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends af_xnx2_1
