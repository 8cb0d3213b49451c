CRTL function benches
=====================

The function benches ``function_maj3`` and ``function_cg4`` drive every
input vector of a CRTL cell on the netlist that ``signoff`` extracts, and
count the cycles in which Q or QB differs from the threshold function of the
cell's nominal weights. Each prints its count as ``errors``, which the
specification rows ``maj3_function`` and ``cg4_function`` hold at zero.

The sequence and the judge are shared in ``benches/crtl.py``, and the bench
itself in ``benches/function.py``. The two entry points
``benches/function_maj3.py`` and ``benches/function_cg4.py`` hold only the
cell's plan: its cycle, the number of main runs and their step limit.
``signoff`` runs each once per corner. The bench runs the sequence at the
corner's temperature, and its hold run, with the repeats and the two long
phases, again at 125 C where the corner is cooler.

Sequence
--------

The sequence is cut into runs. Each run is an ngspice job of its own that
starts from the DC point with E low, and each is judged from its own first
rising edge of E. At most two jobs run at once.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - Cycles
   * - main
     - Every input vector after a vector of the other result, so that Q
       changes in every cycle. The first run opens with all inputs low, the
       worst-case pattern above t, all inputs low, all inputs high and the
       worst-case pattern below t, so that the pair is timed early. The
       vectors nearest t then follow the vectors farthest from t on the other
       side. Where one result has fewer vectors, the nearest vectors of the
       other follow all inputs high or all inputs low. A later main run
       starts with all inputs low or high, whichever is of the other result.
   * - hold
     - All inputs low, the pattern above t, all inputs high twice, the
       pattern below t twice and all inputs low, so that 1 and 0 each repeat
       with the inputs held and with the inputs moving. Then the pattern
       above t after an E low of 1 us, the pattern below t with an E high of
       1 us, and the pattern above t after it.

The worst-case patterns are the vector of Q = 0 whose phi comes nearest t
and the vector of Q = 1 nearest t on the other side, from the capacitances of
the netlist that is simulated. Where the netlist puts vectors on the wrong
side of t, the vector farthest beyond t takes the pattern's place and the
bench notes it, so that the simulation goes on and counts the errors. The
expected Q of every cycle comes from the weights and threshold of the cell's
parameter file alone.

The sequence is refused before any simulation if the expected Q does not
change in a main cycle, if a vector is never driven after one of the other
result, if a worst-case pattern follows anything but all inputs high (below
t) or all inputs low (above t), if the repeats or the long phases are
missing, if a vector is not one of 0 and 1 on every weighted pin, or if the
inputs would move within 0.5 ns of an E edge.

Cycle lengths
-------------

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 17 12 23

   * - Bench
     - E low
     - E high
     - Inputs move after E falls
     - Main runs
     - Step limit of the main runs
   * - ``function_maj3``
     - 4.0 ns
     - 4.0 ns
     - 1.5 ns
     - 1
     - 0.5 ns
   * - ``function_cg4``
     - 1.5 ns
     - 2.5 ns
     - 0.6 ns
     - 2
     - 50 ps

The hold run takes a step limit of 0.5 ns, so that its two 1 us phases stay
cheap, and is judged on levels only. The E to Q delays come from a short run
of the first cycles of the first main run with a 10 ps step limit.

The CG4 cycle follows from the cell's own delays. At ss, on the layout of
commit 65080e4, Q passes half the supply 1.56 ns after E on its slower edge,
which leaves 0.94 ns of the E high for Q to reach its rail. After E falls,
the sense node that fell in the decision undershoots below VSS and must
return to the level of the other before the next sense enable. A probe run
of the first 13 cycles at ss on the layout of commit 4e044e6, whose
precharge and equaliser were 0.3 um, found it still 1.4 V short after an E
low of 1.5 ns, which carried the last result into the next decision. With
CG4's precharge of 1.0 um and equaliser of 0.5 um the bench passes at both
corners with an E low of 1.5 ns, and the inputs move 0.6 ns after E falls,
0.8 ns before E rises.

The main runs of CG4 take 50 ps rather than 20 ps as their step limit.
``python -m benches.function_cg4 --corner ss`` on the code of commit d0bfab0
(which differed only in how it printed the delays), once as committed and
once with ``limit_ns = 0.02`` in its plan, found the same 18 errors in the
same cycles, and Q and QB agreed within 2.2 mV at every
judging point of the main runs.

