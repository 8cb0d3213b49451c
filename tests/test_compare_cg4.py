from pathlib import Path

import numpy as np
import pytest

from benches import compare_cg4 as compare
from benches import crtl as bench
from benches import static_cg as static
from liberty.parser import parse_liberty
from ovtl import verilog
from ovtl.char import CharacteriseError
from ovtl.study import search, static_cg

CG4 = {"A0": 1, "B0": 1, "A1": 2, "B1": 2, "A2": 4, "B2": 4, "A3": 8, "B3": 8}
ZEROS = dict.fromkeys(CG4, 0)
ONES = dict.fromkeys(CG4, 1)
ABOVE = ZEROS | {"A2": 1, "B2": 1, "B3": 1}
BELOW = ONES | {"A0": 0, "A1": 0, "A2": 0, "B3": 0}
VDD = 3.3


# bisection

def test_search_finds_the_limit_within_its_resolution():
    point, _ = search.latest(lambda at: at <= 0.3, 0.0, 1.0, 10)
    assert 0.3 - 1 / 1024 <= point <= 0.3


def test_search_simulates_both_ends_first_and_counts_its_steps():
    calls = []

    def passes(at):
        calls.append(at)
        return at <= 0.7

    search.latest(passes, -1.0, 1.0, 5)
    assert calls[:2] == [-1.0, 1.0]
    assert len(calls) == 2 + 5


def test_search_gives_the_detail_of_the_last_pass():
    point, detail = search.latest(lambda at: (at <= 0.25, f"run at {at}"), 0.0, 1.0, 2)
    assert point == 0.25
    assert detail == "run at 0.25"


def test_search_at_a_limit_on_the_early_end():
    # passes only at the early end: every step fails and the early end stands
    point, _ = search.latest(lambda at: at <= 0.0, 0.0, 1.0, 6)
    assert point == 0.0


@pytest.mark.parametrize("passes, message", [
    (lambda at: False, "early end 0 fails"),
    (lambda at: True, "late end 1 passes"),
    (lambda at: at > 0.5, "early end 0 fails"),
    (lambda at: None, "not a pass or a fail"),
    (lambda at: 1, "not a pass or a fail"),
])
def test_search_refuses_an_unbracketed_range(passes, message):
    with pytest.raises(search.SearchError, match=message):
        search.latest(passes, 0.0, 1.0, 4)


def test_search_passes_on_a_run_that_raises():
    def passes(at):
        raise bench.BenchError("ngspice exited with 1")

    with pytest.raises(bench.BenchError, match="exited"):
        search.latest(passes, 0.0, 1.0, 4)


@pytest.mark.parametrize("early, late, steps", [(0.0, 1.0, 0), (0.0, 1.0, True), (1.0, 1.0, 3), (1.0, 0.0, 3),
                                               (0.0, float("inf"), 3)])
def test_search_refuses_a_bad_range_or_count(early, late, steps):
    with pytest.raises(search.SearchError):
        search.latest(lambda at: at < 0.5, early, late, steps)


# deciding input and edges

def test_deciding_input_is_the_heaviest_that_moves_in_either_order():
    assert compare.deciding(CG4, ZEROS, ABOVE) == "B3"
    reordered = {pin: CG4[pin] for pin in reversed(list(CG4))}
    assert compare.deciding(reordered, ZEROS, ABOVE) == "B3"
    assert compare.deciding({"A": 1, "B": 2}, {"A": 0, "B": 0}, {"A": 1, "B": 1}) == "B"
    assert compare.deciding({"B": 2, "A": 1}, {"A": 0, "B": 0}, {"A": 1, "B": 1}) == "B"


def test_deciding_input_of_equal_weights_is_the_first():
    assert compare.deciding(CG4, ZEROS, ZEROS | {"A3": 1, "B3": 1}) == "A3"


def test_deciding_input_when_nothing_moves_fails():
    with pytest.raises(bench.BenchError, match="no input moves"):
        compare.deciding(CG4, ABOVE, ABOVE)


def test_edges_of_the_worst_case_pair():
    rise, fall = compare.edges(CG4, 16, BELOW, ABOVE)
    assert (rise.name, rise.before, rise.vector, rise.pin, rise.q) == ("rise", ZEROS, ABOVE, "B3", 1)
    assert (fall.name, fall.before, fall.vector, fall.pin, fall.q) == ("fall", ONES, BELOW, "B3", 0)


