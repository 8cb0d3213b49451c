.. written by python -m ovtl.datasheet from lib/ovtl_hv_tt.lib, lib/ovtl_hv_ss.lib, cells/ovtl_fill1.toml,
   lef/ovtl_fill1.lef, lef/ovtl_hv_site.lef and build/gds/ovtl_fill1.gds; do not edit

ovtl_fill1
==========

Function
--------

Fill of one site.

Pins
----

The cell has no signal pins.

Size
----

===== ========== =========== ==========
Sites Width (um) Height (um) Area (um2)
===== ========== =========== ==========
1     0.48       5.04        2.42
===== ========== =========== ==========

Timing
------

The cell has no timing arcs.

Power
-----

The Liberty files give no leakage for this cell.

Pictures
--------

The cell has no delay to plot, and the layout is build/gds/ovtl_fill1.gds drawn by KLayout with the kit's layer properties.

.. image:: ovtl_fill1_layout.png
   :width: 0.3cm

Provenance
----------

This page was written by ``python -m ovtl.datasheet`` from the files named in its first lines.
