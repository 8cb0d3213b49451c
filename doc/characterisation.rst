Characterisation
================

Design
------

The timing views of the library are made by the project's own characteriser,
``ovtl.char``. It simulates in ngspice the netlist that ``signoff extract``
writes for each cell, with the kit's models loaded as ``signoff`` loads them,
and writes one Liberty file for each corner of the specification. The
Verilog models take their delays from the tt Liberty file.

============ ======= ===== ======= =========== ========================
Corner       MOS     MIM   Supply  Temperature Liberty file
============ ======= ===== ======= =========== ========================
tt           tt      typ   3.3 V   25 C        ``lib/ovtl_hv_tt.lib``
ss           ss      wcs   3.0 V   125 C       ``lib/ovtl_hv_ss.lib``
============ ======= ===== ======= =========== ========================

The corners are read from the locked specification, so that the
characteriser, the benches and ``signoff`` simulate the same conditions.

Every simulation is an ngspice run in batch mode in its own folder under
``build/char``, with one thread. The runs are shared out over one process
pool with a worker for each core that the process may run on. A non-zero ngspice exit, an error line in the
log, a failed or missing measurement and an unparsed result line each stop
the build with the run's name. An output that has not settled within 1% of
its rail at the end of its window stops it as well.

Tables
------

Each output of a gate has one timing arc and one internal power group, with
tables indexed by the input transition and the total output capacitance.
The grid starts from seven input transitions and seven loads.

=========================== ===============================================
Index                       Values
=========================== ===============================================
input transition            0.02, 0.05, 0.1, 0.2, 0.4, 0.8 and 1.6 ns
output capacitance          1, 2.5, 5, 10, 20, 40 and 80 fF, times the
                            finger count of the output stage
=========================== ===============================================

The input is a straight ramp whose 20% to 80% time is the table's input
transition. Delay is taken at 50% of the supply on both sides, and
transition from 20% to 80% of the swing, as in the kit's own Liberty files.

A table bends where straight-line interpolation between two index values
misses the delay or the transition at their midpoint. Every cell is
simulated at the midpoint of each index interval, over the whole of the
other index. Where any midpoint misses by more than 2% and 2 ps, at either
corner, that midpoint joins the index of both corners and the missing points
are simulated. The extra points of the present files are given below.

============== =============================== ====================
Cell           Input transition added          Load added
============== =============================== ====================
``ovtl_invx1`` 0.6 and 1.2 ns                  15 and 30 fF
``ovtl_invx4`` 0.6 and 1.2 ns                  30, 60 and 120 fF
``ovtl_bufx2`` 1.2 ns                          none
============== =============================== ====================

Each point of a row of the grid is one transient of the same ngspice run,
with the load changed between transients. The largest time step is a tenth
of the faster of the input edge and an estimate of the output edge, between
2 ps and 20 ps, because a buffer's output edge stays sharp under a slow
input.

Figures
-------

=========================== ===================================================
Figure                      Measured as
=========================== ===================================================
``cell_rise``,              input at 50% to output at 50% of the supply
``cell_fall``
``rise_transition``,        output from 20% to 80% of the swing
``fall_transition``
``rise_capacitance``,       charge drawn by the input over its rising or
``fall_capacitance``        falling edge, over the supply, at 0.2 ns and the
                            middle load
``capacitance``             mean of the two
``rise_power``,             energy from the cell's supply over the edge's
``fall_power``              window, less leakage, and less the load's C V^2
                            on a rising output
``leakage_power``           supply power at the DC point in each input state,
                            written to 0.001 pW
``cell_leakage_power``      mean over the input states
=========================== ===================================================

Energies are in pJ, capacitances in pF, times in ns and leakage in pW. The
internal energy of a falling output is slightly negative at the fastest
inputs of INVX1, where the supply takes back a little more charge over the
window than it gives.

