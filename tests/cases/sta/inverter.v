// One inverter between two ports, for the check of OpenSTA's arrival against the table.
module inverter (
    input  a,
    output y
);
    assign y = ~a;
endmodule
