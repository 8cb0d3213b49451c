* written by python -m ovtl.circuit from cells/ovtl_bufx2.toml
.SUBCKT ovtl_bufx2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 AN A VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MP0 AN A VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
MN1 X AN VSS VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=2
MP1 X AN VDD VDD sg13_hv_pmos m=1 w=3.2u l=0.4u ng=2
.ENDS
