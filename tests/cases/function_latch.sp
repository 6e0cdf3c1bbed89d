* Storage loops that the function stage must refuse

* two cross-coupled inverters
.subckt latch_keeper Q QB VGND VNB VPB VPWR
X0 Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 QB Q VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 QB Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends

* set-reset latch from two cross-coupled NAND gates
.subckt latch_sr S_N R_N VGND VNB VPB VPWR Q QB
X0 Q S_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 Q S_N a_q VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 a_q QB VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 QB R_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X5 QB Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X6 QB R_N a_qb VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X7 a_qb Q VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