def test_edges_refuse_swapped_patterns():
    with pytest.raises(bench.BenchError, match="does not take Q rise"):
        compare.edges(CG4, 16, ABOVE, BELOW)


@pytest.mark.parametrize("offset, fits", [(-1.1, True), (-1.2, False), (1.9, True), (1.91, False)])
def test_schedule_keeps_the_deciding_edge_in_the_timed_cycle(offset, fits):
    # the other inputs move 1.2 ns before E rises and take 0.1 ns; E stays high 2 ns
    if fits:
        compare.schedule(offset)
    else:
        with pytest.raises(bench.BenchError, match="outside the timed cycle"):
            compare.schedule(offset)


# waveforms

def test_crossing_interpolates_in_the_asked_direction():
    # the bench times Q with the shared crossing of benches.crtl, from a start to the end of the waves
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 0.0, 0.0, 3.0])
    assert bench.crossing(times, values, 1.0, 0.0, 4.0, True) == pytest.approx(0.5)
    assert bench.crossing(times, values, 1.0, 0.0, 4.0, False) == pytest.approx(1.5)
    assert bench.crossing(times, values, 1.0, 1.6, 4.0, True) == pytest.approx(3 + 1 / 3)
    assert bench.crossing(times, values, 5.0, 0.0, 4.0, True) is None
    assert bench.crossing(times, values, 1.0, 4.5, 4.0, True) is None


def waves(q_points, qb_points, stop=7.0):
    times = np.linspace(0.0, stop, 7001)
    q = np.interp(times, *zip(*q_points))
    qb = np.interp(times, *zip(*qb_points))
    return bench.Waves(times * 1e-9, q, qb)


RISE = compare.Edge("rise", ZEROS, ABOVE, "B3", 1)


def test_judge_times_a_right_edge():
    # E rises at 4.5 ns (50% at 4.55 ns), Q crosses the middle at 5.35 ns
    found = compare.judge(waves([(0, 0), (5.2, 0), (5.5, VDD), (7, VDD)], [(0, VDD), (5.2, VDD), (5.5, 0), (7, 0)]),
                          RISE, -0.3, (2.5, 4.5, 6.5), VDD)
    assert found.correct
    assert found.e_to_q == pytest.approx(0.8, abs=1e-3)
    assert found.input_to_q == pytest.approx(1.1, abs=1e-3)


def test_judge_finds_a_wrong_q():
    found = compare.judge(waves([(0, 0), (7, 0)], [(0, VDD), (7, VDD)]), RISE, 0.3, (2.5, 4.5, 6.5), VDD)
    assert not found.correct
    assert found.e_to_q is None and found.input_to_q is None


def test_judge_finds_a_q_that_crosses_and_falls_back():
    found = compare.judge(waves([(0, 0), (5.2, 0), (5.5, 2.0), (5.8, 0), (7, 0)], [(0, VDD), (7, VDD)]),
                          RISE, 0.3, (2.5, 4.5, 6.5), VDD)
    assert not found.correct


@pytest.mark.parametrize("final, correct", [(VDD - 0.3299, True), (VDD - 0.3301, False)])
def test_judge_at_the_rail_band(final, correct):
    # Q must end within a tenth of the supply of its rail, 0.33 V at 3.3 V
    found = compare.judge(waves([(0, 0), (5.2, 0), (5.5, final), (7, final)], [(0, VDD), (5.2, VDD), (5.5, 0), (7, 0)]),
                          RISE, -0.3, (2.5, 4.5, 6.5), VDD)
    assert found.correct == correct


def test_judge_refuses_a_first_cycle_that_left_q_wrong():
    with pytest.raises(bench.BenchError, match="first E high"):
        compare.judge(waves([(0, VDD), (7, VDD)], [(0, 0), (7, 0)]), RISE, -0.3, (2.5, 4.5, 6.5), VDD)


# the push-out limit of the search, on stub runs

class Stub(compare.Timer):
    def __init__(self, runs):
        self.runs = runs
        self.label = "stub"

    def run(self, edge, offset):
        return self.runs(offset)


def test_latest_stops_at_a_push_out_of_a_tenth():
    # right until 0.4 ns, but E to Q grows past 1.1 times the early run's from 0.2 ns
    def runs(offset):
        delay = 0.8 if offset < 0.2 else 0.9
        return compare.Run(offset < 0.4, delay, offset)

    latest, early = Stub(runs).latest(RISE)
    assert early.offset == compare.EARLY_NS
    assert 0.2 - 1.5 / 2 ** compare.STEPS <= latest.offset < 0.2


