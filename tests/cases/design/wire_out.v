// A design with an output wired straight to an input.
module wire_out (
    input  a,
    input  b,
    output w,
    output y
);
    assign w = a;
    assign y = ~(a & b);
endmodule
