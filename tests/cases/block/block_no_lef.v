// block/gobi_block.v with xt2 made a gobi_nolef_1, a cell with no LEF (tests/test_block.py).
module gobi_block (
  input  wire IN,
  input  wire TAP0,
  input  wire TAP1,
  input  wire TAP2,
  input  wire CK,
  input  wire CK_N,
  input  wire VB,
  input  wire VB_EF,
  output wire QR0,
  output wire QR_N0,
  output wire QT0,
  output wire QT_N0,
  output wire QR1,
  output wire QR_N1,
  output wire QT1,
  output wire QT_N1,
  output wire QR2,
  output wire QR_N2,
  output wire QT2,
  output wire QT_N2,
  inout  wire VCC,
  inout  wire VEE
);
  wire Y0, Y_N0, C0, C_N0;
  wire Y1, Y_N1, C1, C_N1;
  wire Y2, Y_N2, C2, C_N2;

  // Bias references.
  gobi_tail_1 xref (.OUT(VB), .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));
  gobi_sink_1 xrefef (.OUT(VB_EF), .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));

  // Tap 0.
  gobi_ef_1 xef0 (.Y(Y0), .Y_N(Y_N0), .A(IN), .A_N(TAP0),
    .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));
  gobi_cs_1 xcs0 (.OUT(C0), .OUT_N(C_N0), .IN(Y0), .IN_N(Y_N0),
    .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));
  gobi_rlatch_1 xr0 (.Q(QR0), .Q_N(QR_N0), .D(C0), .D_N(C_N0), .CK(CK), .CK_N(CK_N),
    .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));
  gobi_tislatch_1 xt0 (.Q(QT0), .Q_N(QT_N0), .D(C0), .D_N(C_N0), .CK(CK), .CK_N(CK_N),
    .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));

  // Tap 1.
  gobi_ef_1 xef1 (.Y(Y1), .Y_N(Y_N1), .A(IN), .A_N(TAP1),
    .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));
  gobi_cs_1 xcs1 (.OUT(C1), .OUT_N(C_N1), .IN(Y1), .IN_N(Y_N1),
    .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));
  gobi_rlatch_1 xr1 (.Q(QR1), .Q_N(QR_N1), .D(C1), .D_N(C_N1), .CK(CK), .CK_N(CK_N),
    .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));
  gobi_tislatch_1 xt1 (.Q(QT1), .Q_N(QT_N1), .D(C1), .D_N(C_N1), .CK(CK), .CK_N(CK_N),
    .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));

  // Tap 2.
  gobi_ef_1 xef2 (.Y(Y2), .Y_N(Y_N2), .A(IN), .A_N(TAP2),
    .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));
  gobi_cs_1 xcs2 (.OUT(C2), .OUT_N(C_N2), .IN(Y2), .IN_N(Y_N2),
    .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));
  gobi_rlatch_1 xr2 (.Q(QR2), .Q_N(QR_N2), .D(C2), .D_N(C_N2), .CK(CK), .CK_N(CK_N),
    .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));
  gobi_nolef_1 xt2 (.Q(QT2), .Q_N(QT_N2), .D(C2), .D_N(C_N2), .CK(CK), .CK_N(CK_N),
    .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));
endmodule
