CRTL cells
==========

The library has two charge-recycling threshold logic cells. Each takes its
inputs at the rising edge of E and gives Q = (sum of w_i x_i >= T), held
through an E low of any length, with QB = !Q. ``ovtl_crtl_maj3`` is the
majority of three inputs of weight 1, and ``ovtl_crtl_cg4`` is the carry out of
a 4-bit addition, A + B >= 16, with the weights 1, 1, 2, 2, 4, 4, 8, 8 on A0,
B0 to A3, B3. The circuit follows the CRTL gate of the delay-model paper
(Logical Effort Delay Modeling of Sense Amplifier Based Charge Recycling
Threshold Logic Gates, section III) with the changes that the project's
architecture makes: plate drivers, a delayed sense enable, a threshold half a
level below T, an output latch that drives both edges from the sense nodes, and
in MAJ3 a bias unit that lifts phi and t toward mid-rail. Each data pin reaches
its plate driver through a sampler that shuts as E rises, so that the data are
sampled at the edge and data that move after it leave the decision alone.

.. list-table::
   :header-rows: 1
   :widths: 20 30 10 10 15 15

   * - Cell
     - Inputs and weights
     - T
     - Bias units
     - Width
     - Area
   * - ``ovtl_crtl_maj3``
     - A, B, C of weight 1
     - 2
     - 1
     - 135 sites, 64.8 um
     - 326.6 um2
   * - ``ovtl_crtl_cg4``
     - A0, B0 of 1, A1, B1 of 2, A2, B2 of 4, A3, B3 of 8
     - 16
     - 0
     - 360 sites, 172.8 um
     - 870.9 um2

The circuit is written by ``python -m ovtl.circuit`` from the cell's file in
``cells/`` and the layout by ``python -m ovtl.layout`` from the same file, so
sizes are changed in one place.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Pin
     - Direction
     - Use
   * - A, B, C (MAJ3), A0 to B3 (CG4)
     - input
     - data, sampled at the rising edge of E
   * - E
     - input
     - enable, low for the equalise phase and high for the evaluate phase
   * - Q, QB
     - output
     - the threshold function and its complement, held through equalise
   * - VDD, VSS
     - supply
     - 3.3 V nominal, the rails of the row

Circuit
-------

Each input drives the Metal5 bottom plates of its weight capacitor through a
plate driver, the NAND of E and the input followed by an inverter. The input
reaches the NAND through a sampler of three parts: an input inverter, a pass
gate of an nMOS on SAMPLE and a pMOS on SAMPLEB, open while E is low, and a
buffer inverter onto the NAND's data input. SAMPLE is E inverted and SAMPLEB
is SAMPLE inverted, so the pass gate shuts one and two stages after E rises,
and the buffer's input then holds the level that the pin had at the edge
until E falls again. The pass gate lies between two driven inverters, so a
data pin presents the input inverter's gates alone and never a stored level.
A bare pass gate on the pin would join the net, as E falls, to a node that
still holds the last sample, while a CRTL cell that drives the net holds its
output with its keeper alone through E low. The top
plates of all weight capacitors are joined on TopMetal1 as the floating node
phi. One more unit on phi, the bias unit, sits on a plate driven from E by a
driver of the same type with its data tied high. The threshold node t has the
same capacitance in the same drawing, T - 1/2 + b units on a threshold plate
driven from E and n - T + 1/2 units on VSS, where n is the weight sum and b the
number of bias units. After E rises, before attenuation by the parasitics,

    phi = (sum(w_i x_i) + b) / (n + b) VDD,   t = (T - 1/2 + b) / (n + b) VDD,

so the two nearest input sums, T - 1 and T, lie delta/2 = VDD / (2 (n + b))
either side of t. In MAJ3, with n = 3 and b = 1, that is VDD/8, and t is at
5/8 of VDD. In CG4, with n = 30 and no bias unit, delta/2 is VDD/60, 55 mV at
3.3 V and 50 mV at 3.0 V, and t is at 15.5/30 of VDD, inside the 0.4 to 0.6
VDD that needs no bias unit.

MAJ3's bias unit is there because the parasitics of phi and t, the input pair's
gates among them, are large beside the few units of MAJ3. They attenuate t
from half of VDD toward a third, where the input pair runs close to its
threshold and the decision slows. ``signoff sim signoff/ovtl_hv.toml
function_maj3`` on the layout of commit f6cff95, which had no bias unit and
squares of 1.145 um, gave 1287 ps for the slower E to Q edge at tt. This is
the bias unit of the architecture's CRTL section, counted in n for delta, here
used to bring the attenuated t back toward mid-rail rather than a nominal t
outside 0.4 to 0.6 VDD.

The blocks of the circuit and MAJ3's devices are these.

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - Block
     - MAJ3 devices (width at the least length)
     - Role
   * - samplers
     - on each data pin an input inverter of 0.5/0.8 um, a pass gate of
       0.5 um n on SAMPLE and p on SAMPLEB, and a buffer inverter of
       0.5/0.8 um
     - pass each data pin to its NAND while E is low, and hold the sampled
       level after E rises
   * - sampler clocks
     - inverters of 1.0/1.6 um from E to SAMPLE and from SAMPLE to SAMPLEB
     - shut the pass gates as E rises
   * - plate drivers
     - NAND 1.0 um n and p, inverter 1.0 um n and 1.6 um p per unit of
       weight, with three fingers of each in the threshold plate's driver and
       one in the bias plate's
     - hold the plates at VSS during equalise, drive them to the sampled
       inputs after E rises
   * - weight capacitors
     - one unit of two cap_cmim squares of 1.5 um per unit of weight, and one
       bias unit
     - phi, 7.2 fF per unit by the kit's cap_cmim model at typical
   * - threshold divider
     - five squares on the threshold plate, three on VSS
     - t at 5/8 of VDD before attenuation
   * - resets
     - 0.5 um nMOS from phi and from t to VSS, gate EB
     - clear phi and t through all of E low
   * - enable chain
     - E to EB in two fingers of 1.0/1.6 um, two inverters of 1.0/1.6 um to
       ED2, then a NOR of EB and ED2 to SE, 1.0 um n and 3.2 um p in two
       fingers an input
     - make EB for the resets, and the sense enable SE, which rises four
       stages after E and falls two stages after it
   * - sense amplifier
     - cross-coupled 2.0 um nMOS and 1.0 um pMOS in two fingers a side,
       input pair of two 1.0 um fingers a side as a common centroid, tail of
       two 1.0 um fingers on SE, precharge of S1, S2, X1 and X2 and the
       equaliser 0.3 um pMOS on SE
     - compare phi with t and regenerate on the sense nodes S1 and S2
   * - output latch
     - inverters 0.3/1.0 um from S1 and S2, output devices 1.0 um n and p,
       keeper inverters 0.3 um
     - hold Q and QB at full swing, each edge one stage after the sense node

