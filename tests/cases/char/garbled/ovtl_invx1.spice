* a netlist whose transistor names a model that does not exist
.subckt ovtl_invx1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmosx w=1u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=1.6u l=0.4u
.ends ovtl_invx1
