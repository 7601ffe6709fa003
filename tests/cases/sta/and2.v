// An AND of two inputs, which ABC maps onto NAND2xp5 and INVx1 alone.
module and2 (
    input  a,
    input  b,
    output y
);
    assign y = a & b;
endmodule
