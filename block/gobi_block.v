// gobi_block: three taps of a gobi-slice quantizer, hand-written structural Verilog.
// It is the netlist that block/flow.tcl places and routes, and the block's LVS
// schematic; its SPICE form (build/block/gobi_block.spice) is generated from it by
// gobi_slice.block. Each cell's port order is that of cells/NAME/NAME.v.
//
// Tap i (0..2): an input emitter follower gobi_ef_1 (A on the signal input IN, A_N on
// the tap net TAPi), the comparator on the follower's outputs, and one latch
// of each kind on the comparator's outputs, both clocked from CK / CK_N; the latches'
// outputs are block ports. Taps 0 and 1 take gobi_cs_1, gobi_rlatch_1 and
// gobi_tislatch_1. Tap 2 is the low-power slice: gobi_cs_lp1, the pair gobi_rlatch_lp1
// and gobi_tislatch_lp1, the master-slave pair of each kind (gobi_msr_1, gobi_mstis_1)
// and the output follower gobi_ef_lp1 on gobi_msr_1's outputs; its clock comes from the
// column's clock line (CKIN / CKIN_N) through the slice's clock buffer gobi_ckbuf_1.
// Bias: the reference currents enter at the ports VB and VB_EF. A diode-connected
// gobi_tail_1 (OUT and VB on VB) makes VB and a diode-connected gobi_sink_1 (OUT and
// VB_EF on VB_EF) makes VB_EF, as the fixtures in signoff/gobi.toml do.
module gobi_block (
  input  wire IN,
  input  wire TAP0,
  input  wire TAP1,
  input  wire TAP2,
  input  wire CK,
  input  wire CK_N,
  input  wire CKIN,
  input  wire CKIN_N,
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
  output wire QMR2,
  output wire QMR_N2,
  output wire QMT2,
  output wire QMT_N2,
  output wire YO2,
  output wire YO_N2,
  inout  wire VCC,
  inout  wire VEE
);
  wire Y0, Y_N0, C0, C_N0;
  wire Y1, Y_N1, C1, C_N1;
  wire Y2, Y_N2, C2, C_N2, CK2, CK_N2;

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
  gobi_cs_lp1 xcs2 (.OUT(C2), .OUT_N(C_N2), .IN(Y2), .IN_N(Y_N2),
    .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));
  gobi_ckbuf_1 xck2 (.Y(CK2), .Y_N(CK_N2), .A(CKIN), .A_N(CKIN_N),
    .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));
  gobi_rlatch_lp1 xr2 (.Q(QR2), .Q_N(QR_N2), .D(C2), .D_N(C_N2), .CK(CK2), .CK_N(CK_N2),
    .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));
  gobi_tislatch_lp1 xt2 (.Q(QT2), .Q_N(QT_N2), .D(C2), .D_N(C_N2), .CK(CK2), .CK_N(CK_N2),
    .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));
  gobi_msr_1 xmr2 (.Q(QMR2), .Q_N(QMR_N2), .D(C2), .D_N(C_N2), .CK(CK2), .CK_N(CK_N2),
    .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));
  gobi_mstis_1 xmt2 (.Q(QMT2), .Q_N(QMT_N2), .D(C2), .D_N(C_N2), .CK(CK2), .CK_N(CK_N2),
    .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));
  gobi_ef_lp1 xeo2 (.Y(YO2), .Y_N(YO_N2), .A(QMR2), .A_N(QMR_N2),
    .VB(VB), .VB_EF(VB_EF), .VCC(VCC), .VEE(VEE));
endmodule