Judging
-------

Q and QB must lie within 10% of the supply of their rails at the end of each
cycle's E high and at the end of the E low after it, and stay there between
the two. Where the result repeats that of the cycle before, they must also
stay there through the E high. Each cycle that breaks any of these counts as
one error, and the bench lists each break on its standard error with the
temperature, run, cycle, vector and expected Q.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Figure
     - Meaning
   * - ``errors``
     - cycles with any break, over every run and temperature
   * - ``cycles``
     - cycles judged, over every run and temperature
   * - ``q_rise_ps``, ``q_fall_ps``
     - E to Q at half the supply, on the pattern above t after all inputs
       low and on the pattern below t after all inputs high, with Q and QB
       each loaded by ten times the input capacitance of a weight-1 input, at
       the corner's own temperature; left out, with a note, where Q does not
       pass half the supply within that cycle's E high
   * - ``input_ff``
     - input capacitance of the first weight-1 input with E high, from the
       charge of one rise and one fall

A bench that cannot finish fails with its reason and prints no figures: an
ngspice error, a run at another temperature, missing or garbled waveforms, or
waveforms that end before the last judging point.

Once a run has errors, the runs not yet started are dropped, since a count
above zero already fails the row, and the bench says so on its standard
error. Its ``errors`` then counts the runs simulated only. The pool starts
the runs in order, so these are the first ones. This keeps the faults check
of ``swapped_weight_bench`` from simulating the whole sequence twice.

Results
-------

``signoff run signoff/ovtl_hv.toml`` at commit a4d6b94 gave these figures.
The CPU time is the user and system time of ``signoff sim
signoff/ovtl_hv.toml BENCH --corner CORNER`` at commit 2c47fcd, on the cells
of that commit, with the run kept to six of the eight cores while other work
used the rest, and was not measured again.

.. list-table::
   :header-rows: 1
   :widths: 18 8 9 9 11 11 12 11

   * - Bench
     - Corner
     - errors
     - cycles
     - Q rise
     - Q fall
     - input
     - CPU time
   * - ``function_maj3``
     - ss
     - 0
     - 19
     - 1303.2 ps
     - 1315.9 ps
     - 2.602 fF
     - 32 s
   * - ``function_maj3``
     - tt
     - 0
     - 29
     - 840.9 ps
     - 825.3 ps
     - 2.718 fF
     - 35 s
   * - ``function_cg4``
     - ss
     - 0
     - 284
     - 1457.0 ps
     - 1358.0 ps
     - 2.582 fF
     - 303 s
   * - ``function_cg4``
     - tt
     - 0
     - 294
     - 916.2 ps
     - 858.4 ps
     - 2.698 fF
     - 290 s

After the sense-amplifier change and before the samplers, the
``signoff run`` of the two-core CI run of commit b8ff41a, on the cells of
commit 586c0b4, gave no errors in the same numbers of cycles, with Q rising
and falling in 944.3 and 875.1 ps for MAJ3 at tt, 1454.1 and 1383.3 ps at
ss, and 941.5 and 868.9 ps for CG4 at tt, 1488.5 and 1364.9 ps at ss, into
the loads of h = 10 of those cells' heavier inputs. The section Performance
of CRTL cells gives the reasons.

At tt the hold run, of 10 cycles, runs a second time at 125 C, which gives
the 10 cycles more than at ss. At commit 65080e4 the MAJ3 delays equalled
those of the earlier single-run bench, whose timed cycles were the same.

Swapped-weight fault
--------------------

``tests/faults/swapped_weight.patch`` makes the layout generator draw the
capacitor island of A0 with the 16 squares of weight 8 and that of A3 with the
2 squares of weight 1, and leaves the plate drivers, ``cells/ovtl_crtl_cg4.toml``
and the CDL alone. The swap changes the expected Q of 56 of the 256 vectors,
and neither pattern of the worst-case pair of the unfaulted layout. Two
``[[fault]]`` entries plant it, ``swapped_weight_lvs`` for
``lvs:ovtl_crtl_cg4`` and ``swapped_weight_bench`` for
``spec:cg4_function_tt``, the project's row that holds the locked row
``cg4_function`` at tt alone. The check runs the row on the clean copy as well
as on the faulted one, so the fault names the row at tt alone and costs two
runs of the bench at one corner.

