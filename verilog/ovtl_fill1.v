// written by python -m ovtl.verilog from cells/ovtl_fill1.toml
`timescale 1ns/1ps
`celldefine
module ovtl_fill1 ();
endmodule
`endcelldefine
