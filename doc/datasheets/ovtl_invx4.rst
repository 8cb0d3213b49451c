.. written by python -m ovtl.datasheet from lib/ovtl_hv_tt.lib, lib/ovtl_hv_ss.lib, cells/ovtl_invx4.toml,
   lef/ovtl_invx4.lef, lef/ovtl_hv_site.lef and build/gds/ovtl_invx4.gds; do not edit

ovtl_invx4
==========

Function
--------

Y = !A, four times the drive.

Pins
----

=== ========= =================== =================== =============
Pin Direction Capacitance tt (fF) Capacitance ss (fF) Max load (fF)
=== ========= =================== =================== =============
A   input     18.75               17.91
Y   output                                            320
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
Arc               tt 4 fF (ns) tt 10 fF (ns) tt 40 fF (ns) ss 4 fF (ns) ss 10 fF (ns) ss 40 fF (ns)
================= ============ ============= ============= ============ ============= =============
A to Y rise delay 0.05888      0.07276       0.1215        0.06755      0.08632       0.1537
A to Y rise slew  0.04002      0.05129       0.09527       0.04956      0.06569       0.1283
A to Y fall delay 0.02167      0.03502       0.0808        0.04121      0.05811       0.1153
A to Y fall slew  0.03899      0.04893       0.08252       0.04426      0.0565        0.09866
================= ============ ============= ============= ============ ============= =============

Power
-----

================== ======= =======
Leakage            tt (pW) ss (pW)
================== ======= =======
cell_leakage_power 2.24    245.4
when !A            1.544   104.1
when A             2.935   386.7
================== ======= =======

Switching energy is the internal_power table at the input slew of the delays.

================= ============ ============= ============= ============ ============= =============
Energy            tt 4 fF (fJ) tt 10 fF (fJ) tt 40 fF (fJ) ss 4 fF (fJ) ss 10 fF (fJ) ss 40 fF (fJ)
================= ============ ============= ============= ============ ============= =============
A to Y rise_power 212.6        206           187.9         136          132.6         126.6
A to Y fall_power 25.88        19.21         1.428         -11.78       -14.94        -21.28
================= ============ ============= ============= ============ ============= =============

Pictures
--------

The plot gives the delay against load at an input slew of 0.2 ns, and the layout is build/gds/ovtl_invx4.gds drawn by KLayout with the kit's layer properties.

.. image:: ovtl_invx4_delay.png
   :width: 5.8cm

.. image:: ovtl_invx4_layout.png
   :width: 2.7cm

Provenance
----------

This page was written by ``python -m ovtl.datasheet`` from the files named in its first lines.
