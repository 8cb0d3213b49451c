import numpy as np
import pytest

from benches import crtl as bench
from ovtl import char_crtl
from ovtl.char_crtl import Cycle, Edge, Run, Search, Stimulus

SETUP = Search("setup", "A", 1)
HOLD = Search("hold", "A", 0)
HIGH = Search("high")
REFERENCE = {(1, "Q"): 0.7, (1, "QB"): 0.6}


# ranges of these cases, independent of the characteriser's own
RANGES = {"setup": (-1.0, 0.8), "hold": (2.0, -0.2), "high": (3.0, 0.1)}


def contour(run_at, wanted=SETUP):
    relaxed, tight = RANGES[wanted.kind]
    return char_crtl.contour(run_at, wanted, relaxed, tight, steps=8)


def working(delays=REFERENCE):
    return Run([], dict(delays))


def failing():
    return Run(["cycle 2: Q = 0.000 V at 7.000 ns, expected 1"], {(1, "Q"): None, (1, "QB"): None})


def test_stub_passing_everywhere_raises():
    with pytest.raises(char_crtl.CharacteriseError, match="passes"):
        contour(lambda point: working())


def test_stub_failing_everywhere_raises():
    with pytest.raises(char_crtl.CharacteriseError, match="fails"):
        contour(lambda point: failing())


def test_stub_that_raises_stops_the_search():
    def broken(point):
        raise char_crtl.spice.SpiceError("ngspice exited with 1")

    with pytest.raises(char_crtl.spice.SpiceError):
        contour(broken)


def test_stub_without_a_result_raises():
    with pytest.raises(char_crtl.CharacteriseError, match="no result"):
        contour(lambda point: None)


def test_setup_contour_is_found_on_the_passing_side():
    found = contour(lambda point: working() if point <= 0.25 else failing())
    assert 0.25 - 1.8 / 2 ** 8 <= -found <= 0.25


def test_hold_contour_is_found_on_the_passing_side():
    found = contour(lambda point: working() if point >= 0.6 else failing(), HOLD)
    assert 0.6 <= found <= 0.6 + 2.2 / 2 ** 8


def test_push_out_just_past_the_limit_fails():
    def run_at(point):
        if point < -0.9:
            return working()
        stretch = 1.099 if point <= 0.1 else 1.101
        return working({key: value * stretch for key, value in REFERENCE.items()})

    assert -contour(run_at) == pytest.approx(0.1, abs=1.8 / 2 ** 8)


def test_push_out_of_qb_alone_fails():
    def run_at(point):
        delays = dict(REFERENCE)
        if point > -0.3:
            delays[(1, "QB")] = 0.6 * 1.2
        return working(delays)

    assert -contour(run_at) == pytest.approx(-0.3, abs=1.8 / 2 ** 8)


def test_pulse_width_contour():
    found = contour(lambda width: working() if width >= 1.2 else failing(), HIGH)
    assert 1.2 <= found <= 1.2 + 2.9 / 2 ** 8


def test_worse_direction_is_kept_in_either_order():
    assert char_crtl.worse(0.31, 0.42) == 0.42
    assert char_crtl.worse(0.42, 0.31) == 0.42
    assert char_crtl.worse(-0.2, -0.1) == -0.1
    assert char_crtl.worse(-0.1, -0.2) == -0.1


def test_worse_of_a_missing_direction_fails():
    with pytest.raises(char_crtl.CharacteriseError):
        char_crtl.worse(0.3, None)
    with pytest.raises(char_crtl.CharacteriseError):
        char_crtl.worse(float("nan"), 0.3)


class Majority:
    name = "majority"
    pins = ["A", "B", "C"]
    weights = {"A": 1, "B": 1, "C": 1}
    threshold = 2

    def value(self, vector):
        return int(sum(vector.values()) >= 2)


ZEROS = {"A": 0, "B": 0, "C": 0}
ABOVE = {"A": 1, "B": 0, "C": 1}


def waves_of(times, q):
    q = np.array(q, dtype=float)
    return bench.Waves(np.array(times) * 1e-9, q, 3.3 - q)


def judged(q_values, times):
    stimulus = Stimulus((Cycle(ZEROS, 0.5, 2.0), Cycle(ABOVE, 1.5, 2.0)), (1,))
    edges, stop = char_crtl.timeline(stimulus, 0.05)
    expected = char_crtl.expected(Majority(), stimulus)
    return char_crtl.judge(Majority(), stimulus, edges, stop, waves_of(times, q_values), 3.3, 0.05, expected)


