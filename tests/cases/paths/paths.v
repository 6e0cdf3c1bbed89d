// Small combinational block for the timed-path study: a 4-bit adder, a select and and-or logic.
module paths (
    input  [3:0] a,
    input  [3:0] b,
    input        cin,
    input        sel,
    input        c,
    input        d,
    output [3:0] s,
    output       cout,
    output       y,
    output       z
);
    wire [4:0] sum = a + b + cin;
    assign s = sum[3:0];
    assign cout = sum[4];
    assign y = sel ? ((a[0] & b[1]) | c) : ~(c & d);
    assign z = ~((a[1] & b[2]) | d);
endmodule
