Comparison with the kit's inverters
===================================

Design
------

The comparison sets the two OVTL inverters against the kit's 1.2 V
inverters of drive 1 and 4, each at its own typical corner. Both libraries
are extracted by the same command from their layouts, simulated with the
kit's models as ``signoff`` loads them, and measured by the same bench.

================ ======= ================= ======== ============
Cell             Library MOS models        Supply   Temperature
================ ======= ================= ======== ============
``ovtl_invx1``   OVTL    hv, tt            3.3 V    25 C
``ovtl_invx4``   OVTL    hv, tt            3.3 V    25 C
``sg13g2_inv_1`` kit     lv, tt            1.2 V    25 C
``sg13g2_inv_4`` kit     lv, tt            1.2 V    25 C
================ ======= ================= ======== ============

The OVTL cells run at the library's tt corner (OVTL architecture, section
Process and corners). The kit cells run at the kit's nominal 1.2 V supply
with the lv models of the same tt section. The kit cells have the port order
``Y A VDD VSS`` and the OVTL cells ``A Y VDD VSS``, and the bench reads the
order from each subcircuit line.

Every cell is measured in two transient runs of its own fanout-of-four
set-up. The output of the cell under test carries four copies of the cell,
each loaded by four more. In the first run a ramp of 0.1 ns drives the cell
under test through a zero-volt meter source, which gives its input
capacitance. In the second run two copies of the cell drive it in a chain,
each copy loaded by a capacitor of three times that input capacitance, so
that the cell sees the input edge of a stage in a chain of fanout-of-four
stages. This is the drive of the logical-effort bench ``le``, so both
benches give INVX1 the same FO4 delay. The cell under test has its own
supply source, and every other copy shares a second one. The input rises
0.1 ns into the run and falls 2 ns later, so the output makes one rising and
one falling edge. The figures in the tables come from the second run.

========================== ========================================================
Figure                     Measured as
========================== ========================================================
area (um2)                 width times height of the SIZE statement of the cell's
                           MACRO, in the library's LEF for OVTL and in the kit's
                           standard-cell LEF for the kit cells
input capacitance (fF)     charge through the meter source over the falling and
                           over the rising input edge, each over the supply, mean
                           of the two
FO4 delay (ps)             time from the input to the output of the cell under test,
                           both at 50% of the supply, mean of the rising and falling
                           output edges
energy per transition (fJ) energy drawn from the supply source of the cell under
                           test over one rising and one falling output edge, less
                           leakage, divided by two
========================== ========================================================

The energy is integrated over the first 4 ns, which hold both output edges
and begin and end with the output low, so the charge left on every capacitor
nets to zero. Leakage is taken as the mean supply current over the last
0.5 ns of each output state, times the 2 ns that the output spends in that
state, and subtracted. The figure is half the energy of one output rise and
fall, that is the mean energy of one output transition, and not the energy
of the pair. It holds the charging of the four loads and of the cell's own
output node, and the crowbar current of the cell. The charge that the
driving copy spends on the cell's input is drawn from the other supply and is
not counted.

Running the comparison
----------------------

The bench runs from the repository's root after ``make``, once the kit
cells have been extracted as well::

    signoff extract signoff/ovtl_hv.toml ovtl_invx1 ovtl_invx4 sg13g2_inv_1 sg13g2_inv_4
    .venv/bin/python -m benches.compare_kit

The netlists are read from ``build/extracted``. When any of the four is
missing, the bench stops with a non-zero exit and names the netlist before
it simulates anything. Each cell's two runs go to its own folder under
``build/benches/compare_kit/``, and the four cells run in parallel, one
ngspice job per worker. The bench prints the results table and the ratio table in the
reStructuredText form used below, the leakage it subtracted, and the commit
it ran on.