CG4 has the same blocks, and these of its sizes differ.

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - Block
     - CG4 devices (width at the least length)
     - Reason
   * - samplers
     - the widths of MAJ3's per NAND finger of the pin's driver, in one
       finger for each two NAND fingers, so 2.0 um n in two fingers in each
       part of A3's and B3's sampler
     - drive the larger NAND inputs of the heavier pins as fast as MAJ3's
   * - sampler clocks
     - four fingers of 1.0/1.6 um in each inverter
     - drive the pass gates of eight pins across the width of the cell
   * - plate drivers
     - each NAND finger drives two driver fingers, so the weight-8 drivers
       have four NAND fingers and the threshold plate's driver, of 16
       fingers, has eight
     - the weight-8 and threshold plates settle within 419 ps at ss
   * - weight capacitors and divider
     - squares of 1.15 um, 31 on the threshold plate and 29 on VSS
     - 120 squares in the width of the device row
   * - resets
     - 2.0 um in two fingers
     - clear the larger phi and t within the E low of 1.5 ns of the CG4
       function bench, so that no residue of the last decision remains
   * - enable chain
     - as MAJ3, with the NOR 2.0 um n and 5.2 um p in four fingers an input
     - SE 82 ps after the slowest plate at ss
   * - sense amplifier
     - input pair of eight 1.0 um fingers a side, tail of four 1.0 um
       fingers, cross-coupled 4.0 um nMOS and 2.0 um pMOS in four fingers a
       side, precharge of S1, S2, X1 and X2 1.0 um, equaliser 0.5 um
     - offset sigma within one sixth of the margin, and a decision that
       holds its own against the larger pair
   * - output latch
     - output devices 1.0 um n and 1.6 um p
     -

The cross-coupled nMOS stand in series with the input pair, as in a StrongARM
latch. The side that falls cuts its own branch once the pair has resolved,
which is the role of M10 and M11 in the paper's gate, so a cell that has seen E
low since power-up draws no static current in either phase. The inner nodes X1
and X2 between the cross-coupled nMOS and the pair are precharged to VDD with
the sense nodes. Left to the cross-coupled nMOS, they kept the last decision:
on the extracted CG4 of commit 5ef0038 at tt, X1 stood 0.57 V above X2 when E
rose after a cycle with Q low, and the wrong sense node led for the first
150 ps.

The sense enable is the output of a NOR of EB and the last delay stage, so
that it rises as late as the chain is long but falls two stages after E. The
precharge of S1, S2, X1 and X2, the equaliser and the tail all hang on SE, so
they are released together after the plates have settled and start
equalising as soon as E falls. With the NOR, SE of CG4 fell 308 ps after E
at ss on the cells of commit c7853d4, against 454 ps for the chain of four
inverters of commit 5ef0038, and
the precharge, the equaliser and the resets of phi and t have the rest of the
1.5 ns E low of CG4's benches to settle. The pMOS of the late input sits next
to SE, so that the inner node of the series pair is charged while EB is low
and SE rises as fast as an inverter would. CG4's resets of phi and t are
2.0 um, twice their old width. In a review copy of the extracted CG4 the
memory at ss was 9.4 mV with 1 um resets and 2.2 mV with 2 um resets, and
``memory_cg4`` on the cell of commit 5ef0038 gave 7.0 mV at ss with 1 um
resets and 1.5 ns of E low. No tail reset was added, since CG4's memory rows
pass without it.

Several sizes are unusual, for these reasons.

* MAJ3's input pair is sized for its margin. delta/2 is 375 mV at ss before
  attenuation, and the kit's A_VT of 7 mV um over 0.9 um2 a side gives an
  offset sigma of about 10 mV, far inside the budget of one sixth of the
  margin. CG4's pair has 3.6 um2 a side, above the 1.5 um2 per device of the
  architecture, for an offset sigma of about 5 mV from the pair against its
  budget of 7.5 mV.
* CG4's cross-coupled pair is four times MAJ3's. In a probe run of the
  extracted cell at ss with MAJ3's 1.0 um and 0.5 um devices over the 8 um
  pair, both sense nodes fell together to about 1.3 V and stayed there for
  half a nanosecond on a pattern near t.
* CG4's precharge and equaliser are 1.0 um and 0.5 um. The sense node that
  fell swings below VSS after E falls, and in a probe run at ss with MAJ3's
  0.3 um devices it was still 1.4 V short of the other one after 1.5 ns of E
  low, which favoured the previous result.
* CG4's NANDs drive two driver fingers each, where MAJ3's input NANDs drive
  one. The heavier data inputs that this gives, through samplers sized per
  NAND finger, are the price of plates that settle within 419 ps at ss. In
  the tt Liberty file of commit a4d6b94 input A3 presents 10.6 fF against
  2.7 fF for A0.
* The sense inverters are skewed, 0.3 um n against 1.0 um p, so that the
  falling sense node turns the output's pull-down on early.
* MAJ3's precharge and equaliser devices are 0.3 um, to keep the sense nodes
  light.
* MAJ3's output pull-ups are 1.0 um, not 1.6 um, and its cross-coupled pair
  is twice as wide as before. Each sense node carries the gate of one output
  pull-up, whose overlap capacitance depends on the output's level, so the
  last result loads one sense node more than the other. With 1.6 um
  pull-ups and the old cross-coupled pair, ``memory_maj3`` gave 6.3 mV at
  tt against the row's 5 mV on the cell with the precharged inner nodes.
* MAJ3's threshold plate NAND grows with its driver, since E is not a data
  pin and the threshold plate, the largest of the plates, sets the sense
  delay.
* MAJ3's squares are 1.5 um, the largest that two MIM rows allow in the
  5.04 um row (TopMetal1 keeps 0.82 um from the edge and MIM.b holds the rows
  0.6 um apart), so that the parasitics of phi and t weigh less. CG4's are
  1.15 um, within 5 nm of the least that MIM.a and MIM.f allow, because its 120
  squares set its width.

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
     - The pass gates are open and the buffers follow the data pins. The
       plates are held at VSS, phi and t are reset to VSS, the sense nodes
       are equalised and pulled high, and the keeper holds Q and QB.
   * - rising
     - settle
     - The pass gates shut on the levels of the data pins. EB falls and
       releases the resets, then the plate drivers move the plates to the
       sampled inputs and the threshold plate to VDD. phi and t rise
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

A cell whose E is held high fails once the inputs change after the hold,
since the samplers' held levels leak toward the new data, the plates follow
them and Q can flip, so a clock that stops must stop with E low.

The cell starts correctly from its DC point with E low, since the resets are
on and every plate is at VSS. Its Q and QB are undefined until the first rising
edge of E. A start with E high fails. Each sampler's held node is set only
through its pass gate while E is low, so with E high from power-up it holds
no level, and the buffers and plate drivers conduct and draw supply current
until E first falls.

Sense delay
-----------

