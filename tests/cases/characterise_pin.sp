* Input pin whose output switches between 1.0 and 1.1 V of the input, with 1 fF from input to output
.subckt pin_miller A VGND VNB VPB VPWR Y
C1 A VGND 2f
C2 A Y 1f
E1 Y VGND TABLE {V(A,VGND)} = (1.0, 1.8) (1.1, 0)
.ends
