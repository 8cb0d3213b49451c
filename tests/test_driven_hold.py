import re
from pathlib import Path

import pytest

from benches import crtl as bench
from benches import driven_hold, hold, memory
from ovtl import datasheet
from ovtl.char_crtl import Clocked

# the output of benches/driven_hold.tcl for CG4 on the tt Liberty file
REPORT = (Path(__file__).resolve().parent / "cases" / "driven_hold" / "sta.txt").read_text()
CG4 = "ovtl_crtl_cg4"
MAJ3 = "ovtl_crtl_maj3"
PINS = Clocked.load(CG4).pins
VDD = 3.3


def flat(points):
    return [value for point in points for value in point]


# the report of OpenSTA

def test_the_report_gives_each_slack_and_e_at_the_pin():
    analysis = driven_hold.read_report(REPORT, PINS)
    assert len(analysis.slacks) == 16
    assert analysis.slacks[("A0", "rise")] == -0.079441 and analysis.slacks[("B3", "fall")] == -0.120472
    assert (analysis.arrival, analysis.slew) == (0.271308, 0.208133)


def test_the_report_is_read_in_the_liberty_time_unit():
    analysis = driven_hold.read_report(REPORT, PINS, time_unit=1e-3)
    assert analysis.arrival == pytest.approx(0.271308e-3) and analysis.slacks[("A3", "rise")] == pytest.approx(
        -0.037689e-3)


@pytest.mark.parametrize("old, new, message", [
    ("slack A0 rise -0.079441\n", "slack A0 rise -0.07x441\n", "'slack A0 rise -0.07x441' does not end in a number"),
    ("slack A0 rise -0.079441\n", "slack A0 rise INF\n", "does not end in a number"),
    ("slack A0 rise -0.079441\n", "slack A0 rise-0.079441\n", "unparsed line 'slack A0 rise-0.079441'"),
    ("slack B3 fall -0.120472\n", "", "OpenSTA gives no B3 fall"),
    ("enable arrival 0.271308\n", "", "OpenSTA gives no E arrival"),
    ("slack A0 fall -0.163835\n", "slack A0 fall -0.163835\nslack A0 fall -0.163835\n", "a second line"),
    ("slack A0 fall -0.163835\n", "slack A0 fall -0.163835\nslack C fall -0.163835\n", "names no data pin"),
    ("enable slew 0.208133\n", "enable slew 0\n", "a slew of 0 ns"),
    ("done\n", "", "does not end with 'done'"),
    ("done\n", "done\nslack A0 rise -0.079441\n", "after the end of the report"),
    ("slack A0 rise", "Warning: driven_hold.sdc line 5, net a0 not found.\nslack A0 rise", "Warning: driven_hold.sdc"),
    ("done\n", "done\nError: driven_hold.tcl, 16 invalid command name\n", "Error: driven_hold.tcl"),
])
def test_a_garbled_or_missing_line_fails(old, new, message):
    text = REPORT.replace(old, new, 1)
    assert text != REPORT
    with pytest.raises(bench.BenchError, match=re.escape(message)):
        driven_hold.read_report(text, PINS)


def test_the_committed_liberty_times_every_pin(tmp_path):
    cell = Clocked.load(MAJ3)
    path, analysis = driven_hold.analyse(cell, "tt", tmp_path)
    assert path == Path(str(memory.LIBERTY).format(corner="tt"))
    assert set(analysis.slacks) == {(pin, edge) for pin in cell.pins for edge in ("rise", "fall")}
    assert 0.1 < analysis.arrival < 0.6 and 0.05 < analysis.slew < 0.6
    assert (tmp_path / "driven_hold.v").is_file() and (tmp_path / "sta.log").read_text().endswith("done\n")


def test_a_missing_liberty_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(memory, "LIBERTY", tmp_path / "ovtl_hv_{corner}.lib")
    with pytest.raises(bench.FAILURES, match=re.escape(str(tmp_path / "ovtl_hv_tt.lib"))):
        driven_hold.analyse(Clocked.load(MAJ3), "tt", tmp_path / "sta")
    assert not (tmp_path / "sta" / "sta.log").exists()


