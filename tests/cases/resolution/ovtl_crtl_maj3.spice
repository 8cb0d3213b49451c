* ovtl_crtl_maj3, written for the tests of the resolution bench in the form that Magic writes
.subckt ovtl_crtl_maj3 A B C E Q QB VDD VSS
X0 x1 phi tail VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X1 x1 phi tail VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X2 x2 th tail VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u
+ w=1u l=0.45u pre_layout=0
X3 x2 th tail VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X4 s1 s2 x1 VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X5 s2 s1 x2 VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X6 tail se VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X7 phi VSS VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X8 phi pa cap_cmim l=1.5u w=1.5u m=2
X9 phi pb cap_cmim l=1.5u w=1.5u m=2
X10 phi pc cap_cmim l=1.5u w=1.5u m=2
X11 phi pu cap_cmim l=1.5u w=1.5u m=2
X12 th pt cap_cmim l=1.5u w=1.5u m=5
X13 th VSS cap_cmim l=1.5u w=1.5u m=3
Cw0 phi VSS 1e-15
Cw1 th VSS 1e-15
Cw2 s1 s2 3e-15
.ends ovtl_crtl_maj3