def test_waveform_that_resolves_passes():
    # E's second rise starts at 4.083 ns and passes half the supply at 4.125 ns, Q at 4.8 ns
    faults, delays = judged([0, 0, 0, 3.3, 3.3], [0, 4.0, 4.7, 4.9, 8.0])
    assert faults == []
    assert delays[(1, "Q")] == pytest.approx(0.675, abs=0.001)


def test_stale_q_is_a_fail():
    faults, delays = judged([0, 0, 0], [0, 4.0, 8.0])
    assert any("expected 1" in fault for fault in faults)
    assert delays[(1, "Q")] is None


def test_q_that_returns_before_the_end_of_e_low_is_a_fail():
    faults, _ = judged([0, 0, 3.3, 3.3, 0, 0], [0, 4.0, 4.9, 6.0, 6.5, 8.0])
    assert faults


def test_bench_whose_expected_q_never_changes_is_rejected():
    stimulus = Stimulus((Cycle(ABOVE, 0.5, 2.0), Cycle(ABOVE, 1.5, 2.0)), (1,))
    edges, stop = char_crtl.timeline(stimulus, 0.05)
    expected = char_crtl.expected(Majority(), stimulus)
    with pytest.raises(char_crtl.CharacteriseError, match="does not change Q"):
        char_crtl.judge(Majority(), stimulus, edges, stop, waves_of([0, 8.0], [3.3, 3.3]), 3.3, 0.05, expected)


def test_short_waveform_is_an_error():
    with pytest.raises(char_crtl.CharacteriseError, match="before the run's end"):
        judged([0, 3.3], [0, 5.0])


def test_setup_edge_decides_and_hold_edge_does_not():
    below = {"A": 0, "B": 1, "C": 0}
    setup = Stimulus((Cycle(ZEROS, 0.5, 2.0), Cycle(below, 1.5, 2.0)), (1,), Edge("A", 1, 0.2, 1, True))
    hold = Stimulus((Cycle(ZEROS, 0.5, 2.0), Cycle(below, 1.5, 2.0)), (1,), Edge("A", 1, 0.2, 1, False))
    assert char_crtl.expected(Majority(), setup) == [0, 1]
    assert char_crtl.expected(Majority(), hold) == [0, 0]


class Network:
    """phi of the sum of the pins high over three, against t at half the supply."""

    def solve(self, high):
        return len(high) / 3, 0.5


def test_hold_edge_moves_every_pin_at_the_old_level_with_the_held_pin():
    # A's deciding pattern of Q = 0 has A and one other pin low, which rise together at the hold
    wanted = Search("hold", "A", 1, 0.8, 0.01)
    stimulus = char_crtl.stimulus(Majority(), Network(), wanted, 0.1, 2.0)
    test = stimulus.cycles[1].vector
    assert test["A"] == 0 and sum(test.values()) == 1
    assert stimulus.edge.others == tuple(pin for pin in "BC" if test[pin] == 0)
    assert (stimulus.edge.slew, stimulus.edge.decides) == (0.01, False)
    assert stimulus.cycles[1].low_ns == char_crtl.HOLD_LOW_NS

    # the moved pins share one edge, and the pin at the new level keeps it
    edges, _ = char_crtl.timeline(stimulus, wanted.e_slew)
    points = char_crtl.input_points(Majority(), stimulus, edges, 3.3, wanted.e_slew)
    moved = stimulus.edge.others[0]
    assert points["A"][-2:] == points[moved][-2:]
    middle = edges[1][0] + char_crtl.ramp(0.8) / 2 + 0.1
    assert [time for time, _ in points["A"][-2:]] == pytest.approx([middle - char_crtl.ramp(0.01) / 2,
                                                                    middle + char_crtl.ramp(0.01) / 2])
    kept = next(pin for pin in "BC" if test[pin] == 1)
    assert all(value == 3.3 for _, value in points[kept][-2:])


def test_setup_edge_moves_the_searched_pin_alone():
    stimulus = char_crtl.stimulus(Majority(), Network(), Search("setup", "A", 1), -0.1, 2.0)
    assert stimulus.edge.pins == ("A",) and stimulus.cycles[1].low_ns == char_crtl.LOW_NS


def test_hold_chains_cover_the_table_grid():
    found = char_crtl.chains(Majority())
    holds = {(search.level, search.e_slew, search.data_slew) for chain in found for search in chain
             if search.kind == "hold"}
    assert holds == {(level, e_slew, data_slew) for level in (0, 1) for e_slew in char_crtl.HOLD_E_SLEWS_NS
                     for data_slew in char_crtl.HOLD_DATA_SLEWS_NS}
    assert Search("hold", "A", 1, 0.8, 0.01).label == "hold_A_rise_e800_d10"
    assert Search("hold", "A", 1).label == "hold_A_rise"


