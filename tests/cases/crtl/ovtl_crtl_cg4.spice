* ovtl_crtl_cg4, written for the tests in the form that Magic writes, with the drawn capacitors and the input pair
.subckt ovtl_crtl_cg4 A0 B0 A1 B1 A2 B2 A3 B3 E Q QB VDD VSS
X0 x1 phi tail VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=8u l=0.45u pre_layout=0
X1 x2 th tail VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u
+ w=8u l=0.45u pre_layout=0
X2 tail se VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=4u l=0.45u pre_layout=0
X3 phi pa0 cap_cmim l=1.15u w=1.15u m=2
X4 phi pb0 cap_cmim l=1.15u w=1.15u m=2
X5 phi pa1 cap_cmim l=1.15u w=1.15u m=4
X6 phi pb1 cap_cmim l=1.15u w=1.15u m=4
X7 phi pa2 cap_cmim l=1.15u w=1.15u m=8
X8 phi pb2 cap_cmim l=1.15u w=1.15u m=8
X9 phi pa3 cap_cmim l=1.15u w=1.15u m=16
X10 phi pb3 cap_cmim l=1.15u w=1.15u m=16
X11 th pt cap_cmim l=1.15u w=1.15u m=31
X12 th VSS cap_cmim l=1.15u w=1.15u m=29
Cw0 phi VSS 2e-15
Cw1 th VSS 2e-15
.ends ovtl_crtl_cg4
