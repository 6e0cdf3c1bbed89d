* Loops that the switch level with state must refuse

* ring of three inverters, no input
.subckt ring_three VGND VNB VPB VPWR Y
X0 n1 Y VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 n1 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 Y n2 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends

* ring of a NAND and two inverters that runs while EN is high
.subckt ring_enable EN VGND VNB VPB VPWR Y
X0 n1 EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 n1 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 n1 EN s1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 s1 Y VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X6 Y n2 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X7 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
