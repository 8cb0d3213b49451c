from pathlib import Path

import numpy
import pytest

from benches import crtl as bench
from benches import hold, memory, pulse, pulse_cg4, pulse_maj3
from ovtl import spice
from ovtl.char_crtl import Clocked

CASES = Path(__file__).resolve().parent / "cases" / "pulse"
LIBERTY = CASES / "ovtl_hv_tt.lib"
NETLIST = Path(__file__).resolve().parent / "cases" / "memory" / "ovtl_crtl_maj3.spice"
MAJ3 = "ovtl_crtl_maj3"
VDD = 3.3
E_RAMP = 0.05 / 0.6
Q_LOAD = "pin (Q) {\n      direction : output;\n      max_capacitance : 0.04;"
QB_LOAD = "pin (QB) {\n      direction : output;\n      max_capacitance : 0.04;"


def read(tmp_path, monkeypatch, text=None):
    """What the bench takes from the hand-written Liberty file, or from the given text in its place."""
    path = tmp_path / "ovtl_hv_tt.lib"
    path.write_text(LIBERTY.read_text() if text is None else text)
    monkeypatch.setattr(memory, "LIBERTY", tmp_path / "ovtl_hv_{corner}.lib")
    return pulse.limits(Clocked.load(MAJ3), "tt")


def edited(old, new):
    text = LIBERTY.read_text()
    assert old in text
    return text.replace(old, new, 1)


def flat(points):
    return [value for point in points for value in point]


def written(cycles):
    return ["".join(str(bit) for bit in cycle.vector.values()) for cycle in cycles]


# the sequences

def test_maj3_drives_its_near_vectors_after_the_extremes():
    cycles = pulse.sequence(Clocked.load(MAJ3), pulse_maj3.PLAN, 0.7, 0.5)
    assert written(cycles) == ["000", "011", "111", "001"]
    assert [cycle.q for cycle in cycles] == [0, 1, 1, 0]
    assert [(cycle.high_ns, cycle.low_ns) for cycle in cycles] == [(0.7, 0.5)] * 4


def test_cg4_drives_its_near_vectors_after_the_extremes():
    cell = Clocked.load("ovtl_crtl_cg4")
    cycles = pulse.sequence(cell, pulse_cg4.PLAN, 0.775, 0.775)
    assert written(cycles) == ["00000000", "00000011", "11111111", "01010101"]
    assert [hold.weighted_sum(cell, cycle.vector) for cycle in cycles] == [0, 16, 30, 15]
    assert [cycle.q for cycle in cycles] == [0, 1, 1, 0]


@pytest.mark.parametrize("plan", [pulse_maj3.PLAN, pulse_cg4.PLAN])
def test_q_rises_in_the_second_cycle_and_falls_in_the_fourth(plan):
    cycles = pulse.sequence(Clocked.load(plan.cell), plan, 1.0, 1.0)
    assert pulse.timed(cycles) == [1, 3]


@pytest.mark.parametrize("above, below, message", [
    ((0, 0, 1), (0, 0, 1), "A=0 B=0 C=1 gives Q = 0, not the Q = 1 of a vector above t"),
    ((0, 1, 1), (1, 0, 1), "A=1 B=0 C=1 gives Q = 1, not the Q = 0 of a vector below t"),
    ((1, 1, 1), (0, 0, 1), "A=1 B=1 C=1 has a weighted sum of 3, not 2"),
    ((0, 1, 1), (0, 0, 0), "A=0 B=0 C=0 has a weighted sum of 0, not 1"),
    ((0, 1), (0, 0, 1), "is not a bit for each of A B C"),
    ((0, 1, 2), (0, 0, 1), "is not a bit for each of A B C"),
])
def test_a_vector_of_the_wrong_result_or_sum_is_refused(above, below, message):
    plan = pulse.Plan(MAJ3, "pulse_test", above, below)
    with pytest.raises(bench.BenchError, match=message):
        pulse.sequence(Clocked.load(MAJ3), plan, 0.7, 0.5)


# the set-points