The tie cells have an output and no input. Their output level in the DC
solution is checked against the function before the file is written, and
their leakage is below the resolution of 0.001 pW. Their outputs carry a
``max_capacitance`` of 80 fF, the largest load of a one-finger cell's
tables. The fill and tap cells
are written with their area and supply pins only.

CRTL cells
----------

Liberty describes each CRTL cell as a flip-flop clocked on E. Its ``ff``
group has the threshold function of the nominal weights as ``next_state``,
written as a sum of products expanded on the heaviest input first, and Q and
QB are the state and its complement. E carries ``clock : true`` and the
least high and low pulse widths, each data pin a ``setup_rising`` group with
a scalar rise and fall constraint and a ``hold_rising`` group with a rise and
fall table over E's transition and the data edge's, and Q and QB a
``rising_edge`` arc from E. The characteriser of the CRTL cells is
``ovtl.char_crtl``, which ``ovtl.char`` runs in the same process pool.

=========================== ===============================================
Index of the E to Q tables  Values
=========================== ===============================================
E transition                0.05, 0.2 and 0.8 ns
output capacitance          2.5, 10 and 40 fF on Q and on QB
=========================== ===============================================

Every run drives the toggling worst-case sequence from the DC point with E
low, so that Q changes in each timed cycle. A table run drives all inputs
low, the worst case above t, all inputs high and the worst case below t, and
times Q rising in the second cycle and Q falling in the fourth. The worst
cases are the vectors whose phi lies nearest t on each side, from the
capacitances of the extracted netlist. The internal energy of a cycle is the
supply's charge from its E rise to the next, times the supply, less the
C V^2 of the output that rises. It is given half to Q and half to QB, since
both outputs switch in every such cycle. The tables are run on the nominal
cell, with the nine points of a cell and corner in one ngspice session, and
with E high for 2.5 ns, the relaxed end of the pulse width searches, so that
every output edge into 40 fF ends while E is high.

The capacitance of a data pin is the charge of one 0.4 ns pulse on it with
E high and the other inputs low, over the supply. The capacitance of E is
matched with a driver instead. An E edge of 0.05 ns drives ``ovtl_invx1``,
which drives ``ovtl_invx4``, which drives the pin, once with every data pin
low and once with every data pin high. The same chain then drives a
capacitor, and a bisection of 12 steps on the log of its value, between
10 fF and 400 fF, finds the load at which the relative errors of the
driver's delay and of the pin's 20 to 80% transition cancel. The load with
the data high is E's ``rise_capacitance`` or ``fall_capacitance``, and the
two loads form its ``rise_capacitance_range`` or ``fall_capacitance_range``,
which OpenSTA takes as the least load in early paths and the greatest in
late ones. E's ``capacitance`` is the mean of its rise and fall values.

Much of the pin's charge arrives late in its edge, as the gates turn on and,
with the data high, as the NAND outputs fall and pull their Miller charge
through E. A capacitor of the pin's charge over the supply therefore gives
the driver's delay and, still more, its transition short. That charge, of
one E pulse with the inputs low, gave 128.1 fF for CG4 and 47.8 fF for MAJ3
at tt in the Liberty files of commit d6f6e85. With those files the bench
``driven_hold_cg4``, standing alone, found E at CG4's pin up to 28 ps at tt
and 40 ps at ss later than OpenSTA put it. No single capacitor gives both
the delay and the transition within 5%, and the match leaves the larger of
the two errors as small as it can.
``build/char/CELL/CORNER/enable/summary.txt`` gives each match. The
committed Liberty files, written by ``python -m ovtl.char``, hold these
loads of E, in fF, and the match's larger error at the data high.

================== ====== ============== ============== =============
Cell               Corner Rise           Fall           Largest error
================== ====== ============== ============== =============
``ovtl_crtl_maj3`` tt     52.1 to 56.0   51.3 to 55.8   6.38%
``ovtl_crtl_maj3`` ss     50.3 to 53.6   49.6 to 53.7   6.65%
``ovtl_crtl_cg4``  tt     145.6 to 165.0 145.8 to 170.7 4.73%
``ovtl_crtl_cg4``  ss     141.9 to 158.8 142.3 to 165.4 5.04%
================== ====== ============== ============== =============

