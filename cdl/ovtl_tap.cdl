* written by python -m ovtl.circuit from cells/ovtl_tap.toml
.SUBCKT ovtl_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
