// Written by gen/verilog.tcl from build/lib/weft_cml_tt.lib
`timescale 1ps / 1fs

module cml_buf (A, A_N, Y, Y_N, VBN, VCC, VEE);
  input A, A_N, VBN;
  output Y, Y_N;
  inout VCC, VEE;
  assign Y = A;
  assign Y_N = ~A;
  specify
    (A => Y) = (7.329, 8.025);
    (A_N => Y) = (7.329, 8.025);
    (A => Y_N) = (6.834, 8.529);
    (A_N => Y_N) = (6.834, 8.529);
  endspecify
endmodule
