// written by python -m ovtl.verilog from cells/ovtl_bufx2.toml
`timescale 1ns/1ps
`celldefine
module ovtl_bufx2 (A, X);
  input A;
  output X;
  buf (X, A);
endmodule
`endcelldefine
