// Names cell gobi_nolef_1, a made-up cell with no LEF (tests/test_block.py).
module tiny_no_lef (
  input  wire IN,
  input  wire IN_N,
  output wire OUT,
  inout  wire VCC,
  inout  wire VEE
);
  wire n1;  /* on two pins */
  buf_a u1 (.A(IN), .Y(n1), .VCC(VCC), .VEE(VEE));
  gobi_nolef_1 u2 (.A(n1), .A_N(IN_N), .Y(OUT),
    .VCC(VCC), .VEE(VEE));
endmodule
