import collections
import dataclasses
import itertools
import re
from pathlib import Path

import numpy as np
import pytest

from benches import crtl as bench
from benches import function_cg4, function_maj3, offset, offset_cg4, offset_maj3, skew_cg4
from ovtl import cells, crtl, spice
from ovtl.study import worstcase

MAJ3 = {"A": 1, "B": 1, "C": 1}
BELOW = {"A": 0, "B": 0, "C": 1}
ABOVE = {"A": 1, "B": 1, "C": 0}
ZEROS = dict.fromkeys(MAJ3, 0)
ONES = dict.fromkeys(MAJ3, 1)
VDD = 3.3

NETLIST = """\
* ovtl_crtl_maj3, written for the tests in the form that Magic writes
.subckt ovtl_crtl_maj3 A B C E Q QB VDD VSS
X0 x1 phi tail VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X1 x2 th tail VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u
+ w=1u l=0.45u pre_layout=0
X2 s1 s2 x1 VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X3 s2 s1 x2 VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X4 tail se VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X5 phi pa cap_cmim l=1.5u w=1.5u m=2
X6 phi pb cap_cmim l=1.5u w=1.5u m=2
X7 phi pc cap_cmim l=1.5u w=1.5u m=2
X10 phi pu cap_cmim l=1.5u w=1.5u m=2
X8 th pt cap_cmim l=1.5u w=1.5u m=5
X9 th VSS cap_cmim l=1.5u w=1.5u m=3
Cw0 phi VSS 1e-15
Cw1 th VSS 1e-15
.ends ovtl_crtl_maj3
"""


CG4 = {"A0": 1, "B0": 1, "A1": 2, "B1": 2, "A2": 4, "B2": 4, "A3": 8, "B3": 8}
CG4_BELOW = {"A0": 1, "B0": 0, "A1": 1, "B1": 0, "A2": 1, "B2": 0, "A3": 1, "B3": 0}
CG4_ABOVE = {"A0": 0, "B0": 0, "A1": 0, "B1": 0, "A2": 0, "B2": 0, "A3": 1, "B3": 1}
CG4_NETLIST = Path(__file__).parent / "cases" / "crtl" / "ovtl_crtl_cg4.spice"

CELLS = {
    "maj3": (MAJ3, 2, BELOW, ABOVE, function_maj3.PLAN),
    "cg4": (CG4, 16, CG4_BELOW, CG4_ABOVE, function_cg4.PLAN),
}


def maj3_sequence():
    return bench.sequence(MAJ3, 2, BELOW, ABOVE)


def cell_sequence(cell):
    weights, threshold, below, above, plan = CELLS[cell]
    return bench.sequence(weights, threshold, below, above, plan.phases, plan.runs)


def cell_check(cell, runs, phases=None):
    weights, threshold, below, above, plan = CELLS[cell]
    bench.check(runs, weights, threshold, below, above, phases or plan.phases)


def vector_sum(weights, vector):
    return sum(weights[pin] * vector[pin] for pin in weights)


# sequence

@pytest.mark.parametrize("cell", CELLS)
def test_q_changes_in_every_main_cycle_over_every_vector(cell):
    weights, threshold, below, above, _ = CELLS[cell]
    ones, zeros = dict.fromkeys(weights, 1), dict.fromkeys(weights, 0)
    followed = set()
    for run in cell_sequence(cell):
        main = [cycle for cycle in run if cycle.part == "main"]
        assert all(after.q != before.q for before, after in zip(main, main[1:]))
        followed |= {tuple(after.vector.values()) for before, after in zip(main, main[1:])}

        # the worst-case patterns after all ones and all zeros, each run from an extreme
        for before, after in zip(main, main[1:]):
            if after.vector == below:
                assert before.vector == ones
            if after.vector == above:
                assert before.vector == zeros
        assert run[0].vector in (zeros, ones)
    assert followed == set(itertools.product((0, 1), repeat=len(weights)))


def test_cg4_splits_its_main_cycles_into_two_runs_with_few_fillers():
    runs = cell_sequence("cg4")
    main = [[cycle for cycle in run if cycle.part == "main"] for run in runs]
    assert [len(cycles) for cycles in main] == [137, 137, 0]

    # 136 vectors of Q = 0 against 120 of Q = 1 take 16 more cycles of all inputs high, the worst-case pair leads
    # with one more of all inputs low, and the second run starts with all inputs low before a vector of Q = 1
    counts = collections.Counter(tuple(cycle.vector.values()) for cycles in main for cycle in cycles)
    assert sum(counts.values()) == 256 + 18
    assert counts[(1,) * 8] == 17 and counts[(0,) * 8] == 3
    assert main[1][0].vector == dict.fromkeys(CG4, 0) and main[1][1].q == 1

    # the nearest vectors of Q = 0 follow the farthest of Q = 1
    first = main[0][5:11]
    assert [vector_sum(CG4, cycle.vector) for cycle in first] == [30, 15, 30, 15, 30, 15]


@pytest.mark.parametrize("cell", CELLS)
def test_the_sequence_repeats_both_results_and_holds_e_for_1_us(cell):
    weights, threshold, *_ = CELLS[cell]
    runs = cell_sequence(cell)
    pairs = [pair for run in runs for pair in zip(run, run[1:])]
    held = {after.q for before, after in pairs
            if after.part == "repeat" and after.q == before.q and after.vector == before.vector}
    assert held == {0, 1}
    assert any(cycle.low_ns == 1000 and cycle.q != before.q for before, cycle in pairs)
    assert any(cycle.high_ns == 1000 and after.q != cycle.q for cycle, after in pairs)
    assert all(cycle.q == int(vector_sum(weights, cycle.vector) >= threshold) for run in runs for cycle in run)


def test_cg4_takes_its_own_cycle_and_maj3_the_long_one():
    cg4 = [cycle for run in cell_sequence("cg4") for cycle in run if cycle.part == "main"]
    assert {(cycle.low_ns, cycle.high_ns) for cycle in cg4} == {(1.5, 2.5)}
    maj3 = [cycle for run in maj3_sequence() for cycle in run if cycle.part == "main"]
    assert {(cycle.low_ns, cycle.high_ns) for cycle in maj3} == {(4.0, 4.0)}


