// The kit's tap and fill cells alone, with no cell of ours.

module kitonly ();
    sky130_fd_sc_hd__tapvpwrvgnd_1 tap ();
    sky130_fd_sc_hd__fill_8 fill8 ();
endmodule
