// written by python -m ovtl.verilog from cells/ovtl_tap.toml and the tt Liberty
`timescale 1ns/1ps
`celldefine
module ovtl_tap ();
endmodule
`endcelldefine
