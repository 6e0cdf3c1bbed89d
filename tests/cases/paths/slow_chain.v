// Three chains of fanout 1 from one input, timed at the libraries' max_transition with s held at 1.
module slow_chain (
    input  a,
    input  s,
    output y1,
    output y2,
    output y3
);
    wire n1, n2, n3, n4, n5, n6;

    // inv_1, inv_1, inv_1
    sky130_fd_sc_hd__inv_1   chain1_1 (.A(a),  .Y(n1));
    sky130_fd_sc_hd__inv_1   chain1_2 (.A(n1), .Y(n2));
    sky130_fd_sc_hd__inv_1   chain1_3 (.A(n2), .Y(y1));

    // inv_1, nand2_1 through A, inv_1
    sky130_fd_sc_hd__inv_1   chain2_1 (.A(a),  .Y(n3));
    sky130_fd_sc_hd__nand2_1 chain2_2 (.A(n3), .B(s), .Y(n4));
    sky130_fd_sc_hd__inv_1   chain2_3 (.A(n4), .Y(y2));

    // nand2_1 through A, inv_1, inv_1
    sky130_fd_sc_hd__nand2_1 chain3_1 (.A(a),  .B(s), .Y(n5));
    sky130_fd_sc_hd__inv_1   chain3_2 (.A(n5), .Y(n6));
    sky130_fd_sc_hd__inv_1   chain3_3 (.A(n6), .Y(y3));
endmodule
