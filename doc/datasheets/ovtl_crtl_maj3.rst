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
A   input     weight 1           2.693               2.599
B   input     weight 1           2.703               2.609
C   input     weight 1           2.717               2.623
E   input     clock, rising edge 55.9                53.61
Q   output    threshold function                                         40
QB  output    complement of Q                                            40
=== ========= ================== =================== =================== =============

Size
----

===== ========== =========== ==========
Sites Width (um) Height (um) Area (um2)
===== ========== =========== ==========
135   64.8       5.04        326.59
===== ========== =========== ==========

Timing
------

Delays are taken at an E transition of 0.2 ns.

================== ============== ============= ============= ============== ============= =============
Arc                tt 2.5 fF (ns) tt 10 fF (ns) tt 40 fF (ns) ss 2.5 fF (ns) ss 10 fF (ns) ss 40 fF (ns)
================== ============== ============= ============= ============== ============= =============
E to Q rise delay  0.6917         0.7485        0.9585        1.081          1.168         1.489
E to Q fall delay  0.7641         0.7953        0.9011        1.224          1.27          1.42
E to QB rise delay 0.8143         0.8767        1.092         1.308          1.405         1.739
E to QB fall delay 0.6646         0.6972        0.8051        1.036          1.083         1.238
================== ============== ============= ============= ============== ============= =============

=== ================== ================== ================= ================= ================== ================== ================= =================
Pin Setup rise tt (ns) Setup fall tt (ns) Hold rise tt (ns) Hold fall tt (ns) Setup rise ss (ns) Setup fall ss (ns) Hold rise ss (ns) Hold fall ss (ns)
=== ================== ================== ================= ================= ================== ================== ================= =================
A   0.1125             0.15               0.0375            0.1312            0.15               0.1875             0.0687            0.1625
B   0.1125             0.1875             0.0375            0.1312            0.1875             0.1875             0.0687            0.1625
C   0.1125             0.1875             0.0375            0.1312            0.15               0.225              0.0687            0.1625
=== ================== ================== ================= ================= ================== ================== ================= =================

========================= ======= =======
Pulse width               tt (ns) ss (ns)
========================= ======= =======
min_pulse_width_high of E 1       1.825
min_pulse_width_low of E  0.475   0.7
========================= ======= =======

Power
-----

================== ======= =======
Leakage            tt (pW) ss (pW)
================== ======= =======
cell_leakage_power 15.36   1703
when !E & !Q       15.51   1717
when !E & Q        15.21   1689
================== ======= =======

Switching energy is the internal_power table at the input slew of the delays.

================== ============== ============= ============= ============== ============= =============
Energy             tt 2.5 fF (fJ) tt 10 fF (fJ) tt 40 fF (fJ) ss 2.5 fF (fJ) ss 10 fF (fJ) ss 40 fF (fJ)
================== ============== ============= ============= ============== ============= =============
E to Q rise_power  1575           1579          1597          1226           1228          1240
E to Q fall_power  1433           1438          1456          1086           1090          1102
E to QB rise_power 1433           1438          1456          1086           1090          1102
E to QB fall_power 1575           1579          1597          1226           1228          1240
================== ============== ============= ============= ============== ============= =============

Specification
-------------

The rows are those whose benches hold this cell. A blank lies at a corner that the row does not name.

====================== ============= == ================= ======
Row                    Limit         tt ss                Status
====================== ============= == ================= ======
maj3_function          at most 0     0  0                 met
maj3_yield             at least 1       30 of 30, worst 1 met
maj3_settle            at least 0 ps    61.6              met
maj3_short_low         at least 1    1  1                 met
maj3_nominal_short_low at least 1    1  1                 met
maj3_short_high        at least 1    1  1                 met
maj3_setup_margin      at least 1    1  1                 met
maj3_setup_contour     at least 1    1  1                 met
maj3_hold              at most 0     0  0                 met
maj3_short_pulses      at most 0     0  0                 met
maj3_driven_hold       at most 0     0  0                 met
====================== ============= == ================= ======

Not measured yet: maj3_neff, maj3_rate, maj3_memory and maj3_decoupled.

Pictures
--------

The plot gives the delay against load at an input slew of 0.2 ns, and the layout is build/gds/ovtl_crtl_maj3.gds drawn by KLayout with the kit's layer properties.

.. image:: ovtl_crtl_maj3_delay.png
   :width: 10.3cm

.. image:: ovtl_crtl_maj3_layout.png
   :width: 16.0cm

Provenance
----------

This page was written by ``python -m ovtl.datasheet`` from the files named in its first lines. The specification figures were copied by make figures from build/signoff/ovtl_hv/spec/values.csv of signoff run signoff/ovtl_hv.toml at commit 420c8c7.
