// Our inverter and the kit's tap, with no nand2_1.

module inverter (a, y);
    input a;
    output y;

    whisk_sc8t__inv_1 u1 (.A(a), .Y(y));
    sky130_fd_sc_hd__tapvpwrvgnd_1 tap ();
endmodule
