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
A0  input     weight 1           3.961               3.779
B0  input     weight 1           3.986               3.804
A1  input     weight 2           3.971               3.789
B1  input     weight 2           3.976               3.794
A2  input     weight 4           9.633               9.263
B2  input     weight 4           9.633               9.262
A3  input     weight 8           18.62               17.87
B3  input     weight 8           20                  19.26
E   input     clock, rising edge 110.9               108.4
Q   output    threshold function                                         40
QB  output    complement of Q                                            40
=== ========= ================== =================== =================== =============

Size
----

===== ========== =========== ==========
Sites Width (um) Height (um) Area (um2)
===== ========== =========== ==========
279   133.92     5.04        674.96
===== ========== =========== ==========

Timing
------

Delays are taken at an E transition of 0.2 ns.

================== ============== ============= ============= ============== ============= =============
Arc                tt 2.5 fF (ns) tt 10 fF (ns) tt 40 fF (ns) ss 2.5 fF (ns) ss 10 fF (ns) ss 40 fF (ns)
================== ============== ============= ============= ============== ============= =============
E to Q rise delay  0.7837         0.8292        0.9811        1.249          1.317         1.548
E to Q fall delay  0.7749         0.8052        0.9094        1.228          1.271         1.42
E to QB rise delay 0.7812         0.8254        0.9762        1.244          1.312         1.544
E to QB fall delay 0.793          0.8265        0.9338        1.257          1.306         1.46
================== ============== ============= ============= ============== ============= =============

=== ================== ================== ================= ================= ================== ================== ================= =================
Pin Setup rise tt (ns) Setup fall tt (ns) Hold rise tt (ns) Hold fall tt (ns) Setup rise ss (ns) Setup fall ss (ns) Hold rise ss (ns) Hold fall ss (ns)
=== ================== ================== ================= ================= ================== ================== ================= =================
A0  -0.15              -0.15              0.375             0.375             -0.1875            -0.3               0.5625            0.675
B0  -0.15              -0.15              0.375             0.375             -0.1875            -0.3               0.6               0.675
A1  -0.075             -0.15              0.375             0.375             0                  -0.2625            0.6               0.7125
B1  -0.075             -0.15              0.375             0.375             0                  -0.2625            0.6               0.7125
A2  0                  -0.15              0.4125            0.45              0.0375             -0.225             0.6375            0.75
B2  0                  -0.15              0.4125            0.45              0.0375             -0.225             0.6375            0.75
A3  0                  -0.15              0.4125            0.45              0.1125             -0.225             0.675             0.9375
B3  0                  -0.15              0.4125            0.4875            0.0375             -0.225             0.675             0.825
=== ================== ================== ================= ================= ================== ================== ================= =================

========================= ======= =======
Pulse width               tt (ns) ss (ns)
========================= ======= =======
min_pulse_width_high of E 0.7     1.15
min_pulse_width_low of E  0.85    0.55
========================= ======= =======

Power
-----

================== ======= =======
Leakage            tt (pW) ss (pW)
================== ======= =======
cell_leakage_power 44.2    5453
when !E & !Q       44.35   5466
when !E & Q        44.05   5439
================== ======= =======

Switching energy is the internal_power table at the input slew of the delays.

================== ============== ============= ============= ============== ============= =============
Energy             tt 2.5 fF (fJ) tt 10 fF (fJ) tt 40 fF (fJ) ss 2.5 fF (fJ) ss 10 fF (fJ) ss 40 fF (fJ)
================== ============== ============= ============= ============== ============= =============
E to Q rise_power  3732           3735          3748          2903           2904          2911
E to Q fall_power  3697           3701          3716          2774           2776          2784
E to QB rise_power 3697           3701          3716          2774           2776          2784
E to QB fall_power 3732           3735          3748          2903           2904          2911
================== ============== ============= ============= ============== ============= =============

Specification
-------------

The rows are those whose benches hold this cell. A blank lies at a corner that the row does not name.

===================== ============== ===== ========================== ========
Row                   Limit          tt    ss                         Status
===================== ============== ===== ========================== ========
cg4_function          at most 0      0     0                          met
cg4_delay             no limit       942   1488                       no limit
static_cg_delay       no limit       526.9 820.8                      no limit
cg4_yield             at least 1           30 of 30, worst 1          met
cg4_offset            at most 7.5 mV       5.439, sigma of 30 samples met
cg4_memory            at most 5 mV   2.148 20.9                       missed
cg4_decoupled         at least 1     1     1                          met
cg4_settle            at least 0 ps        50.2                       met
cg4_short_low         at least 1     1     1                          met
cg4_nominal_short_low at least 1     0     1                          missed
cg4_short_high        at least 1     1     1                          met
cg4_setup_margin      at least 1     1     1                          met
cg4_setup_contour     at least 1     1     1                          met
cg4_skew              at least 1           1                          met
cg4_function_tt       at most 0      0                                met
===================== ============== ===== ========================== ========

Not measured yet: cg4_neff, cg4_rate and cg4_hold.

Pictures
--------

The plot gives the delay against load at an input slew of 0.2 ns, and the layout is build/gds/ovtl_crtl_cg4.gds drawn by KLayout with the kit's layer properties.

.. image:: ovtl_crtl_cg4_delay.png
   :width: 10.3cm

.. image:: ovtl_crtl_cg4_layout.png
   :width: 16.0cm

Provenance
----------

This page was written by ``python -m ovtl.datasheet`` from the files named in its first lines. The specification figures were copied by make figures from build/signoff/ovtl_hv/spec/values.csv of signoff run signoff/ovtl_hv.toml at commit 06fd344.
