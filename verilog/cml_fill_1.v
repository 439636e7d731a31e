// Written by gen/verilog.tcl from build/lib/weft_cml_tt.lib
`timescale 1ps / 1fs

module cml_fill_1 (VBN, VCC, VEE);
  input VBN;
  inout VCC, VEE;
endmodule
