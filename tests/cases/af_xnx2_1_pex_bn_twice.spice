* Broken Magic extraction of af_xnx2_1 for tests/test_sizing.py (edited from a
* real ext2spice output): X10-X13 repeat the four devices on the internal net BN
* (a_211_317#) on another unnamed net a_5_5#, so two unnamed nets carry BN's devices
* (same types, same terminal roles): two candidates for BN.
.subckt af_xnx2_1 VGND VPWR VNB VPB A B X XN
X0 X B A VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1815 pd=1.265 as=0.363 ps=2.53 w=0.825 l=0.15
X1 a_211_317# B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1386 pd=1.07 as=0.2205 ps=1.33 w=0.63 l=0.15
X2 VGND XN X VNB sky130_fd_pr__nfet_01v8 ad=0.2205 pd=1.33 as=0.1953 ps=1.88 w=0.63 l=0.15
X3 XN X VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.25575 pd=2.27 as=0.24955 ps=1.43 w=0.825 l=0.15
X4 X A a_211_317# VNB sky130_fd_pr__nfet_01v8 ad=0.1953 pd=1.88 as=0.1386 ps=1.07 w=0.63 l=0.15
X5 VPWR B a_211_317# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.24955 pd=1.43 as=0.36713 ps=1.715 w=0.825 l=0.15
X6 XN A B VNB sky130_fd_pr__nfet_01v8 ad=0.28035 pd=1.52 as=0.1953 ps=1.88 w=0.63 l=0.15
X7 a_211_317# A XN VPB sky130_fd_pr__pfet_01v8_hvt ad=0.36713 pd=1.715 as=0.25575 ps=2.27 w=0.825 l=0.15
X8 A B XN VNB sky130_fd_pr__nfet_01v8 ad=0.31815 pd=2.27 as=0.28035 ps=1.52 w=0.63 l=0.15
X9 B A X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.25575 pd=2.27 as=0.1815 ps=1.265 w=0.825 l=0.15
X10 a_5_5# B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1386 pd=1.07 as=0.2205 ps=1.33 w=0.63 l=0.15
X11 X A a_5_5# VNB sky130_fd_pr__nfet_01v8 ad=0.1953 pd=1.88 as=0.1386 ps=1.07 w=0.63 l=0.15
X12 VPWR B a_5_5# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.24955 pd=1.43 as=0.36713 ps=1.715 w=0.825 l=0.15
X13 a_5_5# A XN VPB sky130_fd_pr__pfet_01v8_hvt ad=0.36713 pd=1.715 as=0.25575 ps=2.27 w=0.825 l=0.15
C0 A XN 0.28719f
C1 VGND X 0.43414f
C2 a_211_317# XN 0.41009f
C3 a_5_5# VGND 0.06841f
.ends
