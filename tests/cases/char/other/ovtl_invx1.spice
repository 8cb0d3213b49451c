* a netlist that holds another cell
.subckt ovtl_other A Y VDD VSS
.ends ovtl_other
