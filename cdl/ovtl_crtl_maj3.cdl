* written by python -m ovtl.circuit from cells/ovtl_crtl_maj3.toml
.SUBCKT ovtl_crtl_maj3 A B C E Q QB VDD VSS
*.PININFO A:I B:I C:I E:I Q:O QB:O VDD:B VSS:B
MNINA PA_I A VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPINA PA_I A VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.4u ng=1
MNPASSA PA_I SAMPLE PA_S VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPPASSA PA_I SAMPLEB PA_S VDD sg13_hv_pmos m=1 w=0.5u l=0.4u ng=1
MNBUFA PA_D PA_S VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPBUFA PA_D PA_S VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.4u ng=1
MNGAA PA_N E GA_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGAB GA_X PA_D VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGAA PA_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGAB PA_N PA_D VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNDA PA PA_N VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPDA PA PA_N VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
MNINB PB_I B VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPINB PB_I B VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.4u ng=1
MNPASSB PB_I SAMPLE PB_S VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPPASSB PB_I SAMPLEB PB_S VDD sg13_hv_pmos m=1 w=0.5u l=0.4u ng=1
MNBUFB PB_D PB_S VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPBUFB PB_D PB_S VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.4u ng=1
MNGBA PB_N E GB_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGBB GB_X PB_D VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGBA PB_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGBB PB_N PB_D VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNDB PB PB_N VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPDB PB PB_N VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
MNINC PC_I C VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPINC PC_I C VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.4u ng=1
MNPASSC PC_I SAMPLE PC_S VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPPASSC PC_I SAMPLEB PC_S VDD sg13_hv_pmos m=1 w=0.5u l=0.4u ng=1
MNBUFC PC_D PC_S VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPBUFC PC_D PC_S VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.4u ng=1
MNGCA PC_N E GC_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGCB GC_X PC_D VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGCA PC_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGCB PC_N PC_D VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNDC PC PC_N VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPDC PC PC_N VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
MNGT0A PT_N E GT0_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGT0B GT0_X VDD VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGT0A PT_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGT0B PT_N VDD VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNGT1A PT_N E GT1_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGT1B GT1_X VDD VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGT1A PT_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGT1B PT_N VDD VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNGT2A PT_N E GT2_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGT2B GT2_X VDD VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGT2A PT_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGT2B PT_N VDD VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNDT PT PT_N VSS VSS sg13_hv_nmos m=1 w=3u l=0.45u ng=3
MPDT PT PT_N VDD VDD sg13_hv_pmos m=1 w=4.8u l=0.4u ng=3
MNGUA PU_N E GU_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGUB GU_X VDD VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGUA PU_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGUB PU_N VDD VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNDU PU PU_N VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPDU PU PU_N VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
MNEB EB E VSS VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=2
MPEB EB E VDD VDD sg13_hv_pmos m=1 w=3.2u l=0.4u ng=2
MNED1 ED1 EB VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPED1 ED1 EB VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
MNED2 ED2 ED1 VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPED2 ED2 ED1 VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
MNSEA SE ED2 VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=2
MNSEB SE EB VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=2
MPSEA SE ED2 SE_X VDD sg13_hv_pmos m=1 w=3.2u l=0.4u ng=2
MPSEB SE_X EB VDD VDD sg13_hv_pmos m=1 w=3.2u l=0.4u ng=2
MNSAMPLE SAMPLE E VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPSAMPLE SAMPLE E VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
MNSAMPLEB SAMPLEB SAMPLE VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPSAMPLEB SAMPLEB SAMPLE VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
MNRPHI PHI EB VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MNRTH TH EB VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPS1 S1 S2 VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPS2 S2 S1 VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNS1 S1 S2 X1 VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=1
MNS2 S2 S1 X2 VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=1
MNPHI X1 PHI TAIL VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=1
MNTH X2 TH TAIL VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=1
MNTAIL TAIL SE VSS VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=1
MPPS1 S1 SE VDD VDD sg13_hv_pmos m=1 w=0.3u l=0.4u ng=1
MPPS2 S2 SE VDD VDD sg13_hv_pmos m=1 w=0.3u l=0.4u ng=1
MPPX1 X1 SE VDD VDD sg13_hv_pmos m=1 w=0.3u l=0.4u ng=1
MPPX2 X2 SE VDD VDD sg13_hv_pmos m=1 w=0.3u l=0.4u ng=1
MPEQ S1 SE S2 VDD sg13_hv_pmos m=1 w=0.3u l=0.4u ng=1
MNS1B S1B S1 VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
MPS1B S1B S1 VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNS2B S2B S2 VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
MPS2B S2B S2 VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPQ Q S1 VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNQ Q S2B VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPQB QB S2 VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNQB QB S1B VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNKQ Q QB VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
MPKQ Q QB VDD VDD sg13_hv_pmos m=1 w=0.3u l=0.4u ng=1
MNKQB QB Q VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
MPKQB QB Q VDD VDD sg13_hv_pmos m=1 w=0.3u l=0.4u ng=1
XC0 PHI PA cap_cmim w=1.5u l=1.5u m=1
XC1 PHI PA cap_cmim w=1.5u l=1.5u m=1
XC2 PHI PB cap_cmim w=1.5u l=1.5u m=1
XC3 PHI PB cap_cmim w=1.5u l=1.5u m=1
XC4 PHI PC cap_cmim w=1.5u l=1.5u m=1
XC5 PHI PC cap_cmim w=1.5u l=1.5u m=1
XC6 PHI PU cap_cmim w=1.5u l=1.5u m=1
XC7 PHI PU cap_cmim w=1.5u l=1.5u m=1
XC8 TH PT cap_cmim w=1.5u l=1.5u m=1
XC9 TH PT cap_cmim w=1.5u l=1.5u m=1
XC10 TH PT cap_cmim w=1.5u l=1.5u m=1
XC11 TH PT cap_cmim w=1.5u l=1.5u m=1
XC12 TH PT cap_cmim w=1.5u l=1.5u m=1
XC13 TH VSS cap_cmim w=1.5u l=1.5u m=1
XC14 TH VSS cap_cmim w=1.5u l=1.5u m=1
XC15 TH VSS cap_cmim w=1.5u l=1.5u m=1
.ENDS