The largest error is that of the rising edge at the data high in each case,
where the driver into the capacitor is late in its delay and short in its
transition by about the same share.

The leakage is the supply power at the DC point with E and the inputs low,
once holding Q at 0 and once at 1. A nodeset alone can leave the output
latch at its symmetric point, where Q and QB sit at mid-rail and the keeper
draws 51 uA, so Q is pulled to its level through 10 kOhm from a source of
its own, which draws nothing from VDD. Both outputs carry
``max_capacitance`` of the largest table load, E the largest table
transition as its ``max_transition``, and every data pin the 0.4 ns of its
edge.

Constraints
-----------

Setup and hold of each data pin and the two pulse widths of E are found
where the cell fails (rows F3 and S2 of the design review). A run fails when
Q or QB is more than 10% of the supply from its rail at the end of the E
low after a cycle, or when E to Q or E to QB of a timed cycle is more than
10% longer than in the same search's relaxed run. Each search is a bisection
of a fixed number of steps between a relaxed end and a tight end. Both ends
are simulated first, and the search stops with an error unless the relaxed
end works and the tight end fails. A non-zero ngspice exit or a missing
measurement stops the build.

E high is searched at the largest load of the tables, 40 fF, the outputs'
``max_capacitance``. An output edge that has not ended when E falls is
finished by the 0.3 um keeper alone once the sense enable has fallen and the
precharge has turned the output devices off, and would rise several times
more slowly than its table. A run of the search of E high therefore also
fails where E to Q, E to QB or the 20 to 80% slew of either output edge
differs from the relaxed run's by more than 5% and more than 2 ps, the
agreement that ``signoff``'s arcs check asks of the tables. E low, the time
of the precharge, which the output load does not lengthen, is searched at
10 fF on the push-out alone. The short-pulse benches run both widths into
40 fF against the tables.

A pin's setup and hold run with its deciding pattern, the other inputs set so
that the pin alone decides Q, taken with phi nearest t on the side of the
result that the cycle should give. The cycle before it has all inputs high
before a decision of 0 and all inputs low before a decision of 1. Setup moves
the pin's new level toward E and expects its result. Hold moves the pin away
from its level after E and expects the result of the old level. The pulse
width searches run four cycles, all inputs low, the worst case above t, all
inputs high and the worst case below t, with E high or E low of the searched
width before each of the last three. For E low the inputs move as E falls.

============================== ==================================
Condition of the searches      Value
============================== ==================================
E transition                   0.05 ns, and 0.05 and 0.8 ns for hold
data transition                0.4 ns, the data pins' max_transition,
                               and 0.01 and 0.4 ns for hold
load on Q and QB               10 fF, and 40 fF for E high
setup range                    0.6 ns before E to 0.6 ns after it
hold range                     0.6 ns after E to 0.4 ns before it
pulse width range              2.5 ns to 0.1 ns
steps                          5, a resolution of 37.5 ps for
                               setup, 31.25 ps for hold and 75 ps
                               for the pulse widths
============================== ==================================

Hold is searched at the four corners of its table, E at the first and last
transition of the E to Q tables and the data edge at 10 ps, the fastest edge
of the library's drivers (INVX4's falling output at tt), and at the data pins'
max_transition. The pass gate shuts one and two inverter stages after E
crosses half the supply, so a slower E or a faster data edge moves the
contour later. Every other pin at the held pin's old level moves with it, in
the same direction and at the same time, which pushes phi furthest toward the
new result. A pin whose data are only just through the pass gate as it
shuts leaves its buffer's input between the rails, and the partial steps of
several plates add up on phi, so one pin moving alone would understate the
hold. Each pin's search moves the pins of its one deciding pattern, and
another pattern near t can need a little more: at ss, with E at 0.8 ns and
0.4 ns data edges, MAJ3's B and C rising together from 1, 0, 0 kept the old
result with the data 45 ps before E and lost it at 56 ps, where every pin's
search had found 56 ps. The Liberty file therefore gives each hold one
bisection step, 31.25 ps, after the search's last passing point. The
cycle before a hold search's edge has an E low of 1.6 ns, which leaves room
for an edge 0.4 ns before E.

