// The chain of row cells as the wire it stands for, to compare the routed block with its RTL.

module rowcells (a, y);
    input a;
    output y;

    assign y = a;
endmodule
