module pipeline (CLK,
    RST_N,
    WAKE,
    D,
    Y,
    VDD,
    VSS);
 input CLK;
 input RST_N;
 input WAKE;
 input [3:0] D;
 output [3:0] Y;
 inout VDD;
 inout VSS;

 wire VDD_SW;
 wire hdr_a_eno;
 wire q;
 wire n1;

 tiskew_hdr_1 hdr_a (.EN(WAKE),
    .ENO(hdr_a_eno),
    .TVDD(VDD),
    .VDD(VDD_SW),
    .VSS(VSS));
 tiskew_hdr_1 hdr_b (.EN(hdr_a_eno),
    .TVDD(VDD),
    .VDD(VDD_SW),
    .VSS(VSS));
 sg13g2_dllrq_1 latch (.D(D[0]),
    .GATE_N(CLK),
    .RESET_B(RST_N),
    .Q(q),
    .VDD(VDD_SW),
    .VSS(VSS));
 tiskew_nand2h_1 nand (.A(q),
    .B(D[1]),
    .Y(n1),
    .VDD(VDD_SW),
    .VSS(VSS));
 sg13g2_inv_1 inv (.A(n1),
    .Y(Y[0]),
    .VDD(VDD_SW),
    .VSS(VSS));
 sg13g2_decap_4 decap (.VDD(VDD_SW),
    .VSS(VSS));
 sg13g2_fill_1 fill (.VDD(VDD_SW),
    .VSS(VSS));
endmodule
