// Small combinational block for the timed-path study: a 4-bit adder, a select, and-or logic, a parity tree and a select chain.
module paths (
    input  [3:0] a,
    input  [3:0] b,
    input        cin,
    input        sel,
    input        c,
    input        d,
    input  [7:0] e,
    input  [2:0] m,
    input  [3:0] f,
    output [3:0] s,
    output       cout,
    output       y,
    output       z,
    output       p,
    output       q
);
    wire [4:0] sum = a + b + cin;
    assign s = sum[3:0];
    assign cout = sum[4];
    assign y = sel ? ((a[0] & b[1]) | c) : ~(c & d);
    assign z = ~((a[1] & b[2]) | d);

    // three xnor2_1 deep, every stage non-unate
    assign p = ~^e;

    // mux2i_1 after mux2i_1
    assign q = m[2] ? (m[1] ? (m[0] ? f[0] : f[1]) : f[2]) : f[3];
endmodule
