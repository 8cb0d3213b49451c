// written by python -m ovtl.verilog from cells/ovtl_bufx2.toml and the tt Liberty
`timescale 1ns/1ps
`celldefine
module ovtl_bufx2 (A, X);
  input A;
  output X;
  buf (X, A);
  specify
    (A => X) = (0.140, 0.150);
  endspecify
endmodule
`endcelldefine