def test_e_and_the_data_move_at_the_liberty_widths_by_hand():
    # E's 50% rises at 2.0, 3.2, 4.4 and 5.6 ns with 0.7 ns high and 0.5 ns low, and each data edge, 0.4 ns in full,
    # has its 50% point 0.7 + 0.25 ns after E's 50% rise
    cell = Clocked.load(MAJ3)
    limits = pulse.Limits(0.7, 0.5, 40.0, dict.fromkeys("ABC", 0.24), {})
    cycles = pulse.sequence(cell, pulse_maj3.PLAN, 0.7, 0.5)
    points, middles, timings, stop = pulse.set_points(cell, cycles, limits, VDD)
    half = E_RAMP / 2
    assert middles == pytest.approx([2.0, 3.2, 4.4, 5.6]) and stop == pytest.approx(6.8 - half)
    assert flat(points["E"][:9]) == pytest.approx(flat([
        (0, 0), (2 - half, 0), (2 + half, VDD), (2.7 - half, VDD), (2.7 + half, 0),
        (3.2 - half, 0), (3.2 + half, VDD), (3.9 - half, VDD), (3.9 + half, 0)]))
    assert flat((timing.rise, timing.fall, timing.settle) for timing in timings[:2]) == pytest.approx(
        [2 - half, 2.7 - half, 3.2 - half, 3.2 - half, 3.9 - half, 4.4 - half])

    # B and C rise into 011, A into 111, and A and B fall into 001
    assert flat(points["A"]) == pytest.approx(flat([(0, 0), (3.95, 0), (4.35, VDD), (5.15, VDD), (5.55, 0)]))
    assert flat(points["B"]) == pytest.approx(flat([(0, 0), (2.75, 0), (3.15, VDD), (5.15, VDD), (5.55, 0)]))
    assert flat(points["C"]) == pytest.approx(flat([(0, 0), (2.75, 0), (3.15, VDD)]))

    # each edge lies inside E low, between the end of E's fall and the start of its rise
    assert 2.7 + half < 2.75 and 3.15 < 3.2 - half


@pytest.mark.parametrize("transition, fits", [(0.24, True), (0.26, False)])
def test_a_data_edge_that_does_not_fit_in_e_low_is_refused(transition, fits):
    # 0.26 ns is 0.433 ns in full, which with E's ramp of 0.083 ns passes an E low of 0.5 ns
    cell = Clocked.load(MAJ3)
    limits = pulse.Limits(0.7, 0.5, 40.0, {"A": 0.24, "B": transition, "C": 0.24}, {})
    if fits:
        assert pulse.centred(cell, limits).holds[("B", 1)] == pytest.approx(0.95)
    else:
        with pytest.raises(bench.BenchError, match="the edge of B, 0.433 ns in full, does not fit an E low of 0.5 ns"):
            pulse.centred(cell, limits)


# the Liberty file

def test_the_limits_come_from_the_liberty(tmp_path, monkeypatch):
    path, limits = read(tmp_path, monkeypatch)
    assert path == tmp_path / "ovtl_hv_tt.lib"
    assert (limits.high_ns, limits.low_ns, limits.load_ff) == pytest.approx((0.7, 0.5, 40.0))
    # the data move with the least value of every transition table, QB's fall_transition at E 0.05 ns and 2.5 fF,
    # not the pins' max_transition of 0.24 ns
    assert limits.data_transitions == {"A": 0.05, "B": 0.05, "C": 0.05}
    # at E 0.05 ns and 40 fF, a grid point
    assert limits.tables == pytest.approx({
        ("Q", "delay", "rise"): 0.8, ("Q", "slew", "rise"): 0.3, ("Q", "delay", "fall"): 0.7,
        ("Q", "slew", "fall"): 0.2, ("QB", "delay", "rise"): 0.85, ("QB", "slew", "rise"): 0.35,
        ("QB", "delay", "fall"): 0.65, ("QB", "slew", "fall"): 0.18})


def test_a_table_between_its_points_is_interpolated_by_hand(tmp_path, monkeypatch):
    # E 0.2 ns and 10 fF lie a fifth of the way along both indices: Q's cell_rise is 0.5 + 0.06 at E 0.05 ns and
    # 0.6 + 0.06 at E 0.8 ns, and a fifth of the way between them
    monkeypatch.setattr(pulse, "E_TRANSITION_NS", 0.2)
    text = edited(Q_LOAD, Q_LOAD.replace("0.04", "0.01")).replace(QB_LOAD, QB_LOAD.replace("0.04", "0.01"))
    _, limits = read(tmp_path, monkeypatch, text)
    assert limits.load_ff == pytest.approx(10)
    assert limits.tables[("Q", "delay", "rise")] == pytest.approx(0.56 + 0.1 / 5)
    assert limits.tables[("QB", "slew", "fall")] == pytest.approx(0.05 + 0.13 / 5 + 0.01 / 5)


