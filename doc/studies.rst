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
input. The targets are the input capacitances of A0 and A3 of CG4 in the tt
Liberty file of commit a4d6b94, 2.67 fF and 10.6 fF, the gates of each pin's
sampler. A3 is this heavy because its sampler is sized per NAND finger of its
plate driver, and the weight-8 drivers have four, since each NAND finger of
CG4's plate drivers drives two driver fingers (CRTL cells, section Circuit).
The gate capacitance is taken as 1.84 fF per um of width, from the input
capacitance of INVX1. Each cell's input wiring is taken off its gates' share,
and was set from its extracted netlist until the measured input came nearest
the target, 0.2 fF for the weight-1 cell and 2.7 fF for the weight-8 cell. The
targets, the wiring and the load live in ``ovtl/study/static_cg.toml``. The
table gives G0 as ``compare_cg4`` measured it in ``signoff run`` at commit
a4d6b94, and the area of the bounding box of each cell's GDS as ``python -m
ovtl.study.static_cg`` writes it on that commit.

================= ============= =================== ============
Cell              Target (fF)   G0 at tt (fF)       Area (um2)
================= ============= =================== ============
``static_cg_w1``  2.67          2.64                94.4
``static_cg_w8``  10.6          10.54               142.3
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
contour of row F3 of the design review. Because each data pin is sampled as
E rises, the latest passing edge lies before E for both edges of Q.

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
1.46 times its schematic's (below), close to the edge of the band, so a
layout that adds wiring to the sense amplifier may stop this bench before
any other check.

Results
~~~~~~~

The figures come from ``signoff run signoff/ovtl_hv.toml`` at commit
a4d6b94, on the CG4 with a sampler on each data pin, which ran
``compare_cg4`` at tt and ss on the extracted CG4, and the FO4 delay from the
bench ``le`` in the same run, the ``fo4_sim_ps`` of the extracted INVX1,
116.87 ps at tt and 174.15 ps at ss. The load is ten times CG4's weight-1
input, 27.0 fF at tt and 25.8 fF at ss.

.. list-table:: CG4 and the static gates, extracted
   :header-rows: 1

   * - Figure
     - tt (ps)
     - tt (FO4)
     - ss (ps)
     - ss (FO4)
     - Paper (FO4)
   * - CG4 E to Q, slower edge (Q rising)
     - 916.1
     - 7.84
     - 1455.7
     - 8.36
     - 1.8, from the delay model
   * - CG4 E to Q, Q falling
     - 859.3
     - 7.35
     - 1359.0
     - 7.80
     -
   * - CG4 input to valid Q, the longer (Q rising)
     - 963.4
     - 8.24
     - 1567.6
     - 9.00
     -
   * - CG4 input to valid Q, Q falling
     - 904.2
     - 7.74
     - 1516.3
     - 8.71
     -
   * - static gate, weight-1 inputs, slowest input
     - 530.5
     - 4.54
     - 855.1
     - 4.91
     - 5.3
   * - static gate, weight-8 inputs, slowest input
     - 375.1
     - 3.21
     - 576.1
     - 3.31
     - 2.5

.. list-table:: The same figures on the schematics, in the same run
   :header-rows: 1

   * - Figure
     - tt (ps)
     - ss (ps)
     - extracted over schematic
   * - CG4 E to Q, slower edge
     - 655.9
     - 1000.3
     - 1.40 and 1.46
   * - CG4 input to valid Q, the longer
     - 720.4
     - 1162.5
     - 1.34 and 1.35
   * - static gate, weight-1 inputs, slowest case
     - 422.7
     - 664.2
     - 1.26 and 1.29

Every figure lies inside the band of 1/1.5 to 1.5 times its schematic one,
and the order of the edges is the same on both netlists. At commit 65080e4,
before the sense amplifier's change, CG4's slower E to Q edge was 1009.6 ps
at tt and 1584.1 ps at ss, 1.46 and 1.50 times its schematic's, at the edge
of the band. In the run of commit a4d6b94 the latest passing edge of the
deciding input, B3, was 42.2 ps before E for Q rising and 18.8 ps before E
for Q falling at tt, and 53.9 ps and 30.5 ps before E at ss. The measured
inputs of the static cells were 2.64 fF and 10.54 fF at tt and 2.53 fF and
10.17 fF at ss.

