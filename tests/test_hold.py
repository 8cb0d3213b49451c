from pathlib import Path

import pytest

from benches import crtl as bench
from benches import hold, hold_cg4, hold_maj3, memory
from ovtl import spice, verilog
from ovtl.char_crtl import Clocked, ramp

CASES = Path(__file__).resolve().parent / "cases" / "hold"
LIBERTY = CASES / "ovtl_hv_tt.lib"
NETLIST = Path(__file__).resolve().parent / "cases" / "memory" / "ovtl_crtl_maj3.spice"
MAJ3 = "ovtl_crtl_maj3"
VDD = 3.3


def planned(tmp_path, monkeypatch, text=None):
    """The runs of MAJ3 from the hand-written Liberty file, or from the given text in its place."""
    path = tmp_path / "ovtl_hv_tt.lib"
    path.write_text(LIBERTY.read_text() if text is None else text)
    monkeypatch.setattr(memory, "LIBERTY", tmp_path / "ovtl_hv_{corner}.lib")
    return hold.runs(Clocked.load(MAJ3), "tt")


def flat(points):
    return [value for point in points for value in point]


def cycles_of(vectors):
    return [bench.Cycle(vector, 0, "hold") for vector in vectors]


# the sequences

def test_cg4_drives_each_near_vector_between_extremes():
    cell = Clocked.load("ovtl_crtl_cg4")
    cycles = hold.sequence(cell, hold_cg4.PLAN.sums)
    vectors = [cycle.vector for cycle in cycles]
    zeros, ones = dict.fromkeys(cell.pins, 0), dict.fromkeys(cell.pins, 1)
    assert len(cycles) == 62 and vectors[0] == zeros
    assert all(cycle.q == cell.value(cycle.vector) for cycle in cycles)
    assert all(before.q != after.q for before, after in zip(cycles, cycles[1:]))

    above = [index for index, vector in enumerate(vectors) if hold.weighted_sum(cell, vector) == 16]
    below = [index for index, vector in enumerate(vectors) if hold.weighted_sum(cell, vector) == 15]
    assert len(above) == len({tuple(vectors[index].values()) for index in above}) == 15
    assert len(below) == len({tuple(vectors[index].values()) for index in below}) == 16
    assert all(vectors[index - 1] == zeros for index in above)
    assert all(vectors[index + 1] == ones for index in below)

    # 62 cycles leave one pair without an extreme between them: the last vector of sum 16 goes straight to the
    # first of sum 15
    assert all(vectors[index + 1] == zeros for index in above[:-1]) and above[-1] + 1 == below[0]
    assert all(vectors[index - 1] == ones for index in below[1:])


def test_maj3_drives_every_vector_after_an_extreme_of_the_other_result():
    cell = Clocked.load(MAJ3)
    cycles = hold.sequence(cell, hold_maj3.PLAN.sums)
    written = ["".join(str(bit) for bit in cycle.vector.values()) for cycle in cycles]
    assert written == ["000", "011", "000", "101", "000", "110", "000", "111",
                       "000", "111", "001", "111", "010", "111", "100", "111"]
    assert [cycle.q for cycle in cycles] == [0, 1] * 8


def test_a_span_with_one_result_fails():
    with pytest.raises(bench.BenchError, match="both results"):
        hold.sequence(Clocked.load(MAJ3), (0, 1))


# the edges

