* RC followers: the output trails the input through a resistor into the load
.subckt rc_slow A VGND VNB VPB VPWR Y
R1 A Y 1meg
.ends
.subckt rc_stuck A VGND VNB VPB VPWR Y
R1 Y VGND 1k
C1 A VGND 1f
.ends
