// A module with no port.
module empty;
endmodule