def test_a_data_edge_is_centred_on_e_plus_its_hold():
    # E of 0.2 ns rises from 1.5 - 1/6 to 1.5 + 1/6 ns, and a 0.12 ns data edge takes 0.2 ns in full
    middles, timings, stop = hold.timeline(3, 0.2)
    assert middles == [1.5, 5.5, 9.5] and stop == pytest.approx(13.5 - 1 / 6)
    assert flat(hold.enable_points(middles, 0.2, VDD)[1:5]) == pytest.approx(
        flat([(1.5 - 1 / 6, 0), (1.5 + 1 / 6, VDD), (4 - 1 / 6, VDD), (4 + 1 / 6, 0)]))
    assert (timings[0].fall, timings[0].settle) == pytest.approx((4 - 1 / 6, 5.5 - 1 / 6))

    run = hold.Run("e200_fast", 0.2, {"A": 0.12}, {("A", 1): 0.3, ("A", 0): 0.45})
    points = hold.data_points(cycles_of([{"A": 0}, {"A": 1}, {"A": 0}]), middles, run, VDD)
    assert flat(points["A"]) == pytest.approx(flat([(0, 0), (1.7, 0), (1.9, VDD), (5.85, VDD), (6.05, 0)]))


def test_a_pin_that_keeps_its_level_has_no_edge():
    middles, _, _ = hold.timeline(3, 0.05)
    run = hold.Run("e050_fast", 0.05, {"A": 0.4, "B": 0.4}, {(pin, level): 0.3 for pin in "AB" for level in (0, 1)})
    points = hold.data_points(cycles_of([{"A": 1, "B": 0}, {"A": 1, "B": 1}, {"A": 1, "B": 0}]), middles, run, VDD)
    assert points["A"] == [(0.0, VDD)] and len(points["B"]) == 5


@pytest.mark.parametrize("levels, fall, message", [
    # the rise at 1.8 ns ends at 2.133 ns, and a fall 3.5 ns before the next E would start at 1.667 ns
    ((0, 1, 0), -3.5, "in cycle 2 would start at 1.667 ns, before its last edge ends at 2.133 ns"),
    # a fall 2 ns before the first E would start before the run
    ((1, 0, 1), -2.0, "in cycle 1 would start at -0.833 ns"),
])
def test_a_hold_that_overlaps_the_last_edge_is_refused(levels, fall, message):
    middles, _, _ = hold.timeline(3, 0.05)
    run = hold.Run("e050_slow", 0.05, {"A": 0.4}, {("A", 1): 0.3, ("A", 0): fall})
    with pytest.raises(bench.BenchError, match=message):
        hold.data_points(cycles_of([{"A": level} for level in levels]), middles, run, VDD)


def test_an_e_ramp_longer_than_its_low_is_refused():
    with pytest.raises(bench.BenchError, match="does not fit"):
        hold.timeline(2, 0.61 * hold.LOW_NS)


# the Liberty file

def test_the_runs_take_e_data_transitions_and_holds_from_the_liberty(tmp_path, monkeypatch):
    path, runs = planned(tmp_path, monkeypatch)
    assert path == tmp_path / "ovtl_hv_tt.lib"
    assert [run.label for run in runs] == ["e050_fast", "e050_slow", "e800_fast", "e800_slow"]
    assert [run.e_transition for run in runs] == [0.05, 0.05, 0.8, 0.8]
    assert runs[0].data_transitions == {"A": 0.0311, "B": 0.0311, "C": 0.0311}
    assert runs[1].data_transitions == {"A": 0.4, "B": 0.4, "C": 0.3}
    # A and B give tables over E's transition and the pin's, C scalars
    assert runs[3].holds == pytest.approx({("A", 1): 0.08, ("A", 0): -0.06, ("B", 1): 0.15, ("B", 0): 0.01,
                                           ("C", 1): 0.3, ("C", 0): 0.2625})
    assert runs[1].holds[("A", 1)] == pytest.approx(0.07) and runs[2].holds[("B", 1)] == pytest.approx(
        0.2 - 0.05 * 0.0211 / 0.39)


