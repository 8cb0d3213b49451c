// written by python -m ovtl.verilog from cells/ovtl_fill2.toml
`timescale 1ns/1ps
`celldefine
module ovtl_fill2 ();
endmodule
`endcelldefine
