* Charge sharing between a storage node and a stack node

* s is written from D through W and drives an inverter; m is a bare diffusion node that
* s reaches through EN
.subckt share_small D W EN VGND VNB VPB VPWR Y
X0 dn D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 dn W s VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 s EN m VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 Y s VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 Y s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends

* as share_small, with m also driving an inverter, so both nodes hold the same charge
.subckt share_large D W EN VGND VNB VPB VPWR Y Z
X0 dn D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 dn W s VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 s EN m VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 Y s VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 Y s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X6 Z m VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X7 Z m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
