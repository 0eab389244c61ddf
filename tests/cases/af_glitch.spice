* tests/cases: a planted DUT for the bench's last-crossing delay (tests/test_bench.py).
* A planted DUT whose X follows A (XN its complement) but glitches when A and B move
* together: two delayed copies of B (RC, about 140 and 350 ps to their 50 % point) flip X
* at once, back at the first copy, and to its final value at the second.
.subckt af_glitch A B X XN VGND VNB VPB VPWR
R1 B B1 100k
C1 B1 VGND 2f
R2 B B2 100k
C2 B2 VGND 5f
BX XI VGND V = (((v(A) > 0.9) + ((v(B) > 0.9) != (v(B1) > 0.9)) + ((v(B) > 0.9) != (v(B2) > 0.9))) == 1 || ((v(A) > 0.9) + ((v(B) > 0.9) != (v(B1) > 0.9)) + ((v(B) > 0.9) != (v(B2) > 0.9))) == 3) ? v(VPWR) : 0
BXN XNI VGND V = (((v(A) > 0.9) + ((v(B) > 0.9) != (v(B1) > 0.9)) + ((v(B) > 0.9) != (v(B2) > 0.9))) == 1 || ((v(A) > 0.9) + ((v(B) > 0.9) != (v(B1) > 0.9)) + ((v(B) > 0.9) != (v(B2) > 0.9))) == 3) ? 0 : v(VPWR)
R3 XI X 1k
C3 X VGND 20f
R4 XNI XN 1k
C4 XN VGND 20f
.ends af_glitch
