* ovtl_crtl_cg4, written for the tests in the form that Magic writes, with the devices that the offset, skew and settling benches cut
.subckt ovtl_crtl_cg4 A0 B0 A1 B1 A2 B2 A3 B3 E Q QB VDD VSS
X0 x1 phi tail VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X1 x2 th tail VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X2 s1 s2 x1 VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X3 s2 s1 x2 VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X4 tail se VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X5 s1 se VDD VDD sg13_hv_pmos ad=0.215p pd=1.43u as=0.215p ps=1.43u w=1u l=0.4u pre_layout=0
X6 s2 se VDD VDD sg13_hv_pmos ad=0.215p pd=1.43u as=0.215p ps=1.43u w=1u l=0.4u pre_layout=0
X7 se ed4 VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X8 VDD ed4 se VDD sg13_hv_pmos ad=0.215p pd=1.43u as=0.215p ps=1.43u w=1u l=0.4u pre_layout=0
X9 pt_n E gt_x VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X10 gt_x VDD VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X11 pt_n E VDD VDD sg13_hv_pmos ad=0.215p pd=1.43u as=0.215p ps=1.43u w=1u l=0.4u pre_layout=0
X12 pt_n VDD VDD VDD sg13_hv_pmos ad=0.215p pd=1.43u as=0.215p ps=1.43u w=1u l=0.4u pre_layout=0
X13 gt_x E pt_n VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X14 gt_x VDD VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X15 VDD E pt_n VDD sg13_hv_pmos ad=0.215p pd=1.43u as=0.215p ps=1.43u w=1u l=0.4u pre_layout=0
X16 pt_n VDD VDD VDD sg13_hv_pmos ad=0.215p pd=1.43u as=0.215p ps=1.43u w=1u l=0.4u pre_layout=0
X17 pt_n E gt_x VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X18 gt_x VDD VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X19 pt_n E VDD VDD sg13_hv_pmos ad=0.215p pd=1.43u as=0.215p ps=1.43u w=1u l=0.4u pre_layout=0
X20 pt_n VDD VDD VDD sg13_hv_pmos ad=0.215p pd=1.43u as=0.215p ps=1.43u w=1u l=0.4u pre_layout=0
X21 gt_x E pt_n VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X22 gt_x VDD VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X23 VDD E pt_n VDD sg13_hv_pmos ad=0.215p pd=1.43u as=0.215p ps=1.43u w=1u l=0.4u pre_layout=0
X24 pt_n VDD VDD VDD sg13_hv_pmos ad=0.215p pd=1.43u as=0.215p ps=1.43u w=1u l=0.4u pre_layout=0
X25 pt pt_n VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X26 pt pt_n VDD VDD sg13_hv_pmos ad=0.215p pd=1.43u as=0.215p ps=1.43u w=1u l=0.4u pre_layout=0
X27 phi pa0 cap_cmim l=1.15u w=1.15u m=2
X28 phi pb0 cap_cmim l=1.15u w=1.15u m=2
X29 phi pa1 cap_cmim l=1.15u w=1.15u m=4
X30 phi pb1 cap_cmim l=1.15u w=1.15u m=4
X31 phi pa2 cap_cmim l=1.15u w=1.15u m=8
X32 phi pb2 cap_cmim l=1.15u w=1.15u m=8
X33 phi pa3 cap_cmim l=1.15u w=1.15u m=16
X34 phi pb3 cap_cmim l=1.15u w=1.15u m=16
X35 th pt cap_cmim l=1.15u w=1.15u m=31
X36 th VSS cap_cmim l=1.15u w=1.15u m=29
Cw0 phi VSS 2e-15
Cw1 th VSS 2e-15
.ends ovtl_crtl_cg4