@pytest.mark.parametrize("load, transition, message", [
    ("0.05", 0.05, "a load of 50 fF lies outside the cell_rise table's 2.5 to 40 fF"),
    ("0.04", 0.04, "a related pin transition of 0.04 ns lies outside the cell_rise table's 0.05 to 0.8 ns"),
])
def test_a_point_outside_the_index_is_refused(tmp_path, monkeypatch, load, transition, message):
    monkeypatch.setattr(pulse, "E_TRANSITION_NS", transition)
    text = edited(Q_LOAD, Q_LOAD.replace("0.04", load)).replace(QB_LOAD, QB_LOAD.replace("0.04", load))
    with pytest.raises(ValueError, match=message):
        read(tmp_path, monkeypatch, text)


@pytest.mark.parametrize("q, qb", [("0.04", "0.03"), ("0.03", "0.04")])
def test_unequal_loads_on_q_and_qb_are_refused(tmp_path, monkeypatch, q, qb):
    text = edited(Q_LOAD, Q_LOAD.replace("0.04", q)).replace(QB_LOAD, QB_LOAD.replace("0.04", qb))
    with pytest.raises(bench.BenchError, match=f"is {q} on Q and {qb} on QB, not one load"):
        read(tmp_path, monkeypatch, text)


def test_a_missing_liberty_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(memory, "LIBERTY", tmp_path / "ovtl_hv_{corner}.lib")
    with pytest.raises(ValueError, match="No such file"):
        pulse.limits(Clocked.load(MAJ3), "tt")


@pytest.mark.parametrize("old, new, message", [
    ("cell (ovtl_crtl_maj3)", "cell (ovtl_crtl_maj4)", "0 cells ovtl_crtl_maj3"),
    ('values ("0.06, 0.2", "0.07, 0.21")', 'values ("0.06, 0.2x", "0.07, 0.21")', "fall_transition table is garbled"),
    ("      min_pulse_width_low : 0.5;\n", "", "ovtl_crtl_maj3 pin E has no min_pulse_width_low"),
    ("min_pulse_width_high : 0.7;", "min_pulse_width_high : short;", "min_pulse_width_high of ovtl_crtl_maj3 pin E"),
    (Q_LOAD, Q_LOAD.replace("      max_capacitance : 0.04;", ""), "pin Q has no max_capacitance"),
    ('values ("0.5, 0.8", "0.6, 0.9")', 'values ("0.5, 0.8x", "0.6, 0.9")', "cell_rise table is garbled"),
    ('values ("0.5, 0.8", "0.6, 0.9")', 'values ("0.5, nan", "0.6, 0.9")', "a cell_rise is not a positive number"),
    ('values ("0.5, 0.8", "0.6, 0.9")', 'values ("0.5, 0.8")', "cell_rise table is \\(1, 2\\)"),
    ("        cell_fall (delay_2x2)", "        cell_fell (delay_2x2)", "no cell_fall table"),
    ('related_pin : "E";', 'related_pin : "A";', "pin Q has 0 timing groups related to E"),
    ('capacitive_load_unit (1, pf);', 'capacitive_load_unit (1, nf);', "capacitive_load_unit 'nf' is not handled"),
    ("library (ovtl_hv_tt) {", "library (ovtl_hv_tt) {{", "not readable Liberty"),
])
def test_a_garbled_liberty_fails(tmp_path, monkeypatch, old, new, message):
    with pytest.raises((ValueError, bench.BenchError), match=message):
        read(tmp_path, monkeypatch, edited(old, new))


# the judgements

@pytest.mark.parametrize("measured, table, missed", [
    # 5% of 100 ps is 5 ps, which governs
    (0.1049, 0.1, False), (0.1051, 0.1, True), (0.0951, 0.1, False), (0.0949, 0.1, True),
    # 5% of 20 ps is 1 ps, so 2 ps governs
    (0.0219, 0.02, False), (0.0221, 0.02, True), (0.0181, 0.02, False), (0.0179, 0.02, True),
])
def test_a_figure_misses_past_five_percent_and_two_ps(measured, table, missed):
    assert pulse.Figure(1, "Q", "rise", "slew", measured, table).missed is missed


def test_a_figure_without_a_value_misses():
    assert pulse.Figure(1, "Q", "rise", "slew", None, 0.3).missed


@pytest.mark.parametrize("value, bit, missed", [
    (3.3 - 0.329, 1, False), (3.3 - 0.331, 1, True), (0.329, 0, False), (0.331, 0, True),
])
def test_an_output_misses_its_rail_past_ten_percent(value, bit, missed):
    assert pulse.off_rail(value, bit, VDD) is missed


# the bench with ngspice replaced

def ramp_points(middle, delay, slew, rising):
    """An output edge whose 50% point lies delay after E's 50% rise, and whose 20 to 80% time is slew."""
    full = slew / 0.6
    start, end = (0.0, VDD) if rising else (VDD, 0.0)
    at = middle + delay
    return [(at - full / 2, start), (at + full / 2, end)]


