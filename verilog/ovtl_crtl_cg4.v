// written by python -m ovtl.verilog from cells/ovtl_crtl_cg4.toml
`timescale 1ns/1ps
`celldefine
module ovtl_crtl_cg4 (A0, B0, A1, B1, A2, B2, A3, B3, E, Q, QB);
  input A0;
  input B0;
  input A1;
  input B1;
  input A2;
  input B2;
  input A3;
  input B3;
  input E;
  output Q;
  output QB;
  reg state;
  always @(posedge E) state <= (1 * A0 + 1 * B0 + 2 * A1 + 2 * B1 + 4 * A2 + 4 * B2 + 8 * A3 + 8 * B3) >= 16;
  assign Q = state;
  assign QB = ~state;
endmodule
`endcelldefine
