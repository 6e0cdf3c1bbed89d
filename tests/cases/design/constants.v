// A design whose only output is a constant.
module constants (
    input  a,
    output k
);
    assign k = 1'b0;
endmodule
