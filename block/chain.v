// Chain of cml_buf stages with one cml_bias

module chain (A, A_N, Y, Y_N, VCC, VEE);
  input A, A_N;
  output Y, Y_N;
  inout VCC, VEE;

  wire VBN;
  wire link1, link1_N;
  wire link2, link2_N;
  wire link3, link3_N;
  wire link4, link4_N;
  wire link5, link5_N;
  wire link6, link6_N;
  wire link7, link7_N;
  wire link8, link8_N;
  wire link9, link9_N;
  wire link10, link10_N;
  wire link11, link11_N;

  cml_bias bias (.VBN(VBN), .VCC(VCC), .VEE(VEE));

  cml_buf stage1 (.A(A), .A_N(A_N), .Y(link1), .Y_N(link1_N), .VBN(VBN), .VCC(VCC), .VEE(VEE));
  cml_buf stage2 (.A(link1), .A_N(link1_N), .Y(link2), .Y_N(link2_N), .VBN(VBN), .VCC(VCC), .VEE(VEE));
  cml_buf stage3 (.A(link2), .A_N(link2_N), .Y(link3), .Y_N(link3_N), .VBN(VBN), .VCC(VCC), .VEE(VEE));
  cml_buf stage4 (.A(link3), .A_N(link3_N), .Y(link4), .Y_N(link4_N), .VBN(VBN), .VCC(VCC), .VEE(VEE));
  cml_buf stage5 (.A(link4), .A_N(link4_N), .Y(link5), .Y_N(link5_N), .VBN(VBN), .VCC(VCC), .VEE(VEE));
  cml_buf stage6 (.A(link5), .A_N(link5_N), .Y(link6), .Y_N(link6_N), .VBN(VBN), .VCC(VCC), .VEE(VEE));
  cml_buf stage7 (.A(link6), .A_N(link6_N), .Y(link7), .Y_N(link7_N), .VBN(VBN), .VCC(VCC), .VEE(VEE));
  cml_buf stage8 (.A(link7), .A_N(link7_N), .Y(link8), .Y_N(link8_N), .VBN(VBN), .VCC(VCC), .VEE(VEE));
  cml_buf stage9 (.A(link8), .A_N(link8_N), .Y(link9), .Y_N(link9_N), .VBN(VBN), .VCC(VCC), .VEE(VEE));
  cml_buf stage10 (.A(link9), .A_N(link9_N), .Y(link10), .Y_N(link10_N), .VBN(VBN), .VCC(VCC), .VEE(VEE));
  cml_buf stage11 (.A(link10), .A_N(link10_N), .Y(link11), .Y_N(link11_N), .VBN(VBN), .VCC(VCC), .VEE(VEE));
  cml_buf stage12 (.A(link11), .A_N(link11_N), .Y(Y), .Y_N(Y_N), .VBN(VBN), .VCC(VCC), .VEE(VEE));

endmodule
