// Our inverter and nand2 with the kit's tap and fill cells, which the check allows.

module tapfill (a, b, y);
    input a, b;
    output y;

    wire an;

    whisk_sc8t__inv_1 u1 (.A(a), .Y(an));
    whisk_sc8t__nand2_1 u2 (.A(an), .B(b), .Y(y));
    sky130_fd_sc_hd__tapvpwrvgnd_1 tap ();
    sky130_fd_sc_hd__fill_1 fill1 ();
    sky130_fd_sc_hd__fill_2 fill2 ();
    sky130_fd_sc_hd__fill_4 fill4 ();
    sky130_fd_sc_hd__fill_8 fill8 ();
endmodule