@pytest.mark.parametrize("late_delay, limit", [(0.88, 0.4), (0.8801, 0.2)])
def test_latest_at_the_push_out_limit(late_delay, limit):
    # from 0.2 ns E to Q is late_delay against 0.8 ns early: 0.88 is 1.1 times, which passes, and just past it fails
    def runs(offset):
        return compare.Run(offset < 0.4, 0.8 if offset < 0.2 else late_delay, offset)

    latest, _ = Stub(runs).latest(RISE)
    assert limit - 1.5 / 2 ** compare.STEPS <= latest.offset < limit


def test_latest_refuses_a_wrong_q_with_every_input_early():
    with pytest.raises(bench.BenchError, match="Q is wrong"):
        Stub(lambda offset: compare.Run(False, None, offset)).latest(RISE)


def test_latest_refuses_a_late_end_that_passes():
    with pytest.raises(bench.BenchError, match="late end"):
        Stub(lambda offset: compare.Run(True, 0.8, offset)).latest(RISE)


# agreement with the schematic

@pytest.mark.parametrize("extracted, schematic, agrees", [
    (150.0, 100.0, True), (150.1, 100.0, False), (100.0, 150.0, True), (100.0, 150.1, False),
    (200.0, 100.0, False), (100.0, 200.0, False),
])
def test_agreement_band(extracted, schematic, agrees):
    if agrees:
        compare.agreement("figure", extracted, schematic)
    else:
        with pytest.raises(bench.BenchError, match="outside"):
            compare.agreement("figure", extracted, schematic)


@pytest.mark.parametrize("extracted, schematic", [(None, 100.0), (100.0, None), (0.0, 100.0), (100.0, -1.0)])
def test_agreement_without_figures_fails(extracted, schematic):
    with pytest.raises(bench.BenchError, match="no positive figure"):
        compare.agreement("figure", extracted, schematic)


# static cases and the slowest of them

def test_every_case_makes_the_output_follow_its_input():
    found = static.cases("G0")
    assert found[0] == static.Case("G0", (("G1", 0), ("G2", 0), ("G3", 0), ("P1", 1), ("P2", 1), ("P3", 1)))
    assert {case.pin for case in found} == set(static_cg.INPUTS)
    assert len(set(found)) == len(found)
    for case in found:
        sides = dict(case.sides)
        assert static_cg.carry(sides | {case.pin: 1}) == 1 and static_cg.carry(sides | {case.pin: 0}) == 0


def test_the_cases_are_every_sensitising_vector():
    # counted by brute force: an input is sensitised where the function differs with it high and low
    count = 0
    for bits in range(2 ** 7):
        vector = {pin: (bits >> index) & 1 for index, pin in enumerate(static_cg.INPUTS)}
        count += sum(vector[pin] == 0 and static_cg.carry(vector | {pin: 1}) > static_cg.carry(vector)
                     for pin in static_cg.INPUTS)
    assert len(static.cases()) == count


def cases_of(*pins):
    return [static.Case(pin, ()) for pin in pins]


def test_slowest_picks_the_greatest_in_either_order():
    selected = cases_of("G0", "P3")
    values = {"d0_rise": 3e-10, "d0_fall": 4e-10, "d1_rise": 5e-10, "d1_fall": 2e-10}
    found = static.slowest(selected, values)
    assert (found.case.pin, found.edge, found.delay) == ("P3", "rise", 5e-10)
    swapped = {"d0_rise": 5e-10, "d0_fall": 2e-10, "d1_rise": 3e-10, "d1_fall": 4e-10}
    found = static.slowest(selected, swapped)
    assert (found.case.pin, found.edge) == ("G0", "rise")
    found = static.slowest(cases_of("G0"), {"d0_rise": 3e-10, "d0_fall": 3.1e-10})
    assert found.edge == "fall"


@pytest.mark.parametrize("values", [{"d0_rise": -1e-12, "d0_fall": 1e-10}, {"d0_rise": 0.0, "d0_fall": 1e-10}])
def test_slowest_refuses_a_delay_before_its_edge(values):
    with pytest.raises(bench.BenchError, match="not after the input edge"):
        static.slowest(cases_of("G0"), values)


