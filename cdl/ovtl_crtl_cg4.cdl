* written by python -m ovtl.circuit from cells/ovtl_crtl_cg4.toml
.SUBCKT ovtl_crtl_cg4 A0 B0 A1 B1 A2 B2 A3 B3 E Q QB VDD VSS
*.PININFO A0:I B0:I A1:I B1:I A2:I B2:I A3:I B3:I E:I Q:O QB:O VDD:B VSS:B
MNINA0 PA0_I A0 VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPINA0 PA0_I A0 VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.4u ng=1
MNPASSA0 PA0_I SAMPLE PA0_S VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPPASSA0 PA0_I SAMPLEB PA0_S VDD sg13_hv_pmos m=1 w=0.5u l=0.4u ng=1
MNBUFA0 PA0_D PA0_S VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPBUFA0 PA0_D PA0_S VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.4u ng=1
MNGA0A PA0_N E GA0_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGA0B GA0_X PA0_D VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGA0A PA0_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGA0B PA0_N PA0_D VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNDA0 PA0 PA0_N VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPDA0 PA0 PA0_N VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
MNINB0 PB0_I B0 VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPINB0 PB0_I B0 VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.4u ng=1
MNPASSB0 PB0_I SAMPLE PB0_S VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPPASSB0 PB0_I SAMPLEB PB0_S VDD sg13_hv_pmos m=1 w=0.5u l=0.4u ng=1
MNBUFB0 PB0_D PB0_S VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPBUFB0 PB0_D PB0_S VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.4u ng=1
MNGB0A PB0_N E GB0_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGB0B GB0_X PB0_D VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGB0A PB0_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGB0B PB0_N PB0_D VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNDB0 PB0 PB0_N VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPDB0 PB0 PB0_N VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
MNINA1 PA1_I A1 VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPINA1 PA1_I A1 VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.4u ng=1
MNPASSA1 PA1_I SAMPLE PA1_S VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPPASSA1 PA1_I SAMPLEB PA1_S VDD sg13_hv_pmos m=1 w=0.5u l=0.4u ng=1
MNBUFA1 PA1_D PA1_S VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPBUFA1 PA1_D PA1_S VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.4u ng=1
MNGA1A PA1_N E GA1_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGA1B GA1_X PA1_D VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGA1A PA1_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGA1B PA1_N PA1_D VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNDA1 PA1 PA1_N VSS VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=2
MPDA1 PA1 PA1_N VDD VDD sg13_hv_pmos m=1 w=3.2u l=0.4u ng=2
MNINB1 PB1_I B1 VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPINB1 PB1_I B1 VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.4u ng=1
MNPASSB1 PB1_I SAMPLE PB1_S VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPPASSB1 PB1_I SAMPLEB PB1_S VDD sg13_hv_pmos m=1 w=0.5u l=0.4u ng=1
MNBUFB1 PB1_D PB1_S VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MPBUFB1 PB1_D PB1_S VDD VDD sg13_hv_pmos m=1 w=0.8u l=0.4u ng=1
MNGB1A PB1_N E GB1_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGB1B GB1_X PB1_D VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGB1A PB1_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGB1B PB1_N PB1_D VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNDB1 PB1 PB1_N VSS VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=2
MPDB1 PB1 PB1_N VDD VDD sg13_hv_pmos m=1 w=3.2u l=0.4u ng=2
MNINA2 PA2_I A2 VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPINA2 PA2_I A2 VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
MNPASSA2 PA2_I SAMPLE PA2_S VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPPASSA2 PA2_I SAMPLEB PA2_S VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNBUFA2 PA2_D PA2_S VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPBUFA2 PA2_D PA2_S VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
MNGA20A PA2_N E GA20_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGA20B GA20_X PA2_D VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGA20A PA2_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGA20B PA2_N PA2_D VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNGA21A PA2_N E GA21_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGA21B GA21_X PA2_D VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGA21A PA2_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGA21B PA2_N PA2_D VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNDA2 PA2 PA2_N VSS VSS sg13_hv_nmos m=1 w=4u l=0.45u ng=4
MPDA2 PA2 PA2_N VDD VDD sg13_hv_pmos m=1 w=6.4u l=0.4u ng=4
MNINB2 PB2_I B2 VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPINB2 PB2_I B2 VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
MNPASSB2 PB2_I SAMPLE PB2_S VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPPASSB2 PB2_I SAMPLEB PB2_S VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNBUFB2 PB2_D PB2_S VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPBUFB2 PB2_D PB2_S VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
MNGB20A PB2_N E GB20_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGB20B GB20_X PB2_D VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGB20A PB2_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGB20B PB2_N PB2_D VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNGB21A PB2_N E GB21_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGB21B GB21_X PB2_D VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGB21A PB2_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGB21B PB2_N PB2_D VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNDB2 PB2 PB2_N VSS VSS sg13_hv_nmos m=1 w=4u l=0.45u ng=4
MPDB2 PB2 PB2_N VDD VDD sg13_hv_pmos m=1 w=6.4u l=0.4u ng=4
MNINA3 PA3_I A3 VSS VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=2
MPINA3 PA3_I A3 VDD VDD sg13_hv_pmos m=1 w=3.2u l=0.4u ng=2
MNPASSA3 PA3_I SAMPLE PA3_S VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=2
MPPASSA3 PA3_I SAMPLEB PA3_S VDD sg13_hv_pmos m=1 w=2u l=0.4u ng=2
MNBUFA3 PA3_D PA3_S VSS VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=2
MPBUFA3 PA3_D PA3_S VDD VDD sg13_hv_pmos m=1 w=3.2u l=0.4u ng=2
MNGA30A PA3_N E GA30_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGA30B GA30_X PA3_D VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGA30A PA3_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGA30B PA3_N PA3_D VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNGA31A PA3_N E GA31_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGA31B GA31_X PA3_D VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGA31A PA3_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGA31B PA3_N PA3_D VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNGA32A PA3_N E GA32_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGA32B GA32_X PA3_D VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGA32A PA3_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGA32B PA3_N PA3_D VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNGA33A PA3_N E GA33_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGA33B GA33_X PA3_D VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGA33A PA3_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGA33B PA3_N PA3_D VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNDA3 PA3 PA3_N VSS VSS sg13_hv_nmos m=1 w=8u l=0.45u ng=8
MPDA3 PA3 PA3_N VDD VDD sg13_hv_pmos m=1 w=12.8u l=0.4u ng=8
MNINB3 PB3_I B3 VSS VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=2
MPINB3 PB3_I B3 VDD VDD sg13_hv_pmos m=1 w=3.2u l=0.4u ng=2
MNPASSB3 PB3_I SAMPLE PB3_S VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=2
MPPASSB3 PB3_I SAMPLEB PB3_S VDD sg13_hv_pmos m=1 w=2u l=0.4u ng=2
MNBUFB3 PB3_D PB3_S VSS VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=2
MPBUFB3 PB3_D PB3_S VDD VDD sg13_hv_pmos m=1 w=3.2u l=0.4u ng=2
MNGB30A PB3_N E GB30_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGB30B GB30_X PB3_D VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGB30A PB3_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGB30B PB3_N PB3_D VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNGB31A PB3_N E GB31_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGB31B GB31_X PB3_D VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGB31A PB3_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGB31B PB3_N PB3_D VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNGB32A PB3_N E GB32_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGB32B GB32_X PB3_D VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGB32A PB3_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGB32B PB3_N PB3_D VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNGB33A PB3_N E GB33_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGB33B GB33_X PB3_D VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGB33A PB3_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGB33B PB3_N PB3_D VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNDB3 PB3 PB3_N VSS VSS sg13_hv_nmos m=1 w=8u l=0.45u ng=8
MPDB3 PB3 PB3_N VDD VDD sg13_hv_pmos m=1 w=12.8u l=0.4u ng=8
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
MNGT3A PT_N E GT3_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGT3B GT3_X VDD VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGT3A PT_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGT3B PT_N VDD VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNGT4A PT_N E GT4_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGT4B GT4_X VDD VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGT4A PT_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGT4B PT_N VDD VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNGT5A PT_N E GT5_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGT5B GT5_X VDD VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGT5A PT_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGT5B PT_N VDD VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNGT6A PT_N E GT6_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGT6B GT6_X VDD VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGT6A PT_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGT6B PT_N VDD VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNGT7A PT_N E GT7_X VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNGT7B GT7_X VDD VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPGT7A PT_N E VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPGT7B PT_N VDD VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNDT PT PT_N VSS VSS sg13_hv_nmos m=1 w=16u l=0.45u ng=16
MPDT PT PT_N VDD VDD sg13_hv_pmos m=1 w=25.6u l=0.4u ng=16
MNEB EB E VSS VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=2
MPEB EB E VDD VDD sg13_hv_pmos m=1 w=3.2u l=0.4u ng=2
MNED1 ED1 EB VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPED1 ED1 EB VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
MNED2 ED2 ED1 VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPED2 ED2 ED1 VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
MNSEA SE ED2 VSS VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=4
MNSEB SE EB VSS VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=4
MPSEA SE ED2 SE_X VDD sg13_hv_pmos m=1 w=5.2u l=0.4u ng=4
MPSEB SE_X EB VDD VDD sg13_hv_pmos m=1 w=5.2u l=0.4u ng=4
MNSAMPLE SAMPLE E VSS VSS sg13_hv_nmos m=1 w=4u l=0.45u ng=4
MPSAMPLE SAMPLE E VDD VDD sg13_hv_pmos m=1 w=6.4u l=0.4u ng=4
MNSAMPLEB SAMPLEB SAMPLE VSS VSS sg13_hv_nmos m=1 w=4u l=0.45u ng=4
MPSAMPLEB SAMPLEB SAMPLE VDD VDD sg13_hv_pmos m=1 w=6.4u l=0.4u ng=4
MNRPHI PHI EB VSS VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=2
MNRTH TH EB VSS VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=2
MPS1 S1 S2 VDD VDD sg13_hv_pmos m=1 w=2u l=0.4u ng=1
MPS2 S2 S1 VDD VDD sg13_hv_pmos m=1 w=2u l=0.4u ng=1
MNS1 S1 S2 X1 VSS sg13_hv_nmos m=1 w=4u l=0.45u ng=1
MNS2 S2 S1 X2 VSS sg13_hv_nmos m=1 w=4u l=0.45u ng=1
MNPHI X1 PHI TAIL VSS sg13_hv_nmos m=1 w=8u l=0.45u ng=1
MNTH X2 TH TAIL VSS sg13_hv_nmos m=1 w=8u l=0.45u ng=1
MNTAIL TAIL SE VSS VSS sg13_hv_nmos m=1 w=4u l=0.45u ng=1
MPPS1 S1 SE VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPPS2 S2 SE VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPPX1 X1 SE VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPPX2 X2 SE VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPEQ S1 SE S2 VDD sg13_hv_pmos m=1 w=0.5u l=0.4u ng=1
MNS1B S1B S1 VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
MPS1B S1B S1 VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MNS2B S2B S2 VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
MPS2B S2B S2 VDD VDD sg13_hv_pmos m=1 w=1u l=0.4u ng=1
MPQ Q S1 VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
MNQ Q S2B VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MPQB QB S2 VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
MNQB QB S1B VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MNKQ Q QB VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
MPKQ Q QB VDD VDD sg13_hv_pmos m=1 w=0.3u l=0.4u ng=1
MNKQB QB Q VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
MPKQB QB Q VDD VDD sg13_hv_pmos m=1 w=0.3u l=0.4u ng=1
XC0 PHI PA0 cap_cmim w=1.15u l=1.15u m=1
XC1 PHI PA0 cap_cmim w=1.15u l=1.15u m=1
XC2 PHI PB0 cap_cmim w=1.15u l=1.15u m=1
XC3 PHI PB0 cap_cmim w=1.15u l=1.15u m=1
XC4 PHI PA1 cap_cmim w=1.15u l=1.15u m=1
XC5 PHI PA1 cap_cmim w=1.15u l=1.15u m=1
XC6 PHI PA1 cap_cmim w=1.15u l=1.15u m=1
XC7 PHI PA1 cap_cmim w=1.15u l=1.15u m=1
XC8 PHI PB1 cap_cmim w=1.15u l=1.15u m=1
XC9 PHI PB1 cap_cmim w=1.15u l=1.15u m=1
XC10 PHI PB1 cap_cmim w=1.15u l=1.15u m=1
XC11 PHI PB1 cap_cmim w=1.15u l=1.15u m=1
XC12 PHI PA2 cap_cmim w=1.15u l=1.15u m=1
XC13 PHI PA2 cap_cmim w=1.15u l=1.15u m=1
XC14 PHI PA2 cap_cmim w=1.15u l=1.15u m=1
XC15 PHI PA2 cap_cmim w=1.15u l=1.15u m=1
XC16 PHI PA2 cap_cmim w=1.15u l=1.15u m=1
XC17 PHI PA2 cap_cmim w=1.15u l=1.15u m=1
XC18 PHI PA2 cap_cmim w=1.15u l=1.15u m=1
XC19 PHI PA2 cap_cmim w=1.15u l=1.15u m=1
XC20 PHI PB2 cap_cmim w=1.15u l=1.15u m=1
XC21 PHI PB2 cap_cmim w=1.15u l=1.15u m=1
XC22 PHI PB2 cap_cmim w=1.15u l=1.15u m=1
XC23 PHI PB2 cap_cmim w=1.15u l=1.15u m=1
XC24 PHI PB2 cap_cmim w=1.15u l=1.15u m=1
XC25 PHI PB2 cap_cmim w=1.15u l=1.15u m=1
XC26 PHI PB2 cap_cmim w=1.15u l=1.15u m=1
XC27 PHI PB2 cap_cmim w=1.15u l=1.15u m=1
XC28 PHI PA3 cap_cmim w=1.15u l=1.15u m=1
XC29 PHI PA3 cap_cmim w=1.15u l=1.15u m=1
XC30 PHI PA3 cap_cmim w=1.15u l=1.15u m=1
XC31 PHI PA3 cap_cmim w=1.15u l=1.15u m=1
XC32 PHI PA3 cap_cmim w=1.15u l=1.15u m=1
XC33 PHI PA3 cap_cmim w=1.15u l=1.15u m=1
XC34 PHI PA3 cap_cmim w=1.15u l=1.15u m=1
XC35 PHI PA3 cap_cmim w=1.15u l=1.15u m=1
XC36 PHI PA3 cap_cmim w=1.15u l=1.15u m=1
XC37 PHI PA3 cap_cmim w=1.15u l=1.15u m=1
XC38 PHI PA3 cap_cmim w=1.15u l=1.15u m=1
XC39 PHI PA3 cap_cmim w=1.15u l=1.15u m=1
XC40 PHI PA3 cap_cmim w=1.15u l=1.15u m=1
XC41 PHI PA3 cap_cmim w=1.15u l=1.15u m=1
XC42 PHI PA3 cap_cmim w=1.15u l=1.15u m=1
XC43 PHI PA3 cap_cmim w=1.15u l=1.15u m=1
XC44 PHI PB3 cap_cmim w=1.15u l=1.15u m=1
XC45 PHI PB3 cap_cmim w=1.15u l=1.15u m=1
XC46 PHI PB3 cap_cmim w=1.15u l=1.15u m=1
XC47 PHI PB3 cap_cmim w=1.15u l=1.15u m=1
XC48 PHI PB3 cap_cmim w=1.15u l=1.15u m=1
XC49 PHI PB3 cap_cmim w=1.15u l=1.15u m=1
XC50 PHI PB3 cap_cmim w=1.15u l=1.15u m=1
XC51 PHI PB3 cap_cmim w=1.15u l=1.15u m=1
XC52 PHI PB3 cap_cmim w=1.15u l=1.15u m=1
XC53 PHI PB3 cap_cmim w=1.15u l=1.15u m=1
XC54 PHI PB3 cap_cmim w=1.15u l=1.15u m=1
XC55 PHI PB3 cap_cmim w=1.15u l=1.15u m=1
XC56 PHI PB3 cap_cmim w=1.15u l=1.15u m=1
XC57 PHI PB3 cap_cmim w=1.15u l=1.15u m=1
XC58 PHI PB3 cap_cmim w=1.15u l=1.15u m=1
XC59 PHI PB3 cap_cmim w=1.15u l=1.15u m=1
XC60 TH PT cap_cmim w=1.15u l=1.15u m=1
XC61 TH PT cap_cmim w=1.15u l=1.15u m=1
XC62 TH PT cap_cmim w=1.15u l=1.15u m=1
XC63 TH PT cap_cmim w=1.15u l=1.15u m=1
XC64 TH PT cap_cmim w=1.15u l=1.15u m=1
XC65 TH PT cap_cmim w=1.15u l=1.15u m=1
XC66 TH PT cap_cmim w=1.15u l=1.15u m=1
XC67 TH PT cap_cmim w=1.15u l=1.15u m=1
XC68 TH PT cap_cmim w=1.15u l=1.15u m=1
XC69 TH PT cap_cmim w=1.15u l=1.15u m=1
XC70 TH PT cap_cmim w=1.15u l=1.15u m=1
XC71 TH PT cap_cmim w=1.15u l=1.15u m=1
XC72 TH PT cap_cmim w=1.15u l=1.15u m=1
XC73 TH PT cap_cmim w=1.15u l=1.15u m=1
XC74 TH PT cap_cmim w=1.15u l=1.15u m=1
XC75 TH PT cap_cmim w=1.15u l=1.15u m=1
XC76 TH PT cap_cmim w=1.15u l=1.15u m=1
XC77 TH PT cap_cmim w=1.15u l=1.15u m=1
XC78 TH PT cap_cmim w=1.15u l=1.15u m=1
XC79 TH PT cap_cmim w=1.15u l=1.15u m=1
XC80 TH PT cap_cmim w=1.15u l=1.15u m=1
XC81 TH PT cap_cmim w=1.15u l=1.15u m=1
XC82 TH PT cap_cmim w=1.15u l=1.15u m=1
XC83 TH PT cap_cmim w=1.15u l=1.15u m=1
XC84 TH PT cap_cmim w=1.15u l=1.15u m=1
XC85 TH PT cap_cmim w=1.15u l=1.15u m=1
XC86 TH PT cap_cmim w=1.15u l=1.15u m=1
XC87 TH PT cap_cmim w=1.15u l=1.15u m=1
XC88 TH PT cap_cmim w=1.15u l=1.15u m=1
XC89 TH PT cap_cmim w=1.15u l=1.15u m=1
XC90 TH PT cap_cmim w=1.15u l=1.15u m=1
XC91 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC92 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC93 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC94 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC95 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC96 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC97 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC98 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC99 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC100 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC101 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC102 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC103 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC104 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC105 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC106 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC107 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC108 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC109 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC110 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC111 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC112 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC113 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC114 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC115 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC116 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC117 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC118 TH VSS cap_cmim w=1.15u l=1.15u m=1
XC119 TH VSS cap_cmim w=1.15u l=1.15u m=1
.ENDS
