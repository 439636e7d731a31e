// Written by gen/verilog.tcl from build/lib/weft_cml_tt.lib
`timescale 1ps / 1fs

module cml_bias (VBN, VCC, VEE);
  output VBN;
  inout VCC, VEE;
endmodule