The time step is 2 ps and the run stops at 4.1013 ns. The stop time is kept
off the step grid, because ngspice stops with "timestep too small" at a stop
time that the step divides. The 2 ns between input edges allows for the hv
outputs, which take close to 1 ns to settle to their rails. A shorter gap
leaves the tail of an edge inside a leakage window, where it would be
subtracted as leakage. The bench therefore stops with an error when the
subtracted leakage exceeds 1% of the energy drawn.

Results
-------

The figures below come from one run of ``.venv/bin/python -m
benches.compare_kit`` on commit 6314149, with a clean working tree apart
from this document. The run took 23 s on the eight-core machine.

.. list-table::
   :header-rows: 1

   * - cell
     - supply (V)
     - area (um2)
     - input capacitance (fF)
     - FO4 delay (ps)
     - energy per transition (fJ)
   * - ``ovtl_invx1``
     - 3.3
     - 7.258
     - 4.78
     - 116.9
     - 122.4
   * - ``sg13g2_inv_1``
     - 1.2
     - 5.443
     - 3.10
     - 58.9
     - 10.6
   * - ``ovtl_invx4``
     - 3.3
     - 19.354
     - 18.76
     - 111.9
     - 470.0
   * - ``sg13g2_inv_4``
     - 1.2
     - 10.886
     - 12.22
     - 56.1
     - 41.0

The ratios of the same run are given below.

.. list-table::
   :header-rows: 1

   * - ratio
     - area
     - input capacitance
     - FO4 delay
     - energy per transition
   * - ``ovtl_invx1`` over ``sg13g2_inv_1``
     - 1.33
     - 1.54
     - 1.99
     - 11.53
   * - ``ovtl_invx4`` over ``sg13g2_inv_4``
     - 1.78
     - 1.54
     - 2.00
     - 11.45

The FO4 delay of INVX1 is 1.99 times that of ``sg13g2_inv_1``, within the
project's target of at most 2.2. INVX4 stands in nearly the same ratio to
``sg13g2_inv_4``, 2.00. The OVTL devices have a gate oxide about
3.4 times as thick as the kit's 1.2 V devices (7.4 nm and 6.9 nm against
2.2 nm and 2.0 nm in the kit's model parameters), and gates of 0.45 um
(nMOS) and 0.40 um (pMOS) against 0.13 um. Both lower the current that each
micron of width gives. The 3.3 V supply raises the gate drive, but each
edge also has to swing 2.75 times as far, so the stage delay ends near twice
the kit's.

The input capacitance is 1.54 times the kit's. The OVTL gates cover 1.09 um2
in INVX1 against 0.24 um2 in ``sg13g2_inv_1``, and the thicker oxide takes
back most of that factor of 4.5. Oxide capacitance times drawn gate area is
5.3 fF for INVX1 and 4.0 fF for ``sg13g2_inv_1``, and the overlaps and the
wiring make up the rest of the difference.

The energy of a transition scales with C V^2. The supply ratio squared is
(3.3 / 1.2)^2 = 7.6, and the switched capacitance, mostly the four load
inputs, is about 1.5 times the kit's, which together give the ratio of 11.5.

The area of INVX1 is 1.33 times the kit's. Both cells are 1.44 um wide, and
the ratio is that of the row heights, 5.04 um against 3.78 um. The rules
behind the OVTL height are given in Row template, section Site and tracks.
INVX4 is 1.78 times the kit's, because its four fingers of longer gates need
3.84 um of width where the kit's four fingers of 0.13 um gates need
2.88 um.

Limits of the comparison
------------------------

The comparison is made at tt only. The slow and fast corners, other
temperatures and other supplies are not compared. Leakage is only
subtracted from the energy and is not compared, and it was below 0.002 fJ
over the 4 ns window for every cell of the run above.

Only the two inverters are compared, each in one fanout-of-four set-up with
a load of its own kind. Delays over other input slews and loads, output
slews, and the kit's Liberty tables are not compared. The energy counts only
the supply of the cell under test. The area is the cell's footprint and says
nothing about routing density, tap and fill cells, or the level shifters
that a 1.2 V core would need to drive 3.3 V signals. Mismatch, noise margins
and device reliability are not compared.
