CRTL majority cell
==================

``ovtl_crtl_maj3`` is the first charge-recycling threshold logic cell of the
library. It takes its three inputs at the rising edge of E and gives
Q = (A + B + C >= 2), held until the next rising edge, with QB = !Q. Each input
has weight 1, so n = 3 and T = 2. The circuit follows the CRTL gate of the
delay-model paper (Logical Effort Delay Modeling of Sense Amplifier Based
Charge Recycling Threshold Logic Gates, section III) with the changes that the
project's architecture makes: plate drivers, a delayed sense enable, a
threshold half a level below T, and an output latch that drives both edges
from the sense nodes.

The circuit is written by ``python -m ovtl.circuit`` from
``cells/ovtl_crtl_maj3.toml`` and the layout by ``python -m ovtl.layout`` from
the same file, so sizes are changed in one place.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Pin
     - Direction
     - Use
   * - A, B, C
     - input
     - data, weight 1 each, sampled at the rising edge of E
   * - E
     - input
     - enable; low is the equalise phase, high the evaluate phase
   * - Q, QB
     - output
     - the threshold function and its complement, held through equalise
   * - VDD, VSS
     - supply
     - 3.3 V nominal, the rails of the row

Circuit
-------

Each input drives the Metal5 bottom plates of its weight capacitor through a
plate driver, the NAND of E and the input followed by an inverter. The top
plates of all weight capacitors are joined on TopMetal1 as the floating node
phi, so that after E rises phi = sum(C_i x_i) VDD / C_tot. The threshold node t
has the same capacitance in the same drawing, T - 1/2 units on a threshold
plate driven from E by the same gate type, and n - T + 1/2 units on VSS, so
t = (T - 1/2)/n VDD before attenuation. For MAJ3 that is half of VDD, and the
two nearest input sums, 1 and 2, lie delta/2 = VDD/6 either side of t.

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - Block
     - Devices (width at least length)
     - Role
   * - plate drivers
     - NAND 1.0 um n and p, inverter 1.0 um n and 1.6 um p per unit of weight;
       the threshold plate's NAND and inverter have two fingers
     - hold the plates at VSS during equalise, drive them to the inputs after
       E rises
   * - weight capacitors
     - one unit of two cap_cmim squares of 1.5 um per unit of weight
     - phi, about 7.3 fF per unit
   * - threshold divider
     - three squares on the threshold plate, three on VSS
     - t at half of VDD, scaled like phi
   * - resets
     - 0.5 um nMOS from phi and from t to VSS, gate EB
     - clear phi and t through all of E low
   * - enable chain
     - E to EB 1.0/1.6 um, then three stages of 1.0/1.6 um to SE
     - make EB for the resets and the sense enable SE four stages after E
   * - sense amplifier
     - cross-coupled 1.0 um nMOS and 0.5 um pMOS, input pair of two 1.0 um
       fingers a side as a common centroid, tail of two 1.0 um fingers on SE,
       precharge and equaliser 0.3 um pMOS on SE
     - compare phi with t and regenerate on the sense nodes S1 and S2
   * - output latch
     - inverters 0.3/1.0 um from S1 and S2, output devices 1.0 um n and 1.6 um
       p, keeper inverters 0.3 um
     - hold Q and QB at full swing, each edge one stage after the sense node

The cross-coupled nMOS stand in series with the input pair, as in a
StrongARM latch. The side that falls cuts its own branch once the pair has
resolved, which is the role of M10 and M11 in the paper's gate, so the cell
draws no static current in either phase. The inner nodes X1 and X2 between
the cross-coupled nMOS and the pair are not precharged. They are reset to one
threshold below VDD through the cross-coupled nMOS while both sense nodes are
high, and a precharge device on them was found to add capacitance and delay
in the schematic runs that set these sizes.

Several sizes are unusual, for these reasons.

* The input pair is sized for the MAJ3 margin. delta/2 is 500 mV at ss before
  attenuation, so an offset sigma of about 10 mV from two 1.0 um fingers a
  side is far inside the budget of one sixth of the margin. CG4 needs the
  1.5 um2 per device of the architecture.
* The sense inverters are skewed, 0.3 um n against 1.0 um p, so that the
  falling sense node turns the output's pull-down on early.
* The precharge and equaliser devices are 0.3 um and the cross-coupled pMOS
  0.5 um, to keep the sense nodes light.
