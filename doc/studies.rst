Studies
=======

Carry-generate comparison
-------------------------

Design
~~~~~~

The comparison sets ``ovtl_crtl_cg4`` against a static hv CMOS gate that
computes the same four-bit carry-generate, as in Section VI.A of Logical
Effort Delay Modeling of Sense Amplifier Based Charge Recycling Threshold
Logic Gates. CG4 takes A3..A0 and B3..B0 with weights 8, 4, 2 and 1 and a
threshold of 16, so Q is the carry out of A + B. The static gate takes the
generate and propagate signals of the four bit positions and computes

    Y = G3 + P3 G2 + P3 P2 G1 + P3 P2 P1 G0

in two levels of inverting gates. The paper's figure of its static gate is
missing from the project's copy of the text, so the two levels follow the
form that the OVTL architecture, section Settling in equalise, found the
faster of its two schematic-level static gates. Like the paper's, the
comparison leaves out the gates that form G and P from A and B.

======= ======= ================= ===========================
Gate    Type    Inputs a, b, c    Output
======= ======= ================= ===========================
X0      AOI21   G0, P1, G1        !(G0 P1 + G1)
X1      AOI21   G2, P3, G3        !(G2 P3 + G3)
X2      NAND2   P2, P3            !(P2 P3)
Y       OAI21   X0, X2, X1        !((X0 + X2) X1) = carry
======= ======= ================= ===========================

In each AOI21 and OAI21 the series device of input a sits next to the
output. Devices are ``sg13_hv_nmos`` of 0.45 um and ``sg13_hv_pmos`` of
0.40 um, the least lengths of the library's cells, and every width is sized
against a unit inverter with the pMOS to nMOS ratio of INVX1, 1.6.

The first level is sized so that no input presents more than the input
capacitance of CG4 that the cell stands for. X1 and X2 share P3 and so
share one scale, at which P3 presents the full target. G0 and P1 present it
as well, and G1, G2, G3 and P2 present less. The OAI21 is then sized by
logical effort for the path from G0, the slowest input of the paper, into a
load of ten weight-1 inputs of CG4. Each of the two stages of that path then
bears the same effort, the square root of the path's logical effort of 4
times its electrical effort. No diffusion is drawn narrower than 0.30 um,
which the contacts need, so the parallel nMOS of X1 is wider than its
logical effort asks.

Two cells are built, one for CG4's weight-1 input and one for its weight-8
input. The targets are the input capacitances of A0 and A3 of the extracted
CG4 at tt, 3.99 fF and 19.58 fF, measured as in the function benches. A3 is
this heavy because each NAND finger of CG4's plate drivers drives two
driver fingers (``doc/crtl.rst``). The gate capacitance is taken as 1.84 fF
per um of width, from the input capacitance of INVX1. The weight-8 cell's
input wiring is taken off its gates' share, and was set from its extracted
netlist until the measured input came nearest the target. Its first-level
widths move in steps, and every wiring share from 4.4 to 5.6 fF gives the
same cell, whose G0 presents 20.6 fF at tt in the bench, 5% above the
target. The targets, the wiring and the load live in
``ovtl/study/static_cg.toml``.

================= ============= =================== ============
Cell              Target (fF)   G0 at tt (fF)       Area (um2)
================= ============= =================== ============
``static_cg_w1``  3.99          3.98                109.4
``static_cg_w8``  19.58         20.64               229.0
================= ============= =================== ============

``python -m ovtl.study.static_cg`` writes the layout and CDL of both cells
into ``build/static/``. The layout is one diffusion chain for each gate on
the library's row template, drawn by the CRTL cell's row generator
(``ovtl.row``), with the fingers of a gate alternately in input order and
reversed so that they share their contact columns, and wired over the cell
on Metal2 to Metal4. ``signoff/static_cg.toml`` describes the two cells as a
block of kind analog. ``make`` builds them and extracts them with ``signoff
extract signoff/static_cg.toml``, and ``make check`` runs ``signoff run
signoff/static_cg.toml``, whose drawn checks and function benches
``function_w1`` and ``function_w8`` judge both cells. Each function bench
drives the 128 input vectors in Gray order, 2 ns apart, into ten weight-1
loads, and counts the vectors after which Y lies farther than a tenth of the
supply from the carry-generate.

