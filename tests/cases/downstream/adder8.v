// 8-bit ripple-carry adder of eight full_adder instances, so synthesis has a hierarchy to flatten.
module adder8 (
    input  [7:0] a,
    input  [7:0] b,
    input        cin,
    output [7:0] sum,
    output       cout
);
    wire [8:0] carry;

    assign carry[0] = cin;
    assign cout = carry[8];

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : stage
            full_adder bit_adder (
                .a(a[i]),
                .b(b[i]),
                .cin(carry[i]),
                .sum(sum[i]),
                .cout(carry[i + 1])
            );
        end
    endgenerate
endmodule

module full_adder (
    input  a,
    input  b,
    input  cin,
    output sum,
    output cout
);
    assign sum = a ^ b ^ cin;
    assign cout = (a & b) | (cin & (a ^ b));
endmodule