def test_a_published_hold_lies_one_step_after_its_search():
    # the hold range of 1.0 ns in five steps
    assert char_crtl.published(Search("hold", "A", 1, 0.8, 0.4), -0.0563) == pytest.approx(-0.0563 + 0.03125)
    assert char_crtl.published(Search("setup", "A", 1), 0.1125) == 0.1125
    assert char_crtl.published(Search("low"), 0.7) == 0.7


def pulse_run(delay=0.8, slew=0.3):
    return Run([], {(1, "Q"): delay}, {(1, "Q"): slew})


@pytest.mark.parametrize("delay, slew, works", [
    (0.8 * 1.049, 0.3, True), (0.8 * 1.051, 0.3, False), (0.8 * 0.951, 0.3, True), (0.8 * 0.949, 0.3, False),
    (0.8, 0.3 * 1.049, True), (0.8, 0.3 * 1.051, False), (0.8, 0.3 * 0.951, True), (0.8, 0.3 * 0.949, False),
])
def test_a_pulse_width_run_keeps_its_delay_and_slew_within_five_percent(delay, slew, works):
    assert char_crtl.acceptable(HIGH, pulse_run(delay, slew), pulse_run(), "case") is works


@pytest.mark.parametrize("slew, works", [(0.0219, True), (0.0221, False), (0.0181, True), (0.0179, False)])
def test_a_short_slew_keeps_within_two_ps(slew, works):
    # 5% of 20 ps is 1 ps, so the floor of 2 ps governs
    assert char_crtl.acceptable(HIGH, pulse_run(slew=slew), pulse_run(slew=0.02), "case") is works


def test_setup_hold_and_e_low_runs_are_judged_on_push_out_alone():
    reference = pulse_run()
    assert char_crtl.acceptable(SETUP, pulse_run(0.8 * 1.09, 0.6), reference, "case")
    assert not char_crtl.acceptable(HOLD, pulse_run(0.8 * 1.11, 0.3), reference, "case")
    assert char_crtl.acceptable(Search("low"), pulse_run(0.8 * 1.09, 0.6), reference, "case")
    assert not char_crtl.acceptable(Search("low"), pulse_run(0.8 * 1.11, 0.3), reference, "case")


def test_a_pulse_width_run_without_a_slew_fails():
    assert not char_crtl.acceptable(HIGH, Run([], {(1, "Q"): 0.8}), pulse_run(), "case")


def test_e_high_runs_at_the_largest_load():
    assert char_crtl.HIGH_LOAD_FF == max(char_crtl.LOADS_FF)


def test_next_state_of_the_majority_and_of_cg4():
    assert char_crtl.next_state({"A": 1, "B": 1, "C": 1}, 2) == "A&(B|C)|B&C"
    weights = {"A0": 1, "B0": 1, "A1": 2, "B1": 2, "A2": 4, "B2": 4, "A3": 8, "B3": 8}
    text = char_crtl.next_state(weights, 16)
    for number in range(256):
        bits = {pin: (number >> index) & 1 for index, pin in enumerate(weights)}
        expression = text.replace("&", " and ").replace("|", " or ")
        assert eval(expression, {}, bits) == (sum(weights[pin] * bits[pin] for pin in weights) >= 16)


def test_relaxed_end_runs_once_and_sets_the_reference():
    points = []

    def run_at(point):
        points.append(point)
        return working() if point <= 0.25 else failing()

    contour(run_at)
    assert points.count(-1.0) == 1 and points[0] == -1.0


def test_narrowed_search_takes_its_reference_at_the_relaxed_end():
    points = []

    def run_at(point):
        points.append(point)
        stretch = 1.0 if point <= -0.9 else 1.05 if point <= 0.25 else 1.2
        return working({key: value * stretch for key, value in REFERENCE.items()})

    found = char_crtl.contour(run_at, SETUP, 0.0, 0.4, 2, reference=-1.0)
    assert points[0] == -1.0
    assert -found == pytest.approx(0.2)


def test_narrowed_range_brackets_the_last_result():
    relaxed, tight = char_crtl.narrowed(SETUP, -0.2)
    assert relaxed < 0.2 < tight
    relaxed, tight = char_crtl.narrowed(HOLD, 0.6)
    assert relaxed > 0.6 > tight
    full = abs(char_crtl.HOLD_RANGE[1] - char_crtl.HOLD_RANGE[0])
    assert abs(relaxed - tight) == pytest.approx(full / 2 ** char_crtl.STEPS * 2 ** char_crtl.NARROW_STEPS)


def test_kept_constraint_is_the_worse_where_both_were_searched():
    assert char_crtl.kept(0.3, None) == 0.3
    assert char_crtl.kept(0.3, 0.4) == 0.4
    assert char_crtl.kept(0.4, 0.3) == 0.4