The bench
~~~~~~~~~

``benches/compare_cg4.py`` is a bench of ``signoff/ovtl_hv.toml`` on
``ovtl_crtl_cg4``, so it runs on CG4's extracted netlist at tt and ss. It
reads the static cells' netlists from ``build/extracted`` and their CDL from
``build/static/cdl``, and stops with an error when any of them is missing.
All loads are ten times the weight-1 input capacitance of the CG4 netlist
under test, on Q and QB of CG4 and on Y of the static gates.

CG4 is timed on its worst-case pair, the vector just above t after all
inputs low, for Q rising, and the vector just below t after all inputs high,
for Q falling. Each run is one cycle that sets Q to the other value and the
timed cycle, in which the inputs move during E low and one deciding input
moves at a set time from the rising edge of E. The deciding input is the
heaviest input that moves, which leaves phi farthest from its level while it
is late. Q and QB are judged at the end of each E high, within a tenth of
the supply of their rails. A wrong Q in the first cycle, or with every input
early, stops the bench with an error.

The input to valid Q comes from a bisection of the deciding input's edge,
from 0.3 ns before E to 1.2 ns after it. Both ends are simulated first, and
the search stops with an error unless the early end passes and the late end
fails. Seven steps then halve the range to 12 ps. A run passes when Q and QB
are right and E to Q is at most 1.1 times that of the early run, the failure
contour of row F3 of the design review. Because the plates stay at VSS
until E rises, an input may move after E and still give the right Q, and
the latest passing edge lies after E for Q falling.

The static gates are timed over every input with every vector of the other
six under which Y follows it, 85 cases, with an edge of 0.1 ns rising and
then falling. The slowest input to output delay of all cases and both edges
is the cell's figure.

=================================== ===================================================
Figure                              Measured as
=================================== ===================================================
``crtl_input_ff``                   charge into A0 of CG4 over a rise and a fall with E
                                    high, over the supply, mean of the two
``load_ff``                         ten times ``crtl_input_ff``
``crtl_rise_ps``, ``crtl_fall_ps``  E to Q, 50% to 50%, every input 0.3 ns before E
``crtl_delay_ps``                   the slower of the two edges
``crtl_*_latest_edge_ps``           latest passing edge of the deciding input, from E,
                                    positive after E
``crtl_*_input_to_q_ps``            from that edge to Q, 50% to 50%
``crtl_input_to_q_ps``              the longer of the two edges
``static_delay_ps``                 slowest input to Y of ``static_cg_w1``, 50% to 50%
``static_input_ff``                 charge into G0 of ``static_cg_w1`` over a rise and a
                                    fall with every P high and every other G low
``static_w8_*``                     the same two figures of ``static_cg_w8``
``*_schematic_ps``                  the figure of the same name on the CDL netlist
=================================== ===================================================

Each kind of figure is simulated a second time on the cell's CDL netlist in
the same run, at the same load. For CG4 the bisection of the edge with the
longer input to valid Q is repeated on the schematic, and its early run gives
the schematic's E to Q when that edge is also the slower one. For the static
gate the slowest case of ``static_cg_w1`` is run on its schematic, both
edges. The bench fails when an extracted figure lies outside 1/1.5 to 1.5
times its schematic figure. A factor of 2, or a delay taken from the wrong
edge, lies outside the band. The extracted CG4's slower E to Q at ss is
1.496 times its schematic's (below), close to the edge of the band, so a
layout that adds wiring to the sense amplifier may stop this bench before
any other check.

Results
~~~~~~~

