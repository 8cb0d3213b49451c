// written by python -m ovtl.verilog from cells/ovtl_crtl_maj3.toml
`timescale 1ns/1ps
`celldefine
module ovtl_crtl_maj3 (A, B, C, E, Q, QB);
  input A;
  input B;
  input C;
  input E;
  output Q;
  output QB;
  reg state;
  always @(posedge E) state <= (1 * A + 1 * B + 1 * C) >= 2;
  assign Q = state;
  assign QB = ~state;
endmodule
`endcelldefine
