* ovtl_crtl_maj3, written for the tests of the resolution bench in the form that python -m ovtl.circuit writes
.SUBCKT ovtl_crtl_maj3 A B C E Q QB VDD VSS
*.PININFO A:I B:I C:I E:I Q:O QB:O VDD:B VSS:B
MNRPHI PHI EB VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNS1 S1 S2 X1 VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=1
MNS2 S2 S1 X2 VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=1
MNPHI X1 PHI TAIL VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=1
MNTH X2 TH TAIL VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=1
MNTAIL TAIL SE VSS VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=1
XC0 PHI PA cap_cmim w=1.5u l=1.5u m=1
XC1 PHI PA cap_cmim w=1.5u l=1.5u m=1
XC2 PHI PB cap_cmim w=1.5u l=1.5u m=1
XC3 PHI PB cap_cmim w=1.5u l=1.5u m=1
XC4 PHI PC cap_cmim w=1.5u l=1.5u m=1
XC5 PHI PC cap_cmim w=1.5u l=1.5u m=1
XC6 PHI PU cap_cmim w=1.5u l=1.5u m=1
XC7 PHI PU cap_cmim w=1.5u l=1.5u m=1
XC8 TH PT cap_cmim w=1.5u l=1.5u m=5
XC9 TH VSS cap_cmim w=1.5u l=1.5u m=3
.ENDS
