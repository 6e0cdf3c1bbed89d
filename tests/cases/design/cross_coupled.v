// A set-reset latch of two cross-coupled NAND gates.
module cross_coupled (
    input  s_n,
    input  r_n,
    output q,
    output q_n
);
    sky130_fd_sc_hd__nand2_1 gate_q (.A(s_n), .B(q_n), .Y(q));
    sky130_fd_sc_hd__nand2_1 gate_q_n (.A(r_n), .B(q), .Y(q_n));
endmodule