* The threshold plate's NAND grows with its driver, since E is not a data pin
  and the threshold plate, the largest of the plates, sets the sense delay.
* The squares are 1.5 um, the largest that two MIM rows allow in the 5.04 um
  row (TopMetal1 keeps 0.82 um from the edge and MIM.b holds the rows 0.6 um
  apart). A smaller square left t near 1.0 V at tt on the extracted netlist,
  where the pair runs close to its threshold.

Phases
------

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - E
     - Phase
     - What happens
   * - low
     - equalise
     - The plates are held at VSS, phi and t are reset to VSS, the sense nodes
       are equalised and pulled high, and the keeper holds Q and QB.
   * - rising
     - settle
     - EB falls and releases the resets, then the plate drivers move the
       plates to the inputs and the threshold plate to VDD. phi and t rise
       together while the tail is still off.
   * - high, after SE
     - regenerate
     - The tail turns on and the precharge is released. The pair unbalances
       the sense nodes, the cross-coupled pair resolves, and the output
       stage sets Q and QB.
   * - falling
     - equalise again
     - The result stays in the output latch while the sense nodes return
       high.

The cell starts correctly from its DC point with E low, since the resets are
on and every plate is at VSS. Its Q and QB are undefined until the first rising
edge of E.

Sense delay
-----------

The sense enable must follow the plates, so that the pair does not integrate
their rise, and should follow them by no more than a margin. The bench
``benches/settle_maj3.py`` times each plate from E to the point where its
remaining step moves phi or t by less than 5% of delta/2, and E to SE, on the
extracted netlist. ``python -m benches.settle_maj3 --corner ss`` gave these
figures, and ``--corner tt`` the second column.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Event after E rises
     - ss
     - tt
   * - slowest plate within 5% of delta/2 (PB)
     - 292 ps
     - 189 ps
   * - threshold plate within 5% of delta/2
     - 280 ps
     - 179 ps
   * - sense enable SE at half swing
     - 334 ps
     - 227 ps

SE follows the slowest plate by 43 ps at ss. Two stages fewer would put SE at
about 150 ps at ss, ahead of every plate, so four stages are kept. No second
method checks the settling figure yet, and ``signoff/pending`` lists that.

Layout
------

The cell is 78 sites, 37.44 um, wide. The device row sets the width, with
36 gate columns of hv devices at the 0.83 um contact pitch, and the capacitor
arrays take 57 sites of it. Target and width are compared in
``signoff/pending``.

The row is a sequence of diffusion chains generated by ``ovtl.row``: the
three input drivers under the phi array, the enable chain, the resets, the
cross-coupled pair, the common-centroid input pair and the tail under the two
node stacks, the output latch, and the threshold plate driver under the t
array. Gates of one net in both bands share their poly, and a gate whose nMOS
and pMOS differ is split into two poly contacts in the gap between the bands.
Each net of more than one terminal runs on one Metal3 track over the cell,
with Metal2 stubs down to its Via1 landings. The router keeps phi and t off
tracks beside any switching net, and keeps S1 and S2 off tracks beside each
other, SE and E. Pins sit on the site grid, gate pins on their poly contact
pads and output pins on their drain straps.

The capacitor arrays of ``ovtl.capacitors`` lie over the row, as
``doc/row_template.rst`` describes. Each island and each node ends on a
Metal4 landing, which the row's wiring reaches from the net's Metal3 track,
and the VSS island of the divider is tied to a VSS strap of the row in the
same way. The LEF declares every shape on Metal2 to TopMetal1 as an
obstruction, and the unlabelled Metal1 as well.

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Where
   * - drc, abutment, lvs, pex, lef, original, logic
     - ``signoff run``, with MAJ3 against itself and every static cell in
       every flip
   * - function over every vector
     - bench ``function_maj3``, specification row ``maj3_function``
   * - mismatch at ss
     - bench ``offset_maj3``, specification row ``maj3_yield``
   * - worst-case patterns
     - ``ovtl.study.worstcase`` and ``tests/test_worstcase.py``
   * - planted faults
     - ``reset_contact`` and ``missing_unit`` (lvs), ``worst_case_largest``
       (the worst-case unit test)

The logic check of ``signoff run`` drives the extracted MAJ3 against its
Verilog model and passes. The Liberty of MAJ3, with setup and hold at the
failure contour, comes with the CRTL Liberty part. Until then
``signoff/pending`` holds its liberty and arcs items, and the Verilog model
has no specify block.