The sense enable must follow the plates, so that the pair does not integrate
their rise, and should follow them by no more than a margin. The benches
``settle_maj3`` and ``settle_cg4`` of ``signoff run``, whose shared code is
``benches/settle.py``, drive every input high and time, on the extracted
netlist, E to SE and each plate from E to the point where its remaining step
moves phi or t by less than 5% of delta/2. Their figure
``sense_after_plates_ps``, SE less the slowest plate, is held to at least 0 ps
at ss by the locked rows ``maj3_settle`` and ``cg4_settle``. The plates are
timed on a second copy of the cell on the same E, whose sense enable driver
has its gates cut onto a source of their own, so that its sense amplifier
fires in the first cycle but not in the measured one. A pair that fires
before a plate has settled moves phi and t, and that kick would reach the
plates through the capacitors and count as their settling. ``signoff run`` at
commit a4d6b94 gave the figures at ss, and ``python -m benches.settle_maj3
--corner tt`` and ``python -m benches.settle_cg4 --corner tt`` on the cells of
commit a4d6b94 those at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - MAJ3, event after E rises
     - ss
     - tt
   * - input plate B, the slowest
     - 320 ps
     - 205 ps
   * - input plates A and C
     - 264 and 269 ps
     - 171 and 174 ps
   * - threshold plate
     - 300 ps
     - 189 ps
   * - bias plate
     - 303 ps
     - 194 ps
   * - t within 5% of delta/2
     - 296 ps
     - 187 ps
   * - phi within 5% of delta/2
     - 334 ps
     - 212 ps
   * - sense enable SE at half swing
     - 382 ps
     - 257 ps

SE follows the slowest plate by 61.6 ps at ss and 52.0 ps at tt. At commit
87c0d76, before the plates were kept off the tracks beside the enable chain,
C ran beside EB for 12 um with a coupling of 2.0 fF, and EB's fall as E rose
kicked it so that it settled at 410 ps at ss, 153 ps after plate B. The figures of commit 2f80b67, which timed the plates of the cell
whose sense amplifier fires, were up to 8 ps shorter, because SE lifted phi
and the plates with it as it rose. With two stages fewer SE would follow E by
the same two stages as the plate drivers and come ahead of the plates, so
four stages are kept.

For CG4 the allowance of a plate is 5% of delta/2 over the share of the plate
in phi or t, so the weight-8 plates may miss their level by 9.4 mV and the
threshold plate, which carries 15.5 of the 30 units, by 4.8 mV.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - CG4, event after E rises
     - ss
     - tt
   * - weight-1 plates, the slower of the two
     - 265 ps
     - 168 ps
   * - weight-2 plates
     - 362 ps
     - 236 ps
   * - weight-4 plates
     - 309 ps
     - 204 ps
   * - weight-8 plates
     - 332 ps
     - 219 ps
   * - threshold plate, the slowest
     - 419 ps
     - 270 ps
   * - t within 5% of delta/2
     - 398 ps
     - 257 ps
   * - phi within 5% of delta/2
     - 389 ps
     - 253 ps
   * - sense enable SE at half swing
     - 501 ps
     - 342 ps

SE follows the threshold plate by 81.6 ps at ss and 72.3 ps at tt. The NOR
that ends the chain, with the precharge of X1 and X2 on it, first put SE
191 ps after the threshold plate at ss, mostly because EB, which also drives
the wider resets, fell 70 ps later than before. EB therefore has two fingers,
the delay stages are 1.0/1.6 um, and the NOR has four fingers an input.

The same run checks the plate times by a second measurement. t and phi are
timed to the point where they lie within 5% of delta/2 of their levels 1.5 ns
after E. That share is taken of each node's simulated step, so that the
attenuation by the parasitics cancels, and each time is read as an absolute
crossing against the E edge that the deck draws, with no trigger shared with
the plate times. SE is read the same way. The final levels are read 1.5 ns
after E, not at the end of E high, because with the sense enable held low
phi and t drift by a few mV for nanoseconds, as the pair charges its
floating tail. The bench fails when the threshold plate and t, or the two
readings of SE, lie more than 10% apart. At ss the threshold plate and t lie
5.0% apart in CG4 and 1.4% in MAJ3.

A second ngspice run checks the plate times against another simulation. It
drives the held copy alone, with all inputs low in the first cycle and the
worst-case pattern above t of ``benches.crtl.patterns`` in the second, and
times phi from E to the point where it lies within 5% of delta/2 of its level
1.5 ns after E. The share is taken of that pattern's step of phi, 1/120 of it
for MAJ3's A, C and bias plate and 1/640 for CG4's sum of 16 on A2, B2 and
B3. The bench fails when this time and the slowest plate's lie more than 25%
apart, which refuses a plate time that is off by a factor of 2 or read from
the wrong edge. A bound of 10% would fail MAJ3, whose phi adds the remaining
steps of three plates of weight 1 and comes after its slowest plate, which is
not among them. The runs that gave the tables above gave these times.

.. list-table::
   :header-rows: 1
   :widths: 20 10 25 25 20

   * - Cell
     - Corner
     - Slowest plate
     - phi on the pattern
     - Apart
   * - MAJ3
     - ss
     - 320.4 ps (PB)
     - 378.8 ps
     - +18.2%
   * - MAJ3
     - tt
     - 205.3 ps (PB)
     - 235.0 ps
     - +14.5%
   * - CG4
     - ss
     - 419.2 ps (PT)
     - 390.1 ps
     - -6.9%
   * - CG4
     - tt
     - 269.8 ps (PT)
     - 249.6 ps
     - -7.5%

MAJ3's figure at ss, the largest, lies 6.8 percentage points inside the
bound.

The planted fault ``sense_stages`` cuts CG4's ``sense_stages`` from 4 to 2,
the fault of row P4 of the design review. Its build copies the faulted CDL
over the committed one, as that fault changed both views. Against the
committed CDL the extracted netlist loses its inner net names, and the bench
stops without a figure, which ``signoff`` does not count as a catch. With
two stages the sense enable is an inverter from EB of the NOR's fingers, as
strong as the NOR. On a copy of commit b8ff41a with the patch applied and the
CDL copied, ``make views``, ``signoff extract`` and ``python -m
benches.settle_cg4 --corner ss`` gave SE at 218.5 ps and the threshold plate,
still the slowest, at 429.5 ps, so ``sense_after_plates_ps`` is -211.0 ps and
row ``cg4_settle`` fails. phi on the pattern came at 420.9 ps there.

The test ``tests/test_settle.py`` holds the shares of delta/2 by hand, the
limits of all three comparisons, and the fault patch against the parameter
file.

Layout
------

MAJ3 is 135 sites, 64.8 um, wide, and CG4 360 sites, 172.8 um. In both the
device row sets the width. MAJ3's capacitor arrays take 70 sites and CG4's
267, whose 60 squares a side take 64 slots with the island gaps. The samplers
and their clocks take 12.96 um of MAJ3's row and 38.88 um of CG4's. Each
sampler is two diffusions before its driver, the input inverter and the pass
gate sharing the inverter's output column, and each NAND finger is a stack of
its own, so that no wire joins the fingers' inner nodes. Both widths are
compared with their targets in ``signoff/pending``.