The paper gives, at h = 10 in its 0.35 um process with an FO4 delay of 204 ps,
1.8 FO4 (372 ps) for the CRTL gate from its delay model, 5.3 FO4 (1.07 ns) for
the slowest input of the static gate at the weight-1 input capacitance, 2.5
FO4 (514 ps) at the weight-8 input capacitance, and 2.2 FO4 (460 ps) for the
slowest input of a domino gate. The weight-1 and weight-8 static gates here
each come within 0.8 FO4 of the paper's. CG4 is 3.3 FO4 slower than the
weight-1 static gate from E to Q at tt, where the paper puts the CRTL gate 3.5
FO4 ahead, and its input to valid Q is no shorter. The CG4 of this library
moves its plates only after E rises, waits for a sense enable that follows the
slowest plate, and holds its result, so its E to Q is the clock to output of a
register, which the static gate does not include. The project's specification
reports both figures without a bound, and ``signoff/pending`` holds the
issue's target of CG4 faster than the static gate.

In all four timings of a static cell above, the slowest case is P3 falling,
and not G0 as in the paper. P3 drives X1 and X2, which share its input
capacitance and so come out at 0.59 times the scale of X0.

Input to valid Q against the Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Row F4 of the design review checks the bench's input to valid Q at one point
against the Liberty file's setup of the deciding input plus its E to Q.
``tests/test_compare_cg4.py`` takes the bench's figures from its output in
``python -m benches.compare_cg4 --corner tt`` on the cells with a sampler on
each data pin, kept in ``tests/cases/compare_cg4/samplers_tt.txt``, whose
figures equal those of ``signoff run`` at commit a4d6b94 at tt, and where the
bench names the deciding input of each edge of Q, B3 for both. From the
committed tt Liberty file it takes the setup of B3 for the data edge that
takes Q the same way (``rise_constraint`` for Q rising, ``fall_constraint``
for Q falling) and the E to Q table of that edge of Q, interpolated at the
bench's load of 26.98 fF and its E slew of 0.06 ns, the 20 to 80% time of its
0.1 ns edge. The test fails when

- an E to Q of the Liberty differs from the bench's by more than 2%,
- the Liberty's setup plus E to Q is shorter than the bench's input to valid
  Q by more than one step of the characteriser's setup search (37.5 ps), or
  longer by more than a quarter, or
- the two name different edges of Q as the later from its input.

The two edges' E to Q differ by 7% at tt, so tables of the wrong edge fail
the first bound and a factor of 2 in any figure fails the first two. With the
rise and fall constraints exchanged, the hand-written Liberty file of the
test makes Q falling the later edge and fails the third. In the committed tt
file the setups of B3 rising and falling are equal, so that exchange cannot
show there. A doubled setup of an edge whose setup is zero cannot show. Each
of these faults is a case of the test, on a hand-written Liberty file.

The Liberty figures below are those of the test's check, ``against_liberty``
of ``benches/compare_cg4.py``, on the tt and ss files committed at commit
a4d6b94 and the figures of ``compare_cg4`` in ``signoff run`` at that commit.
The check passes at both corners, and the test runs it on the tt file
alone.

.. list-table:: CG4 input to valid Q, bench and Liberty
   :header-rows: 1

   * - Figure
     - tt bench (ps)
     - tt Liberty (ps)
     - ss bench (ps)
     - ss Liberty (ps)
   * - E to Q, Q rising
     - 916.1
     - 914.4
     - 1455.7
     - 1454.3
   * - E to Q, Q falling
     - 859.3
     - 858.7
     - 1359.0
     - 1357.6
   * - latest edge of B3 from E, and setup of B3, rising
     - 42.2 before
     - 150.0
     - 53.9 before
     - 225.0
   * - latest edge of B3 from E, and setup of B3, falling
     - 18.8 before
     - 150.0
     - 30.5 before
     - 150.0
   * - input to valid Q, Q rising
     - 963.4
     - 1064.4
     - 1567.6
     - 1679.3
   * - input to valid Q, Q falling
     - 904.2
     - 1008.7
     - 1516.3
     - 1507.6

E to Q agrees within 2 ps. The Liberty's input to valid Q is longer than the
bench's by 101 ps as Q rises and 105 ps as Q falls at tt, and by 112 ps as Q
rises at ss, and is 9 ps shorter as Q falls at ss, less than one setup step.
Its setups of B3 lie 108 to 171 ps before the bench's latest passing edges, of
which the bench's E to Q pushed out at those edges, 5 to 127 ps over its early
run, takes back a part, and at ss as Q falls all of it. The Liberty's searches
carry an adverse offset of 4 to 5 sigma and a data edge of 0.4 ns against the
bench's 0.1 ns, and run at a load of 10 fF. Which of these gives the
difference was not run.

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
cells are sized for the input capacitances of the CG4 of commit a4d6b94 at
tt, and are not re-sized when CG4 changes. Only the two-level static gate is
built, not the single complex gate or the domino gate of the paper, and
neither energy nor area is compared.