def test_a_sequence_whose_q_never_changes_is_refused():
    # a threshold above the weight sum leaves Q at 0 for every vector
    with pytest.raises(bench.BenchError, match="gives Q = 0"):
        bench.sequence(MAJ3, 4, BELOW, ABOVE)
    steady = [[bench.Cycle(BELOW, 0, "main")] * 8, *maj3_sequence()[1:]]
    with pytest.raises(bench.BenchError, match="does not change"):
        cell_check("maj3", steady)


@pytest.mark.parametrize("drop, message", [
    (lambda cycle: cycle.part == "repeat", "repeat 0 and cycles that repeat 1"),
    (lambda cycle: cycle.low_ns >= 1000, "holds E low"),
    (lambda cycle: cycle.high_ns >= 1000, "holds E high"),
])
@pytest.mark.parametrize("cell", CELLS)
def test_a_sequence_without_repeats_or_long_phases_is_refused(cell, drop, message):
    runs = [[cycle for cycle in run if not drop(cycle)] for run in cell_sequence(cell)]
    with pytest.raises(bench.BenchError, match=message):
        cell_check(cell, runs)


def test_a_vector_left_out_is_refused():
    runs = cell_sequence("cg4")

    # the last two main cycles of the second run, a vector of each result
    runs[1] = runs[1][:-2]
    with pytest.raises(bench.BenchError, match="never drives"):
        cell_check("cg4", runs)


def test_a_vector_that_only_starts_a_run_is_refused():
    runs = cell_sequence("cg4")
    first = runs[1][1]
    runs[1] = runs[1][1:]
    assert not any(cycle.vector == first.vector for run in (runs[0], runs[1][1:]) for cycle in run)
    with pytest.raises(bench.BenchError, match="never drives"):
        cell_check("cg4", runs)


@pytest.mark.parametrize("pattern", ["below", "above"])
def test_a_worst_case_pattern_after_another_vector_is_refused(pattern):
    runs = cell_sequence("cg4")
    target = CG4_BELOW if pattern == "below" else CG4_ABOVE
    index = next(index for index, cycle in enumerate(runs[0]) if cycle.vector == target)

    # a vector of the same result as the extreme it replaces
    other = dict.fromkeys(CG4, 1) | {"A0": 0} if pattern == "below" else dict.fromkeys(CG4, 0) | {"A0": 1}
    runs[0][index - 1] = dataclasses.replace(runs[0][index - 1], vector=other)
    with pytest.raises(bench.BenchError, match=f"does not follow all inputs {'high' if pattern == 'below' else 'low'}"):
        cell_check("cg4", runs)


def test_a_worst_case_pattern_on_the_wrong_side_is_refused():
    with pytest.raises(bench.BenchError, match="worst-case pattern above t"):
        bench.sequence(CG4, 16, CG4_BELOW, CG4_BELOW, function_cg4.PLAN.phases, 2)


def test_an_expected_q_that_the_weights_do_not_give_is_refused():
    runs = maj3_sequence()
    runs[0][3] = dataclasses.replace(runs[0][3], q=1 - runs[0][3].q)
    with pytest.raises(bench.BenchError, match="but the weights give"):
        cell_check("maj3", runs)


@pytest.mark.parametrize("vector", [
    {pin: bit for pin, bit in CG4_ABOVE.items() if pin != "B3"},
    CG4_ABOVE | {"C": 1},
    CG4_ABOVE | {"B3": 2},
    CG4_ABOVE | {"B3": "1"},
])
def test_a_garbled_vector_is_refused(vector):
    runs = cell_sequence("cg4")
    runs[0][1] = dataclasses.replace(runs[0][1], vector=vector)
    with pytest.raises(bench.BenchError, match="is not a vector of 0 and 1"):
        cell_check("cg4", runs)


def test_a_run_of_one_cycle_is_refused():
    runs = cell_sequence("cg4")
    with pytest.raises(bench.BenchError, match="two cycles or more"):
        cell_check("cg4", [*runs, runs[0][:1]])
    with pytest.raises(bench.BenchError, match="two cycles or more"):
        cell_check("cg4", [])


@pytest.mark.parametrize("switch, low, fails", [
    (0.65, 2.0, False),
    (0.55, 2.0, True),
    (1.35, 2.0, False),
    (1.45, 2.0, True),
])
def test_inputs_too_near_an_e_edge_are_refused(switch, low, fails):
    phases = bench.Phases(low, 2.2, switch)
    runs = [[dataclasses.replace(cycle, low_ns=max(cycle.low_ns, low)) for cycle in run] for run in cell_sequence("cg4")]
    if fails:
        with pytest.raises(bench.BenchError, match="within 0.5 ns of an E edge"):
            cell_check("cg4", runs, phases)
    else:
        cell_check("cg4", runs, phases)


@pytest.mark.parametrize("field, value", [("low_ns", 1.4), ("high_ns", 2.4)])
def test_a_cycle_shorter_than_the_plan_is_refused(field, value):
    runs = cell_sequence("cg4")
    runs[0][7] = dataclasses.replace(runs[0][7], **{field: value})
    with pytest.raises(bench.BenchError, match="run 1, cycle 8 is shorter"):
        cell_check("cg4", runs)


@pytest.mark.parametrize("cell", CELLS)
def test_inputs_move_only_while_e_is_low(cell):
    phases = CELLS[cell][4].phases
    for cycles in cell_sequence(cell):
        timings, stop = bench.timeline(cycles, phases.low_ns)
        lines = bench.sources(cycles, timings, VDD, switch_ns=phases.switch_ns)
        edges = [(timing.rise, timing.rise + bench.EDGE_NS, timing.fall, timing.fall + bench.EDGE_NS)
                 for timing in timings]
        for line in lines[1:]:
            times = [float(word.rstrip("n")) for word in line.split("(")[1].rstrip(")").split()[0::2]]
            for time in times[1:]:
                low = [fall_end for _, _, _, fall_end in edges if fall_end <= time]
                rise = [rise for rise, _, _, _ in edges if rise > time]
                assert low and rise and time - low[-1] >= 0.5 - 1e-9 and rise[0] - time >= 0.5 - 1e-9
        assert stop == timings[-1].settle == timings[-1].fall + phases.low_ns


# the expected values against a swapped weight (design review R7)