The row is a sequence of diffusion chains generated by ``ovtl.row``. From the
left it holds the bias and input plate drivers under the phi array, each input
driver after its pin's sampler, the enable chain with the NOR of the
sense enable, the sampler's two inverters, the resets of phi and t, the
common-centroid input pair, the precharge of X2 and X1, the tail, the
precharge of S2 and S1, the cross-coupled pair with the equaliser in its
middle, the output latch, and the threshold plate driver under the t array.
Gates of one net in both bands share their poly, and a gate whose nMOS and
pMOS differ is split into two poly contacts in the gap between the bands. The
order keeps the sense nodes short. They begin at their precharge, after the
tail, so that they run only over the cross-coupled pair and the latch.

Each net of more than one terminal runs on horizontal tracks over the cell, on
Metal3 or, where Metal3 is full, on Metal4, with Metal2 stubs down to its Via1
landings. A net that finds no single track takes up to three tracks joined on
Metal2 at a terminal. The router keeps phi and t off tracks beside, over or
under any switching net, keeps every net of the sense amplifier's pairs off
tracks beside E, EB, the delay chain, SE, SAMPLE, SAMPLEB and the plates, and
keeps the plates off tracks beside the enable chain and the sampler, whose
kick as E rises delayed the settling of MAJ3's input C by 90 ps when it ran
beside EB. Where a net finds no track
under these rules, the rules are dropped in that order for that net alone.
Pins sit on the site grid, gate pins on their poly contact pads and output
pins on their drain straps, which carry a free Via1 landing in each band.

The sense amplifier is wired as a differential circuit. Each cell names the
tracks of its sense amplifier in the table ``[tracks]`` of its parameter file,
and supply runs beside them in its list ``[[shields]]``, each a VDD or VSS run
on one track as long as the nets that it lies beside. The router places these
first, on their tracks. The two nets of each pair run over one span, from the
first terminal of either to the last, so that each carries the same length of
wire. A shield is tied to a rail strap of its supply near its middle, in a
contact column whose other band needs no stub. Both cells use this plan.

.. list-table::
   :header-rows: 1
   :widths: 20 26 54

   * - Track
     - Net
     - Why
   * - Metal3 0
     - VSS
     - beside X2
   * - Metal3 1, 2, 3
     - X2, TAIL, X1
     - the X nodes mirrored about the tail, whose terminals lie in the same
       diffusion row
   * - Metal3 4
     - VSS
     - beside X1 and phi, and beside S1 where the sense nodes run
   * - Metal3 5, 6
     - phi, t
     - side by side between VSS runs
   * - Metal3 7
     - VSS
     - beside t
   * - Metal3 5, 6, 7, 8 after the tail
     - S1, VDD, S2, VDD
     - the sense nodes apart, each between supply runs
   * - Metal3 9
     - SE
     - two tracks clear of every pair
   * - Metal4 9
     - E
     - over SE, clear of every pair
   * - Metal4 0 and 8
     - SAMPLE and SAMPLEB
     - along the plate drivers, clear of the plates' runs on Metal3

X1 runs on the upper of its two tracks and X2 on the lower. The Metal2 stubs
from the pair's drains to the upper track pass the pair's gate pads and couple
that X node to the floating node on its side. With X1 below, the coupling of t
to X2 was 1.08 fF and that of phi to X1 under 0.2 fF, and the nominal CG4
decided at a trim of -12 mV on phi at tt in a probe run of the offset bench's
trim. With X1 above, phi couples to X1 by 0.87 fF and t to X2 by 0.47 fF, and
the same run gave +4.1 mV. In that layout S2 had run 5 um beyond S1 and X2
4 um beyond X1. Before the pairs were given one span each, the probe decided
at -38 mV and the worst case below t resolved wrongly.

``python -m benches.wiring ovtl_crtl_maj3 ovtl_crtl_cg4`` gives the wiring
capacitance of each net of the sense amplifier, the sum of all extracted
capacitors on it, and its couplings above 0.2 fF, from the netlists that
``signoff extract`` writes. On the cells of commit a4d6b94 it gave these
figures.

.. list-table:: MAJ3
   :header-rows: 1
   :widths: 12 14 74

   * - Net
     - Wiring, fF
     - Couplings above 0.2 fF, fF
   * - S1
     - 9.89
     - VDD 3.43, VSS 3.24, S2 1.63, SE 0.44, X1 0.32, S1B 0.29, PT 0.21
   * - S2
     - 10.50
     - VDD 6.31, S1 1.63, SE 0.68, VSS 0.65, X2 0.24, S2B 0.24
   * - X1
     - 6.57
     - VSS 2.98, TAIL 1.34, X2 0.66, SE 0.60, S1 0.32, PHI 0.22
   * - X2
     - 6.36
     - VSS 3.08, TAIL 1.38, X1 0.66, TH 0.46, S2 0.24
   * - PHI
     - 9.83
     - VSS 3.74, TH 2.62, PB 0.64, PC 0.63, PA 0.40, SE 0.39, PU 0.29, EB 0.24, VDD 0.22, X1 0.22
   * - TH
     - 9.82
     - VSS 4.70, PHI 2.62, PT 1.01, X2 0.46, VDD 0.29, EB 0.24
   * - TAIL
     - 3.23
     - X2 1.38, X1 1.34, VSS 0.29
   * - SE
     - 9.91
     - VDD 2.81, VSS 2.41, SE_X 0.79, S2 0.68, X1 0.60, EB 0.46, S1 0.44, ED2 0.44, PHI 0.39, E 0.32

.. list-table:: CG4
   :header-rows: 1
   :widths: 12 14 74

   * - Net
     - Wiring, fF
     - Couplings above 0.2 fF, fF
   * - S1
     - 14.11
     - VDD 4.57, VSS 4.35, S2 3.04, X1 0.61, SE 0.50, PT 0.34, S1B 0.30
   * - S2
     - 15.01
     - VDD 8.44, S1 3.04, VSS 1.06, SE 0.70, X2 0.47, PT 0.34, X1 0.25, S2B 0.24
   * - X1
     - 14.83
     - VSS 6.32, TAIL 4.43, X2 0.94, PHI 0.87, SE 0.74, S1 0.61, PT 0.33, S2 0.25
   * - X2
     - 13.86
     - VSS 6.57, TAIL 4.52, X1 0.94, S2 0.47, TH 0.45, PT 0.29
   * - PHI
     - 35.83
     - VSS 14.67, TH 9.79, PA3 2.14, PB3 2.02, PA2 0.98, PB2 0.97, X1 0.87, VDD 0.72, PA1 0.57, PB1 0.57, EB 0.42, PB0 0.36, PA0 0.30, E 0.23, SAMPLEB 0.23, TAIL 0.21
   * - TH
     - 35.59
     - VSS 18.37, PHI 9.79, PT 4.42, VDD 0.83, X2 0.45, EB 0.44, E 0.26, TAIL 0.23
   * - TAIL
     - 10.48
     - X2 4.52, X1 4.43, VSS 0.73, TH 0.23, PHI 0.21
   * - SE
     - 15.03
     - VSS 4.59, VDD 3.37, SE_X 1.82, EB 0.89, ED2 0.85, X1 0.74, S2 0.70, E 0.59, S1 0.50, PT 0.32

