.. written by python -m ovtl.datasheet from lib/ovtl_hv_tt.lib, lib/ovtl_hv_ss.lib, cells/ovtl_crtl_cg4.toml,
   lef/ovtl_crtl_cg4.lef, lef/ovtl_hv_site.lef, build/gds/ovtl_crtl_cg4.gds, doc/datasheets/figures.csv,
   signoff/ovtl_hv.limits.toml and signoff/ovtl_hv.toml; do not edit

ovtl_crtl_cg4
=============

Function
--------

Q = (A0 + B0 + 2 (A1 + B1) + 4 (A2 + B2) + 8 (A3 + B3) >= 16) at the rising edge of E, QB = !Q.

Pins
----

=== ========= ================== =================== =================== =============
Pin Direction Role               Capacitance tt (fF) Capacitance ss (fF) Max load (fF)
=== ========= ================== =================== =================== =============
A0  input     weight 1           2.673               2.579
B0  input     weight 1           2.697               2.603
A1  input     weight 2           2.698               2.604
B1  input     weight 2           2.707               2.613
A2  input     weight 4           4.825               4.624
B2  input     weight 4           4.819               4.617
A3  input     weight 8           10.6                10.18
B3  input     weight 8           10.59               10.17
E   input     clock, rising edge 167.8               162.1
Q   output    threshold function                                         40
QB  output    complement of Q                                            40
=== ========= ================== =================== =================== =============

Size
----

===== ========== =========== ==========
Sites Width (um) Height (um) Area (um2)
===== ========== =========== ==========
360   172.8      5.04        870.91
===== ========== =========== ==========

Timing
------

Delays are taken at an E transition of 0.2 ns.

================== ============== ============= ============= ============== ============= =============
Arc                tt 2.5 fF (ns) tt 10 fF (ns) tt 40 fF (ns) ss 2.5 fF (ns) ss 10 fF (ns) ss 40 fF (ns)
================== ============== ============= ============= ============== ============= =============
E to Q rise delay  0.8239         0.8698        1.022         1.308          1.377         1.609
E to Q fall delay  0.8104         0.841         0.9454        1.281          1.324         1.473
E to QB rise delay 0.8195         0.8644        1.016         1.3            1.369         1.604
E to QB fall delay 0.8315         0.8653        0.9728        1.314          1.363         1.518
================== ============== ============= ============= ============== ============= =============

=== ================== ================== ================= ================= ================== ================== ================= =================
Pin Setup rise tt (ns) Setup fall tt (ns) Hold rise tt (ns) Hold fall tt (ns) Setup rise ss (ns) Setup fall ss (ns) Hold rise ss (ns) Hold fall ss (ns)
=== ================== ================== ================= ================= ================== ================== ================= =================
A0  0.1125             0.15               0.0687            0.1937            0.2625             0.1875             0.1               0.2875
B0  0.1125             0.15               0.0687            0.1937            0.1875             0.15               0.1               0.2875
A1  0.15               0.15               0.0687            0.1312            0.1875             0.1875             0.1               0.1937
B1  0.15               0.15               0.0687            0.1312            0.1875             0.1875             0.1               0.1937
A2  0.15               0.15               0.0687            0.1312            0.1875             0.15               0.1               0.1937
B2  0.1875             0.15               0.0687            0.1312            0.225              0.15               0.1               0.1937
A3  0.15               0.15               0.0687            0.1312            0.2625             0.15               0.1               0.1937
B3  0.15               0.15               0.0687            0.1312            0.225              0.15               0.1               0.1937
=== ================== ================== ================= ================= ================== ================== ================= =================

========================= ======= =======
Pulse width               tt (ns) ss (ns)
========================= ======= =======
min_pulse_width_high of E 0.925   1.525
min_pulse_width_low of E  0.775   1.525
========================= ======= =======

Power
-----

================== ======= =======
Leakage            tt (pW) ss (pW)
================== ======= =======
cell_leakage_power 58.16   6966
when !E & !Q       58.31   6980
when !E & Q        58.01   6953
================== ======= =======

Switching energy is the internal_power table at the input slew of the delays.

================== ============== ============= ============= ============== ============= =============
Energy             tt 2.5 fF (fJ) tt 10 fF (fJ) tt 40 fF (fJ) ss 2.5 fF (fJ) ss 10 fF (fJ) ss 40 fF (fJ)
================== ============== ============= ============= ============== ============= =============
E to Q rise_power  4805           4808          4820          3710           3712          3720
E to Q fall_power  4422           4426          4441          3340           3342          3351
E to QB rise_power 4422           4426          4441          3340           3342          3351
E to QB fall_power 4805           4808          4820          3710           3712          3720
================== ============== ============= ============= ============== ============= =============

Specification
-------------

The rows are those whose benches hold this cell. A blank lies at a corner that the row does not name.

===================== ============== ===== ========================== ========
Row                   Limit          tt    ss                         Status
===================== ============== ===== ========================== ========
cg4_function          at most 0      0     0                          met
cg4_delay             no limit       916.1 1456                       no limit
static_cg_delay       no limit       530.5 855.1                      no limit
cg4_yield             at least 1           30 of 30, worst 1          met
cg4_offset            at most 7.5 mV       5.324, sigma of 30 samples met
cg4_memory            at most 5 mV   1.367 1.953                      met
cg4_decoupled         at least 1     1     1                          met
cg4_settle            at least 0 ps        81.6                       met
cg4_short_low         at least 1     1     1                          met
cg4_nominal_short_low at least 1     0     0                          missed
cg4_short_high        at least 1     1     1                          met
cg4_setup_margin      at least 1     1     1                          met
cg4_setup_contour     at least 1     1     1                          met
cg4_skew              at least 1           1                          met
cg4_function_tt       at most 0      0                                met
cg4_hold              at most 0      0     0                          met
cg4_short_pulses      at most 0      0     0                          met
cg4_driven_hold       at most 0      0     0                          met
===================== ============== ===== ========================== ========

Not measured yet: cg4_neff and cg4_rate.

Pictures
--------

The plot gives the delay against load at an input slew of 0.2 ns, and the layout is build/gds/ovtl_crtl_cg4.gds drawn by KLayout with the kit's layer properties.

.. image:: ovtl_crtl_cg4_delay.png
   :width: 10.3cm

.. image:: ovtl_crtl_cg4_layout.png
   :width: 16.0cm

Provenance
----------

This page was written by ``python -m ovtl.datasheet`` from the files named in its first lines. The specification figures were copied by make figures from build/signoff/ovtl_hv/spec/values.csv of signoff run signoff/ovtl_hv.toml at commit 420c8c7.