def test_a_hold_between_the_table_points_is_interpolated_by_hand(tmp_path, monkeypatch):
    # A rising: along the data edge 0.06 + 0.01 * 0.2 / 0.39 at E 0.05 ns and 0.12 - 0.04 * 0.2 / 0.39 at E 0.8 ns,
    # then 0.25 / 0.75 of the way between them along E
    planned(tmp_path, monkeypatch)
    library = verilog.read_library(tmp_path / "ovtl_hv_tt.lib")
    found = verilog.holds_at(library, MAJ3, "E", 0.3, {"A": 0.21, "B": 0.4, "C": 0.1})
    low, high = 0.06 + 0.01 * 0.2 / 0.39, 0.12 - 0.04 * 0.2 / 0.39
    assert found[("A", 1)] == pytest.approx(low + (high - low) / 3)
    assert found[("C", 0)] == 0.2625


@pytest.mark.parametrize("related, constrained, message", [
    (0.81, 0.2, "related pin transition of 0.81 ns lies outside the rise_constraint table's 0.05 to 0.8 ns"),
    (0.04, 0.2, "related pin transition of 0.04 ns lies outside"),
    (0.3, 0.41, "constrained pin transition of 0.41 ns lies outside the rise_constraint table's 0.01 to 0.4 ns"),
])
def test_a_transition_past_the_table_fails(tmp_path, monkeypatch, related, constrained, message):
    planned(tmp_path, monkeypatch)
    library = verilog.read_library(tmp_path / "ovtl_hv_tt.lib")
    with pytest.raises(ValueError, match=message):
        verilog.holds_at(library, MAJ3, "E", related, dict.fromkeys("ABC", constrained))


@pytest.mark.parametrize("old, new, message", [
    ("variable_1 : related_pin_transition", "variable_1 : input_net_transition", "not one over"),
    ('index_1 ("0.05, 0.8");\n          index_2 ("0.01, 0.4");\n          values ("0.06',
     'index_1 ("0.8, 0.05");\n          index_2 ("0.01, 0.4");\n          values ("0.06', "do not rise"),
    ('values ("0.06, 0.07", "0.12, 0.08")', 'values ("0.06, 0.07")', "is \\(1, 2\\)"),
])
def test_a_table_of_the_wrong_form_fails(tmp_path, monkeypatch, old, new, message):
    assert old in LIBERTY.read_text()
    with pytest.raises(bench.BenchError, match=message):
        planned(tmp_path, monkeypatch, LIBERTY.read_text().replace(old, new, 1))


@pytest.mark.parametrize("first, second", [("0.021", "0.029"), ("0.029", "0.021")])
def test_the_fastest_transition_is_the_least_of_every_table(tmp_path, monkeypatch, first, second):
    text = LIBERTY.read_text().replace("0.0311", first).replace("0.0422", second)
    _, runs = planned(tmp_path, monkeypatch, text)
    assert set(runs[0].data_transitions.values()) == {0.021}


def test_a_missing_liberty_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(memory, "LIBERTY", tmp_path / "ovtl_hv_{corner}.lib")
    with pytest.raises(ValueError, match="No such file"):
        hold.runs(Clocked.load(MAJ3), "tt")


@pytest.mark.parametrize("old, new, message", [
    ("cell (ovtl_crtl_maj3)", "cell (ovtl_crtl_maj4)", "0 cells ovtl_crtl_maj3"),
    ("pin (C)", "pin (D)", "no pin C"),
    ("hold_rising", "hold_falling", "not both setup and hold"),
    ('values ("0.3")', 'values ("0.3x")', "hold of pin C: the rise_constraint is not a number"),
    ('values ("0.3")', 'values ("nan")', "hold of pin C: the rise_constraint is not a number"),
    ('values ("0.3")', 'values ("0.3, 0.4")', "the scalar rise_constraint is not one value"),
    ("max_transition : 0.3;", "max_transition : fast;", "max_transition of ovtl_crtl_maj3 pin C"),
    ('"0.055, 0.2"', '"0.055, 0.2x"', "fall_transition table is garbled"),
    ('"0.055, 0.2"', '"0.055, -0.2"', "not a positive number"),
    ("library (ovtl_hv_tt) {", "library (ovtl_hv_tt) {{", "not readable Liberty"),
])
def test_a_garbled_liberty_fails(tmp_path, monkeypatch, old, new, message):
    text = LIBERTY.read_text()
    assert old in text
    with pytest.raises((ValueError, bench.BenchError), match=message):
        planned(tmp_path, monkeypatch, text.replace(old, new, 1))