The direct coupling of S1 to S2 is 1.63 fF in MAJ3 and 3.04 fF in CG4, against
the target of 1 fF. It is in the cross-coupled pair, whose Metal2 stubs from
the drains of one side run beside those from the gates of the other over the
height between the band and the track, and not between the tracks, which a
VDD run separates. Each sense node carries 9.9 to 10.5 fF in MAJ3 and 14.1 to
15.0 fF in CG4, against the target of 10 fF. The supply runs beside the sense
nodes take 7 to 10 fF of it in CG4. Both targets are open in
``signoff/pending``. The sense enable no longer runs beside a sense node, and
couples to S1 and S2 by 0.44 to 0.70 fF, against 6.4 and 6.0 fF at commit
5ef0038.

The capacitor arrays of ``ovtl.capacitors`` lie over the row, as
``doc/row_template.rst`` describes. Each island and each node ends on a
Metal4 landing, which the row's wiring reaches from the net's track, and the
VSS island of the divider is tied to a VSS strap of the row in the same way.
A Metal4 track passes the Metal3 landings of its stubs, and where two
landings of one net fall closer than Metal3's spacing they are drawn as one
piece. The LEF's obstructions are described below.

Obstructions
------------

``python -m ovtl.lef`` writes each signal pin's port as its Metal1 pad and,
where a Via1 joins the pad to Metal2, that Metal2 stub as well, so that the
router lands on the stub. At commit 5ef0038 the stubs of MAJ3's E and of
CG4's A2, B2, A3, B3 and E were obstructions over their pads, and OpenROAD
found no access point for these pins. The static cells carry no stubs on
their pins, and their obstructions are every shape as drawn. The
obstructions of the CRTL cells are drawn per layer for routing time, as the
table gives.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Layer
     - Obstruction of MAJ3 and CG4
   * - Metal1
     - the box of the unlabelled Metal1, less each signal pin grown by the
       Metal1 spacing
   * - Metal2
     - the shapes with every gap narrower than a wire and its two spacings
       (0.62 um) filled, less the column from each signal pin to a cell edge
       that no other Metal2 crosses
   * - Metal3
     - the shapes with the same gaps filled
   * - Metal4
     - the box of its shapes
   * - Metal5, TopMetal1
     - the box of its shapes, which the arrays own

Metal1 to Metal4 carry ``DESIGNRULEWIDTH``, the widest wire under them (the
gate pad height on Metal1, the landing width above), so that the router
spaces its wires from a block as the wires under it need. The writer fails
when a wider shape lies under a block, or when a signal pin finds no free
Metal2 column to either edge.

The drawing was chosen with ``python -m benches.probe_route``, which places a
fixed-seed netlist (seed 15) of 4 CG4, 8 MAJ3 and 38 static cells, 48 nets
with one E net from a buffer, in nine rows of 201.6 um at a placement density
of 0.7, and routes it on Metal2 to Metal5 with the project's tracks on one
thread. The runs below differ only in the LEF of the CRTL cells, and each was
run on this machine while other work shared it.

.. list-table::
   :header-rows: 1
   :widths: 50 18 32

   * - LEF of the CRTL cells
     - Detailed routing
     - Result
   * - every shape drawn, stubs in the ports (``python -m ovtl.lef --exact``)
     - 631 s
     - no violation, 1:48 of it in pin access
   * - Metal1 as in the table, Metal2 to Metal4 drawn
     - 214 s
     - no violation, 21 iterations
   * - Metal1 as in the table, Metal2 a block open on its free tracks and
       pin columns, Metal3 and Metal4 blocks
     - stopped after about 270 s
     - 49 violations, mostly Metal2 shorts between nets
   * - the table above
     - 62 s
     - no violation, 8 iterations

The second and third drawings were written by the same writer with its
table ``DRAWING`` set to them, in a working copy. The unlabelled Metal1 drawn
shape by shape cost most of the pin access, and the Metal4 strips of the
enable net, which cross each cell, drew the last shorts of the first two
runs. Blocking Metal3 whole left too little room for the nets that leave the
CRTL pins on Metal2. A second run of the chosen drawing gave the same route in
83 s with the machine's load near 8, and seed 16 routed in 36 s with no
violation.

The pin-access test ``tests/test_pin_access.py`` runs OpenROAD's
``pin_access`` through ``ovtl/openroad.py`` and ``ovtl/pin_access.tcl`` on
one row holding every cell of ``cells/`` in N and then in FN, the two
orientations that a row of orientation N holds, with the kit's tech LEF and
the tracks of ``tech/rules.toml``. It fails on any pin without an access
point, on the LEF of commit 5ef0038 kept in ``tests/cases/pin_access``, and
on a missing openroad, a failed run or an incomplete log. It took 8 s of CPU
on one core (``taskset -c 0 python -m pytest tests/test_pin_access.py``),
and ``python -m ovtl.openroad`` runs the same check on ``build/lef``.

Performance
-----------

The benches ``function_maj3`` and ``function_cg4`` measure E to Q on the
worst-case patterns with Q and QB each loaded by ten times the capacitance of
input A or A0, which they measure in the same run, h = 10 in the terms of the
delay-model paper. ``compare_cg4`` runs CG4's CDL netlist beside the extracted
one. ``signoff run signoff/ovtl_hv.toml`` at commit a4d6b94 gave these
figures, the CDL rows from ``compare_cg4``.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Cell, netlist and corner
     - Q rise
     - Q fall
     - input
     - load
   * - MAJ3, extracted, tt
     - 841 ps
     - 825 ps
     - 2.72 fF
     - 27.2 fF
   * - MAJ3, extracted, ss
     - 1303 ps
     - 1316 ps
     - 2.60 fF
     - 26.0 fF
   * - CG4, extracted, tt
     - 916 ps
     - 858 ps
     - 2.70 fF
     - 27.0 fF
   * - CG4, extracted, ss
     - 1457 ps
     - 1358 ps
     - 2.58 fF
     - 25.8 fF
   * - CG4, CDL, tt, slower edge
     - 656 ps
     -
     -
     -
   * - CG4, CDL, ss, slower edge
     - 1000 ps
     -
     -
     -

