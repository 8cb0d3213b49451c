* written by python -m ovtl.circuit from cells/ovtl_tiehi.toml
.SUBCKT ovtl_tiehi HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MN0 G G VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MP0 HI G VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.4u ng=1
.ENDS
