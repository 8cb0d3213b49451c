.. written by python -m ovtl.datasheet from lib/ovtl_hv_tt.lib, lib/ovtl_hv_ss.lib, cells/ovtl_invx1.toml,
   lef/ovtl_invx1.lef, lef/ovtl_hv_site.lef, build/gds/ovtl_invx1.gds, doc/datasheets/figures.csv,
   signoff/ovtl_hv.limits.toml and signoff/ovtl_hv.toml; do not edit

ovtl_invx1
==========

Function
--------

Y = !A.

Pins
----

=== ========= =================== =================== =============
Pin Direction Capacitance tt (fF) Capacitance ss (fF) Max load (fF)
=== ========= =================== =================== =============
A   input     4.779               4.567
Y   output                                            80
=== ========= =================== =================== =============

Size
----

===== ========== =========== ==========
Sites Width (um) Height (um) Area (um2)
===== ========== =========== ==========
3     1.44       5.04        7.26
===== ========== =========== ==========

Timing
------

Delay and output slew are taken at an input slew of 0.2 ns.

================= ============== ============= ============= ============== ============= =============
Arc               tt 2.5 fF (ns) tt 10 fF (ns) tt 40 fF (ns) ss 2.5 fF (ns) ss 10 fF (ns) ss 40 fF (ns)
================= ============== ============= ============= ============== ============= =============
A to Y rise delay 0.07667        0.1242        0.2582        0.09206        0.1576        0.362
A to Y rise slew  0.05471        0.09762       0.2632        0.07103        0.1326        0.4119
A to Y fall delay 0.03892        0.08334       0.1932        0.06345        0.1187        0.261
A to Y fall slew  0.05165        0.08438       0.1869        0.06013        0.101         0.2593
================= ============== ============= ============= ============== ============= =============

Power
-----

================== ======= =======
Leakage            tt (pW) ss (pW)
================== ======= =======
cell_leakage_power 0.5635  61.79
when !A            0.393   26.21
when A             0.734   97.37
================== ======= =======

Switching energy is the internal_power table at the input slew of the delays.

================= ============== ============= ============= ============== ============= =============
Energy            tt 2.5 fF (fJ) tt 10 fF (fJ) tt 40 fF (fJ) ss 2.5 fF (fJ) ss 10 fF (fJ) ss 40 fF (fJ)
================= ============== ============= ============= ============== ============= =============
A to Y rise_power 54.16          49.86         45.11         35.62          34.26         33.28
A to Y fall_power 6.666          2.487         -1.997        -1.791         -3.218        -4.055
================= ============== ============= ============= ============== ============= =============

Specification
-------------

The rows are those whose benches hold this cell. A blank lies at a corner that the row does not name.

======= ============ ===== ===== ======
Row     Limit        tt    ss    Status
======= ============ ===== ===== ======
fo4_fit at most 10 % 3.944 3.943 met
======= ============ ===== ===== ======

Pictures
--------

The plot gives the delay against load at an input slew of 0.2 ns, and the layout is build/gds/ovtl_invx1.gds drawn by KLayout with the kit's layer properties.

.. image:: ovtl_invx1_delay.png
   :width: 5.8cm

.. image:: ovtl_invx1_layout.png
   :width: 1.0cm

Provenance
----------

This page was written by ``python -m ovtl.datasheet`` from the files named in its first lines. The specification figures were copied by make figures from build/signoff/ovtl_hv/spec/values.csv of signoff run signoff/ovtl_hv.toml at commit 420c8c7.