def test_slowest_of_nothing_fails():
    with pytest.raises(bench.BenchError, match="no case"):
        static.slowest([], {})


def test_slowest_without_a_measure_fails():
    with pytest.raises(KeyError):
        static.slowest(cases_of("G0"), {"d0_rise": 1e-10})


# function of the static cells

def test_wrong_levels_at_the_rail_band():
    # G3 high gives a carry of 1, all low gives 0; each level is judged against a tenth of the supply
    high = dict.fromkeys(static_cg.INPUTS, 0) | {"G3": 1}
    low = dict.fromkeys(static_cg.INPUTS, 0)
    vectors = [high, low, high, low]
    values = {"y0": VDD - 0.3299, "y1": 0.3299, "y2": VDD - 0.3301, "y3": 0.3301}
    assert static.wrong(vectors, values, VDD) == [(high, VDD - 0.3301), (low, 0.3301)]


def test_wrong_without_a_level_fails():
    with pytest.raises(KeyError):
        static.wrong([dict.fromkeys(static_cg.INPUTS, 0)], {}, VDD)


# readers

CDL = """\
* written for the tests in the form of the project's CDL
.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1
XC0 Y VSS cap_cmim w=1.15u l=1.15u m=1
.ENDS
"""


def test_schematic_calls_the_kit_devices():
    lines = static.schematic(CDL, "inv").splitlines()
    assert "XMN0 Y A VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1" in lines
    assert "XMP0 Y A VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1" in lines
    assert "XC0 Y VSS cap_cmim w=1.15u l=1.15u m=1" in lines


@pytest.mark.parametrize("text, message", [
    (CDL.replace(".SUBCKT inv", ".SUBCKT other"), "no subckt inv"),
    (CDL.replace(".ENDS\n", ""), "has no .ends"),
    (CDL.replace("XC0", "Q0"), "unparsed line 'Q0"),
    (CDL.replace("MN0", "=MN0"), "unparsed line"),
    ("", "no subckt inv"),
])
def test_schematic_refuses_a_garbled_netlist(text, message):
    with pytest.raises(bench.BenchError, match=message):
        static.schematic(text, "inv", "the case")


def test_written_schematic_of_a_missing_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="run make"):
        static.written_schematic(tmp_path / "absent.cdl", "inv", tmp_path)


def test_extracted_netlist_that_is_missing_names_the_command(tmp_path):
    with pytest.raises(bench.BenchError, match="signoff extract signoff/static_cg.toml static_cg_w1"):
        static.extracted("static_cg_w1", tmp_path)


def test_extracted_netlist_without_its_subcircuit_fails(tmp_path):
    (tmp_path / "static_cg_w1.spice").write_text(".subckt other A Y VDD VSS\n.ends other\n")
    with pytest.raises(CharacteriseError, match="no subcircuit static_cg_w1"):
        static.extracted("static_cg_w1", tmp_path)


def test_extracted_netlist_is_found(tmp_path):
    (tmp_path / "static_cg_w1.spice").write_text(".subckt static_cg_w1 G0 Y VDD VSS\n.ends static_cg_w1\n")
    assert static.extracted("static_cg_w1", tmp_path) == (tmp_path / "static_cg_w1.spice").resolve()


def test_case_steps_hold_each_case_for_three_periods():
    selected = static.cases("G0")[:2]
    steps, edges, stop = static.case_steps(selected)
    assert edges == [(2.0, 4.0), (8.0, 10.0)]
    assert stop == 12.0
    assert [time for time, _ in steps] == [0.0, 2.0, 4.0, 6.0, 8.0, 10.0]
    lines = static.sources(steps, VDD)
    assert len(lines) == len(static_cg.INPUTS)
    g0 = next(line for line in lines if line.startswith("vg0 "))
    assert g0 == "vg0 g0 0 pwl(0n 0 2n 0 2.1n 3.3 4n 3.3 4.1n 0)"


def test_sources_move_only_the_inputs_that_change():
    steps = [(0.0, dict.fromkeys(static_cg.INPUTS, 0) | {"P1": 1}), (2.0, dict.fromkeys(static_cg.INPUTS, 0))]
    lines = {line.split()[0]: line for line in static.sources(steps, VDD)}
    assert lines["vp1"] == "vp1 p1 0 pwl(0n 3.3 2n 3.3 2.1n 0)"
    assert lines["vg0"] == "vg0 g0 0 pwl(0n 0)"


