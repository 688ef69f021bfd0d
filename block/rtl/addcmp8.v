// Eight-bit adder with carry and an unsigned comparator.

module addcmp8 (
    input  [7:0] a,
    input  [7:0] b,
    input        ci,
    output [7:0] sum,
    output       co,
    output       eq,
    output       lt
);
    wire equal;

    assign {co, sum} = a + b + ci;
    assign equal = a == b;
    assign lt = a < b;

    // The equal flag runs through one instance of every row cell of the
    // library, so that the block holds the cells synthesis leaves out.
    rowcells cells (.a(equal), .y(eq));
endmodule