def test_adverse_direction_works_against_the_decided_result():
    assert char_crtl.adverse(Search("setup", "A", 1)) == -1
    assert char_crtl.adverse(Search("setup", "A", 0)) == 1
    assert char_crtl.adverse(Search("hold", "A", 1)) == 1
    assert char_crtl.adverse(Search("hold", "A", 0)) == -1


def test_published_constraints_come_from_the_corner_liberty():
    from benches import contour

    cell = char_crtl.Clocked.load("ovtl_crtl_maj3")
    found = contour.published(cell, "tt", char_crtl.cells.ROOT)
    assert set(found) >= {Search("high"), Search("low"), Search("setup", "A", 1), Search("hold", "C", 0)}


def test_published_constraints_of_a_missing_liberty_fail(tmp_path):
    from benches import contour

    cell = char_crtl.Clocked.load("ovtl_crtl_maj3")
    with pytest.raises(ValueError):
        contour.published(cell, "nokit", tmp_path)
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "ovtl_hv_tt.lib").write_text("library (x) { cell (y) { area : ; ")
    with pytest.raises(ValueError):
        contour.published(cell, "tt", tmp_path)


def test_largest_constraint_is_kept_in_either_order():
    from benches import contour

    first, second = Search("hold", "A", 1), Search("hold", "B", 0)
    assert contour.largest({first: 0.3, second: 0.4}, "hold") == second
    assert contour.largest({second: 0.4, first: 0.3}, "hold") == second
    assert contour.largest({first: 0.5, second: 0.4}, "hold") == first
    with pytest.raises(contour.bench.BenchError):
        contour.largest({first: 0.3}, "setup")


def test_e_low_of_a_pulse_search_is_its_width_between_the_50_percent_points():
    cell = Majority()

    class Network:
        def solve(self, high):
            return 0.1 * len(high), 0.15

    stimulus = char_crtl.stimulus(cell, Network(), Search("low"), 0.5, 1.5)
    edges, _ = char_crtl.timeline(stimulus, char_crtl.CONSTRAINT_E_SLEW_NS)
    full = char_crtl.ramp(char_crtl.CONSTRAINT_E_SLEW_NS)
    for (_, fall), (rise, _) in zip(edges, edges[1:]):
        assert (rise + full / 2) - (fall + full / 2) == pytest.approx(0.5)


def test_one_step_range_brackets_or_raises():
    relaxed, tight = char_crtl.narrowed(SETUP, 0.2, 0)
    assert relaxed == pytest.approx(-0.2) and tight > relaxed
    found = char_crtl.contour(lambda point: working() if point <= -0.19 else failing(), SETUP, relaxed, tight, 0,
                              reference=-1.0)
    assert found == pytest.approx(0.2)
    with pytest.raises(char_crtl.CharacteriseError, match="bracket"):
        char_crtl.contour(lambda point: working(), SETUP, relaxed, tight, 0, reference=-1.0)
    with pytest.raises(char_crtl.CharacteriseError, match="bracket"):
        char_crtl.contour(lambda point: working() if point < -0.5 else failing(), SETUP, relaxed, tight, 0,
                          reference=-1.0)


class Margins:
    """A network whose phi - t is given for each set of high inputs."""

    def __init__(self, table):
        self.table = table

    def solve(self, high):
        return self.table[frozenset(high)], 0.0


def majority_margins(first, second):
    """phi - t of MAJ3's vectors of one or two inputs high, with A and B high given first and A and C second."""
    table = {frozenset(): -1.0, frozenset("A"): -0.2, frozenset("B"): -0.3, frozenset("C"): -0.4,
             frozenset("AB"): first, frozenset("AC"): second, frozenset("BC"): 0.5, frozenset("ABC"): 1.0}
    return Margins(table)


def test_deciding_pattern_is_the_least_margin_in_either_order():
    cell = Majority()
    assert char_crtl.deciding(cell, majority_margins(0.1, 0.2), "A")[1] == {"A": 1, "B": 1, "C": 0}
    assert char_crtl.deciding(cell, majority_margins(0.2, 0.1), "A")[1] == {"A": 1, "B": 0, "C": 1}


def test_worst_case_is_the_least_margin_in_either_order():
    cell = Majority()
    assert char_crtl.worst(cell, majority_margins(0.1, 0.2))[1] == {"A": 1, "B": 1, "C": 0}
    assert char_crtl.worst(cell, majority_margins(0.2, 0.1))[1] == {"A": 1, "B": 0, "C": 1}
    assert char_crtl.worst(cell, majority_margins(0.1, 0.2))[0] == {"A": 1, "B": 0, "C": 0}
