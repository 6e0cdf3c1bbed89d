// A design with a register, which no combinational cell list can map.
module with_flop (
    input      clk,
    input      d,
    output reg q
);
    always @(posedge clk) q <= ~d;
endmodule
