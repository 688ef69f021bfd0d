// Four-bit ripple-carry adder with a zero flag, written in nand2_1 and inv_1 cells.

module adder4 (a0, a1, a2, a3, b0, b1, b2, b3, ci, s0, s1, s2, s3, co, z);
    input a0, a1, a2, a3, b0, b1, b2, b3, ci;
    output s0, s1, s2, s3, co, z;

    wire bit0_n1, bit0_n2, bit0_n3, bit0_p, bit0_n5, bit0_n6, bit0_n7, c1;
    wire bit1_n1, bit1_n2, bit1_n3, bit1_p, bit1_n5, bit1_n6, bit1_n7, c2;
    wire bit2_n1, bit2_n2, bit2_n3, bit2_p, bit2_n5, bit2_n6, bit2_n7, c3;
    wire bit3_n1, bit3_n2, bit3_n3, bit3_p, bit3_n5, bit3_n6, bit3_n7;
    wire zero_s0, zero_s1, zero_s2, zero_s3;
    wire zero_n01, zero_n23, zero_l, zero_h, zero_n;

    // BIT 0
    whisk_sc8t__nand2_1 bit0_u1 (.A(a0), .B(b0), .Y(bit0_n1));
    whisk_sc8t__nand2_1 bit0_u2 (.A(a0), .B(bit0_n1), .Y(bit0_n2));
    whisk_sc8t__nand2_1 bit0_u3 (.A(b0), .B(bit0_n1), .Y(bit0_n3));
    whisk_sc8t__nand2_1 bit0_u4 (.A(bit0_n2), .B(bit0_n3), .Y(bit0_p));
    whisk_sc8t__nand2_1 bit0_u5 (.A(bit0_p), .B(ci), .Y(bit0_n5));
    whisk_sc8t__nand2_1 bit0_u6 (.A(bit0_p), .B(bit0_n5), .Y(bit0_n6));
    whisk_sc8t__nand2_1 bit0_u7 (.A(ci), .B(bit0_n5), .Y(bit0_n7));
    whisk_sc8t__nand2_1 bit0_u8 (.A(bit0_n6), .B(bit0_n7), .Y(s0));
    whisk_sc8t__nand2_1 bit0_u9 (.A(bit0_n1), .B(bit0_n5), .Y(c1));

    // BIT 1
    whisk_sc8t__nand2_1 bit1_u1 (.A(a1), .B(b1), .Y(bit1_n1));
    whisk_sc8t__nand2_1 bit1_u2 (.A(a1), .B(bit1_n1), .Y(bit1_n2));
    whisk_sc8t__nand2_1 bit1_u3 (.A(b1), .B(bit1_n1), .Y(bit1_n3));
    whisk_sc8t__nand2_1 bit1_u4 (.A(bit1_n2), .B(bit1_n3), .Y(bit1_p));
    whisk_sc8t__nand2_1 bit1_u5 (.A(bit1_p), .B(c1), .Y(bit1_n5));
    whisk_sc8t__nand2_1 bit1_u6 (.A(bit1_p), .B(bit1_n5), .Y(bit1_n6));
    whisk_sc8t__nand2_1 bit1_u7 (.A(c1), .B(bit1_n5), .Y(bit1_n7));
    whisk_sc8t__nand2_1 bit1_u8 (.A(bit1_n6), .B(bit1_n7), .Y(s1));
    whisk_sc8t__nand2_1 bit1_u9 (.A(bit1_n1), .B(bit1_n5), .Y(c2));

    // BIT 2
    whisk_sc8t__nand2_1 bit2_u1 (.A(a2), .B(b2), .Y(bit2_n1));
    whisk_sc8t__nand2_1 bit2_u2 (.A(a2), .B(bit2_n1), .Y(bit2_n2));
    whisk_sc8t__nand2_1 bit2_u3 (.A(b2), .B(bit2_n1), .Y(bit2_n3));
    whisk_sc8t__nand2_1 bit2_u4 (.A(bit2_n2), .B(bit2_n3), .Y(bit2_p));
    whisk_sc8t__nand2_1 bit2_u5 (.A(bit2_p), .B(c2), .Y(bit2_n5));
    whisk_sc8t__nand2_1 bit2_u6 (.A(bit2_p), .B(bit2_n5), .Y(bit2_n6));
    whisk_sc8t__nand2_1 bit2_u7 (.A(c2), .B(bit2_n5), .Y(bit2_n7));
    whisk_sc8t__nand2_1 bit2_u8 (.A(bit2_n6), .B(bit2_n7), .Y(s2));
    whisk_sc8t__nand2_1 bit2_u9 (.A(bit2_n1), .B(bit2_n5), .Y(c3));

    // BIT 3
    whisk_sc8t__nand2_1 bit3_u1 (.A(a3), .B(b3), .Y(bit3_n1));
    whisk_sc8t__nand2_1 bit3_u2 (.A(a3), .B(bit3_n1), .Y(bit3_n2));
    whisk_sc8t__nand2_1 bit3_u3 (.A(b3), .B(bit3_n1), .Y(bit3_n3));
    whisk_sc8t__nand2_1 bit3_u4 (.A(bit3_n2), .B(bit3_n3), .Y(bit3_p));
    whisk_sc8t__nand2_1 bit3_u5 (.A(bit3_p), .B(c3), .Y(bit3_n5));
    whisk_sc8t__nand2_1 bit3_u6 (.A(bit3_p), .B(bit3_n5), .Y(bit3_n6));
    whisk_sc8t__nand2_1 bit3_u7 (.A(c3), .B(bit3_n5), .Y(bit3_n7));
    whisk_sc8t__nand2_1 bit3_u8 (.A(bit3_n6), .B(bit3_n7), .Y(s3));
    whisk_sc8t__nand2_1 bit3_u9 (.A(bit3_n1), .B(bit3_n5), .Y(co));

    // ZERO FLAG
    whisk_sc8t__inv_1 zero_u0 (.A(s0), .Y(zero_s0));
    whisk_sc8t__inv_1 zero_u1 (.A(s1), .Y(zero_s1));
    whisk_sc8t__inv_1 zero_u2 (.A(s2), .Y(zero_s2));
    whisk_sc8t__inv_1 zero_u3 (.A(s3), .Y(zero_s3));
    whisk_sc8t__nand2_1 zero_u4 (.A(zero_s0), .B(zero_s1), .Y(zero_n01));
    whisk_sc8t__nand2_1 zero_u5 (.A(zero_s2), .B(zero_s3), .Y(zero_n23));
    whisk_sc8t__inv_1 zero_u6 (.A(zero_n01), .Y(zero_l));
    whisk_sc8t__inv_1 zero_u7 (.A(zero_n23), .Y(zero_h));
    whisk_sc8t__nand2_1 zero_u8 (.A(zero_l), .B(zero_h), .Y(zero_n));
    whisk_sc8t__inv_1 zero_u9 (.A(zero_n), .Y(z));
endmodule
