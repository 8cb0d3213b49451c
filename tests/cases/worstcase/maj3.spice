* maj3, written for the tests in the form that Magic writes
.subckt maj3 A B C E Q VDD VSS
X0 pa A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X1 pb B VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X2 pc C VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X3 pt E VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X4 Q phi VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u
+ w=1u l=0.45u pre_layout=0
X5 Q th VDD VDD sg13_hv_pmos ad=0.584p pd=3.93u as=0.584p ps=3.93u w=1.6u l=0.4u pre_layout=0
X6 phi pa cap_cmim w=1.145u l=1.145u m=2
X7 phi pb cap_cmim w=1.145u l=1.145u
X8 phi pb cap_cmim w=1.145u l=1.145u
X9 phi pc cap_cmim w=1.145u
+ l=1.145u m=2
X10 th pt cap_cmim w=1.145u l=1.145u m=3
X11 th VSS cap_cmim w=1.145u l=1.145u m=3
Cw0 phi th 1.2e-16
Cw1 phi VSS 3.1e-16
Cw2 pb phi 2.4e-16
Cw3 pa VSS 5.0e-16
Cw4 th VDD 9e-17
Cw5 pt VSS 4.2e-16
.ends maj3