def test_a_data_pin_without_any_check_has_no_hold(tmp_path, monkeypatch):
    text = LIBERTY.read_text()
    start = text.index("    pin (C) {")
    end = text.index("    pin (E) {")
    with pytest.raises(bench.BenchError, match="no hold of C"):
        planned(tmp_path, monkeypatch, text[:start] + "    pin (C) {\n      max_transition : 0.3;\n    }\n"
                + text[end:])


# the count

def test_a_wrong_cycle_counts_once_whatever_its_problems(capsys):
    # the waves hold Q low through both cycles, so the second, which expects Q = 1, has four problems or more
    _, timings, _ = hold.timeline(2, 0.05)
    cycles = [bench.Cycle({"A": 0}, 0, "hold"), bench.Cycle({"A": 1}, 1, "hold")]
    faults = hold.verdict(cycles, timings, CASES / "waves.txt", VDD)
    assert [index for index, _ in faults] == [1] and len(faults[0][1]) >= 4

    run = hold.Run("e050_fast", 0.05, {"A": 0.01}, {})
    hold.report("hold_test", [hold.Result(run, cycles, faults), hold.Result(run, cycles, [])])
    printed = capsys.readouterr()
    assert printed.out.splitlines()[:2] == ["wrong_cycles = 1", "cycles = 4"]
    assert printed.err.count("\n") == 1 and "cycle 2 (A=1, Q = 1)" in printed.err


# the bench with ngspice replaced

@pytest.fixture
def signoff_run(signoff_environment, monkeypatch):
    monkeypatch.setattr("sys.argv", ["hold_maj3"])
    monkeypatch.setattr(memory, "LIBERTY", CASES / "ovtl_hv_{corner}.lib")
    return signoff_environment(NETLIST, "tt", VDD, 27)


def test_an_ngspice_error_stops_the_bench_without_figures(signoff_run, monkeypatch, capsys):
    decks = []

    def run(folder, deck, expected, name):
        decks.append(deck)
        raise spice.SpiceError(f"{folder}: ngspice exited with 1")

    monkeypatch.setattr(spice, "run", run)
    assert hold_maj3.main() == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "ngspice exited with 1" in printed.err and decks


def test_unreadable_waves_stop_the_bench_without_figures(signoff_run, monkeypatch, capsys):
    def run(folder, deck, expected, name):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "waves.txt").write_text("time v(q) v(qb)\n0 0 3.3\n1e-9 nan 3.3\n")
        return {}

    monkeypatch.setattr(spice, "run", run)
    assert hold_maj3.main() == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "unparsed line" in printed.err


def test_the_deck_moves_each_pin_at_its_published_hold(signoff_run):
    # A first rises into 101, at its hold of 0.07 ns at E 0.05 ns and data 0.4 ns after cycle 3's E, whose 50% point
    # is at 9.5 ns
    cell = Clocked.load(MAJ3)
    setting = bench.Setting(MAJ3, "hold_maj3")
    _, runs = hold.runs(cell, "tt")
    text, _ = hold.deck(setting, cell, hold.sequence(cell, hold_maj3.PLAN.sums), runs[1])
    line = next(line for line in text.splitlines() if line.startswith("va "))
    half = ramp(0.4) / 2
    assert line.startswith(f"va a 0 pwl(0n 0 {9.5 + 0.07 - half:.6g}n 0 {9.5 + 0.07 + half:.6g}n 3.3 ")
    assert "x1 a b c e q qb vdd 0 ovtl_crtl_maj3" in text and "cq q 0 10f" in text
