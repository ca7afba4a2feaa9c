module pipeline (CLK,
    RST_N,
    WAKE,
    D,
    Y);
 input CLK;
 input RST_N;
 input WAKE;
 input [3:0] D;
 output [3:0] Y;

 wire CLK_A;
 wire CLK_B;
 wire CLK_N;
 wire b1_l0_n1;
 wire b1_l0_n2;
 wire b1_l0_n3;
 wire b1_l0_n4;
 wire b1_l0_n5;
 wire b1_l0_n6;
 wire b1_l0_q;
 wire b1_l1_n1;
 wire b1_l1_n2;
 wire b1_l1_n3;
 wire b1_l1_n4;
 wire b1_l1_n5;
 wire b1_l1_n6;
 wire b1_l1_q;
 wire b1_l2_n1;
 wire b1_l2_n2;
 wire b1_l2_n3;
 wire b1_l2_n4;
 wire b1_l2_n5;
 wire b1_l2_n6;
 wire b1_l2_q;
 wire b1_l3_n1;
 wire b1_l3_n2;
 wire b1_l3_n3;
 wire b1_l3_n4;
 wire b1_l3_n5;
 wire b1_l3_n6;
 wire b1_l3_q;
 wire b2_l0_n1;
 wire b2_l0_n2;
 wire b2_l0_n3;
 wire b2_l0_n4;
 wire b2_l0_n5;
 wire b2_l0_q;
 wire b2_l1_n1;
 wire b2_l1_n2;
 wire b2_l1_n3;
 wire b2_l1_n4;
 wire b2_l1_n5;
 wire b2_l1_q;
 wire b2_l2_n1;
 wire b2_l2_n2;
 wire b2_l2_n3;
 wire b2_l2_n4;
 wire b2_l2_n5;
 wire b2_l2_q;
 wire b2_l3_n1;
 wire b2_l3_n2;
 wire b2_l3_n3;
 wire b2_l3_n4;
 wire b2_l3_n5;
 wire b2_l3_q;
 wire PSW_ROW_12_0_ENO;
 wire PSW_ROW_13_0_ENO;
 wire PSW_ROW_14_0_ENO;
 wire PSW_ROW_15_0_ENO;
 wire PSW_ROW_16_0_ENO;
 wire PSW_ROW_12_1_ENO;
 wire PSW_ROW_13_1_ENO;
 wire PSW_ROW_14_1_ENO;
 wire PSW_ROW_15_1_ENO;
 wire PSW_ROW_16_1_ENO;

 tiskew_hdr_1 PSW_ROW_12_0 (.EN(WAKE),
    .ENO(PSW_ROW_12_0_ENO));
 tiskew_hdr_1 PSW_ROW_12_1 (.EN(PSW_ROW_12_0_ENO),
    .ENO(PSW_ROW_12_1_ENO));
 tiskew_hdr_1 PSW_ROW_13_0 (.EN(PSW_ROW_12_0_ENO),
    .ENO(PSW_ROW_13_0_ENO));
 tiskew_hdr_1 PSW_ROW_13_1 (.EN(PSW_ROW_12_1_ENO),
    .ENO(PSW_ROW_13_1_ENO));
 tiskew_hdr_1 PSW_ROW_14_0 (.EN(PSW_ROW_13_0_ENO),
    .ENO(PSW_ROW_14_0_ENO));
 tiskew_hdr_1 PSW_ROW_14_1 (.EN(PSW_ROW_13_1_ENO),
    .ENO(PSW_ROW_14_1_ENO));
 tiskew_hdr_1 PSW_ROW_15_0 (.EN(PSW_ROW_14_0_ENO),
    .ENO(PSW_ROW_15_0_ENO));
 tiskew_hdr_1 PSW_ROW_15_1 (.EN(PSW_ROW_14_1_ENO),
    .ENO(PSW_ROW_15_1_ENO));
 tiskew_hdr_1 PSW_ROW_16_0 (.EN(PSW_ROW_15_0_ENO),
    .ENO(PSW_ROW_16_0_ENO));
 tiskew_hdr_1 PSW_ROW_16_1 (.EN(PSW_ROW_15_1_ENO),
    .ENO(PSW_ROW_16_1_ENO));
 tiskew_hdr_1 PSW_ROW_17_0 (.EN(PSW_ROW_16_0_ENO));
 tiskew_hdr_1 PSW_ROW_17_1 (.EN(PSW_ROW_16_1_ENO));
 tiskew_a21oil_1 b1_l0_aoi (.Y(b1_l0_n3),
    .A1(b1_l0_n2),
    .A2(b1_l1_n2),
    .B1(b1_l2_n2));
 tiskew_invl_1 b1_l0_inv_a (.Y(b1_l0_n5),
    .A(b1_l0_n4));
 tiskew_invh_1 b1_l0_inv_b (.Y(b1_l0_n6),
    .A(b1_l0_n5));
 sg13g2_dllrq_1 b1_l0_latch (.D(D[0]),
    .GATE_N(CLK_A),
    .RESET_B(RST_N),
    .Q(b1_l0_q));
 tiskew_nand2h_1 b1_l0_nand_a (.Y(b1_l0_n2),
    .A(b1_l0_n1),
    .B(b1_l1_n1));
 tiskew_nand2h_1 b1_l0_nand_b (.Y(b1_l0_n4),
    .A(b1_l0_n3),
    .B(b1_l1_n3));
 sg13g2_nand2_1 b1_l0_open (.Y(b1_l0_n1),
    .A(b1_l0_q),
    .B(CLK_A));
 tiskew_invl_1 b1_l1_inv_a (.Y(b1_l1_n5),
    .A(b1_l1_n4));
 tiskew_invh_1 b1_l1_inv_b (.Y(b1_l1_n6),
    .A(b1_l1_n5));
 sg13g2_dllrq_1 b1_l1_latch (.D(D[1]),
    .GATE_N(CLK_A),
    .RESET_B(RST_N),
    .Q(b1_l1_q));
 tiskew_nand2h_1 b1_l1_nand_a (.Y(b1_l1_n2),
    .A(b1_l1_n1),
    .B(b1_l2_n1));
 tiskew_nand2h_1 b1_l1_nand_b (.Y(b1_l1_n4),
    .A(b1_l1_n3),
    .B(b1_l2_n3));
 tiskew_nor2l_1 b1_l1_nor (.Y(b1_l1_n3),
    .A(b1_l1_n2),
    .B(b1_l2_n2));
 sg13g2_nand2_1 b1_l1_open (.Y(b1_l1_n1),
    .A(b1_l1_q),
    .B(CLK_A));
 tiskew_invl_1 b1_l2_inv_a (.Y(b1_l2_n5),
    .A(b1_l2_n4));
 tiskew_invh_1 b1_l2_inv_b (.Y(b1_l2_n6),
    .A(b1_l2_n5));
 sg13g2_dllrq_1 b1_l2_latch (.D(D[2]),
    .GATE_N(CLK_A),
    .RESET_B(RST_N),
    .Q(b1_l2_q));
 tiskew_nand2h_1 b1_l2_nand_a (.Y(b1_l2_n2),
    .A(b1_l2_n1),
    .B(b1_l3_n1));
 tiskew_nand2h_1 b1_l2_nand_b (.Y(b1_l2_n4),
    .A(b1_l2_n3),
    .B(b1_l3_n3));
 tiskew_nor2l_1 b1_l2_nor (.Y(b1_l2_n3),
    .A(b1_l2_n2),
    .B(b1_l3_n2));
 sg13g2_nand2_1 b1_l2_open (.Y(b1_l2_n1),
    .A(b1_l2_q),
    .B(CLK_A));
 tiskew_invl_1 b1_l3_inv_a (.Y(b1_l3_n5),
    .A(b1_l3_n4));
 tiskew_invh_1 b1_l3_inv_b (.Y(b1_l3_n6),
    .A(b1_l3_n5));
 sg13g2_dllrq_1 b1_l3_latch (.D(D[3]),
    .GATE_N(CLK_A),
    .RESET_B(RST_N),
    .Q(b1_l3_q));
 tiskew_nand2h_1 b1_l3_nand_a (.Y(b1_l3_n2),
    .A(b1_l3_n1),
    .B(b1_l0_n1));
 tiskew_nand2h_1 b1_l3_nand_b (.Y(b1_l3_n4),
    .A(b1_l3_n3),
    .B(b1_l0_n3));
 tiskew_nor2l_1 b1_l3_nor (.Y(b1_l3_n3),
    .A(b1_l3_n2),
    .B(b1_l0_n2));
 sg13g2_nand2_1 b1_l3_open (.Y(b1_l3_n1),
    .A(b1_l3_q),
    .B(CLK_A));
 tiskew_a21oilc_1 b2_l0_aoi (.Y(b2_l0_n3),
    .A1(b2_l0_n2),
    .A2(b2_l1_n2),
    .B1(b2_l2_n2));
 tiskew_invl_4 b2_l0_inv_a (.Y(b2_l0_n5),
    .A(b2_l0_n4));
 tiskew_invh_4 b2_l0_inv_b (.Y(Y[0]),
    .A(b2_l0_n5));
 sg13g2_dlhq_1 b2_l0_latch (.D(b1_l0_n6),
    .GATE(CLK_B),
    .Q(b2_l0_q));
 tiskew_nand2h_1 b2_l0_nand_a (.Y(b2_l0_n2),
    .A(b2_l0_n1),
    .B(b2_l1_n1));
 tiskew_nand2h_1 b2_l0_nand_b (.Y(b2_l0_n4),
    .A(b2_l0_n3),
    .B(b2_l1_n3));
 sg13g2_nand2_1 b2_l0_open (.Y(b2_l0_n1),
    .A(b2_l0_q),
    .B(CLK_N));
 tiskew_invl_4 b2_l1_inv_a (.Y(b2_l1_n5),
    .A(b2_l1_n4));
 tiskew_invh_4 b2_l1_inv_b (.Y(Y[1]),
    .A(b2_l1_n5));
 sg13g2_dlhq_1 b2_l1_latch (.D(b1_l1_n6),
    .GATE(CLK_B),
    .Q(b2_l1_q));
 tiskew_nand2h_1 b2_l1_nand_a (.Y(b2_l1_n2),
    .A(b2_l1_n1),
    .B(b2_l2_n1));
 tiskew_nand2h_1 b2_l1_nand_b (.Y(b2_l1_n4),
    .A(b2_l1_n3),
    .B(b2_l2_n3));
 tiskew_nor2l_1 b2_l1_nor (.Y(b2_l1_n3),
    .A(b2_l1_n2),
    .B(b2_l2_n2));
 sg13g2_nand2_1 b2_l1_open (.Y(b2_l1_n1),
    .A(b2_l1_q),
    .B(CLK_N));
 tiskew_invl_4 b2_l2_inv_a (.Y(b2_l2_n5),
    .A(b2_l2_n4));
 tiskew_invh_4 b2_l2_inv_b (.Y(Y[2]),
    .A(b2_l2_n5));
 sg13g2_dlhq_1 b2_l2_latch (.D(b1_l2_n6),
    .GATE(CLK_B),
    .Q(b2_l2_q));
 tiskew_nand2h_1 b2_l2_nand_a (.Y(b2_l2_n2),
    .A(b2_l2_n1),
    .B(b2_l3_n1));
 tiskew_nand2h_1 b2_l2_nand_b (.Y(b2_l2_n4),
    .A(b2_l2_n3),
    .B(b2_l3_n3));
 tiskew_nor2l_1 b2_l2_nor (.Y(b2_l2_n3),
    .A(b2_l2_n2),
    .B(b2_l3_n2));
 sg13g2_nand2_1 b2_l2_open (.Y(b2_l2_n1),
    .A(b2_l2_q),
    .B(CLK_N));
 tiskew_invl_4 b2_l3_inv_a (.Y(b2_l3_n5),
    .A(b2_l3_n4));
 tiskew_invh_4 b2_l3_inv_b (.Y(Y[3]),
    .A(b2_l3_n5));
 sg13g2_dlhq_1 b2_l3_latch (.D(b1_l3_n6),
    .GATE(CLK_B),
    .Q(b2_l3_q));
 tiskew_nand2h_1 b2_l3_nand_a (.Y(b2_l3_n2),
    .A(b2_l3_n1),
    .B(b2_l0_n1));
 tiskew_nand2h_1 b2_l3_nand_b (.Y(b2_l3_n4),
    .A(b2_l3_n3),
    .B(b2_l0_n3));
 tiskew_nor2l_1 b2_l3_nor (.Y(b2_l3_n3),
    .A(b2_l3_n2),
    .B(b2_l0_n2));
 sg13g2_nand2_1 b2_l3_open (.Y(b2_l3_n1),
    .A(b2_l3_q),
    .B(CLK_N));
 sg13g2_buf_2 clk_buf_a (.A(CLK),
    .X(CLK_A));
 sg13g2_buf_2 clk_buf_b (.A(CLK),
    .X(CLK_B));
 sg13g2_inv_1 clk_inv (.Y(CLK_N),
    .A(CLK_B));
endmodule
