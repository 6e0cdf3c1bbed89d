// A design with constant outputs and an input that a constant masks.
module tied_outputs (
    input  a,
    input  b,
    input  c,
    output y,
    output k,
    output z
);
    assign y = ~(a & b);
    assign k = 1'b1;
    assign z = c | 1'b1;
endmodule
