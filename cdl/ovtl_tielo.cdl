* written by python -m ovtl.circuit from cells/ovtl_tielo.toml
.SUBCKT ovtl_tielo LO VDD VSS
*.PININFO LO:O VDD:B VSS:B
MN0 LO G VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MP0 G G VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.4u ng=1
.ENDS