The sense amplifier's input pair is cut from phi in a copy of the netlist,
and a voltage source in series with phi's gates adds an input offset of five
sigma of the cell's offset bench (the ``offset_sigma_mv`` of its parameter
file). The direction that works against the cycle's result is searched first:
phi's gates lower where the cycle decides 1. The cell is then run with the
other direction at the value found, and where it fails there, that direction
is searched too and the worse of the two is kept. Where the relaxed run fails
with the full offset, the cell's static margin is smaller than five sigma,
and the search takes the largest offset of 4.5, 4, 3.5, 3, 2 and 1 sigma at
which the relaxed run works. Such constraints are listed in
``signoff/pending``.

The searches of one kind and data edge run as a chain over the pins, from
the heaviest weight down, in one ngspice session that parses the netlist
once. After the first pin, a search first bisects a range of four of the
full range's last steps around the last pin's result, with a relaxed run at
the full range's relaxed end for its reference. After a pin of equal weight
it first tries the one step past that pin's result. Where such a range does
not bracket the contour, the search takes the wider range and then the full
one. The results of each cell and corner are written to
``build/char/CELL/CORNER/constraints.txt``.

The table gives the largest constraint of each kind in the committed
Liberty files, written by ``python -m ovtl.char``, the hold as the largest
entry of its tables.

================== ====== ========= ========= ========= =========
Cell               Corner Setup     Hold      E high    E low
================== ====== ========= ========= ========= =========
``ovtl_crtl_maj3`` tt     0.1875 ns 0.1312 ns 1.000 ns  0.475 ns
``ovtl_crtl_maj3`` ss     0.2250 ns 0.1625 ns 1.825 ns  0.700 ns
``ovtl_crtl_cg4``  tt     0.1875 ns 0.1937 ns 0.925 ns  0.775 ns
``ovtl_crtl_cg4``  ss     0.2625 ns 0.2875 ns 1.525 ns  1.525 ns
================== ====== ========= ========= ========= =========

Every constraint of MAJ3 carries five sigma. The relaxed runs of CG4 fail
with its five-sigma offset of 27.2 mV on some patterns, so that those
constraints carry less. At ss the setups of B3, A2 and B2 rising and E high
carry 4 sigma, and the setups of A3, A1 and B1 rising, E low, the holds of
B3, A2 and B2 falling at every entry of their tables, of A3 falling with E at
0.05 ns and of A0 and B0 falling with E at 0.8 ns carry 4.5 sigma. At tt the
holds of A0 and B0 falling with E at 0.8 ns carry 4 sigma, and the setups of
B3, A2 and B2 rising, their holds falling with E at 0.05 ns and both pulse
widths 4.5 sigma.

On the cells of commit 586c0b4, a run of the setup pattern of A2 at ss with
relaxed timing resolved with 25 mV of adverse offset and failed with
27.2 mV, also with 6 ns of E high, so the static margin of that pattern was
about 26 mV, against 47 mV of delta/2 after attenuation.

Checks of the constraints
-------------------------