The figures come from ``signoff run signoff/ovtl_hv.toml`` at commit
e176e85, on the CG4 of commit 586c0b4 with its precharged inner nodes and
differential wiring, which ran ``compare_cg4`` at tt and ss on the extracted
CG4, and the FO4 delay from the bench ``le`` in the same run, the
``fo4_sim_ps`` of the extracted INVX1, 116.87 ps at tt and 174.15 ps at ss.
The load is ten times CG4's weight-1 input, 39.7 fF at tt and 37.7 fF at ss.

.. list-table:: CG4 and the static gates, extracted
   :header-rows: 1

   * - Figure
     - tt (ps)
     - tt (FO4)
     - ss (ps)
     - ss (FO4)
     - Paper (FO4)
   * - CG4 E to Q, slower edge (Q rising)
     - 942.0
     - 8.06
     - 1488.3
     - 8.55
     - 1.8, from the delay model
   * - CG4 E to Q, Q falling
     - 870.0
     - 7.44
     - 1365.4
     - 7.84
     -
   * - CG4 input to valid Q, the longer (Q rising)
     - 828.5
     - 7.09
     - 1326.8
     - 7.62
     -
   * - CG4 input to valid Q, Q falling
     - 722.6
     - 6.18
     - 1136.1
     - 6.52
     -
   * - static gate, weight-1 inputs, slowest input
     - 526.9
     - 4.51
     - 820.8
     - 4.71
     - 5.3
   * - static gate, weight-8 inputs, slowest input
     - 354.8
     - 3.04
     - 541.8
     - 3.11
     - 2.5

.. list-table:: The same figures on the schematics, in the same run
   :header-rows: 1

   * - Figure
     - tt (ps)
     - ss (ps)
     - extracted over schematic
   * - CG4 E to Q, slower edge
     - 717.2
     - 1088.9
     - 1.31 and 1.37
   * - CG4 input to valid Q, the longer
     - 616.4
     - 954.1
     - 1.34 and 1.39
   * - static gate, weight-1 inputs, slowest case
     - 477.5
     - 736.2
     - 1.10 and 1.11

Every figure lies inside the band of 1/1.5 to 1.5 times its schematic one,
and the order of the edges is the same on both netlists. At commit 65080e4,
before the sense amplifier's change, CG4's slower E to Q edge was 1009.6 ps
at tt and 1584.1 ps at ss, 1.46 and 1.50 times its schematic's, at the edge
of the band. The latest passing edge of the deciding input, B3, was 169 ps
after E for Q rising and 192 ps after E for Q falling at tt, and 251 ps and
286 ps after E at ss. The measured inputs of the static cells were 3.98 fF
and 20.64 fF at tt and 3.80 fF and 19.97 fF at ss.

The paper gives, at h = 10 in its 0.35 um process with an FO4 delay of
204 ps, 1.8 FO4 (372 ps) for the CRTL gate from its delay model, 5.3 FO4
(1.07 ns) for the slowest input of the static gate at the weight-1 input
capacitance, 2.5 FO4 (514 ps) at the weight-8 input capacitance, and 2.2 FO4
(460 ps) for the slowest input of a domino gate. The weight-1 static gate
here comes within 0.8 FO4 of the paper's, and the weight-8 gate within
0.6 FO4. CG4 is 3.6 FO4 slower than the weight-1 static gate from E to Q at
tt, where the paper puts the CRTL gate 3.5 FO4 ahead, and its input to valid
Q is no shorter. The CG4 of this library moves its plates only after E
rises, waits for a sense enable that follows the slowest plate, and holds its
result, so its E to Q is the clock to output of a register, which the static
gate does not include. The project's specification reports both figures
without a bound, and ``signoff/pending`` holds the issue's target of CG4
faster than the static gate.

In all four timings of a static cell above, the slowest case is P3 falling,
and not G0 as in the paper. P3 drives X1 and X2, which share its input
capacitance and so come out at 0.59 times the scale of X0.

