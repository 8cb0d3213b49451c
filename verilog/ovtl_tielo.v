// written by python -m ovtl.verilog from cells/ovtl_tielo.toml
`timescale 1ns/1ps
`celldefine
module ovtl_tielo (LO);
  output LO;
  assign LO = 1'b0;
endmodule
`endcelldefine
