.. written by python -m ovtl.datasheet from lib/ovtl_hv_tt.lib, lib/ovtl_hv_ss.lib, cells/*.toml and
   lef/*.lef; do not edit

Datasheets
==========

Each cell of the library has one page, written from the committed Liberty files, the LEF, the built layout and the sign-off figures. ``README`` in this folder says how to render the pages.

.. table::
   :widths: 16 6 9 69

   ====================================== ===== ========== ==============================================================================================
   Cell                                   Sites Area (um2) Function
   ====================================== ===== ========== ==============================================================================================
   `ovtl_invx1 <ovtl_invx1.rst>`_         3     7.26       Y = !A
   `ovtl_invx4 <ovtl_invx4.rst>`_         8     19.35      Y = !A, four times the drive
   `ovtl_bufx2 <ovtl_bufx2.rst>`_         8     19.35      X = A, two inverter stages
   `ovtl_tiehi <ovtl_tiehi.rst>`_         3     7.26       HI = 1
   `ovtl_tielo <ovtl_tielo.rst>`_         3     7.26       LO = 0
   `ovtl_tap <ovtl_tap.rst>`_             4     9.68       wide ntap1 to VDD and ptap1 to VSS
   `ovtl_fill1 <ovtl_fill1.rst>`_         1     2.42       fill of one site
   `ovtl_fill2 <ovtl_fill2.rst>`_         2     4.84       fill of two sites
   `ovtl_crtl_maj3 <ovtl_crtl_maj3.rst>`_ 135   326.59     Q = (A + B + C >= 2) at the rising edge of E, QB = !Q
   `ovtl_crtl_cg4 <ovtl_crtl_cg4.rst>`_   360   870.91     Q = (A0 + B0 + 2 (A1 + B1) + 4 (A2 + B2) + 8 (A3 + B3) >= 16) at the rising edge of E, QB = !Q
   ====================================== ===== ========== ==============================================================================================
