Design review
=============

This table keeps the findings of the reviews of the OVTL plan, in the
project's own words. Rows R1 to R13 come from the first review of the plan,
rows F1 to F5 from a later review of the variant that settles the plates in
equalise and of the CRTL Liberty, and rows S1 to S3 from a second review that
read the plan and the specification without simulating. Rows P1 to P4 come
from probes of the landed CRTL cells, and rows V1 to V6 from the review of the
sense-amplifier change that answers them, and row H1 from a probe of the
published holds. Each row names the failing case, its
severity, the fix, and the test or run that covers it.
Where that test belongs to a later part of the build order, the row names
the part, and ``signoff/pending`` holds a row for it until it exists. S1 and
S2 concern parts that are not built yet, so neither has been simulated here.
Each holds for the plan as written, by the arithmetic in its row, and its
fix is now part of the plan.

The parts are numbered as in the build order: 1 the rule table, row template
and first cells, 2 the static cells and characteriser, 3 CRTL MAJ3, 4 CRTL
CG4, 5 the block, 6 the studies and AND4.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - CI runs over its 60 minutes on two cores once characterisation,
       studies, place and route and sign-off are counted at their measured
       run times.
     - fatal
     - A CPU budget per stage, scalar constraints and small tables for CRTL
       cells, windows of one equalise and one evaluate phase, one process
       pool.
     - ``.ci/run`` prints the time of each stage, and is run once pinned to
       two cores (part 1, repeated in every part). With the CRTL Liberty
       and the datasheets the run of commit 06fd344 took 82 minutes, most
       of it in ``signoff``'s arcs check of the CRTL cells, which took
       42 minutes alone on two cores at commit fd5402d, and
       ``signoff/pending`` holds it open.
   * - R2
     - Tap cells at most 40 um apart (LU.a, LU.b) cannot flank a CG4 about
       120 um wide, so detailed placement fails.
     - fatal
     - Every cell carries ptap1 and ntap1 strips under its rails.
       ``ovtl_tap`` is a wider tie cell.
     - ``signoff`` drc and abutment on every cell, with the kit's LU rules
       (part 1); the two-row placement of CG4 and static cells (part 5).
   * - R3
     - A bench that repeats one pattern cannot see a sense amplifier that
       never resolved, so the enable rate has no real upper bound.
     - serious
     - Sequences in which Q changes every cycle, each cycle judged at the end
       of E high.
     - Benches ``function_maj3`` and ``function_cg4`` (rows
       ``maj3_function`` and ``cg4_function``) drive sequences in which Q
       changes in every main cycle and judge every cycle, and
       ``tests/test_crtl_benches.py`` rejects a sequence whose expected Q
       does not change. The constraint searches of ``ovtl.char_crtl`` drive
       the toggling worst-case sequence, ``tests/test_constraints.py``
       rejects a timed cycle whose expected Q does not change, and the rows
       ``maj3_short_low`` and ``cg4_short_low`` hold that E low at 70% of
       the Liberty pulse width fails, at tt and ss, for the cell with the
       offset that the width's search carried. The rate search comes in
       part 6.
   * - R4
     - A rate search without a bracket check converges on its low end even
       when every run fails.
     - serious
     - Both ends simulated first, an error unless the low end passes and the
       high end fails, an ngspice error is an error.
     - ``tests/test_constraints.py`` for the constraint searches, with stub
       simulators that pass everywhere, fail everywhere or raise, and a
       stale Q judged a fail. The rate search and its tests come in part 6.
   * - R5
     - An input pair of 1 by 0.45 um has an offset sigma of 14.8 mV against
       a CG4 margin of 47 mV at ss, so about one CG4 in a thousand decides
       wrongly.
     - serious
     - Offset sigma at most one sixth of the margin, an input pair of at
       least 1.5 um2 per device as a common centroid.
     - Benches ``offset_maj3`` and ``offset_cg4`` over 30 mismatch samples at
       ss, specification rows ``maj3_yield``, ``cg4_yield`` and
       ``cg4_offset``. The planted patch that narrows CG4's pair to 1 um is not
       built, and ``signoff/pending`` lists it.
   * - R6
     - With the tail switched by E, a threshold plate 25 ps late flips the
       CG4 worst case at ss.
     - serious
     - Tail and precharge release on the delayed sense enable, after the
       slowest plate has settled at ss.
     - Bench ``skew_cg4`` and the project's specification row
       ``cg4_skew`` at ss. The ff corner comes with the block (part 5).
   * - R7
     - The swapped-weight fault escapes a bench on the worst-case pair and
       one whose expected values come from extraction.
     - serious
     - A CG4 function bench over all 256 vectors, expected values from the
       nominal weights, and two ``[[fault]]`` entries for the patch.
     - Bench ``function_cg4`` over all 256 vectors on ``$SIGNOFF_NETLIST``
       (row ``cg4_function``), the faults ``swapped_weight_lvs`` and
       ``swapped_weight_bench`` of ``signoff``'s faults check, and the pytest
       case that every swap of unequal weights changes an expected vector.
   * - R8
     - Metal5 keep-outs of half the minimum space leave wide islands 0.21 um
       apart across abutment, which breaks M5.e.
     - serious
     - Metal5 keeps 0.12 um from every cell edge, islands 0.24 um apart, rule
       entries named as the deck reports them.
     - The rule-table test rejects a wrong rule name, ``tests/test_capacitors.py``
       rejects an island space below M5.e, and ``signoff`` abutment puts MAJ3
       against itself and every static cell in every flip.
   * - R9
     - Half of a minimum unit capacitor breaks MIM.a and MIM.f.
     - minor
     - A unit is two equal MIM squares of at least 1.145 um, and the half
       unit is one square.
     - ``tests/test_capacitors.py`` rejects a square under MIM.a or MIM.f,
       and ``signoff`` drc passes MAJ3 with its 1.5 um squares.
   * - R10
     - The kit platform's Metal2 tracks have a 0.42 um pitch, so most pins on
       the 0.48 um site sit between tracks.
     - minor
     - The block's platform copy writes the project's tracks, 0.48 um
       vertical on the site centres and 0.42 um horizontal.
     - The layout generator refuses a pin that takes no Via1 on a vertical
       track (part 1); pin access and the routed block (part 5).
   * - R11
     - With t = (T - 1/2)/n VDD, fan-in 2 puts t at 0.25 or 0.75 VDD, where
       M5 runs at a twentieth of the bias of the other points.
     - minor
     - Model points at t = 0.45 VDD, and bias units in cells whose t would
       leave 0.4 to 0.6 VDD.
     - A regression check on t for every model point and cell (part 6).
   * - R12
     - With t = T/n VDD an input sum of T puts phi on t, and the gate cannot
       decide.
     - fatal
     - t = (T - 1/2)/n VDD, so the nearest sums lie delta/2 either side.
     - ``ovtl.study.worstcase`` finds the patterns on each side of t, bench
       ``function_maj3`` resolves them at tt and ss, and bench ``offset_maj3``
       in each of 30 mismatch samples at ss (row ``maj3_yield``).
   * - R13
     - A reset with the inputs static stores the input charge, so phi
       restarts at 0 V in every evaluate.
     - fatal
     - Plate drivers hold the plates at VSS during equalise and drive them
       after E rises.
     - Benches ``function_maj3`` and ``function_cg4`` hold results of 0 and
       of 1 over repeated cycles and judge Q and QB at the end of every E low
       and E high.
   * - F1
     - In the variant that settles the plates in equalise, phi and t float
       while E is low, and the mismatch of their reset leakage moves phi - t
       by about 19 mV per ms at ss and 125 C.
     - serious
     - The variant is not adopted. The resets stay on through all of E low,
       and the plates move after E rises.
     - Benches ``function_maj3`` and ``function_cg4`` hold E low for 1 us
       in one cycle and E high for 1 us in another, at each corner and again
       at 125 C.
   * - F2
     - In the same variant, a simulation that starts from its DC point with
       E low meets t at 0 V, and Q goes high on the first evaluate.
     - serious
     - The variant is not adopted. With E low at DC the resets are on and
       every plate is at VSS.
     - Benches ``function_maj3`` and ``function_cg4`` start each run from
       the DC point with E low and judge from its first rising edge of E.
   * - F3
     - Setup, hold and pulse widths taken where the cell is safe, at 5% of
       delta/2, leave it working 30% short of them, so ``signoff``'s arcs
       check cannot pass.
     - serious
     - Constraints at the failure contour, a wrong Q or a 10% push-out of E
       to Q, by a bracketed bisection with each pin's deciding pattern.
     - ``signoff``'s arcs check on MAJ3 and CG4 at tt and ss, on the
       constraints of ``ovtl.char_crtl`` (``doc/characterisation.rst``).
   * - F4
     - The carry-generate comparison on E to Q alone credits CG4 with the
       settling of its plates, which the static gate's delay includes.
     - minor
     - ``compare_cg4`` prints the input-to-valid-Q time beside E to Q, and
       the static gate is timed from its input edge.
     - Bench ``compare_cg4`` at tt and ss, whose CDL run checks each figure
       kind once, and ``tests/test_compare_cg4.py``, which checks its tt
       figures of commit 7720fd3 against the committed tt Liberty file's setup
       of B3 plus E to Q (``doc/studies.rst``).
   * - F5
     - A constraint that carries a five-sigma offset margin need not fail
       30% short of itself, as ``signoff``'s arcs check expects.
     - serious
     - Such a constraint is named in ``[models] differs`` with its reason,
       and a bench shows the nominal cell failing at its nominal contour and
       the offset cell working at the published value.
     - Setup is named in ``[models] differs``: in the first arcs run the
       nominal CG4 with signoff's 50 ps data edge worked 75 ps (tt) and
       121 ps (ss) past the published setup of ten of its pin edges, which
       carry the offset and a 0.4 ns data edge. Benches ``contour_maj3`` and
       ``contour_cg4`` show at tt and ss the nominal cell failing one step
       past its own setup contour and the cell with the offset working at
       the largest published setup (rows ``*_setup_contour`` and
       ``*_setup_margin``). Hold is held by the arcs check. ``signoff`` does
       not simulate pulse widths, and the rows ``*_short_low`` and
       ``*_short_high`` hold each width for the cell with the search's
       offset.
   * - S1
     - CG4 cells in vertically adjacent rows face each other on TopMetal1 at
       1.64 um for about 57 um, about 2 fF against about 137 fF on phi. With
       the neighbours' inputs all low, the victim's phi falls about 44 mV
       against t at ss, nearly the whole 47 mV margin.
     - serious
     - The block keeps CRTL arrays out of vertically adjacent rows, or puts a
       VSS TopMetal1 shield between them.
     - An extracted three-row CG4 stack at ss with the neighbours all low and
       all high (part 5).
   * - S2
     - Setup, hold, pulse-width and rate searches bisect on a nominal netlist
       to the point where an amplifier without offset only just resolves, so
       about half of real cells fail at the published limits.
     - serious
     - Every such search runs with an adverse input offset of five sigma in
       each direction, and also requires the E to Q delay within 10% of its
       value with relaxed timing.
     - The constraint searches of ``ovtl.char_crtl``, with five sigma of the
       offset bench's figure against the deciding pattern in each direction
       (``doc/characterisation.rst``). At ss the static margin of CG4's
       worst patterns is smaller than five sigma, and ``signoff/pending``
       lists the constraints that carry less. The rate search comes in
       part 6.
   * - S3
     - The benches judge Q only at the end of E high and change Q every
       cycle, so a latch disturbed during equalise, or a pulse on Q when the
       result repeats, passes.
     - serious
     - Q and QB are also judged at the end of every E low, the sequences add
       cycles that repeat 0 and repeat 1, and any excursion beyond 10% of the
       rails fails.
     - Benches ``function_maj3`` and ``function_cg4``, which judge Q and QB
       at the end of every E high and E low, between the two, and through
       the E high of a repeated result (``doc/function_benches.rst``).
   * - P1
     - X1 and X2 are not reset, so the sense amplifier carries the last
       decision into the next. On the extracted CG4 of commit 5ef0038 at tt,
       X1 stood 0.57 V above X2 when E rose after a cycle with Q low, and
       with the 1.06 fF coupling of phi to X2 moved to VSS the Q-rising worst
       case came out wrong as the second decision after a DC start.
     - serious
     - X1 and X2 are precharged to VDD with S1 and S2, and the memory rows
       hold the memory within 5 mV and the decisions independent of each
       coupling of phi or t to the inner nodes.
     - Benches ``memory_maj3`` and ``memory_cg4``, locked rows
       ``maj3_memory``, ``cg4_memory``, ``maj3_decoupled`` and
       ``cg4_decoupled``. First run on the cells of commit 5ef0038, at commit
       8c220bb: CG4 gave a memory of 24.4 mV at tt and 7.0 mV at ss, and
       ``decoupled_correct`` of 0 at both corners, failing in the copy with
       phi's 1.06 fF coupling to X2 moved to VSS, where Q ended at 0 V on the
       Q-rising worst case after a first cycle with Q low. MAJ3 gave 1.0 and
       0.4 mV and passed.
   * - P2
     - The sense enable ran between S1 and S2 and coupled 6.4 and 6.0 fF into
       them, and S1 coupled 5.5 fF to S2, so the resolution took 473 ps at
       tt against 247 ps on the schematic.
     - serious
     - The pairs of the sense amplifier run as matched pairs beside supply
       runs, with no enable net beside them. The targets are S1 to S2 within
       1 fF and each sense node's wiring within 10 fF.
     - ``tests/test_crtl_layout.py`` checks on both cells that every pair net
       has a supply run beside it over its whole run and no enable net beside,
       over or under it. The wiring of both cells is in ``doc/crtl.rst``
       (``python -m benches.wiring``). The sense enable now couples 0.44 to
       0.70 fF to a sense node. S1 to S2 (1.6 and 3.0 fF) and the wiring of
       the sense nodes (10.0 to 14.9 fF) miss their targets and are open in
       ``signoff/pending``.
   * - P3
     - OpenROAD stopped at pin access for MAJ3's E and CG4's A2, B2, A3, B3
       and E, whose Metal1 pads lie under Metal2 rectangles that the LEF
       declares as obstructions.
     - serious
     - Every pin gets an access point that the router can use, and the OBS
       drawing of the CRTL cells is chosen for routing time.
     - ``tests/test_pin_access.py`` on one row of every cell in N and FN,
       which fails on the LEF of commit 5ef0038 kept in
       ``tests/cases/pin_access``, and the routing probe
       ``benches.probe_route`` for the OBS drawing (``doc/crtl.rst``).
   * - P4
     - A random fault draw cut ``sense_stages`` from 4 to 2 in both views of
       MAJ3 and CG4, so that the sense enable came 114 and 130 ps before the
       slowest plate at ss, and every check that ran passed.
     - serious
     - The settle benches join ``signoff run`` with rows that hold the sense
       enable after the slowest plate at ss, and the survivor becomes a
       planted fault.
     - Benches ``settle_maj3`` and ``settle_cg4``, locked rows
       ``maj3_settle`` and ``cg4_settle``, and the fault ``sense_stages``,
       which fails ``cg4_settle`` with the sense enable 211.0 ps before the
       threshold plate at ss.
   * - V1
     - A memory row on the signed difference passes the landed CG4, whose
       trims after a previous Q of 1 and of 0 were 52.6 and 77.1 mV at tt in
       ``memory_cg4`` at commit 8c220bb on the cells of commit 5ef0038, a
       signed difference of -24.4 mV.
     - serious
     - The row is on the absolute difference.
     - ``tests/test_memory.py`` judges memories of +5.1 and -5.1 mV against
       the locked limit, and both fail.
   * - V2
     - The precharge alone left a memory of 10.3 mV at ss with 1.5 ns of E
       low, because the losing sense node and phi - t had not recovered.
     - serious
     - The sense enable ends in a NOR with EB, so that the precharge, the
       equaliser and the tail start two stages after E falls, and CG4's
       resets of phi and t are 2 um. No tail reset is needed.
     - ``memory_cg4`` at the 1.5 ns E low of CG4's benches: 3.3 mV at tt and
       2.1 mV at ss. ``memory_maj3`` at MAJ3's 4 ns: 3.5 and 2.3 mV. From
       commit 7720fd3 both benches take E low from the Liberty file of their
       corner. At the widths of the Liberty files of commit f453139, CG4
       gives 2.1 mV at tt (0.85 ns) and 20.9 mV at ss (0.55 ns), and MAJ3's
       trims do not bracket the decision at tt (0.40 ns) or ss (0.70 ns)
       (``doc/crtl.rst``). The three misses are open in
       ``signoff/pending``.
   * - V3
     - A trim cross-check on the nominal netlist, whose DC offset is zero,
       cannot catch a factor of 2 or a swapped sign.
     - serious
     - The cross-check runs at one fixed mismatch sample whose DC offset
       exceeds 5 mV, at one corner per cell, on what mismatch adds.
     - ``python -m benches.offset_cg4 --corner ss --seed 19 --cross-check``,
       12.77 mV by the sweep against 13.18 mV by the trim, and the same of
       MAJ3 with seed 3, 21.45 against 20.69 mV (``doc/crtl.rst``), and the
       offset bench's tests.
   * - V4
     - A resolution limit of 1.25 times the schematic fails even with the
       couplings of P2 removed, because 18 fF of wiring per sense node
       remains.
     - serious
     - A wiring bound of 10 fF per sense node, and a target of 1.35 times the
       schematic's resolution at an equal phi - t at the sense enable.
     - ``python -m benches.resolution`` (``doc/crtl.rst``): CG4's extracted
       resolution is 1.54 times the schematic's at tt and 1.62 at ss, MAJ3's
       1.94 and 2.12, so the target is open in ``signoff/pending``, with the
       wiring bound.
   * - V5
     - A build order that put AND4 before the routed block went against the
       requirements, which put the central cells and the routed block first.
     - serious
     - The block with the ff corner comes before AND4.
     - The build order of the architecture, and the part numbers of
       ``signoff/pending``.
   * - V6
     - The budget table mixed the stage time of one commit with bench times
       of another.
     - minor
     - The stage is measured again on two cores after each cut.
     - ``.ci/run`` on a clean clone of commit b8ff41a pinned to two cores
       took 1521 s, of which 1349 s in ``signoff run``, against 2886 s and
       2593 s for commit 5ef0038 in the issue's run (the README's stage
       table).
   * - H1
     - Data moving at the published hold reached phi before the sense
       amplifier regenerated.
     - serious
     - A sampler on each data pin, shut as E rises, and hold tables over
       both transitions with all pins moving.
     - Rows ``maj3_hold`` and ``cg4_hold``.
   * - H2
     - At the least E high into 40 fF, the keeper alone finished an
       output's edge.
     - serious
     - E high searched at 40 fF, holding delays and slews to 5% or 2 ps.
     - Rows ``maj3_short_pulses`` and ``cg4_short_pulses``.
   * - H3
     - OpenSTA placed E at CG4's pin up to 40 ps early, from E's charge
       over the supply.
     - serious
     - E's capacitance matched with INVX4 at the data low and high, given
       as ranges.
     - Rows ``maj3_driven_hold`` and ``cg4_driven_hold``.
