// Majority of three, which ABC maps to MAJIxp5 and one INVx1, so the MAJIxp5 output drives only an inverter input.
module slow_maji (
    input  a,
    input  b,
    input  c,
    output y
);
    assign y = (a & b) | (a & c) | (b & c);
endmodule
