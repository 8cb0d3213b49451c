// written by python -m ovtl.verilog from cells/ovtl_crtl_cg4.toml and the tt Liberty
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
  specify
    (E => Q) = (0.825, 0.797);
    (E => QB) = (0.820, 0.821);
    $setuphold(posedge E, posedge A0, 0.113, 0.069);
    $setuphold(posedge E, negedge A0, 0.150, 0.194);
    $setuphold(posedge E, posedge B0, 0.113, 0.069);
    $setuphold(posedge E, negedge B0, 0.150, 0.194);
    $setuphold(posedge E, posedge A1, 0.150, 0.069);
    $setuphold(posedge E, negedge A1, 0.150, 0.131);
    $setuphold(posedge E, posedge B1, 0.150, 0.069);
    $setuphold(posedge E, negedge B1, 0.150, 0.131);
    $setuphold(posedge E, posedge A2, 0.150, 0.069);
    $setuphold(posedge E, negedge A2, 0.150, 0.131);
    $setuphold(posedge E, posedge B2, 0.188, 0.069);
    $setuphold(posedge E, negedge B2, 0.150, 0.131);
    $setuphold(posedge E, posedge A3, 0.150, 0.069);
    $setuphold(posedge E, negedge A3, 0.150, 0.131);
    $setuphold(posedge E, posedge B3, 0.150, 0.069);
    $setuphold(posedge E, negedge B3, 0.150, 0.131);
    $width(posedge E, 0.925);
    $width(negedge E, 0.775);
  endspecify
endmodule
`endcelldefine
