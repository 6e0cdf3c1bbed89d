// A design that places a kit cell the cell list does not hold.
module outside_cell (
    input  a,
    input  b,
    output y
);
    sky130_fd_sc_hd__nor2_1 gate_y (.A(a), .B(b), .Y(y));
endmodule
