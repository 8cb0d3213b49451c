* the sources and links of the offset bench around two currents from the held sense nodes, which balance where the
* gate difference equals the parameter shift, written for the tests
vdd vdd 0 3
vheld held 0 0
vhold e held 0
vcommon common 0 0
vdifference swept common 0
rswept swept phi_gate 1e12
rcommon common th_gate 1e12
rphi phi phi_gate 1e-3
rth th th_gate 1e-3
vtrim trimmed 0 0
rtrim trimmed phi_gate 1e12
vs1 vdd s1_held 0
rs1 s1_held s1 1e12
vs2 vdd s2_held 0
rs2 s2_held s2 1e12
bs1 s1 0 i=50u*(1+tanh((v(phi_gate)-v(th_gate)-shift)/0.05))
bs2 s2 0 i=50u*(1-tanh((v(phi_gate)-v(th_gate)-shift)/0.05))