``signoff``'s arcs check simulates the nominal cell at each setup with a
50 ps data edge, and at each hold table's entry for E at 50 ps and data at
10 ps, and expects it to work there and to be disturbed short of it. Every
hold passes this check in ``signoff run`` at commit a4d6b94. In the first
arcs run of the scalar setups, the nominal CG4 worked 75 ps (tt) and 121 ps
(ss) past the published setup of ten of its pin edges, since each setup
carries the five-sigma offset and the slower data edge of 0.4 ns. Setup is
therefore named in ``[models] differs`` of ``signoff/ovtl_hv.toml`` (row F5
of the design review), and the benches ``contour_maj3`` and
``contour_cg4`` hold it in its place. On the cell's largest published
setup, each bench finds the nominal cell's own contour by the same
bisection with no offset, and runs the nominal cell one step past it and
the cell with the search's offset at the published value.
``signoff`` does not simulate the pulse widths of E, and the same benches
run the cell with the offset of each width's search at the width and at 70%
of it.

=============================== ================================================
Row                             Holds, at tt and ss
=============================== ================================================
``maj3_setup_contour``,         the nominal cell fails one bisection step past
``cg4_setup_contour``           its own setup contour
``maj3_setup_margin``,          the cell with the offset works at the largest
``cg4_setup_margin``            published setup
``maj3_short_low``,             the cell with the offset works with E low at
``cg4_short_low``               the Liberty width and fails at 70% of it
``maj3_short_high``,            the same for E high
``cg4_short_high``
=============================== ================================================

In ``signoff run`` at commit a4d6b94, on the Liberty files of that commit,
the benches found these setups of the nominal cells, against the largest
published ones. CG4's largest setup at ss, that of A0 with data rising,
carries its margin of 112.5 ps on top of a nominal contour of data 150 ps
before E.

================== ====== ================ ===================
Cell               Corner Nominal contour  Largest published
================== ====== ================ ===================
``ovtl_crtl_maj3`` tt     0.1500 ns        0.1875 ns
``ovtl_crtl_maj3`` ss     0.1875 ns        0.2250 ns
``ovtl_crtl_cg4``  tt     0.0750 ns        0.1875 ns
``ovtl_crtl_cg4``  ss     0.1500 ns        0.2625 ns
================== ====== ================ ===================

Verilog delays
--------------

Each Verilog model of a gate carries a ``specify`` block with one path
delay for each arc, as a rise and a fall delay in ns. The delay is the tt
table entry at the input transition nearest 0.1 ns and at the load nearest
four times the capacitance of the arc's input pin. For INVX1 that is the
entry at 20 fF, close to a fanout of four.

The model of a CRTL cell is a register that takes the threshold function of
its nominal weights at the rising edge of E. Its E to Q and E to QB delays
are the tt table entries at the E transition nearest 0.1 ns and at the load
nearest four times the capacitance of a weight-1 input. Each data pin has
one ``$setuphold`` check for its rising edge and one for its falling edge,
with the rise and fall constraints of the tt file, which may be negative,
and E has a ``$width`` check for each pulse width.

Logical-effort calibration
--------------------------

The bench ``le`` calibrates the logical-effort delay model of the CRTL delay
paper (Logical Effort Delay Modeling of Sense Amplifier Based Charge
Recycling Threshold Logic Gates, Sections IV and V.B) on the extracted
INVX1. The delay of an inverter is d = tau (h + p_inv), where h is the load
over the input capacitance.

The bench first measures the input capacitance of INVX1 as charge over
swing, with the cell loaded as a fanout-of-four stage. Two INVX1 stages then
drive the cell under test, each loaded by a capacitor of three times that
input capacitance, so that its input edge is that of a stage in a chain of
fanout-of-four stages. The load is a capacitor of h times the input
capacitance, for h = 0, 1, 2, 3, 4, 5, 6, 8, 10, 12, 14, 16, 18 and 20, and
the delay is the mean of the rising and falling edges. A least-squares line
through these points gives tau as its slope and tau p_inv as its intercept.
The simulated FO4 delay is that of the same cell driven in the same way and
loaded by four INVX1, each loaded by four more.

The table gives the figures of ``signoff sim signoff/ovtl_hv.toml le`` on
commit da09c0f, beside the paper's Table I, which holds the 0.35 um 3.3 V
process at 75 C.