Input to valid Q against the Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Row F4 of the design review checks the bench's input to valid Q at one point
against the Liberty file's setup of the deciding input plus its E to Q.
``tests/test_compare_cg4.py`` takes the bench's figures from its output in
``signoff sim signoff/ovtl_hv.toml compare_cg4 --corner tt`` at commit
7720fd3, kept in ``tests/cases/compare_cg4/7720fd3_tt.txt``, where the bench
names the deciding input of each edge of Q, B3 for both. From the committed
tt Liberty file it takes the setup of B3 for the data edge that takes Q the
same way (``rise_constraint`` for Q rising, ``fall_constraint`` for Q
falling) and the E to Q table of that edge of Q, interpolated at the bench's
load of 39.69 fF and its E slew of 0.06 ns, the 20 to 80% time of its 0.1 ns
edge. The test fails when

- an E to Q of the Liberty differs from the bench's by more than 2%,
- the Liberty's setup plus E to Q is shorter than the bench's input to valid
  Q by more than one step of the characteriser's setup search (56 ps), or
  longer by more than a quarter, or
- the two name different edges of Q as the later from its input.

The two edges' E to Q differ by 8%, so tables of the wrong edge fail the
first bound and a factor of 2 in any figure fails the first two. With the
rise and fall constraints exchanged, the Liberty makes Q falling the later
edge and fails the third. A doubled setup of an edge whose setup is zero
cannot show. Each of these faults is a case of the test, on a hand-written
Liberty file.

The tt figures of the Liberty below are those of the test on the tt file
committed at commit d19a8bd, which gives them to 0.1 ps as the earlier,
uncommitted files of the same cells did. The ss figures come from those
earlier files (``md5sum`` 83abf5e8), compared by hand against the bench's
ss run at commit 7720fd3, and no test holds them.

.. list-table:: CG4 input to valid Q, bench and Liberty
   :header-rows: 1

   * - Figure
     - tt bench (ps)
     - tt Liberty (ps)
     - ss bench (ps)
     - ss Liberty (ps)
   * - E to Q, Q rising
     - 942.0
     - 942.1
     - 1488.3
     - 1488.5
   * - E to Q, Q falling
     - 870.0
     - 870.1
     - 1365.4
     - 1365.3
   * - latest edge of B3 after E, and setup of B3, rising
     - 168.7 after
     - 0.0
     - 250.8 after
     - 37.5
   * - latest edge of B3 after E, and setup of B3, falling
     - 192.2 after
     - -150.0
     - 285.9 after
     - -225.0
   * - input to valid Q, Q rising
     - 828.5
     - 942.1
     - 1326.8
     - 1526.0
   * - input to valid Q, Q falling
     - 722.6
     - 720.1
     - 1136.1
     - 1140.3

E to Q agrees within 0.2 ps, and input to valid Q as Q falls within 5 ps.
As Q rises the Liberty's input to valid Q is 114 ps longer at tt and 199 ps
longer at ss. Its setup of B3 rising lies 169 and 288 ps later than the
bench's latest passing edge, of which the bench's E to Q pushed out at that
edge, 55 and 89 ps over its early run, takes back a part. The Liberty's
searches carry an adverse
offset of five sigma and a data edge of 0.4 ns against the bench's 0.1 ns,
and run at a load of 10 fF. Which of these gives the difference was not
run.

Run time
~~~~~~~~

Every ngspice run takes one thread, and the CG4 bisections of the two edges
run side by side. ``signoff sim signoff/ovtl_hv.toml compare_cg4`` at commit
2c47fcd took 115 s of CPU time at tt and 121 s at ss.
``signoff run signoff/static_cg.toml`` took 38 s of wall time and 75 s of CPU
time with two cores (``-j 2``), of which 29 s for DRC, at commit b496e4d.

Limits of the comparison
~~~~~~~~~~~~~~~~~~~~~~~~

The comparison is made at tt and ss, with no pass mark. The static gates are
driven by ideal 0.1 ns edges, and CG4's E and inputs likewise. The static
cells are sized for the input capacitances of the CG4 of commit 65080e4 at
tt, and are not re-sized when CG4 changes. Only the two-level static gate is
built, not the single complex gate or the domino gate of the paper, and
neither energy nor area is compared.
