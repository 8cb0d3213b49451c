.. written by python -m ovtl.datasheet from lib/ovtl_hv_tt.lib, lib/ovtl_hv_ss.lib, cells/ovtl_fill2.toml,
   lef/ovtl_fill2.lef, lef/ovtl_hv_site.lef and build/gds/ovtl_fill2.gds; do not edit

ovtl_fill2
==========

Function
--------

Fill of two sites.

Pins
----

The cell has no signal pins.

Size
----

===== ========== =========== ==========
Sites Width (um) Height (um) Area (um2)
===== ========== =========== ==========
2     0.96       5.04        4.84
===== ========== =========== ==========

Timing
------

The cell has no timing arcs.

Power
-----

The Liberty files give no leakage for this cell.

Pictures
--------

The cell has no delay to plot, and the layout is build/gds/ovtl_fill2.gds drawn by KLayout with the kit's layer properties.

.. image:: ovtl_fill2_layout.png
   :width: 0.7cm

Provenance
----------

This page was written by ``python -m ovtl.datasheet`` from the files named in its first lines.
