* af_mux2_1, complementary form: the alternative the sizing sweep benches against the
* transmission-gate form (reports/af_mux2_1_sizing.md). The inverting stage is two
* clocked inverters sharing M (the kit mux2_1's topology): A0's while S = 0 (PMOS gated by
* S, NMOS by SN), A1's while S = 1; the output inverter M -> X gives the drive.
* Units: the kit models set .option scale=1.0u, so w/l are microns.
.subckt af_mux2_1 A0 A1 S VGND VNB VPB VPWR X
* select inverter
XPS SN S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNS SN S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage: pull-ups (select device at the rail, data device at M)
XPS0 P0 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPD0 M A0 P0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPS1 P1 SN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPD1 M A1 P1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage: pull-downs
XNS0 N0 SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND0 M A0 N0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS1 N1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND1 M A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter M -> X: the drive
XPO X M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.825 l=0.15
XNO X M VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
.ends af_mux2_1
