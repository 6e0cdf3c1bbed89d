// Bias enable of a sensor front end, instantiated directly on the two cells of the own list.
module bias_enable (
    input  request,
    input  ready,
    input  sleep,
    input  trim,
    output enable
);
    wire held;
    sky130_fd_sc_hd__nor2_1 gate_held (.A(sleep), .B(trim), .Y(held));
    sky130_fd_sc_hd__a21oi_1 gate_enable (.A1(request), .A2(held), .B1(ready), .Y(enable));
endmodule