def test_every_swap_of_two_unequal_cg4_weights_changes_an_expected_vector():
    parameters = cells.load("ovtl_crtl_cg4")
    weights, threshold = crtl.weights(parameters), crtl.threshold(parameters)
    assert weights == CG4 and threshold == 16
    truth = worstcase.truth(weights, threshold)
    swaps = 0
    for first, second in itertools.combinations(weights, 2):
        swapped = weights | {first: weights[second], second: weights[first]}
        changed = sum(a != b for a, b in zip(truth, worstcase.truth(swapped, threshold)))
        if weights[first] == weights[second]:
            assert changed == 0
        else:
            assert changed, f"swapping {first} and {second} changes no expected value"
            swaps += 1
    assert swaps == 24


def test_the_planted_swap_escapes_the_worst_case_pair_of_the_layout():
    # A0 = 1 and A3 = 0 move the sum from 9 to 15 across T, and A0 = 0 and A3 = 1 from 16 to 22, for 28 settings
    # each of the other six inputs
    swapped = CG4 | {"A0": 8, "A3": 1}
    truth, faulty = worstcase.truth(CG4, 16), worstcase.truth(swapped, 16)
    assert sum(a != b for a, b in zip(truth, faulty)) == 56

    # the pair that signoff extract gave for the layout of commit 4e044e6, at tt and ss
    below = {"A0": 0, "B0": 1, "A1": 0, "B1": 1, "A2": 0, "B2": 1, "A3": 1, "B3": 0}
    above = {"A0": 0, "B0": 0, "A1": 0, "B1": 0, "A2": 1, "B2": 1, "A3": 0, "B3": 1}
    for vector in (below, above):
        assert bench.function(swapped, 16, vector) == bench.function(CG4, 16, vector)


# judge

def waves(cycles, timings, stale=None, glitch=None, wrong_qb=None, delay=1.0):
    """Q and QB settling delay ns after each E rise, with faults planted in the given cycles."""
    level = 1 - cycles[0].q
    points = [(0.0, level, 1 - level)]
    for index, (cycle, timing) in enumerate(zip(cycles, timings)):
        at = timing.rise + delay
        new = level if index == stale else cycle.q
        inverse = new if index == wrong_qb else 1 - new
        if (new, inverse) != points[-1][1:]:
            points += [(at, *points[-1][1:]), (at + 0.1, new, inverse)]
        level = new
        if index == glitch:
            at = (timing.fall + timing.settle) / 2 if cycle.part != "repeat" else timing.rise + delay
            points += [(at, *points[-1][1:]), (at + 0.1, 0.5, 0.5), (at + 0.2, *points[-1][1:])]
    points.append((timings[-1].settle + 1, *points[-1][1:]))
    time, q, qb = (np.array(column) for column in zip(*points))
    return bench.Waves(time * 1e-9, q * VDD, qb * VDD)


def maj3_cycles():
    """MAJ3's runs one after another, which the judge takes as one run."""
    return [cycle for run in maj3_sequence() for cycle in run]


def faulted(**planted):
    cycles = maj3_cycles()
    timings, _ = bench.timeline(cycles)
    return [index for index, _ in bench.judge(cycles, timings, waves(cycles, timings, **planted), VDD)]


def test_a_cell_that_follows_the_sequence_passes():
    assert faulted() == []


def test_a_stale_q_is_an_error():
    assert faulted(stale=5) == [5]


def test_an_excursion_between_the_judging_points_is_an_error():
    assert faulted(glitch=8) == [8]


def test_an_excursion_in_the_e_high_of_a_repeated_result_is_an_error():
    cycles = maj3_cycles()
    repeat = next(index for index, cycle in enumerate(cycles)
                  if cycle.part == "repeat" and cycle.q == cycles[index - 1].q)
    assert faulted(glitch=repeat) == [repeat]


def test_a_wrong_qb_is_an_error():
    assert faulted(wrong_qb=6) == [6]


def test_a_q_that_never_resolves_fails_every_cycle():
    cycles = maj3_cycles()
    timings, _ = bench.timeline(cycles)
    time = np.array([0.0, timings[-1].settle * 1e-9])
    middle = np.full(2, VDD / 2)
    assert len(bench.judge(cycles, timings, bench.Waves(time, middle, middle), VDD)) == len(cycles)


def test_waves_that_end_early_fail():
    cycles = maj3_cycles()
    timings, _ = bench.timeline(cycles)
    early = waves(cycles, timings)
    cut = early.time < timings[-1].settle * 1e-9 - 1e-9
    with pytest.raises(bench.BenchError, match="before the last judging point"):
        bench.judge(cycles, timings, bench.Waves(early.time[cut], early.q[cut], early.qb[cut]), VDD)


@pytest.mark.parametrize("start, stop, rising, expected", [
    (0.0, 4.0, True, 1.5),
    (0.0, 4.0, False, 3.375),
    (1.6, 4.0, True, None),
    (0.0, 1.4, True, None),
    (1.2, 1.8, True, 1.5),
    (2.0, 4.0, False, 3.375),
])
def test_a_crossing_is_the_first_in_its_direction_within_the_window(start, stop, rising, expected):
    times = np.array([0.0, 1.0, 2.0, 3.0, 3.5, 4.0])
    values = np.array([0.0, 0.0, 3.0, 3.0, 1.0, 1.0])
    found = bench.crossing(times, values, 1.5, start, stop, rising)
    assert found == pytest.approx(expected) if expected is not None else found is None


# reading waves

GOOD = " time v(q) v(qb)\n 0.0e+00 0.0e+00 3.3e+00\n 1.0e-09 3.3e+00 0.0e+00\n"


