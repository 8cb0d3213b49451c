.. written by python -m ovtl.datasheet from lib/ovtl_hv_tt.lib, lib/ovtl_hv_ss.lib, cells/ovtl_tielo.toml,
   lef/ovtl_tielo.lef, lef/ovtl_hv_site.lef and build/gds/ovtl_tielo.gds; do not edit

ovtl_tielo
==========

Function
--------

LO = 0.

Pins
----

=== ========= =================== =================== =============
Pin Direction Capacitance tt (fF) Capacitance ss (fF) Max load (fF)
=== ========= =================== =================== =============
LO  output                                            80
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

The cell has no timing arcs.

Power
-----

================== ======= =======
Leakage            tt (pW) ss (pW)
================== ======= =======
cell_leakage_power 0       0
leakage_power      0       0
================== ======= =======

Pictures
--------

The cell has no delay to plot, and the layout is build/gds/ovtl_tielo.gds drawn by KLayout with the kit's layer properties.

.. image:: ovtl_tielo_layout.png
   :width: 1.0cm

Provenance
----------

This page was written by ``python -m ovtl.datasheet`` from the files named in its first lines.
