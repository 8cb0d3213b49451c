* written by python -m ovtl.circuit from cells/ovtl_fill1.toml
.SUBCKT ovtl_fill1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