======================== ======== ======== =====================
Figure                   tt       ss       paper, Table I
======================== ======== ======== =====================
input capacitance (fF)   4.78     4.57
tau (ps)                 19.04    27.57    40
p_inv                    2.38     2.56     1.18
FO4 from the fit (ps)    121.5    181.0    207
simulated FO4 (ps)       116.9    174.1    204
FO4 error (%)            3.94     3.94     1.5
======================== ======== ======== =====================

The specification holds the FO4 error to 10% at both corners. The fit
predicts the FO4 delay 3.9% high, which misses the project's target of 3%.
Two differences meet in that figure. The delays over h bend a little, so
that at h = 4 the line lies 5.0 ps below the run with a capacitor load
(126.5 ps), and that run lies 8% above the simulated FO4 delay with four
real gates. Both figures come from the bench's sweep at tt, run alone on
commit da09c0f. The likely reason for the second, not yet tested by a run,
is that part of each gate's input charge arrives while that gate switches,
after the driving output has crossed mid-rail. The input capacitance is the
charge over swing that Liberty also states. The miss is listed in
``signoff/pending``.

Two checks of these figures run with the tests. The tau and p_inv of the
bench are compared with a hand calculation from the tt Liberty tables of
INVX1 (slope of the delay over load times the input capacitance, and the
delay at no load over tau, at a 0.1 ns input transition), within 10% and
15%. The simulated FO4 delay is compared with a second simulation, the third
stage of a chain of five INVX1 in which every stage drives four INVX1 that
are loaded by four more, within 3%.

Timing of a CG4 into a MAJ3
---------------------------

``ovtl/sta.tcl`` times a path between two CRTL cells on one E with OpenSTA.
The netlist ``tests/cases/sta/cg4_to_maj3.v`` drives input A of a MAJ3,
``majority``, from Q of a CG4, ``carry_generate``. Every other input comes
from a port and every other output goes to one. The constraints
``tests/cases/sta/cg4_to_maj3.sdc`` give these figures.

========================== ==========================================
Constraint                 Value
========================== ==========================================
clock on E                 4 ns period, 0.05 ns transition, ideal
input delay                1.5 ns after E, 0.2 ns transition
output delay               1 ns before E, 10 fF on each output port
========================== ==========================================

The script reads the tt and ss Liberty files as two corners of one run,
links the netlist, and reports the setup check (``report_checks
-path_delay max``) and the hold check (``-path_delay min``) from the CG4
instance to the MAJ3 instance at each corner. ``python -m ovtl.sta`` runs
it on the files in ``lib/`` and prints the arrival, the required time and
the slack of each check. The run fails on any warning or error from
OpenSTA, on a missing path, and on a report line that it does not parse.
``tests/test_sta.py`` runs it on the committed Liberty files.

``python -m ovtl.sta`` on the Liberty files committed at commit ea82223 gave
the slacks below.

======= ======= =============== =============== ============
Corner  Check   Arrival (ns)    Required (ns)   Slack (ns)
======= ======= =============== =============== ============
tt      setup   0.7670          3.8500          3.0830
tt      hold    0.7670          0.0266          0.7405
ss      setup   1.2329          3.8125          2.5796
ss      hold    1.2329          0.0143          1.2185
======= ======= =============== =============== ============

The hold slack is CG4's E to Q into MAJ3's input less the hold of A, read
from its table. The setup requirement lies before E, since the setup of A is
positive.

Running
-------

``make`` extracts every cell with ``signoff extract``, characterises them
with ``python -m ovtl.char``, writes the Verilog models and copies the views
in place. The characteriser alone is run as::

    .venv/bin/python -m ovtl.char --out build/lib --runs build/char

It takes the cells of ``cells/`` and the corners of the specification, or
those named on the command line. ``.ci/run`` prints its time as the stage
"characterisation at every corner", 1211 s on two cores in the run of commit
dbdd084 and 660 s in that of commit 06fd344, of which the static cells took
103 s alone at commit b8ff41a.
