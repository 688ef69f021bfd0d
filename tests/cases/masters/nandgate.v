// Our nand2 and the kit's tap, with no inv_1.

module nandgate (a, b, y);
    input a, b;
    output y;

    whisk_sc8t__nand2_1 u1 (.A(a), .B(b), .Y(y));
    sky130_fd_sc_hd__tapvpwrvgnd_1 tap ();
endmodule