def test_waves_are_read_by_column(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(GOOD)
    read = bench.read_waves(path)
    assert list(read.time) == [0.0, 1e-9] and list(read.q) == [0.0, 3.3] and list(read.qb) == [3.3, 0.0]


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    ("", "first line"),
    (" time v(qb) v(q)\n 0 0 0\n 1 0 0\n", "first line"),
    (GOOD + " 2.0e-09 3.3e+00\n", "unparsed"),
    (GOOD + " 2.0e-09 3.3e+00 0.0e+00 1.0\n", "unparsed"),
    (GOOD + " 2.0e-09 abc 0.0e+00\n", "unparsed"),
    (GOOD + " 2.0e-09 nan 0.0e+00\n", "unparsed"),
    (" time v(q) v(qb)\n 0 0 3.3\n", "fewer than two"),
    (GOOD + " 0.5e-09 3.3e+00 0.0e+00\n", "backwards"),
])
def test_missing_or_garbled_waves_fail(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.read_waves(path)


# the benches with ngspice replaced

@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """signoff's environment for one run at ss, with netlists written for the tests."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST + CG4_NETLIST.read_text())
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=3.0\n")
    for key, value in {"NETLIST": netlist, "HEADER": header, "DIR": tmp_path / "run", "VDD": "3.0", "TEMP": "125",
                       "SEED": ""}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    return tmp_path


def fake_ngspice(monkeypatch, logs, waves_text, written=("timed.txt", "waves.txt")):
    """spice.run that reads the given log text for each run name, and writes each written file that the deck asks
    for with the text that waves_text gives for the run number in the deck's title and the file's name."""

    def run(folder, deck, expected, name="deck", minutes=20):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        log = logs[name]
        (folder / f"{name}.log").write_text(log)
        for file in re.findall(r"^wrdata (\S+)", deck, re.M):
            if file in written:
                number = int(re.search(r", run (\d+)$", deck.splitlines()[0]).group(1))
                (folder / file).write_text(waves_text(number, file))
        return spice.parse(log, expected)

    monkeypatch.setattr(spice, "run", run)


def wrdata(cycles, last_low_ns, **planted):
    timings, _ = bench.timeline(cycles, last_low_ns)
    planted_waves = waves(cycles, timings, **planted)
    scale = 3.0 / VDD
    rows = [f" {time:.10e} {q * scale:.10e} {qb * scale:.10e}"
            for time, q, qb in zip(planted_waves.time, planted_waves.q, planted_waves.qb)]
    return "\n".join([" time v(q) v(qb)", *rows]) + "\n"


CAPACITANCE = "result charge_up -1.2e-14\nresult charge_down 1.2e-14\n"
LOG = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
GARBLED = GOOD.replace("3.3e+00 0.0e+00", "3.3e+00 garbled")


def function_run(signoff_run, monkeypatch, capsys, log=LOG, module=function_maj3, planted_run=1,
                 written=("timed.txt", "waves.txt"), garbled=(), **planted):
    """One run of a function bench on the hand-written netlists, with faults planted in one of its runs. The timed
    cycles get the waves of the whole run."""
    plan = module.PLAN
    setting = bench.Setting(plan.cell, plan.name)
    weights, threshold = crtl.weights(setting.parameters), crtl.threshold(setting.parameters)
    runs = bench.sequence(weights, threshold, *bench.patterns(setting), plan.phases, plan.runs)

    def waves_text(number, file):
        if file in garbled:
            return GARBLED
        return wrdata(runs[number - 1], plan.phases.low_ns, **(planted if number == planted_run else {}))

    fake_ngspice(monkeypatch, {"capacitance": CAPACITANCE, "function": log}, waves_text, written)
    monkeypatch.setattr("sys.argv", [plan.name])
    status = module.main()
    return status, capsys.readouterr()


@pytest.mark.parametrize("module, cycles", [(function_maj3, 19), (function_cg4, 284)])
def test_the_function_bench_prints_its_figures(signoff_run, monkeypatch, capsys, module, cycles):
    status, printed = function_run(signoff_run, monkeypatch, capsys, module=module)
    assert status == 0
    assert printed.out == (f"errors = 0\ncycles = {cycles}\nq_rise_ps = 1000.0\nq_fall_ps = 1000.0\n"
                           "input_ff = 4.0000\n")


@pytest.mark.parametrize("delay, given", [(2.4, True), (2.5, False)])
def test_a_q_that_misses_the_e_high_of_the_timed_cycle_has_no_delay(signoff_run, monkeypatch, capsys, delay, given):
    # Q passes half the supply 50 ps into its ramp, and E 50 ps into its own
    status, printed = function_run(signoff_run, monkeypatch, capsys, module=function_cg4, delay=delay)
    assert status == 0
    assert ("errors = 0\n" in printed.out) == given
    for edge, cycle in (("rise", 2), ("fall", 5)):
        assert (f"q_{edge}_ps = {delay * 1000:.1f}\n" in printed.out) == given
        assert (f"Q does not {edge} within the E high of run 1, cycle {cycle}" in printed.err) != given


@pytest.mark.parametrize("module, run, index", [
    (function_maj3, 1, 6),
    (function_maj3, 2, 7),
    (function_cg4, 1, 6),
    (function_cg4, 2, 6),
    (function_cg4, 3, 7),
])
def test_the_function_bench_counts_a_stale_cycle(signoff_run, monkeypatch, capsys, module, run, index):
    status, printed = function_run(signoff_run, monkeypatch, capsys, module=module, planted_run=run, stale=index)
    assert status == 0 and "errors = 1\n" in printed.out
    assert f"125 C, run {run}, cycle {index + 1} (" in printed.err


def test_the_cg4_bench_takes_its_expected_values_from_the_nominal_weights(signoff_run, monkeypatch, capsys):
    """A cell whose A0 and A3 trade weights, as the planted swapped_weight fault draws it, gives errors."""
    plan = function_cg4.PLAN
    runs = cell_sequence("cg4")
    swapped = CG4 | {"A0": 8, "A3": 1}

    def waves_text(number):
        cycles = [dataclasses.replace(cycle, q=bench.function(swapped, 16, cycle.vector)) for cycle in runs[number - 1]]
        return wrdata(cycles, plan.phases.low_ns)

    monkeypatch.setattr(bench, "patterns", lambda setting: (CG4_BELOW, CG4_ABOVE))
    fake_ngspice(monkeypatch, {"capacitance": CAPACITANCE, "function": LOG},
                 lambda number, file: waves_text(number))
    monkeypatch.setattr("sys.argv", [plan.name])
    status, printed = function_cg4.main(), capsys.readouterr()
    assert status == 0
    errors = int(re.search(r"^errors = (\d+)$", printed.out, re.M).group(1))
    assert errors >= sum(a != b for a, b in zip(worstcase.truth(CG4, 16), worstcase.truth(swapped, 16)))


def test_the_worst_case_pair_goes_to_the_farthest_beyond_t_in_a_netlist_with_a_swapped_weight(signoff_run):
    # A0 and A3 trade their capacitors, so that a vector of Q = 0 lands above t
    netlist = signoff_run / "cells.spice"
    text = netlist.read_text()
    text = text.replace("phi pa0 cap_cmim l=1.15u w=1.15u m=2", "phi pa0 cap_cmim l=1.15u w=1.15u m=16")
    text = text.replace("phi pa3 cap_cmim l=1.15u w=1.15u m=16", "phi pa3 cap_cmim l=1.15u w=1.15u m=2")
    netlist.write_text(text)
    below, above = bench.patterns(bench.Setting(function_cg4.PLAN.cell, function_cg4.PLAN.name))

    # drawn, A0 counts 8 and A3 counts 1, so a sum of 15 with A0 high and A3 low lies 7 units above t and a sum of
    # 16 with A3 high and A0 low 7 units below it
    assert vector_sum(CG4, below) == 15 and below["A0"] == 1 and below["A3"] == 0
    assert vector_sum(CG4, above) == 16 and above["A3"] == 1 and above["A0"] == 0


@pytest.mark.parametrize("change, message", [
    (("X9 phi pa3 cap_cmim", "X9 th pa3 cap_cmim"), "plate pa3 of input A3 has no capacitance to phi"),
    (("X9 phi pa3 cap_cmim l=1.15u", "X9 phi pa3 cap_cmim l=wide"), "unparsed MIM capacitor"),
    ((".subckt ovtl_crtl_cg4", ".subckt other_cg4"), "no subcircuit ovtl_crtl_cg4"),
])
def test_the_cg4_bench_fails_on_a_garbled_netlist(signoff_run, monkeypatch, capsys, change, message):
    netlist = signoff_run / "cells.spice"
    netlist.write_text(netlist.read_text().replace(*change))
    fake_ngspice(monkeypatch, {"capacitance": CAPACITANCE, "function": LOG}, lambda number, file: GOOD)
    monkeypatch.setattr("sys.argv", [function_cg4.PLAN.name])
    status, printed = function_cg4.main(), capsys.readouterr()
    assert status == 1 and printed.out == ""
    assert message in printed.err


def test_the_cg4_bench_fails_without_its_netlist(signoff_run, monkeypatch, capsys):
    (signoff_run / "cells.spice").unlink()
    monkeypatch.setattr("sys.argv", [function_cg4.PLAN.name])
    status, printed = function_cg4.main(), capsys.readouterr()
    assert status == 1 and printed.out == "" and "cells.spice" in printed.err


@pytest.mark.parametrize("cell", ["ovtl_crtl_maj3", "ovtl_crtl_cg4"])
def test_the_worst_case_pair_agrees_with_the_search_on_a_sound_netlist(signoff_run, cell):
    setting = bench.Setting(cell, "function")
    parameters = setting.parameters
    network = worstcase.extracted(setting.netlist, cell, parameters["phi_net"], parameters["threshold_net"],
                                  parameters["plates"], parameters["threshold_plate"], worstcase.bias_plates(parameters))
    found = worstcase.search(crtl.weights(parameters), crtl.threshold(parameters), network, setting.vdd)
    assert bench.patterns(setting) == (found["below"].vector, found["above"].vector)


@pytest.mark.parametrize("log, written, garbled", [
    (LOG + "doAnalyses: TRAN:  Timestep too small; time = 7.3e-07\n", ("timed.txt", "waves.txt"), ()),
    (LOG.replace("TEMP = 125", "TEMP = 27"), ("timed.txt", "waves.txt"), ()),
    (LOG, (), ()),
    (LOG, ("waves.txt",), ()),
    (LOG, ("timed.txt",), ()),
    (LOG, ("timed.txt", "waves.txt"), ("waves.txt",)),
    (LOG, ("timed.txt", "waves.txt"), ("timed.txt",)),
])
@pytest.mark.parametrize("module", [function_maj3, function_cg4])
def test_the_function_bench_fails_on_a_missing_or_garbled_result(signoff_run, monkeypatch, capsys, log, written,
                                                                 garbled, module):
    status, printed = function_run(signoff_run, monkeypatch, capsys, log=log, module=module, written=written,
                                   garbled=garbled)
    assert status == 1
    assert "errors" not in printed.out


OFFSET = """\
result q_below 0.0
result qb_below 3.0
result t_below 1.1
result q_above 3.0
result qb_above 0.0
result t_above 1.1
result common 1.1
result common_swept 1.1
result unbalance_low -5.0e-05
result unbalance_high 5.0e-05
result offset -0.0125
"""


def offset_run(monkeypatch, capsys, log):
    fake_ngspice(monkeypatch, {"offset": log}, None)
    monkeypatch.setattr("sys.argv", ["offset_maj3"])
    status = offset_maj3.main()
    return status, capsys.readouterr()


def test_the_offset_bench_prints_its_figures(signoff_run, monkeypatch, capsys):
    status, printed = offset_run(monkeypatch, capsys, OFFSET)
    assert status == 0
    assert printed.out == "correct = 1\noffset_mv = -12.500\n"
    probed = (signoff_run / "run" / "ovtl_crtl_maj3_probed.spice").read_text()
    assert "X0 x1 phi_gate tail VSS" in probed and "X1 x2 th_gate tail VSS" in probed
    deck = (signoff_run / "run" / "run" / "offset.sp").read_text().splitlines()
    assert "tran 0.002n 28.5013n 0 0.02n" in deck and "dc vdifference -0.102 0.1 0.002" in deck


def test_a_wrong_decision_is_not_correct(signoff_run, monkeypatch, capsys):
    status, printed = offset_run(monkeypatch, capsys, OFFSET.replace("result q_above 3.0", "result q_above 1.2"))
    assert status == 0 and "correct = 0\n" in printed.out


@pytest.mark.parametrize("log", [
    OFFSET.replace("result offset -0.0125\n", ""),
    OFFSET.replace("-0.0125", ""),
    OFFSET.replace("result common_swept 1.1", "result common_swept 0"),
    OFFSET.replace("result unbalance_low -5.0e-05\n", ""),
    OFFSET.replace("result unbalance_high 5.0e-05", "result unbalance_high 5.0e-05A"),
])
def test_the_offset_bench_fails_on_a_missing_or_garbled_result(signoff_run, monkeypatch, capsys, log):
    status, printed = offset_run(monkeypatch, capsys, log)
    assert status == 1 and printed.out == ""


def swept(low, high, found):
    return (OFFSET.replace("unbalance_low -5.0e-05", f"unbalance_low {low}")
            .replace("unbalance_high 5.0e-05", f"unbalance_high {high}").replace("offset -0.0125", f"offset {found}"))


@pytest.mark.parametrize("log, printed_offset", [
    pytest.param(swept("-1e-6", "9.9e-5", "-0.0995"), "-99.500", id="inside low"),
    pytest.param(swept("-9.9e-5", "1e-6", "0.0995"), "99.500", id="inside high"),
    pytest.param(swept("9.9e-5", "-1e-6", "0.0995"), "99.500", id="inside high, falling"),
    pytest.param(swept("1e-6", "9.9e-5", "-0.1005"), None, id="past low"),
    pytest.param(swept("-9.9e-5", "-1e-6", "0.1005"), None, id="past high"),
    pytest.param(swept("-1e-6", "9.9e-5", "-0.1005"), None, id="crossing past low"),
    pytest.param(swept("-9.9e-5", "1e-6", "0.1005"), None, id="crossing past high"),
    pytest.param(swept("-1e-6", "-9.9e-5", "-0.0125"), None, id="ends below zero"),
    pytest.param(swept("1e-6", "9.9e-5", "0.0125"), None, id="ends above zero"),
    pytest.param(swept("0", "9.9e-5", "-0.0995"), None, id="end at zero"),
])
def test_an_offset_outside_the_sweep_fails(signoff_run, monkeypatch, capsys, log, printed_offset):
    status, printed = offset_run(monkeypatch, capsys, log)
    if printed_offset:
        assert status == 0 and printed.out == f"correct = 1\noffset_mv = {printed_offset}\n"
    else:
        assert status == 1 and printed.out == "" and "does not bracket the offset" in printed.err


PAIR = Path(__file__).parent / "cases" / "crtl" / "balanced_pair.spice"


@pytest.mark.parametrize("shift, found", [(-0.0995, True), (0.0995, True), (-0.1005, False), (0.1005, False)])
def test_ngspice_finds_an_offset_just_inside_the_sweep_and_fails_just_outside(tmp_path, shift, found):
    lines, expected = offset.sweep(dataclasses.make_dataclass("Setting", ["vdd"])(3.0))
    deck = "\n".join([f"* balanced at {shift} V", f".include {PAIR}", f".param shift={shift}", ".control",
                      "let common = 1.5", *lines, ".endc", ".end"]) + "\n"
    if found:
        values = spice.run(tmp_path / "run", deck, expected, name="offset")
        assert offset.bracketed(values) == pytest.approx(shift, abs=1e-5)
    else:
        with pytest.raises((spice.SpiceError, bench.BenchError)):
            offset.bracketed(spice.run(tmp_path / "run", deck, expected, name="offset"))


def test_phi_and_t_follow_the_gates_only_in_the_sweep():
    closed = {name: {line.split()[1] for line in offset.mode(name) if line.endswith(f"= {offset.CLOSED}")}
              for name in offset.MODES}
    assert closed == {"drawn": {"rphi", "rth"}, "sweep": {"rphi", "rth", "rswept", "rcommon", "rs1", "rs2"},
                      "trim": {"rth", "rtrim"}}


def test_only_the_first_e_low_is_cut(signoff_run):
    setting = bench.Setting("ovtl_crtl_maj3", "offset_maj3")
    cycles, timings, judged = offset.cycles_of(setting)
    drawn, _ = bench.worst_case_cycles(setting, "offset")
    assert [cycle.low_ns for cycle in cycles] == [offset.FIRST_LOW_NS, bench.LOW_NS, bench.LOW_NS, bench.LOW_NS]
    assert [cycle.vector for cycle in cycles] == [cycle.vector for cycle in drawn]
    assert timings[0].rise == offset.FIRST_LOW_NS
    assert [(timing.fall - timing.rise, timing.rise - before.fall) for before, timing in zip(timings, timings[1:])] \
        == [(bench.HIGH_NS, bench.LOW_NS)] * 3
    assert (cycles[judged["below"] - 1].vector, cycles[judged["above"] - 1].vector) == (ONES, ZEROS)


def test_a_sample_without_mismatch_models_fails(signoff_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    status, printed = offset_run(monkeypatch, capsys, OFFSET)
    assert status == 1 and "no hv MOS mismatch section" in printed.err


# the probed netlist

def test_the_pair_gates_are_cut_from_phi_and_t():
    text, added = bench.probed(NETLIST, "ovtl_crtl_maj3", "PHI", "TH")
    assert added == ["phi_gate", "th_gate", "PHI", "TH", "S1", "S2", "SE"]
    lines = text.splitlines()
    assert lines[0] == ".subckt ovtl_crtl_maj3_probed A B C E Q QB VDD VSS phi_gate th_gate PHI TH S1 S2 SE"
    assert lines[-1] == ".ends ovtl_crtl_maj3_probed"
    assert sum("phi_gate" in line for line in lines[1:]) == 1 and sum("th_gate" in line for line in lines[1:]) == 1
    assert "X5 phi pa cap_cmim" in text


@pytest.mark.parametrize("change, message", [
    (("X0 x1 phi tail", "X0 x1 pa tail"), "no transistor has its gate on phi"),
    (("X4 tail se VSS", "X4 tail en VSS"), "no net SE"),
    ((".subckt ovtl_crtl_maj3", ".subckt other"), "no subckt"),
    ((".ends ovtl_crtl_maj3", ""), "no .ends"),
])
def test_a_netlist_without_the_pair_or_its_nets_fails(change, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.probed(NETLIST.replace(*change), "ovtl_crtl_maj3", "PHI", "TH")


def test_a_channel_cut_takes_only_the_devices_on_that_net():
    cut = bench.Cut("held", channel="x1")
    text, added = bench.rewired(NETLIST, "ovtl_crtl_maj3", [cut], "maj3_cut")
    assert added == ["held"]
    assert "X0 x1 held tail VSS" in text and "X2 s1 held x1 VSS" in text
    assert "X1 x2 th tail VSS" in text and text.splitlines()[0].endswith(" VSS held")


def test_a_cut_on_gate_and_channel_needs_both():
    with pytest.raises(bench.BenchError, match="no transistor has its gate on phi and its channel on s1"):
        bench.rewired(NETLIST, "ovtl_crtl_maj3", [bench.Cut("cut", gate="PHI", channel="S1")], "maj3_cut")


def test_a_cut_onto_a_port_that_exists_fails():
    with pytest.raises(bench.BenchError, match="already has a port Q"):
        bench.rewired(NETLIST, "ovtl_crtl_maj3", [bench.Cut("Q", gate="PHI")], "maj3_cut")


@pytest.mark.parametrize("shift", [-0.05, 0.05])
def test_a_shifted_enable_moves_every_edge_and_nothing_else(shift):
    cycles = maj3_sequence()[0][:4]
    timings, _ = bench.timeline(cycles)

    def points(line):
        words = line.split("(")[1].rstrip(")").split()
        return [(float(time.rstrip("n")), float(value)) for time, value in zip(words[0::2], words[1::2])]

    drawn, shifted = points(bench.enable_source(timings, VDD)), points(bench.enable_source(timings, VDD, "es", shift))
    assert shifted[0] == drawn[0] == (0.0, 0.0)
    assert all(moved == pytest.approx((time + shift, value)) for (time, value), moved in zip(drawn[1:], shifted[1:]))
    assert bench.enable_source(timings, VDD, "es", shift).startswith("ves es 0 pwl(")


# CG4: offset and threshold plate skew

CG4_CUT = Path(__file__).resolve().parent / "cases" / "crtl" / "ovtl_crtl_cg4_cut.spice"


def case_parameters(name):
    """CG4's parameters with the NAND of the threshold plate in the four fingers of the case netlist."""
    parameters = LOAD(name)
    if name == "ovtl_crtl_cg4":
        parameters["driver_fanout"] = 4
    return parameters


LOAD = cells.load


@pytest.fixture
def cg4_run(tmp_path, monkeypatch):
    """signoff's environment for one CG4 run at ss, with a netlist written for the tests."""
    monkeypatch.setattr(cells, "load", case_parameters)
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=3.0\n")
    for key, value in {"NETLIST": CG4_CUT, "HEADER": header, "DIR": tmp_path / "run", "VDD": "3.0", "TEMP": "125",
                       "SEED": ""}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    return tmp_path


def test_the_cg4_offset_bench_prints_its_figures(cg4_run, monkeypatch, capsys):
    fake_ngspice(monkeypatch, {"offset": OFFSET}, None)
    monkeypatch.setattr("sys.argv", ["offset_cg4"])
    assert offset_cg4.main() == 0
    printed = capsys.readouterr()
    assert printed.out == "correct = 1\noffset_mv = -12.500\n" and printed.err.startswith("offset_cg4: ")
    probed = (cg4_run / "run" / "ovtl_crtl_cg4_probed.spice").read_text()
    assert "X0 x1 phi_gate tail VSS" in probed and "X1 x2 th_gate tail VSS" in probed
    deck = (cg4_run / "run" / "run" / "offset.sp").read_text()
    assert "x1 a0 b0 a1 b1 a2 b2 a3 b3 e q qb vdd 0 phi_gate th_gate phi th s1 s2 se ovtl_crtl_cg4_probed" in deck
    lines = deck.splitlines()
    assert "tran 0.002n 15.0013n 0 0.05n" in lines and "meas tran q_above find v(q) at=15n" in lines


def test_a_wrong_cg4_decision_above_t_is_not_correct(cg4_run, monkeypatch, capsys):
    fake_ngspice(monkeypatch, {"offset": OFFSET.replace("result q_above 3.0", "result q_above 0.0")}, None)
    monkeypatch.setattr("sys.argv", ["offset_cg4"])
    assert offset_cg4.main() == 0
    assert "correct = 0\n" in capsys.readouterr().out


def cross_values(offset, after_high, after_low):
    """Results of one cross-check run, the trims bracketing their decisions."""
    return {"offset": offset, "after_high": after_high, "after_low": after_low, "common": 1.1,
            "after_high_low_prior": 2.9, "after_high_high_prior": 2.9, "after_high_low_end": 0.1,
            "after_high_high_end": 2.9, "after_low_low_prior": 0.1, "after_low_high_prior": 0.1,
            "after_low_low_end": 0.1, "after_low_high_end": 2.9}


@pytest.mark.parametrize("sample, message", [
    (cross_values(-0.0153, 0.0087, 0.0083), None),
    # the trim moves by 9.9 mV and the sweep by 15.3 mV, just over 40% apart
    (cross_values(-0.0153, 0.0143, 0.0143), "more than 40% apart"),
    # the trim moves by 4.9 mV, just under the least that tells a factor of two
    (cross_values(-0.0049, 0.0193, 0.0193), "too little"),
    (cross_values(-0.0153, 0.0087, 0.0083) | {"after_low_high_end": 1.5}, "does not bracket"),
])
def test_the_cross_check_compares_what_mismatch_adds(monkeypatch, capsys, sample, message):
    nominal = cross_values(0.0, 0.0243, 0.0241)
    monkeypatch.setattr(bench, "Setting", lambda cell, name, corner, seed=None: dataclasses.make_dataclass(
        "Setting", ["seed", "vdd"])(seed, 3.0))
    monkeypatch.setattr(offset, "simulate",
                        lambda setting, check, phases, limit_ns: (1, sample if setting.seed else nominal))
    if message is None:
        offset.cross_check("ovtl_crtl_cg4", "offset_cg4", "ss", 19)
        printed = capsys.readouterr()
        assert "sweep_mismatch_mv = -15.300\n" in printed.out and "trim_mismatch_mv = -15.700\n" in printed.out
        assert printed.err == "offset_cg4: the two methods agree within 40%\n"
    else:
        with pytest.raises(bench.BenchError, match=message):
            offset.cross_check("ovtl_crtl_cg4", "offset_cg4", "ss", 19)


def test_the_threshold_nand_is_cut_from_e():
    parameters = case_parameters("ovtl_crtl_cg4")
    assert skew_cg4.gated_net(parameters) == "PT_N" and skew_cg4.enable_fingers(parameters) == 8
    text, added = skew_cg4.skewed(CG4_CUT.read_text(), parameters)
    assert added == [skew_cg4.PORT] and text.splitlines()[0].endswith("VDD VSS threshold_enable")
    cut = [line.split()[0] for line in text.splitlines() if line.split()[2:3] == [skew_cg4.PORT]]
    assert cut == ["X9", "X11", "X13", "X15", "X17", "X19", "X21", "X23"]
    assert not [line for line in text.splitlines()[1:] if line.split()[2:3] == ["E"] and "pt_n" in line.split()[1:4]]


def test_a_finger_of_the_threshold_nand_that_is_not_found_fails():
    text = CG4_CUT.read_text().replace("X23 VDD E pt_n", "X23 VDD E pa0")
    with pytest.raises(bench.BenchError, match="7 transistors .* where the circuit draws 8"):
        skew_cg4.skewed(text, case_parameters("ovtl_crtl_cg4"))


def test_devices_count_their_multiplier():
    assert skew_cg4.devices("X9 pt_n E gt_x VSS sg13_hv_nmos w=1u l=0.45u m=4") == 4
    assert skew_cg4.devices("X9 pt_n E gt_x VSS sg13_hv_nmos w=1u l=0.45u") == 1


def skew_log(early=(3.0, 0.0, 0.0, 3.0), late=(3.0, 0.0, 0.0, 3.0), plates=(28.15e-9, 28.25e-9, 28.2e-9)):
    lines = []
    for label, levels in (("early", early), ("late", late), ("aligned", (3.0, 0.0, 0.0, 0.0))):
        for index, level in enumerate(levels):
            lines += [f"result q_{label}_{index} {level}", f"result qb_{label}_{index} {3.0 - level}"]
    lines += [f"result plate_{label} {time}" for label, time in zip(("early", "late", "aligned"), plates)]
    return "\n".join(lines) + "\n"


def skew_run(monkeypatch, capsys, log):
    fake_ngspice(monkeypatch, {"skew": log}, None)
    monkeypatch.setattr("sys.argv", ["skew_cg4"])
    status = skew_cg4.main()
    return status, capsys.readouterr()


@pytest.mark.parametrize("early, late, figures", [
    ((3.0, 0.0, 0.0, 3.0), (3.0, 0.0, 0.0, 3.0), "correct_early = 1\ncorrect_late = 1\ncorrect = 1\n"),
    ((3.0, 0.0, 0.0, 0.0), (3.0, 0.0, 0.0, 3.0), "correct_early = 0\ncorrect_late = 1\ncorrect = 0\n"),
    ((3.0, 0.0, 0.0, 3.0), (3.0, 0.0, 0.0, 0.0), "correct_early = 1\ncorrect_late = 0\ncorrect = 0\n"),
    # Q 10% of VDD off its rail is still a decision, and just past it is not
    ((2.7, 0.0, 0.3, 3.0), (3.0, 0.0, 0.0, 3.0), "correct_early = 1\ncorrect_late = 1\ncorrect = 1\n"),
    ((2.699, 0.0, 0.0, 3.0), (3.0, 0.0, 0.301, 3.0), "correct_early = 0\ncorrect_late = 0\ncorrect = 0\n"),
])
def test_the_skew_bench_judges_each_skew(cg4_run, monkeypatch, capsys, early, late, figures):
    status, printed = skew_run(monkeypatch, capsys, skew_log(early, late))
    assert status == 0
    assert printed.out == figures + "correct_aligned = 0\n"
    deck = (cg4_run / "run" / "run" / "skew.sp").read_text()
    assert "xearly a0 b0 a1 b1 a2 b2 a3 b3 e q_early qb_early vdd 0 e_early ovtl_crtl_cg4_skewed" in deck
    assert "ve_early e_early 0 pwl(0n 0 3.95n 0 4.05n 3 7.95n 3 8.05n 0" in deck


@pytest.mark.parametrize("log", [
    skew_log().replace("result q_late_3 3.0\n", ""),
    skew_log().replace("result q_late_3 3.0", "result q_late_3"),
    skew_log().replace("result q_early_1 0.0", "result q_early_1 low"),
])
def test_the_skew_bench_fails_on_a_missing_or_garbled_result(cg4_run, monkeypatch, capsys, log):
    status, printed = skew_run(monkeypatch, capsys, log)
    assert status == 1 and printed.out == ""


@pytest.mark.parametrize("plates, fails", [
    # 10 ps is a fifth of the 50 ps skew: just inside, then just past, for each copy and either sense
    ((28.1599e-9, 28.25e-9, 28.2e-9), False),
    ((28.1601e-9, 28.25e-9, 28.2e-9), True),
    ((28.15e-9, 28.2401e-9, 28.2e-9), False),
    ((28.15e-9, 28.2399e-9, 28.2e-9), True),
    ((28.15e-9, 28.26e-9, 28.2e-9), False),
    ((28.15e-9, 28.2601e-9, 28.2e-9), True),
    # the copies swapped, so the early plate comes late
    ((28.25e-9, 28.15e-9, 28.2e-9), True),
])
def test_a_threshold_plate_that_does_not_move_by_its_skew_fails(cg4_run, monkeypatch, capsys, plates, fails):
    status, printed = skew_run(monkeypatch, capsys, skew_log(plates=plates))
    assert status == (1 if fails else 0)
    assert ("not" in printed.err and printed.out == "") if fails else printed.out.startswith("correct_early = 1")


def test_the_cross_check_bisects_the_full_span_at_the_cells_step_limit(signoff_run):
    # the cross-check's trims run from -TRIM to +TRIM with the step limit that the samples use
    setting = bench.Setting("ovtl_crtl_maj3", "offset_maj3")
    _, timings, _ = offset.cycles_of(setting)
    lines, _ = offset.bisection(setting, timings, "after_high", offset.KICK, limit_ns=0.05)
    assert f"let low = {-offset.TRIM:g}" in lines and f"let high = {offset.TRIM:g}" in lines
    assert all(line.endswith(" 0.05n") for line in lines if line.startswith("tran "))
