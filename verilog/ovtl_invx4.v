// written by python -m ovtl.verilog from cells/ovtl_invx4.toml
`timescale 1ns/1ps
`celldefine
module ovtl_invx4 (A, Y);
  input A;
  output Y;
  not (Y, A);
endmodule
`endcelldefine