CG4's slower edge at tt fell from 1011.7 ps at commit 65080e4 to 942 ps at
commit 586c0b4, as the sense enable no longer runs between the sense nodes,
and is 916 ps into the load of h = 10 that the samplers' lighter inputs now
give. It is 1.40 times its CDL figure at tt and 1.46 at ss, against the
targets of 750 ps, 1150 ps and 1.15 times, which ``signoff/pending`` holds
open. MAJ3's slower edge at tt rose from 735 ps at commit a57cd1d to 944 ps
at commit 586c0b4, and is 841 ps now, 7.2 FO4 of the extracted INVX1
(``doc/characterisation.rst``) against the target of 5 FO4. Its inner nodes
start each decision at VDD and must fall below the sense nodes before these
part, and its output pull-ups are narrower for the memory row. Part of
the difference between the two netlists is the resolution of the sense
amplifier, which the section Resolution compares at an equal phi - t.
``doc/studies.rst`` sets CG4 against the static carry-generate.

The same run resolved both worst-case patterns of both cells in all 30
mismatch samples at ss. CG4's input-referred offset, by the DC sweep of the
offset bench, had a sigma of 5.32 mV against the row's 7.5 mV. The transient
trim cross-checks the DC sweep at one sample of each cell whose offset exceeds
5 mV, the largest of the run, on what mismatch adds to the nominal cell. At
commit e176e85 on the cells of commit 586c0b4, ``python -m benches.offset_cg4
--corner ss --seed 19 --cross-check`` gave +12.77 mV by the sweep and a trim
that moved by +13.18 mV with mismatch, 3% apart, and ``python -m
benches.offset_maj3 --corner ss --seed 3 --cross-check`` gave +21.45 mV and
+20.69 mV. The nominal cells of commit 586c0b4 decided at a trim on phi of
+4.5 mV (CG4) and -7.4 mV (MAJ3), an offset of the layout that the DC sweep
cannot see. The samples of the same seed have other offsets on the cells
before commit 9443b1f (-16.9 mV for CG4's sample 10 and +31.6 mV for MAJ3's
sample 8), because the kit's mismatch draws follow the order of the devices
in the netlist, and the new devices changed it.

Offset benches
--------------

Each run of ``offset_maj3`` or ``offset_cg4`` is one ngspice job on one
mismatch sample, written by ``benches/offset.py``. The gates of the input
pair are cut from phi and t and tied back through resistors, which the run
alters between its two analyses. A transient of the four worst-case cycles of
``benches/crtl.py`` judges the decision on the pattern below t after all
inputs high and on the pattern above t after all inputs low, at the end of
each E high, and reads t when the sense enable rises in each. A DC sweep of
phi's gates against t's at the mean of the two levels of t, with the sense
nodes held at VDD, then gives the offset as the gate difference at which the
two sides draw equal currents.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Setting
     - ``offset_maj3``
     - ``offset_cg4``
   * - first E low
     - 0.5 ns
     - 0.5 ns
   * - E low and E high of the later cycles
     - 4.0 and 4.0 ns
     - 1.5 and 2.5 ns
   * - end of the transient
     - 28.5 ns
     - 15.0 ns
   * - step limit of the transient
     - 20 ps
     - 50 ps
   * - DC sweep
     - -100 to +100 mV in 2 mV steps
     - -100 to +100 mV in 2 mV steps

The run starts from its DC point with E low, where the resets have already
settled, so its first E low is only 0.5 ns. During the sweep phi and t are
tied to the gates. Left on their reset devices alone, which are off with E
high, they sent ngspice into gmin and source stepping at some points of the
sweep and slowed the others, and that took most of CG4's run. In sample 2 of
CG4 at ss the former sweep of 1001 points took 4986 Newton iterations, and
2059 with phi and t tied. The sweep starts one step below its range, because
ngspice's ``meas when`` finds no crossing in the first step of a DC sweep. A run fails where the current difference has the same sign at
both ends of the sweep, where the crossing lies outside them, or where
ngspice finds none. In sample 3 at ss, CG4's offset moves by 0.4 uV for
1 mV of t at the sense enable and MAJ3's by 7 uV, so only CG4 takes the
coarser step limit. In probe runs of samples 1 to 8 at ss, a 50 ps limit
moved MAJ3's offsets by up to 32 uV and CG4's by up to 1.5 uV.

``python -m benches.offset_maj3 --corner ss --seed N`` and the same for
``offset_cg4``, for samples 1 to 30 at ss and 1 to 5 at tt, on the code of
commits dbed734 (before) and cd4f5f9 (after), run three at a time on the
shared eight-core machine, gave these figures. The CPU time is that of the
bench's process and its ngspice job together, the median over the samples.

.. list-table::
   :header-rows: 1
   :widths: 24 12 16 16 16 16

   * - Bench and corner
     - Samples
     - CPU time before
     - CPU time after
     - Largest change of the offset
     - Correct before and after
   * - ``offset_maj3``, ss
     - 30
     - 6.6 s
     - 3.9 s
     - 0.3 uV
     - 30 and 30
   * - ``offset_maj3``, tt
     - 5
     - 5.1 s
     - 3.5 s
     - 0.2 uV
     - 5 and 5
   * - ``offset_cg4``, ss
     - 30
     - 25.1 s
     - 5.6 s
     - 1.9 uV
     - 30 and 30
   * - ``offset_cg4``, tt
     - 5
     - 11.9 s
     - 5.7 s
     - 1.9 uV
     - 5 and 5

The 30 samples of both benches at ss took 939 s of CPU time before and
282 s after. Their offset sigma is 13.69 mV for MAJ3 and 5.09 mV for CG4 at
both commits. The deck of sample 3 at ss, run by hand five times with the
sweep or the transient left out, shows where the time goes. The start-up is
the time of a deck with neither analysis.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Part, CPU time
     - MAJ3 before
     - MAJ3 after
     - CG4 before
     - CG4 after
   * - ngspice start-up
     - 0.5 s
     - 0.5 s
     - 0.9 s
     - 1.0 s
   * - transient
     - 2.9 s
     - 1.8 s
     - 4.0 s
     - 3.2 s
   * - DC sweep
     - 2.2 s
     - 0.1 s
     - 30.1 s
     - 0.6 s
   * - whole deck
     - 5.6 s
     - 2.7 s
     - 33.0 s
     - 5.1 s

Resolution
----------

The resolution time of the sense amplifier is the time from the sense enable
crossing VDD/2 to S1 and S2 lying VDD/2 apart. The sense-amplifier issue sets
a target of at most 1.35 times the schematic's at an equal phi - t at the
sense enable, at tt and ss. ``python -m benches.resolution --cell CELL
--corner CORNER`` measures it in the extracted netlist and in the CDL
netlist. It stands alone and is not part of ``signoff run``.

In both netlists the input pair's gates are cut from phi and t. The gates of
t stay on t, and the gates of phi follow phi in a first cycle and t plus a
fixed difference from the E low before the measured cycle. Both netlists
therefore decide on the same phi - t. The kickback of the pair moves the
gates of both sides alike, so the fall of phi - t after the sense enable that
the Performance section describes is left out, and the bench times the sense
nodes, the inner nodes and the sense enable. The difference is
40 mV for CG4 and 280 mV for MAJ3, each between the cell's two worst cases at
the sense enable. Each sign is measured after a first cycle of the other
result, phi above t after all inputs low and phi below t after all inputs
high, with the inputs of the measured cycle on that side's worst-case
pattern. The bench reads phi - t back at the sense enable and stops with
status 1 where it differs from the difference by more than 0.1 mV, where a
measurement is missing, where S1 and S2 never part by VDD/2, where either
decision is wrong or where ngspice fails. Otherwise it prints the ratio of
extracted to schematic for each sign, the greater of the two, and
``within_target``, which is 1 where that ratio meets the target.

