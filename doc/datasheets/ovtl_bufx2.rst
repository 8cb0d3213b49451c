.. written by python -m ovtl.datasheet from lib/ovtl_hv_tt.lib, lib/ovtl_hv_ss.lib, cells/ovtl_bufx2.toml,
   lef/ovtl_bufx2.lef, lef/ovtl_hv_site.lef and build/gds/ovtl_bufx2.gds; do not edit

ovtl_bufx2
==========

Function
--------

X = A, two inverter stages.

Pins
----

=== ========= =================== =================== =============
Pin Direction Capacitance tt (fF) Capacitance ss (fF) Max load (fF)
=== ========= =================== =================== =============
A   input     4.8                 4.588
X   output                                            160
=== ========= =================== =================== =============

Size
----

===== ========== =========== ==========
Sites Width (um) Height (um) Area (um2)
===== ========== =========== ==========
8     3.84       5.04        19.35
===== ========== =========== ==========

Timing
------

Delay and output slew are taken at an input slew of 0.2 ns.

================= ============ ============= ============= ============ ============= =============
Arc               tt 2 fF (ns) tt 10 fF (ns) tt 40 fF (ns) ss 2 fF (ns) ss 10 fF (ns) ss 40 fF (ns)
================= ============ ============= ============= ============ ============= =============
A to X rise delay 0.1123       0.1344        0.2022        0.1552       0.1888        0.2944
A to X rise slew  0.02457      0.04687       0.1357        0.03479      0.0702        0.2125
A to X fall delay 0.1404       0.1618        0.2171        0.1815       0.2121        0.2919
A to X fall slew  0.02482      0.04188       0.09807       0.03377      0.05887       0.1438
================= ============ ============= ============= ============ ============= =============

Power
-----

================== ======= =======
Leakage            tt (pW) ss (pW)
================== ======= =======
cell_leakage_power 1.683   184.5
when !A            1.861   219.6
when A             1.506   149.4
================== ======= =======

Switching energy is the internal_power table at the input slew of the delays.

================= ============ ============= ============= ============ ============= =============
Energy            tt 2 fF (fJ) tt 10 fF (fJ) tt 40 fF (fJ) ss 2 fF (fJ) ss 10 fF (fJ) ss 40 fF (fJ)
================= ============ ============= ============= ============ ============= =============
A to X rise_power 80.94        78.07         78            54.12        54.13         56.01
A to X fall_power 141.7        137           134.7         101.4        99.47         97.11
================= ============ ============= ============= ============ ============= =============

Pictures
--------

The plot gives the delay against load at an input slew of 0.2 ns, and the layout is build/gds/ovtl_bufx2.gds drawn by KLayout with the kit's layer properties.

.. image:: ovtl_bufx2_delay.png
   :width: 5.8cm

.. image:: ovtl_bufx2_layout.png
   :width: 2.7cm

Provenance
----------

This page was written by ``python -m ovtl.datasheet`` from the files named in its first lines.