The patch leaves the drivers alone since each NAND finger is a stack of its
own. A0 drawn with the driver of weight 8 has four stacks where the CDL has
one, and ``signoff extract`` then names none of the inner nets, so the bench
stops without a figure ("floating net phi has no capacitance"), which
``signoff`` does not count as a catch. With the islands alone exchanged, the
extraction of a copy of the work tree with the patch applied failed on the two
squares' areas, and ``signoff sim signoff/ovtl_hv.toml function_cg4 --corner
tt`` on the copy counted 72 errors in 294 cycles.

Hold benches
------------

The hold benches ``hold_maj3`` and ``hold_cg4`` move the data pins of a CRTL
cell at their published hold after E, to a vector of the other result, and
count the cycles in which the cell does not keep the result of the vector that
it held until then. The code is shared in ``benches/hold.py``. The entry
points ``benches/hold_maj3.py`` and ``benches/hold_cg4.py`` hold only the span
of weighted sums whose vectors the bench drives: every vector of MAJ3, and for
CG4 the sums 15 and 16, with 16 vectors at T - 1 and 15 at T.

Each vector of Q = 1 in the span follows all inputs low, and each vector of
Q = 0 comes before all inputs high, so that Q changes in every cycle. MAJ3
takes 16 cycles and CG4 62, the first of all inputs low from the DC point with
E low. In CG4 the last vector of sum 16 goes straight to the first of sum 15,
since 62 cycles leave no room for an extreme between them.

E is a straight ramp, 2.5 ns high and 1.5 ns low between the 50% points of
its edges. In every cycle each pin that changes moves to the next cycle's
vector with the 50% point of its edge at E's 50% point plus the pin's own hold
for that direction: the rise_constraint or fall_constraint of its
``hold_rising`` group in ``lib/ovtl_hv_{corner}.lib``, looked up by
``ovtl.verilog.holds_at`` at the run's E transition and the pin's data
transition. A table over both transitions is interpolated between its points,
as OpenSTA does, and a transition outside the table stops the bench. An edge
that would start before the pin's last edge has ended is refused. Q and QB
carry 10 fF each, and are judged as in the function benches.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - E and data transitions, 20 to 80%
   * - ``e050_fast``
     - E 0.05 ns, the first index of the E to Q tables, with the fastest edge
       of the library: the least value of every rise_transition and
       fall_transition table of the corner's Liberty file, 10.0 ps at tt and
       13.8 ps at ss, both the falling output of INVX4
   * - ``e050_slow``
     - E 0.05 ns with each data pin's max_transition, 0.4 ns
   * - ``e800_fast``
     - E 0.8 ns, E's max_transition, with the fastest edge
   * - ``e800_slow``
     - E 0.8 ns with each data pin's max_transition

Each run is one ngspice job in a folder of its own, at most two at once, and
a run with wrong cycles does not stop the others. The bench prints
``wrong_cycles`` over the four runs, ``cycles`` judged, and ``wrong_RUN`` of
each run, and lists every wrong cycle on its standard error with its run,
cycle, vector, expected Q and problems. The rows ``maj3_hold`` and
``cg4_hold`` hold ``wrong_cycles`` at zero.

The runs take a step limit of 10 ps. On the cells of commit 8015ab0, before
the samplers, the function benches' 50 ps changed the verdicts of cycles
that decided near their contour, and every run tried at 10 and at 5 ps agreed.

``signoff run`` at commit a4d6b94 gave these results, and both rows are met
at tt and ss.

.. list-table::
   :header-rows: 1
   :widths: 16 10 16 14 14 14 14

   * - Bench
     - Corner
     - wrong_cycles
     - e050 fast
     - e050 slow
     - e800 fast
     - e800 slow
   * - ``hold_maj3``
     - tt
     - 0 of 64
     - 0
     - 0
     - 0
     - 0
   * - ``hold_maj3``
     - ss
     - 0 of 64
     - 0
     - 0
     - 0
     - 0
   * - ``hold_cg4``
     - tt
     - 0 of 248
     - 0
     - 0
     - 0
     - 0
   * - ``hold_cg4``
     - ss
     - 0 of 248
     - 0
     - 0
     - 0
     - 0

Short-pulse benches
-------------------

