* ovtl_crtl_maj3, written for the tests of the memory bench in the form that Magic writes
.subckt other A Q VDD VSS
X0 x1 phi tail VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
Cw1 phi x1 5e-16
.ends other
.subckt ovtl_crtl_maj3 A B C E Q QB VDD VSS
X0 x1 phi tail VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X1 x2 th tail VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u
+ w=1u l=0.45u pre_layout=0
X2 s1 s2 x1 VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X3 s2 s1 x2 VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X4 tail se VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X5 phi pa cap_cmim l=1.5u w=1.5u m=2
X6 phi pb cap_cmim l=1.5u w=1.5u m=2
X7 phi pc cap_cmim l=1.5u w=1.5u m=2
X10 phi pu cap_cmim l=1.5u w=1.5u m=2
X8 th pt cap_cmim l=1.5u w=1.5u m=5
X9 th VSS cap_cmim l=1.5u w=1.5u m=3
Cw0 phi VSS 1e-15
Cw1 phi x1 2.01e-16
Cw2 th x2 1.99e-16
Cw3 x2 phi 3e-16
Cw4 S1 TH 0.5f
Cw5 phi tail 1e-15
Cw6 x1 s1 1e-15
Cw7 th s2 2e-16
Cw8 th VSS 1e-15
.ends ovtl_crtl_maj3
