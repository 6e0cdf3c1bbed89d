// A design whose port and instance names need escapes.
module escaped (
    input  \a/b ,
    input  \c ,
    output y
);
    // \d/e is named in a comment only
    wire \g/1 ;
    assign \g/1 = ~(\a/b & c);
    sky130_fd_sc_hd__inv_1 \i/1 (.A(\g/1 ), .Y(y));
endmodule