def test_the_loads_are_written_in_the_liberty_capacitance_unit():
    cell = Clocked.load(MAJ3)
    picofarads = driven_hold.constraints(cell, datasheet.Units(1.0, 1e3, 1.0, 1e3))
    femtofarads = driven_hold.constraints(cell, datasheet.Units(1.0, 1.0, 1.0, 1.0))
    assert "set_load 0.0352 [get_nets {a b c}]" in picofarads and "set_load 0.01 [get_ports {q qb}]" in picofarads
    assert "set_load 35.2 [get_nets {a b c}]" in femtofarads
    assert "-period 4 -waveform {0 2.5}" in picofarads and "set_input_transition 0.06 " in picofarads


# the placing of the data edges

@pytest.mark.parametrize("rise, fall", [(-0.08, -0.16), (-0.16, -0.08), (0.05, -0.02)])
def test_each_source_edge_moves_earlier_by_the_slack_of_its_edge_at_the_pin(rise, fall):
    # the pin rises into the second cycle, so its source falls, and falls into the third, where its source rises;
    # each source edge of 0.06 ns takes 0.1 ns in full
    middles, _, _ = hold.timeline(3, driven_hold.TRANSITION_NS)
    run = driven_hold.placed({("A", "rise"): rise, ("A", "fall"): fall})
    assert run.holds == {("A", 0): -rise, ("A", 1): -fall}
    cycles = [bench.Cycle({"A": level}, level, "hold") for level in (0, 1, 0)]
    points = driven_hold.source_points(cycles, middles, run, VDD)
    falling, rising = 1.5 - rise, 5.5 - fall
    assert flat(points["a_source"]) == pytest.approx(flat([(0, VDD), (falling - 0.05, VDD), (falling + 0.05, 0),
                                                           (rising - 0.05, 0), (rising + 0.05, VDD)]))


def test_a_pin_that_keeps_its_level_keeps_its_source():
    middles, _, _ = hold.timeline(2, driven_hold.TRANSITION_NS)
    run = driven_hold.placed({(pin, edge): -0.1 for pin in "AB" for edge in ("rise", "fall")})
    cycles = [bench.Cycle({"A": 1, "B": 0}, 0, "hold"), bench.Cycle({"A": 1, "B": 1}, 1, "hold")]
    points = driven_hold.source_points(cycles, middles, run, VDD)
    assert points["a_source"] == [(0.0, 0)] and flat(points["b_source"])[-1] == 0


# E at the cell pin

def measured(rises, falls):
    """Measures of E for each cycle's rise and fall, given as (50%, 20%, 80%) in ns."""
    values = {}
    for index, (rise, fall) in enumerate(zip(rises, falls), 1):
        for edge, levels in (("rise", rise), ("fall", fall)):
            for level, value in zip(("half", "lower", "upper"), levels):
                values[f"e_{edge}_{level}_{index}"] = value * 1e-9
    return values


def test_the_cycles_are_judged_against_e_at_the_pin():
    # a rise of 0.12 ns, 0.2 ns in full, whose 50% point lies 0.27 ns after the source's
    middles = [1.5, 5.5]
    # and a fall of 0.06 ns, 0.1 ns in full; the last cycle settles one period after its rise
    values = measured([(1.77, 1.71, 1.83), (5.78, 5.72, 5.84)], [(4.2, 4.23, 4.17), (8.2, 8.23, 8.17)])
    timings, arrivals, slews = driven_hold.pin_timings(values, middles)
    assert flat((timing.rise, timing.fall, timing.settle) for timing in timings) == pytest.approx(
        [1.67, 4.15, 5.68, 5.68, 8.15, 9.68])
    assert arrivals == pytest.approx([0.27, 0.28]) and slews == pytest.approx([0.12, 0.12])


def test_e_out_of_order_at_the_pin_fails():
    values = measured([(1.77, 1.83, 1.71)], [(4.2, 4.25, 4.15)])
    with pytest.raises(bench.BenchError, match="20% and 80% in order as it rises in cycle 1"):
        driven_hold.pin_timings(values, [1.5])