The benches ``pulse_maj3`` and ``pulse_cg4`` run a CRTL cell with E high and
E low at their least widths in ``lib/ovtl_hv_{corner}.lib`` and with Q and QB
each loaded by the outputs' ``max_capacitance``, and compare E to Q and E to
QB with the cell's own tables at that point. The code is shared in
``benches/pulse.py``, and the entry points ``benches/pulse_maj3.py`` and
``benches/pulse_cg4.py`` hold only the two vectors nearest t: for MAJ3 A, B,
C = 0, 1, 1 and 0, 0, 1, and for CG4 the sums 16 and 15 of A3 and B3 high
and of A0, A1, A2 and A3 low.

One ngspice run drives all inputs low, the vector of sum T, all inputs high
and the vector of sum T - 1, so that Q rises in the second cycle and falls in
the fourth. The vectors are refused unless the cell's weights and threshold
give them Q = 1 and Q = 0 at the sums T and T - 1. E is a straight ramp of
0.05 ns, 20 to 80%, the first index of the E to Q tables. After a first E
low of 2 ns from the DC point, E high and E low between the 50% points of
E's edges are the ``min_pulse_width_high`` and ``min_pulse_width_low`` of E.
Each data edge is a straight ramp of the fastest edge of the library's
drivers, as in the hold benches, with its 50% point in the middle of the E
low. The data pins' ``max_transition`` of 0.4 ns, 0.667 ns in full, does not
fit between E's ramps in MAJ3's E low of 0.475 ns at tt, and a timing whose
data edge does not fit is refused. The load is read from the
``max_capacitance`` of Q and QB, which must be equal.

In each of the two cycles that change Q, E to Q and E to QB are taken at half
the supply from E's 50% rise, and the 20 to 80% slew of each output edge,
between E's rise and the end of the E low after it. Each figure is compared
with the table of its edge, ``cell_rise`` and ``rise_transition`` of the
output for a rising edge and ``cell_fall`` and ``fall_transition`` for a
falling one, in the timing group related to E, read with
``ovtl.verilog.table`` and interpolated bilinearly where the point is not on
the grid. A figure misses where it lies more than 5% and more than 2 ps off
its table, as ``signoff``'s arcs check allows, or where the output does not
pass a level that it needs. Q and QB must also lie within 10% of the supply
of their rails at the end of the E low after each cycle. The bench prints
``misses``, the missing figures and the cycles off their rails, with each
figure and its table value in ps, and ``e_high_ns``, ``e_low_ns`` and
``load_ff``. Every miss is listed on its standard error. The rows
``maj3_short_pulses`` and ``cg4_short_pulses`` hold ``misses`` at zero.

The run takes a step limit of 10 ps. At tt every figure of CG4 lay within
0.3 ps of a run at 5 ps.

``signoff run signoff/ovtl_hv.toml`` at commit 420c8c7 gave these results.
Both rows are met at tt and ss. The largest difference is that of the
figure furthest from its table, in either direction.

================== ====== ======== ======== ====== =====================
Cell               Corner E high   E low    Misses Largest difference
================== ====== ======== ======== ====== =====================
``ovtl_crtl_maj3`` tt     1.000 ns 0.475 ns 0      Q falling, -2.7%
``ovtl_crtl_maj3`` ss     1.825 ns 0.700 ns 0      Q falling, -2.4%
``ovtl_crtl_cg4``  tt     0.925 ns 0.775 ns 0      Q rising slew, -0.8%
``ovtl_crtl_cg4``  ss     1.525 ns 1.525 ns 0      Q rising, -0.7%
================== ====== ======== ======== ====== =====================


Driven hold benches
-------------------

The benches ``driven_hold_maj3`` and ``driven_hold_cg4`` time the hold of a
CRTL cell in OpenSTA with E and the data pins driven by the library's own
inverters, and simulate the same circuit with each data edge where OpenSTA
gives zero hold slack. The code is shared in ``benches/driven_hold.py`` and
``benches/driven_hold.tcl``, and the entry points
``benches/driven_hold_maj3.py`` and ``benches/driven_hold_cg4.py`` hold the
spans of weighted sums of the hold benches. The sequence is that of the hold
benches, 16 cycles for MAJ3 and 62 for CG4.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Net
     - Driver and load
   * - E
     - a clock source through ``ovtl_invx1`` and then ``ovtl_invx4``
   * - each data pin
     - a source of its own through ``ovtl_invx1``, with 35.2 fF on the net
       between the inverter and the pin
   * - Q and QB
     - 10 fF each