# row F4: input to valid Q against the Liberty's setup plus E to Q

F4 = Path(__file__).resolve().parent / "cases" / "compare_cg4"
LIBERTY_CASE = (F4 / "liberty.lib").read_text()
OUTPUT_CASE = (F4 / "output.txt").read_text()

# the output of `python -m benches.compare_cg4 --corner tt` on the cells with a sampler on each data pin, in the
# work tree whose parent commit is 60f7a2b
RUN_TT = F4 / "samplers_tt.txt"
COMMITTED_TT = Path(__file__).resolve().parent.parent / "lib" / "ovtl_hv_tt.lib"


def checked(liberty=LIBERTY_CASE, output=OUTPUT_CASE, tmp_path=None):
    path = tmp_path / "case.lib"
    path.write_text(liberty)
    figures, deciding = compare.read_output(output)
    return compare.against_liberty(figures, deciding, verilog.read_library(path))


def test_the_committed_tt_liberty_agrees_with_the_bench_at_its_load():
    figures, deciding = compare.read_output(RUN_TT.read_text())
    assert deciding == {"rise": ("B3", True), "fall": ("B3", False)}
    compare.against_liberty(figures, deciding, verilog.read_library(COMMITTED_TT))


def test_the_case_is_read_at_the_bench_point(tmp_path):
    # at 40 fF, 0.06 ns lies a fifteenth of the way from 0.05 to 0.2 ns: 0.9 + 0.03 / 15 and 0.8 + 0.03 / 15
    found = checked(tmp_path=tmp_path)
    assert found == pytest.approx({"rise_ps": 902.0, "rise_input_to_q_ps": 902.0, "fall_ps": 802.0,
                                   "fall_input_to_q_ps": 652.0})


def table_of(rows):
    text = LIBERTY_CASE[LIBERTY_CASE.index("        cell_rise"):LIBERTY_CASE.index("        cell_fall")]
    group = parse_liberty(f"library (x) {{ cell (y) {{ pin (Q) {{ timing () {{ {text} }} }} }} }}")
    table = group.get_groups("cell")[0].get_groups("pin")[0].get_groups("timing")[0].get_groups("cell_rise")[0]
    return table


@pytest.mark.parametrize("slew, load, value", [(0.05, 0.0025, 0.6), (0.8, 0.04, 1.0), (0.2, 0.01, 0.73),
                                               (0.125, 0.025, 0.7 + 0.1 + 0.015), (0.5, 0.00625, 0.665 + 0.05)])
def test_interpolation_is_bilinear_inside_the_index(slew, load, value):
    assert compare.interpolated(table_of(None), slew, load) == pytest.approx(value)


@pytest.mark.parametrize("slew, load", [(0.0499, 0.01), (0.8001, 0.01), (0.2, 0.00249), (0.2, 0.0401)])
def test_a_point_outside_the_index_is_refused(slew, load):
    with pytest.raises(bench.BenchError, match="outside the table"):
        compare.interpolated(table_of(None), slew, load)


