// Our inverter and nand2 with a kit buffer between them, which the check must refuse.

module foreign (a, b, y);
    input a, b;
    output y;

    wire an, buffered;

    whisk_sc8t__inv_1 u1 (.A(a), .Y(an));
    sky130_fd_sc_hd__buf_1 u2 (.A(an), .X(buffered));
    whisk_sc8t__nand2_1 u3 (.A(buffered), .B(b), .Y(y));
    sky130_fd_sc_hd__tapvpwrvgnd_1 tap ();
endmodule
