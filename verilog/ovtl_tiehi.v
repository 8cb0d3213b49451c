// written by python -m ovtl.verilog from cells/ovtl_tiehi.toml
`timescale 1ns/1ps
`celldefine
module ovtl_tiehi (HI);
  output HI;
  assign HI = 1'b1;
endmodule
`endcelldefine
