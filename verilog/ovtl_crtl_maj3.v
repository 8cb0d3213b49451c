// written by python -m ovtl.verilog from cells/ovtl_crtl_maj3.toml and the tt Liberty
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
  specify
    (E => Q) = (0.717, 0.763);
    (E => QB) = (0.844, 0.666);
    $setuphold(posedge E, posedge A, 0.113, 0.037);
    $setuphold(posedge E, negedge A, 0.150, 0.131);
    $setuphold(posedge E, posedge B, 0.113, 0.037);
    $setuphold(posedge E, negedge B, 0.188, 0.131);
    $setuphold(posedge E, posedge C, 0.113, 0.037);
    $setuphold(posedge E, negedge C, 0.188, 0.131);
    $width(posedge E, 1.000);
    $width(negedge E, 0.475);
  endspecify
endmodule
`endcelldefine
