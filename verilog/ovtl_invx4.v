// written by python -m ovtl.verilog from cells/ovtl_invx4.toml and the tt Liberty
`timescale 1ns/1ps
`celldefine
module ovtl_invx4 (A, Y);
  input A;
  output Y;
  not (Y, A);
  specify
    (A => Y) = (0.134, 0.101);
  endspecify
endmodule
`endcelldefine