``python -m benches.resolution --cell CELL --corner CORNER`` on the cells of
commit a4d6b94 gave these times.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 18

   * - Cell and corner
     - Extracted, above and below
     - CDL, above and below
     - Worse ratio
   * - CG4, tt
     - 373.6 and 388.4 ps
     - 235.4 and 241.8 ps
     - 1.606, below
   * - CG4, ss
     - 635.4 and 666.7 ps
     - 380.8 and 394.4 ps
     - 1.690, below
   * - MAJ3, tt
     - 271.4 and 352.7 ps
     - 161.3 and 178.5 ps
     - 1.976, below
   * - MAJ3, ss
     - 418.3 and 613.2 ps
     - 245.0 and 282.1 ps
     - 2.174, below

Neither cell meets the target at either corner, and both misses are open in
``signoff/pending``. Every sense node but MAJ3's S1 carries more wiring than
the 10 fF that the architecture allows, both pairs of sense nodes couple to
each other by more than 1 fF (Layout above), and MAJ3's sense nodes are light
beside their wiring, with a cross-coupled pair of half CG4's width and an
input pair of a quarter. On the cells of commit 87c0d76, the same bench with
``--difference-mv 32``, CG4's smaller worst case, gave a worse ratio of 1.545
at tt and 1.620 at ss, and with ``--difference-mv 260`` MAJ3's was 1.933 and
2.075, so the ratio hardly depends on the difference.

Memory and decoupling
---------------------

The benches ``memory_maj3`` and ``memory_cg4``, both in
``benches/memory.py``, hold the rows ``maj3_memory``, ``cg4_memory``,
``maj3_decoupled`` and ``cg4_decoupled`` at tt and ss on the nominal
netlist. Each bench runs at most two ngspice jobs at once and exits with an
error, printing no figures, on an ngspice error, a failed or missing
measurement, a garbled capacitor line or a netlist without phi, t, X1, X2,
S1 or S2.

The memory is found with the trim bisection of the offset bench. The gates
of phi's half of the input pair are cut from phi and driven from it through
a source in series that carries the trim, so phi keeps the load of those
gates and whatever the last cycle left on phi, t and the sense amplifier
reaches the decision. A first cycle of all inputs high or all inputs low,
from a DC start with E low, sets the previous Q. The worst case below t
follows after an E low as long as the least pulse width of E low,
``min_pulse_width_low`` of pin E, in the Liberty file of the corner that the
bench runs at, ``lib/ovtl_hv_tt.lib`` or ``lib/ovtl_hv_ss.lib``. The corner
is ``SIGNOFF_CORNER`` under ``signoff`` and ``--corner`` standing alone. The
width is taken from 50% to 50% of E's edges of 0.1 ns, and the inputs move as
E starts to fall, as in the characteriser's search of that width. The
decoupled runs take the same E low. A missing Liberty file, a cell or pulse
width missing from it, a file that does not parse, or a width no longer than
E's edge stops the bench with an error and no figures. The bench prints the
width it used as ``e_low_ns``. Until commit 7720fd3 the E low was the
shortest of the cell's benches, 1.5 ns for CG4 (the cycle of
``function_cg4``) and 4 ns for MAJ3, and the first two tables below were
measured so. The bisection simulates both ends of the cell's span of trims
first, and stops with an error unless they bracket the decision. Each trim
holds the worst case's distance below t as well as the offset, and the
distance cancels in ``memory_mv``, the absolute difference of the two trims.

.. list-table::
   :header-rows: 1
   :widths: 20 30 20 30

   * - Cell
     - Span of trims
     - Steps
     - Final bracket
   * - MAJ3
     - +200 to +400 mV
     - 10
     - 0.195 mV
   * - CG4
     - 0 to +200 mV
     - 10
     - 0.195 mV

The offset bench's own trim drives phi's gates from t and sets the previous
Q by a kick of 0.5 V on them. Both gates then follow t, and a residue left on
phi by its reset cannot reach the decision. That form, at commit 2670fce,
gave a memory of 2.7 mV at tt and 9.6 mV at ss for CG4, and 8.0 and 6.4 mV
for MAJ3.

The decoupled case reads every capacitor of the cell's subcircuit and takes
each coupling of more than 0.2 fF between phi or t and X1, X2, S1 or S2,
capacitors on the same two nets counting as one. Each coupling gets a copy
of the netlist in which its X or S terminal is moved to VSS, and the
netlist as it is runs as well. A run holds four instances of the cell on one
E, each with its own inputs: all inputs high or all low in the first cycle,
then one of the two worst-case patterns. Q and QB must lie within 10% of the
supply of their rails at the end of both E highs. ``decoupled_copies``
counts the runs, the netlist as it is included, and the bench lists each
failing case on its standard error.

``python -m benches.memory_CELL --corner CORNER`` at commit 8c220bb, on the
layout of commit 5ef0038, gave these figures. The CPU time is the user and
system time of the command on the shared eight-core machine.

.. list-table::
   :header-rows: 1
   :widths: 14 10 14 14 14 10 12 12

   * - Cell
     - Corner
     - memory_mv
     - Trim after Q = 1
     - Trim after Q = 0
     - Copies
     - Decoupled
     - CPU time
   * - MAJ3
     - tt
     - 0.976
     - 316.895 mV
     - 317.871 mV
     - 4
     - 1
     - 58 s
   * - MAJ3
     - ss
     - 0.391
     - 295.605 mV
     - 295.996 mV
     - 4
     - 1
     - 58 s
   * - CG4
     - tt
     - 24.414
     - 52.637 mV
     - 77.051 mV
     - 7
     - 0
     - 191 s
   * - CG4
     - ss
     - 7.031
     - 60.059 mV
     - 67.090 mV
     - 7
     - 0
     - 176 s

MAJ3 couples phi to X1 by 0.420 fF, and t to X1 and X2 by 0.225 and
0.881 fF. CG4 couples phi to X1 and X2 by 0.313 and 1.057 fF, and t to S1,
S2, X1 and X2 by 1.608, 0.247, 0.202 and 0.274 fF. CG4 misses both rows at
both corners. Its one failing decoupled case, at tt and at ss, is the copy
with phi's 1.057 fF to X2 moved to VSS, in which the worst case above t
after a first cycle with Q low leaves Q at VSS. Timed from the files of
the run folders, CG4's seven decoupled runs took 117 s at tt and 116 s at
ss, and its two bisections 77 s and 58 s. ``signoff sim
signoff/ovtl_hv.toml memory_cg4 --corner ss`` and ``signoff sim
signoff/ovtl_hv.toml memory_maj3 --corner tt`` at the same commit printed
the same figures, and judged CG4's two rows missed and MAJ3's met.

