// ==========================================================================
// pipeline_kit.v   kit-cell twin of the skewed-logic pipeline
// ==========================================================================
// Written by block/pipeline.py; edit that file and run `make block/pipeline_kit.v`.

module pipeline (CLK, RST_N, WAKE, D, Y);
  input        CLK;
  input        RST_N;
  input        WAKE;
  input  [3:0] D;
  output [3:0] Y;

  wire CLK_A;
  wire CLK_B;
  wire CLK_N;
  wire b1_l0_q;
  wire b1_l0_n1;
  wire b1_l0_n2;
  wire b1_l0_n3;
  wire b1_l0_n4;
  wire b1_l0_n5;
  wire b1_l0_n6;
  wire b1_l1_q;
  wire b1_l1_n1;
  wire b1_l1_n2;
  wire b1_l1_n3;
  wire b1_l1_n4;
  wire b1_l1_n5;
  wire b1_l1_n6;
  wire b1_l2_q;
  wire b1_l2_n1;
  wire b1_l2_n2;
  wire b1_l2_n3;
  wire b1_l2_n4;
  wire b1_l2_n5;
  wire b1_l2_n6;
  wire b1_l3_q;
  wire b1_l3_n1;
  wire b1_l3_n2;
  wire b1_l3_n3;
  wire b1_l3_n4;
  wire b1_l3_n5;
  wire b1_l3_n6;
  wire b2_l0_q;
  wire b2_l0_n1;
  wire b2_l0_n2;
  wire b2_l0_n3;
  wire b2_l0_n4;
  wire b2_l0_n5;
  wire b2_l1_q;
  wire b2_l1_n1;
  wire b2_l1_n2;
  wire b2_l1_n3;
  wire b2_l1_n4;
  wire b2_l1_n5;
  wire b2_l2_q;
  wire b2_l2_n1;
  wire b2_l2_n2;
  wire b2_l2_n3;
  wire b2_l2_n4;
  wire b2_l2_n5;
  wire b2_l3_q;
  wire b2_l3_n1;
  wire b2_l3_n2;
  wire b2_l3_n3;
  wire b2_l3_n4;
  wire b2_l3_n5;

  // clock
  sg13g2_buf_2 clk_buf_a (.A(CLK), .X(CLK_A));
  sg13g2_buf_2 clk_buf_b (.A(CLK), .X(CLK_B));
  sg13g2_inv_1 clk_inv (.A(CLK_B), .Y(CLK_N));

  // b1
  sg13g2_dllrq_1 b1_l0_latch (.D(D[0]), .GATE_N(CLK_A), .RESET_B(RST_N), .Q(b1_l0_q));
  sg13g2_nand2_1 b1_l0_open (.A(b1_l0_q), .B(CLK_A), .Y(b1_l0_n1));
  sg13g2_nand2_1 b1_l0_nand_a (.A(b1_l0_n1), .B(b1_l1_n1), .Y(b1_l0_n2));
  sg13g2_a21oi_1 b1_l0_aoi (.A1(b1_l0_n2), .A2(b1_l1_n2), .B1(b1_l2_n2), .Y(b1_l0_n3));
  sg13g2_nand2_1 b1_l0_nand_b (.A(b1_l0_n3), .B(b1_l1_n3), .Y(b1_l0_n4));
  sg13g2_inv_1 b1_l0_inv_a (.A(b1_l0_n4), .Y(b1_l0_n5));
  sg13g2_inv_1 b1_l0_inv_b (.A(b1_l0_n5), .Y(b1_l0_n6));
  sg13g2_dllrq_1 b1_l1_latch (.D(D[1]), .GATE_N(CLK_A), .RESET_B(RST_N), .Q(b1_l1_q));
  sg13g2_nand2_1 b1_l1_open (.A(b1_l1_q), .B(CLK_A), .Y(b1_l1_n1));
  sg13g2_nand2_1 b1_l1_nand_a (.A(b1_l1_n1), .B(b1_l2_n1), .Y(b1_l1_n2));
  sg13g2_nor2_1 b1_l1_nor (.A(b1_l1_n2), .B(b1_l2_n2), .Y(b1_l1_n3));
  sg13g2_nand2_1 b1_l1_nand_b (.A(b1_l1_n3), .B(b1_l2_n3), .Y(b1_l1_n4));
  sg13g2_inv_1 b1_l1_inv_a (.A(b1_l1_n4), .Y(b1_l1_n5));
  sg13g2_inv_1 b1_l1_inv_b (.A(b1_l1_n5), .Y(b1_l1_n6));
  sg13g2_dllrq_1 b1_l2_latch (.D(D[2]), .GATE_N(CLK_A), .RESET_B(RST_N), .Q(b1_l2_q));
  sg13g2_nand2_1 b1_l2_open (.A(b1_l2_q), .B(CLK_A), .Y(b1_l2_n1));
  sg13g2_nand2_1 b1_l2_nand_a (.A(b1_l2_n1), .B(b1_l3_n1), .Y(b1_l2_n2));
  sg13g2_nor2_1 b1_l2_nor (.A(b1_l2_n2), .B(b1_l3_n2), .Y(b1_l2_n3));
  sg13g2_nand2_1 b1_l2_nand_b (.A(b1_l2_n3), .B(b1_l3_n3), .Y(b1_l2_n4));
  sg13g2_inv_1 b1_l2_inv_a (.A(b1_l2_n4), .Y(b1_l2_n5));
  sg13g2_inv_1 b1_l2_inv_b (.A(b1_l2_n5), .Y(b1_l2_n6));
  sg13g2_dllrq_1 b1_l3_latch (.D(D[3]), .GATE_N(CLK_A), .RESET_B(RST_N), .Q(b1_l3_q));
  sg13g2_nand2_1 b1_l3_open (.A(b1_l3_q), .B(CLK_A), .Y(b1_l3_n1));
  sg13g2_nand2_1 b1_l3_nand_a (.A(b1_l3_n1), .B(b1_l0_n1), .Y(b1_l3_n2));
  sg13g2_nor2_1 b1_l3_nor (.A(b1_l3_n2), .B(b1_l0_n2), .Y(b1_l3_n3));
  sg13g2_nand2_1 b1_l3_nand_b (.A(b1_l3_n3), .B(b1_l0_n3), .Y(b1_l3_n4));
  sg13g2_inv_1 b1_l3_inv_a (.A(b1_l3_n4), .Y(b1_l3_n5));
  sg13g2_inv_1 b1_l3_inv_b (.A(b1_l3_n5), .Y(b1_l3_n6));

  // b2
  sg13g2_dlhq_1 b2_l0_latch (.D(b1_l0_n6), .GATE(CLK_B), .Q(b2_l0_q));
  sg13g2_nand2_1 b2_l0_open (.A(b2_l0_q), .B(CLK_N), .Y(b2_l0_n1));
  sg13g2_nand2_1 b2_l0_nand_a (.A(b2_l0_n1), .B(b2_l1_n1), .Y(b2_l0_n2));
  sg13g2_a21oi_1 b2_l0_aoi (.A1(b2_l0_n2), .A2(b2_l1_n2), .B1(b2_l2_n2), .Y(b2_l0_n3));
  sg13g2_nand2_1 b2_l0_nand_b (.A(b2_l0_n3), .B(b2_l1_n3), .Y(b2_l0_n4));
  sg13g2_inv_4 b2_l0_inv_a (.A(b2_l0_n4), .Y(b2_l0_n5));
  sg13g2_inv_4 b2_l0_inv_b (.A(b2_l0_n5), .Y(Y[0]));
  sg13g2_dlhq_1 b2_l1_latch (.D(b1_l1_n6), .GATE(CLK_B), .Q(b2_l1_q));
  sg13g2_nand2_1 b2_l1_open (.A(b2_l1_q), .B(CLK_N), .Y(b2_l1_n1));
  sg13g2_nand2_1 b2_l1_nand_a (.A(b2_l1_n1), .B(b2_l2_n1), .Y(b2_l1_n2));
  sg13g2_nor2_1 b2_l1_nor (.A(b2_l1_n2), .B(b2_l2_n2), .Y(b2_l1_n3));
  sg13g2_nand2_1 b2_l1_nand_b (.A(b2_l1_n3), .B(b2_l2_n3), .Y(b2_l1_n4));
  sg13g2_inv_4 b2_l1_inv_a (.A(b2_l1_n4), .Y(b2_l1_n5));
  sg13g2_inv_4 b2_l1_inv_b (.A(b2_l1_n5), .Y(Y[1]));
  sg13g2_dlhq_1 b2_l2_latch (.D(b1_l2_n6), .GATE(CLK_B), .Q(b2_l2_q));
  sg13g2_nand2_1 b2_l2_open (.A(b2_l2_q), .B(CLK_N), .Y(b2_l2_n1));
  sg13g2_nand2_1 b2_l2_nand_a (.A(b2_l2_n1), .B(b2_l3_n1), .Y(b2_l2_n2));
  sg13g2_nor2_1 b2_l2_nor (.A(b2_l2_n2), .B(b2_l3_n2), .Y(b2_l2_n3));
  sg13g2_nand2_1 b2_l2_nand_b (.A(b2_l2_n3), .B(b2_l3_n3), .Y(b2_l2_n4));
  sg13g2_inv_4 b2_l2_inv_a (.A(b2_l2_n4), .Y(b2_l2_n5));
  sg13g2_inv_4 b2_l2_inv_b (.A(b2_l2_n5), .Y(Y[2]));
  sg13g2_dlhq_1 b2_l3_latch (.D(b1_l3_n6), .GATE(CLK_B), .Q(b2_l3_q));
  sg13g2_nand2_1 b2_l3_open (.A(b2_l3_q), .B(CLK_N), .Y(b2_l3_n1));
  sg13g2_nand2_1 b2_l3_nand_a (.A(b2_l3_n1), .B(b2_l0_n1), .Y(b2_l3_n2));
  sg13g2_nor2_1 b2_l3_nor (.A(b2_l3_n2), .B(b2_l0_n2), .Y(b2_l3_n3));
  sg13g2_nand2_1 b2_l3_nand_b (.A(b2_l3_n3), .B(b2_l0_n3), .Y(b2_l3_n4));
  sg13g2_inv_4 b2_l3_inv_a (.A(b2_l3_n4), .Y(b2_l3_n5));
  sg13g2_inv_4 b2_l3_inv_b (.A(b2_l3_n5), .Y(Y[3]));

endmodule
