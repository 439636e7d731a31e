// Written by gen/verilog.tcl from build/lib/weft_cml_tt.lib
`timescale 1ps / 1fs

module cml_buf (A, A_N, Y, Y_N, VBN, VCC, VEE);
  input A, A_N, VBN;
  output Y, Y_N;
  inout VCC, VEE;
  assign Y = A;
  assign Y_N = ~A;
  specify
    (A => Y) = (7.360, 8.102);
    (A_N => Y) = (7.360, 8.102);
    (A => Y_N) = (6.893, 8.644);
    (A_N => Y_N) = (6.893, 8.644);
  endspecify
endmodule
