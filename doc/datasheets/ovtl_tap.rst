.. written by python -m ovtl.datasheet from lib/ovtl_hv_tt.lib, lib/ovtl_hv_ss.lib, cells/ovtl_tap.toml,
   lef/ovtl_tap.lef, lef/ovtl_hv_site.lef and build/gds/ovtl_tap.gds; do not edit

ovtl_tap
========

Function
--------

Wide ntap1 to VDD and ptap1 to VSS.

Pins
----

The cell has no signal pins.

Size
----

===== ========== =========== ==========
Sites Width (um) Height (um) Area (um2)
===== ========== =========== ==========
4     1.92       5.04        9.68
===== ========== =========== ==========

Timing
------

The cell has no timing arcs.

Power
-----

The Liberty files give no leakage for this cell.

Pictures
--------

The cell has no delay to plot, and the layout is build/gds/ovtl_tap.gds drawn by KLayout with the kit's layer properties.

.. image:: ovtl_tap_layout.png
   :width: 1.3cm

Provenance
----------

This page was written by ``python -m ovtl.datasheet`` from the files named in its first lines.
