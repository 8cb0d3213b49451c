// written by python -m ovtl.verilog from cells/ovtl_tap.toml
`timescale 1ns/1ps
`celldefine
module ovtl_tap ();
endmodule
`endcelldefine