def waves_text(q_points, qb_points, stop):
    times = sorted({0.0, stop, *(time for time, _ in q_points + qb_points)})
    q = numpy.interp(times, *zip(*q_points))
    qb = numpy.interp(times, *zip(*qb_points))
    lines = ["time v(q) v(qb)"] + [f"{time * 1e-9:.9e} {a:.6f} {b:.6f}" for time, a, b in zip(times, q, qb)]
    return "\n".join(lines) + "\n"


def fake_run(text):
    def run(folder, deck, expected, name):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "waves.txt").write_text(text)
        return {}

    return run


@pytest.fixture
def signoff_run(signoff_environment, monkeypatch):
    monkeypatch.setattr("sys.argv", ["pulse_maj3"])
    monkeypatch.setattr(memory, "LIBERTY", CASES / "ovtl_hv_{corner}.lib")
    return signoff_environment(NETLIST, "tt", VDD, 27)


# Q rises in cycle 2, whose E rises at 3.2 ns, and falls in cycle 4, at 5.6 ns, and the run ends at 6.758 ns
STOP = 6.8 - E_RAMP / 2
Q_FALL = ramp_points(5.6, 0.7, 0.2, False)
QB_POINTS = [(0.0, VDD), *ramp_points(3.2, 0.65, 0.18, False), *ramp_points(5.6, 0.85, 0.35, True)]


def figures_of(monkeypatch, capsys, q_points):
    """The figures and the standard error of the bench, with ngspice replaced by waves of Q on q_points."""
    monkeypatch.setattr(spice, "run", fake_run(waves_text(q_points, QB_POINTS, STOP + 0.0013)))
    assert pulse_maj3.main() == 0
    printed = capsys.readouterr()
    return dict(line.split(" = ") for line in printed.out.splitlines()), printed.err


def test_edges_on_their_tables_make_no_miss(signoff_run, monkeypatch, capsys):
    figures, errors = figures_of(monkeypatch, capsys, [(0.0, 0.0), *ramp_points(3.2, 0.8, 0.3, True), *Q_FALL])
    assert figures["misses"] == "0"
    assert figures["q_rise_delay_ps"] == figures["q_rise_delay_table_ps"] == "800.0"
    assert figures["qb_rise_slew_ps"] == figures["qb_rise_slew_table_ps"] == "350.0"
    assert (figures["e_high_ns"], figures["e_low_ns"], figures["load_ff"]) == ("0.7", "0.5", "40")
    assert len(figures) == 20 and "cycle" not in errors


def test_a_slow_edge_misses_its_slew_and_its_rail(signoff_run, monkeypatch, capsys):
    # Q rises over 2 ns in full about its table's 50% point, so it has not passed 80% by the end of the E low, where
    # it stands at 2.24 V
    figures, errors = figures_of(monkeypatch, capsys, [(0.0, 0.0), *ramp_points(3.2, 0.8, 1.2, True), *Q_FALL])
    assert figures["misses"] == "2" and "q_rise_slew_ps" not in figures and figures["q_rise_delay_ps"] == "800.0"
    assert "cycle 2, Q rise slew does not pass its levels, expected within 5% or 2 ps of the table's 300.0 ps" \
        in errors
    assert "cycle 2, at the end of the E low after it: Q = 2.241 V" in errors


def test_an_ngspice_error_stops_the_bench_without_figures(signoff_run, monkeypatch, capsys):
    decks = []

    def run(folder, deck, expected, name):
        decks.append(deck)
        raise spice.SpiceError(f"{folder}: ngspice exited with 1")

    monkeypatch.setattr(spice, "run", run)
    assert pulse_maj3.main() == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "ngspice exited with 1" in printed.err
    assert "cq q 0 40f" in decks[0] and "x1 a b c e q qb vdd 0 ovtl_crtl_maj3" in decks[0]


@pytest.mark.parametrize("text, message", [
    ("time v(q) v(qb)\n0 0 3.3\n1e-9 nan 3.3\n", "unparsed line"),
    ("time v(q) v(qb)\n0 0 3.3\n5e-9 0 3.3\n", "the waveforms end at 5.000 ns, before the end of the last E low"),
])
def test_unreadable_or_short_waves_stop_the_bench_without_figures(signoff_run, monkeypatch, capsys, text, message):
    monkeypatch.setattr(spice, "run", fake_run(text))
    assert pulse_maj3.main() == 1
    printed = capsys.readouterr()
    assert printed.out == "" and message in printed.err
