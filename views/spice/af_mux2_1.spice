* af_mux2_1: 2:1 multiplexer, X = S ? A1 : A0 (pins as the kit's mux2_1).
* Hand-written schematic, not derived from the layout: LVS compares the extraction against it.
* Transmission-gate form and widths: the sizing sweep's choice (reports/af_mux2_1_sizing.md). The select
* inverter makes SN; TG0 passes A0 to M while S = 0, TG1 passes A1 while S = 1; the inverter
* M -> MN and the output inverter MN -> X restore the level and give the cell its drive.
* In the 4:2 compressor the XOR-XNOR cell supplies S and SN: XPS/XNS are then left out.
* Units: the kit models set .option scale=1.0u, so w/l are microns.
.subckt af_mux2_1 A0 A1 S VGND VNB VPB VPWR X
* select inverter
XPS SN S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNS SN S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* TG0: A0 -> M while S = 0
XPA0 M S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.68 l=0.15
XNA0 M SN A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* TG1: A1 -> M while S = 1
XPA1 M SN A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.53 l=0.15
XNA1 M S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* inverter M -> MN
XPM MN M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XNM MN M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter MN -> X: the drive
XPO X MN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.825 l=0.15
XNO X MN VGND VNB sky130_fd_pr__nfet_01v8 w=0.575 l=0.15
.ends af_mux2_1
