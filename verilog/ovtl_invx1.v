// written by python -m ovtl.verilog from cells/ovtl_invx1.toml
`timescale 1ns/1ps
`celldefine
module ovtl_invx1 (A, Y);
  input A;
  output Y;
  not (Y, A);
endmodule
`endcelldefine
