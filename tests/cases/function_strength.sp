* Small cells for switch-level strengths

* NMOS passing a 1 from VPWR
.subckt strength_pass EN VGND VNB VPB VPWR Y
X0 VPWR EN Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* pull-down only node n1, left floating when A is low, drives an inverter
.subckt strength_float A VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* separate pull-up and pull-down that fight when A is low and B is high
.subckt strength_fight A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* weak 1 through an NMOS against a strong 0
.subckt strength_weak_strong A B VGND VNB VPB VPWR Y
X0 VPWR A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
