// written by python -m ovtl.verilog from cells/ovtl_invx1.toml and the tt Liberty
`timescale 1ns/1ps
`celldefine
module ovtl_invx1 (A, Y);
  input A;
  output Y;
  not (Y, A);
  specify
    (A => Y) = (0.136, 0.103);
  endspecify
endmodule
`endcelldefine
