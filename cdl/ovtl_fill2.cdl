* written by python -m ovtl.circuit from cells/ovtl_fill2.toml
.SUBCKT ovtl_fill2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