Every source is a straight ramp of 0.06 ns, 20 to 80%. The clock source is
2.5 ns high and 1.5 ns low between the 50% points of its edges, a period of
4 ns. The run takes the extracted netlists of the cell and both inverters at
the corner. Under ``signoff`` they come from the bench's own netlist, since
each bench names the two inverters among its cells, and standing alone from
``build/extracted``.

The bench writes a Verilog netlist and an SDC of the same circuit into its run
folder and runs OpenSTA on ``lib/ovtl_hv_{corner}.lib``. The clock is
propagated, with a period of 4 ns and a waveform of 0 and 2.5 ns. The data
ports have an input delay of 0, every input port a transition of 0.06 ns, each
data net a load of 35.2 fF and Q and QB 10 fF each, all written in the units
of the Liberty file. The script prints the hold slack of each data pin for a
rising and a falling edge at the cell pin, and E's arrival and 20 to 80% slew
at the cell pin as it rises. Every line of its output must parse and each pin
and edge must appear once. A warning or an error of OpenSTA, a missing line or
a failed run of ``sta`` stops the bench.

Each data source moves to the next cycle's vector with the 50% point of its
edge at the clock source's 50% rise less the slack of the edge that the pin
receives, so that OpenSTA gives that edge exactly zero hold slack. INVX1
inverts, so a falling source edge takes the slack of the pin's rising edge and
a rising one that of its falling edge. A positive slack moves the source edge
earlier than the clock source's edge and a negative one later. An edge that
would start before the source's last edge has ended is refused, as in the hold
benches.

E at the cell pin is measured in the run at half the supply and at 20 and 80%
of it, on each rise and fall. Each of its edges is taken as the straight ramp
of its measured 50% point and slew, and the cycles are judged against these
ramps as in the hold benches. The E low after the last cycle is taken to end
one period after that cycle's rise. The run takes the hold benches' step limit
of 10 ps. The bench prints these figures, and lists on its standard error the
slacks that placed the edges and every wrong cycle.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Meaning
   * - ``wrong_cycles``
     - cycles in which Q or QB is wrong, also printed as
       ``wrong_zero_slack``
   * - ``cycles``
     - cycles judged
   * - ``e_arrival_sta_ps``
     - E's arrival at the cell pin as it rises, from the clock source's 50%
       point, in OpenSTA
   * - ``e_slew_sta_ps``
     - E's 20 to 80% slew at the cell pin as it rises, in OpenSTA
   * - ``e_arrival_least_ps``, ``e_arrival_most_ps``
     - the least and the most delay of the run from the clock source's 50%
       rise to E's 50% rise at the cell pin
   * - ``e_slew_least_ps``, ``e_slew_most_ps``
     - the least and the most 20 to 80% slew of E rising at the cell pin in
       the run

The rows ``maj3_driven_hold`` and ``cg4_driven_hold`` of
``signoff/ovtl_hv.toml`` hold ``wrong_cycles`` at zero. Each row names its
CRTL cell, since the cells of its bench include the two inverters.

``signoff run signoff/ovtl_hv.toml`` at commit 420c8c7 gave these figures. E
is timed from the clock source's 50% rise to its own 50% rise at the cell
pin, and its edge from 20 to 80%. Both rows are met at tt and ss. OpenSTA
puts E at the pin later than the run, by 10.3 to 17.3 ps against its latest
arrival, which leaves the hold check pessimistic, and gives it an edge 6 to
11% faster than the slowest of the run. Both differences are listed in one
row of ``signoff/pending``.

================== ====== ============ ============ ========== ============ ==========
Cell               Corner Wrong cycles E, OpenSTA   E, run     Edge,        Edge, run
                                                               OpenSTA
================== ====== ============ ============ ========== ============ ==========
``ovtl_crtl_maj3`` tt     0 of 16      192.2 ps     179.6 to   97.8 ps      102.3 to
                                                    181.9 ps                110.4 ps
``ovtl_crtl_maj3`` ss     0 of 16      269.0 ps     253.2 to   147.6 ps     154.7 to
                                                    255.8 ps                166.3 ps
``ovtl_crtl_cg4``  tt     0 of 62      311.7 ps     284.0 to   265.6 ps     242.0 to
                                                    299.0 ps                283.0 ps
``ovtl_crtl_cg4``  ss     0 of 62      449.3 ps     413.0 to   403.8 ps     370.0 to
                                                    432.0 ps                431.0 ps
================== ====== ============ ============ ========== ============ ==========
