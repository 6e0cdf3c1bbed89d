// A design of placed cells only, which needs no mapping by ABC.
module placed_nand (
    input  a,
    input  b,
    output y
);
    sky130_fd_sc_hd__nand2_1 gate_y (.A(a), .B(b), .Y(y));
endmodule
