.. written by python -m ovtl.datasheet from lib/ovtl_hv_tt.lib, lib/ovtl_hv_ss.lib, cells/ovtl_crtl_maj3.toml,
   lef/ovtl_crtl_maj3.lef, lef/ovtl_hv_site.lef, build/gds/ovtl_crtl_maj3.gds, doc/datasheets/figures.csv,
   signoff/ovtl_hv.limits.toml and signoff/ovtl_hv.toml; do not edit

ovtl_crtl_maj3
==============

Function
--------

Q = (A + B + C >= 2) at the rising edge of E, QB = !Q.

Pins
----

=== ========= ================== =================== =================== =============
Pin Direction Role               Capacitance tt (fF) Capacitance ss (fF) Max load (fF)
=== ========= ================== =================== =================== =============
A   input     weight 1           3.975               3.793
B   input     weight 1           3.981               3.799
C   input     weight 1           3.989               3.807
E   input     clock, rising edge 43.31               42
Q   output    threshold function                                         40
QB  output    complement of Q                                            40
=== ========= ================== =================== =================== =============

Size
----

===== ========== =========== ==========
Sites Width (um) Height (um) Area (um2)
===== ========== =========== ==========
108   51.84      5.04        261.27
===== ========== =========== ==========

Timing
------

Delays are taken at an E transition of 0.2 ns.

================== ============== ============= ============= ============== ============= =============
Arc                tt 2.5 fF (ns) tt 10 fF (ns) tt 40 fF (ns) ss 2.5 fF (ns) ss 10 fF (ns) ss 40 fF (ns)
================== ============== ============= ============= ============== ============= =============
E to Q rise delay  0.7087         0.7638        0.9718        1.11           1.193         1.51
E to Q fall delay  0.7679         0.7994        0.9057        1.231          1.276         1.428
E to QB rise delay 0.8281         0.8881        1.101         1.33           1.424         1.753
E to QB fall delay 0.6739         0.7054        0.813         1.052          1.098         1.25
================== ============== ============= ============= ============== ============= =============

=== ================== ================== ================= ================= ================== ================== ================= =================
Pin Setup rise tt (ns) Setup fall tt (ns) Hold rise tt (ns) Hold fall tt (ns) Setup rise ss (ns) Setup fall ss (ns) Hold rise ss (ns) Hold fall ss (ns)
=== ================== ================== ================= ================= ================== ================== ================= =================
A   -0.1875            -0.1125            0.3375            0.2625            -0.2625            -0.225             0.4875            0.4875
B   -0.1875            -0.1125            0.3375            0.2625            -0.2625            -0.225             0.4875            0.4875
C   -0.15              -0.1125            0.3375            0.2625            -0.2625            -0.225             0.4875            0.45
=== ================== ================== ================= ================= ================== ================== ================= =================

========================= ======= =======
Pulse width               tt (ns) ss (ns)
========================= ======= =======
min_pulse_width_high of E 0.7     1.225
min_pulse_width_low of E  0.4     0.7
========================= ======= =======

Power
-----

================== ======= =======
Leakage            tt (pW) ss (pW)
================== ======= =======
cell_leakage_power 12.25   1367
when !E & !Q       12.4    1381
when !E & Q        12.1    1354
================== ======= =======

Switching energy is the internal_power table at the input slew of the delays.

================== ============== ============= ============= ============== ============= =============
Energy             tt 2.5 fF (fJ) tt 10 fF (fJ) tt 40 fF (fJ) ss 2.5 fF (fJ) ss 10 fF (fJ) ss 40 fF (fJ)
================== ============== ============= ============= ============== ============= =============
E to Q rise_power  1363           1367          1385          1065           1068          1081
E to Q fall_power  1266           1271          1287          954.5          957.6         954.9
E to QB rise_power 1266           1271          1287          954.5          957.6         954.9
E to QB fall_power 1363           1367          1385          1065           1068          1081
================== ============== ============= ============= ============== ============= =============

Specification
-------------

The rows are those whose benches hold this cell. A blank lies at a corner that the row does not name.

====================== ============= == ================= ======
Row                    Limit         tt ss                Status
====================== ============= == ================= ======
maj3_function          at most 0     0  0                 met
maj3_yield             at least 1       30 of 30, worst 1 met
maj3_settle            at least 0 ps    71.9              met
maj3_short_low         at least 1    1  1                 met
maj3_nominal_short_low at least 1    1  1                 met
maj3_short_high        at least 1    1  1                 met
maj3_setup_margin      at least 1    1  1                 met
maj3_setup_contour     at least 1    1  1                 met
====================== ============= == ================= ======

Not measured yet: maj3_neff, maj3_rate, maj3_memory, maj3_decoupled and maj3_hold.

Pictures
--------

The plot gives the delay against load at an input slew of 0.2 ns, and the layout is build/gds/ovtl_crtl_maj3.gds drawn by KLayout with the kit's layer properties.

.. image:: ovtl_crtl_maj3_delay.png
   :width: 10.3cm

.. image:: ovtl_crtl_maj3_layout.png
   :width: 16.0cm

Provenance
----------

This page was written by ``python -m ovtl.datasheet`` from the files named in its first lines. The specification figures were copied by make figures from build/signoff/ovtl_hv/spec/values.csv of signoff run signoff/ovtl_hv.toml at commit 06fd344.