On the cells with the precharged inner nodes, the NOR of the sense enable
and CG4's 2 um resets, ``signoff run`` at commit e176e85 on the cells of
commit 586c0b4 gave these figures, and all four rows passed at both corners
in that run.

.. list-table::
   :header-rows: 1
   :widths: 14 10 14 18 18 12 14

   * - Cell
     - Corner
     - memory_mv
     - Trim after Q = 1
     - Trim after Q = 0
     - Copies
     - Decoupled
   * - MAJ3
     - tt
     - 3.516
     - 260.840 mV
     - 257.324 mV
     - 3
     - 1
   * - MAJ3
     - ss
     - 2.344
     - 245.020 mV
     - 242.676 mV
     - 3
     - 1
   * - CG4
     - tt
     - 3.320
     - 59.082 mV
     - 55.762 mV
     - 3
     - 1
   * - CG4
     - ss
     - 2.148
     - 52.832 mV
     - 50.684 mV
     - 3
     - 1

In both cells of commit a4d6b94 phi couples to X1 and t to X2 above 0.2 fF,
by 0.22 and 0.46 fF in MAJ3 and by 0.87 and 0.45 fF in CG4, and no coupling
of phi or t to a sense node exceeds 0.2 fF.

At the Liberty widths
~~~~~~~~~~~~~~~~~~~~~

The memory benches run with E low at the least pulse width of E low of the
Liberty file of their corner, taken between the 50% points (row V2).
``signoff run`` at commit a4d6b94, on the Liberty files of that commit, gave
CG4's figures below. Under ``signoff``, whose decks take ngspice's KLU
solver, MAJ3's bench stops at both corners without figures, since the trim
runs fail at the first time point with "Timestep too small" on the sampler's
node PB_I and the measurement of Q then fails. MAJ3's figures below come from
``python -m benches.memory_maj3 --corner CORNER`` on the cells of commit
a4d6b94, which runs without KLU.

================== ====== ======== ========== ================ ================ =========
Cell               Corner E low    Memory     Trim after Q = 1 Trim after Q = 0 Decoupled
================== ====== ======== ========== ================ ================ =========
``ovtl_crtl_maj3`` tt     0.475 ns 92.383 mV  218.457 mV       310.840 mV       1 of 3
``ovtl_crtl_maj3`` ss     0.70 ns  none       none             none             none
``ovtl_crtl_cg4``  tt     0.775 ns 1.367 mV   52.832 mV        51.465 mV        1 of 3
``ovtl_crtl_cg4``  ss     1.525 ns 1.953 mV   48.731 mV        46.777 mV        1 of 3
================== ====== ======== ========== ================ ================ =========

``cg4_memory`` and ``cg4_decoupled`` are met at both corners. Standing alone,
MAJ3's bench gives a memory far above the row's 5 mV at tt, and stops at ss
with "after_high: a trim of +200 to +400 mV does not bracket the decision", so
that corner has no figure even without KLU. MAJ3's widths are the failure
contour of E low, where the toggling worst-case sequence with a five-sigma
offset still decides right, and the resets of phi and t and the precharge need
longer to bring its memory within 5 mV. In an earlier run on uncommitted
Liberty files, with MAJ3's span of trims widened to -500 to +1000 mV, MAJ3's
trims differed by some hundreds of mV at both corners. Both MAJ3 rows are
listed in ``signoff/pending``.

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Where
   * - drc, abutment, lvs, pex, lef, original, logic
     - ``signoff run``, with each CRTL cell against itself and every other
       cell in every flip
   * - function over every vector
     - benches ``function_maj3`` and ``function_cg4``, specification rows
       ``maj3_function`` and ``cg4_function``, at tt and ss, with a repeated
       0, a repeated 1, E low for 1 us and E high for 1 us, from a DC start
       with E low, the long phases again at 125 C (``doc/function_benches.rst``)
   * - mismatch at ss
     - benches ``offset_maj3`` and ``offset_cg4``, specification rows
       ``maj3_yield``, ``cg4_yield`` and ``cg4_offset``
   * - memory of the previous decision, and couplings of phi and t to the
       sense amplifier moved to VSS
     - benches ``memory_maj3`` and ``memory_cg4``, specification rows
       ``maj3_memory``, ``cg4_memory``, ``maj3_decoupled`` and
       ``cg4_decoupled``, at tt and ss
   * - threshold plate skew of 50 ps either way
     - bench ``skew_cg4``, the project's specification row ``cg4_skew`` at ss
   * - sense delay
     - benches ``settle_maj3`` and ``settle_cg4``, specification rows
       ``maj3_settle`` and ``cg4_settle`` at ss, with phi timed again on the
       worst-case pattern above t in a second run
   * - differential wiring of the sense amplifier
     - ``tests/test_crtl_layout.py``, a supply run beside every pair net over
       its whole run and no enable net beside, over or under it, in both
       cells, and ``python -m benches.wiring`` for the table above
   * - pin access in N and FN
     - ``tests/test_pin_access.py``, and ``python -m benches.probe_route``
       for the routing time, standalone
   * - Liberty and Verilog
     - ``signoff run``'s liberty and arcs checks at tt and ss, with setup
       named in ``[models] differs``, the project's rows
       ``*_setup_contour``, ``*_setup_margin``, ``*_short_low`` and
       ``*_short_high`` of benches ``contour_maj3`` and ``contour_cg4``, and
       ``tests/test_constraints.py``, ``tests/test_liberty.py`` and
       ``tests/test_sta.py`` (``doc/characterisation.rst``)
   * - data moved at the published hold
     - benches ``hold_maj3`` and ``hold_cg4``, the project's rows
       ``maj3_hold`` and ``cg4_hold``, at tt and ss
       (``doc/function_benches.rst``)
   * - worst-case patterns
     - ``ovtl.study.worstcase`` and ``tests/test_worstcase.py``
   * - carry-generate comparison
     - bench ``compare_cg4`` (``doc/studies.rst``)
   * - resolution time, extracted against schematic
     - ``python -m benches.resolution`` at tt and ss, standalone, not in
       ``signoff run``
   * - planted faults
     - ``reset_contact`` and ``missing_unit`` (lvs), ``worst_case_largest``
       (the worst-case unit test), ``swapped_weight_lvs`` and
       ``swapped_weight_bench`` (lvs and the project's row
       ``cg4_function_tt``, the locked row ``cg4_function`` at tt alone),
       ``sense_stages`` (row ``cg4_settle``)

The logic check of ``signoff run`` drives each extracted CRTL cell against
its Verilog model. ``signoff/ovtl_hv.toml`` sets its step for the CRTL
cells to 3 ns, since the step that ``signoff`` takes from the Liberty files
made the check of CG4 simulate 3.5 us at ss. The Liberty files, with setup
and hold at the failure contour, are described in
``doc/characterisation.rst``.