def with_figures(**changes):
    lines = []
    for line in OUTPUT_CASE.splitlines():
        name = line.split(" = ")[0]
        lines.append(f"{name} = {changes[name]}" if name in changes else line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("measured, agrees", [(902 / 1.0199, True), (902 / 1.0201, False), (902 / 0.9801, True),
                                              (902 / 0.9799, False)])
def test_e_to_q_within_two_percent_either_way(tmp_path, measured, agrees):
    output = with_figures(crtl_rise_ps=f"{measured:.6f}")
    if agrees:
        checked(output=output, tmp_path=tmp_path)
    else:
        with pytest.raises(bench.BenchError, match="E to Q as Q rises is 902.0 ps in the Liberty"):
            checked(output=output, tmp_path=tmp_path)


@pytest.mark.parametrize("measured, agrees", [
    (652 + compare.SETUP_STEP_NS * 1e3 - 0.01, True), (652 + compare.SETUP_STEP_NS * 1e3 + 0.01, False),
    (652 / 1.2499, True), (652 / 1.2501, False)])
def test_input_to_valid_q_from_one_setup_step_short_to_a_quarter_long(tmp_path, measured, agrees):
    output = with_figures(crtl_fall_input_to_q_ps=f"{measured:.6f}")
    if agrees:
        checked(output=output, tmp_path=tmp_path)
    else:
        with pytest.raises(bench.BenchError, match="input to valid Q as Q falls, B3 falling, is 652.0 ps"):
            checked(output=output, tmp_path=tmp_path)


def swapped(text, first, second):
    return text.replace(first, "\0").replace(second, first).replace("\0", second)


@pytest.mark.parametrize("liberty, message", [
    (LIBERTY_CASE.replace('"0.6, 0.7, 0.9"', '"1.2, 1.4, 1.8"').replace('"0.63, 0.73, 0.93"', '"1.26, 1.46, 1.86"'),
     "E to Q as Q rises is 1804.0 ps"),
    (swapped(LIBERTY_CASE, "cell_rise (", "cell_fall ("), "E to Q as Q rises is 802.0 ps"),
    (swapped(LIBERTY_CASE, "rise_constraint", "fall_constraint"), "longer as Q rises in the bench and as Q falls"),
    (LIBERTY_CASE.replace('values ("-0.15")', 'values ("-0.3")'), "Q falls, B3 falling, is 502.0 ps"),
    (LIBERTY_CASE.replace('values ("-0.15")', 'values ("-150")'), "Q falls, B3 falling"),
])
def test_a_factor_of_two_or_a_swapped_edge_fails(tmp_path, liberty, message):
    with pytest.raises(bench.BenchError, match=message):
        checked(liberty, tmp_path=tmp_path)


@pytest.mark.parametrize("rise, fall", [(700.0, 750.0), (750.0, 700.0)])
def test_the_later_edge_must_be_the_same_in_either_order(tmp_path, rise, fall):
    # the Liberty gives 902 ps rising and 652 ps falling, so only a bench with Q rising later agrees
    liberty = LIBERTY_CASE.replace('values ("-0.15")', 'values ("-0.05")').replace('values ("0")', 'values ("-0.17")')
    output = with_figures(crtl_rise_input_to_q_ps=rise, crtl_fall_input_to_q_ps=fall)
    # with these constraints the Liberty gives 732 ps rising and 752 ps falling
    if fall > rise:
        checked(liberty, output, tmp_path)
    else:
        with pytest.raises(bench.BenchError, match="longer as Q rises in the bench and as Q falls in the Liberty"):
            checked(liberty, output, tmp_path)


@pytest.mark.parametrize("liberty, message", [
    (LIBERTY_CASE.replace("pin (B3)", "pin (A3)"), "no setup of pin B3"),
    (LIBERTY_CASE.replace("rising_edge", "falling_edge"), "0 rising_edge arcs"),
    (LIBERTY_CASE.replace("cell_fall (delay_3x3)", "fall_transition (delay_3x3)"), "0 cell_fall tables"),
    (LIBERTY_CASE.replace('"0.55, 0.65, 0.8"', '"0.55, 0.65"'), "unreadable table"),
    (LIBERTY_CASE.replace("0.0025, 0.01, 0.04", "0.04, 0.01, 0.0025", 1), "does not rise"),
    (LIBERTY_CASE.replace("min_pulse_width_low : 0.7;", ""), "no pulse widths"),
    (LIBERTY_CASE.replace("cell (ovtl_crtl_cg4)", "cell (ovtl_crtl_maj3)"), "0 cells ovtl_crtl_cg4"),
])
def test_a_liberty_without_the_figures_fails(tmp_path, liberty, message):
    with pytest.raises((bench.BenchError, ValueError), match=message):
        checked(liberty, tmp_path=tmp_path)


@pytest.mark.parametrize("output, message", [
    (OUTPUT_CASE.replace("crtl_fall_ps = 802.0\n", ""), "no crtl_fall_ps"),
    (OUTPUT_CASE.replace("load_ff = 40.0000", "load_ff = 40.0x"), "unparsed figure"),
    (OUTPUT_CASE.replace("compare_cg4: Q fall is decided by B3 falling\n", ""), "not of both edges"),
    ("", "not of both edges"),
])
def test_a_missing_or_garbled_output_fails(tmp_path, output, message):
    with pytest.raises(bench.BenchError, match=message):
        checked(output=output, tmp_path=tmp_path)


def test_a_missing_liberty_file_fails(tmp_path):
    with pytest.raises(ValueError, match="No such file"):
        verilog.read_library(tmp_path / "ovtl_hv_tt.lib")
