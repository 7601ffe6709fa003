// Input a drives AOI22 pin A1 directly and the other three AOI22 inputs wait behind XNOR2 gates.
module hold_aoi22 (
    input  a,
    input  b,
    input  c,
    input  d,
    input  e,
    input  f,
    input  g,
    input  h,
    output y
);
    // The partner of a is a three-input XNOR because ABC breaks a two-input one into NAND2 gates around a.
    assign y = ~((a & (b ~^ c ~^ d)) | ((e ~^ f) & (g ~^ h)));
endmodule
