// The chain of row cells as an inverter, a reference that the routed block must not match.

module rowcells (a, y);
    input a;
    output y;

    assign y = ~a;
endmodule
