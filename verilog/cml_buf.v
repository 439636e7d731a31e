// Written by gen/verilog.tcl from build/lib/weft_cml_tt.lib, specify delays at 20 ps input slew and 35.48 fF load
`timescale 1ps / 1fs

module cml_buf (A, A_N, Y, Y_N, VBN, VCC, VEE);
  input A, A_N, VBN;
  output Y, Y_N;
  inout VCC, VEE;
  assign Y = A;
  assign Y_N = ~A;
  specify
    (A => Y) = (10.776, 11.882);
    (A_N => Y) = (10.776, 11.882);
    (A => Y_N) = (10.786, 11.916);
    (A_N => Y_N) = (10.786, 11.916);
  endspecify
endmodule
