// Small combinational block for the timed-path study: a 4-bit adder, a select, and-or logic, a parity tree, a select chain and one xnor into an and-or-invert.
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
    input  [3:0] g,
    input  [1:0] h,
    output [3:0] s,
    output       cout,
    output       y,
    output       z,
    output       p,
    output       q,
    output       w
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

    // One xnor2_1 between two a21oi_1, instantiated directly so that ABC keeps the structure.
    // The slow rise of gn makes the worst path to a falling w pass the xnor2_1 in its fast-slew
    // state.
    wire gn, x;
    sky130_fd_sc_hd__a21oi_1 gate_n (.A1(g[0]), .A2(g[1]), .B1(g[2]), .Y(gn));
    sky130_fd_sc_hd__xnor2_1 gate_x (.A(gn), .B(g[3]), .Y(x));
    sky130_fd_sc_hd__a21oi_1 gate_w (.A1(h[0]), .A2(x), .B1(h[1]), .Y(w));
endmodule
