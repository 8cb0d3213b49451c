import dataclasses
import itertools
from pathlib import Path

import numpy as np
import pytest

from benches import crtl as bench
from benches import function_maj3, offset, offset_cg4, offset_maj3, skew_cg4
from ovtl import cells, spice

MAJ3 = {"A": 1, "B": 1, "C": 1}
BELOW = {"A": 0, "B": 0, "C": 1}
ABOVE = {"A": 1, "B": 1, "C": 0}
ZEROS = dict.fromkeys(MAJ3, 0)
ONES = dict.fromkeys(MAJ3, 1)
VDD = 3.3

NETLIST = """\
* ovtl_crtl_maj3, written by hand in the form that Magic writes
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


def maj3_sequence():
    return bench.sequence(MAJ3, 2, BELOW, ABOVE)


# sequence

def test_q_changes_in_every_main_cycle_over_every_vector():
    main = [cycle for cycle in maj3_sequence() if cycle.part == "main"]
    assert all(after.q != before.q for before, after in zip(main, main[1:]))
    assert {tuple(cycle.vector.values()) for cycle in main} == set(itertools.product((0, 1), repeat=3))

    # each T - 1 pattern after all ones, each T pattern after all zeros
    for before, after in zip(main, main[1:]):
        if sum(after.vector.values()) == 1:
            assert before.vector == ONES
        if sum(after.vector.values()) == 2:
            assert before.vector == ZEROS


def test_the_sequence_repeats_both_results_and_holds_e_for_1_us():
    cycles = maj3_sequence()
    held = {after.q for before, after in zip(cycles, cycles[1:])
            if after.part == "repeat" and after.q == before.q and after.vector == before.vector}
    assert held == {0, 1}
    assert any(cycle.low_ns == 1000 and cycle.q != before.q for before, cycle in zip(cycles, cycles[1:]))
    assert any(cycle.high_ns == 1000 and after.q != cycle.q for cycle, after in zip(cycles, cycles[1:]))
    assert all(cycle.q == int(sum(cycle.vector.values()) >= 2) for cycle in cycles)


def test_a_sequence_whose_q_never_changes_is_refused():
    # a threshold above the weight sum leaves Q at 0 for every vector
    with pytest.raises(bench.BenchError, match="does not change"):
        bench.sequence(MAJ3, 4, BELOW, ABOVE)
    steady = [bench.Cycle(BELOW, 0, "main")] * 8 + maj3_sequence()[14:]
    with pytest.raises(bench.BenchError, match="does not change"):
        bench.check(steady, MAJ3, 2)


@pytest.mark.parametrize("drop, message", [
    (lambda cycle: cycle.part == "repeat", "repeat 0 and cycles that repeat 1"),
    (lambda cycle: cycle.low_ns >= 1000, "holds E low"),
    (lambda cycle: cycle.high_ns >= 1000, "holds E high"),
])
def test_a_sequence_without_repeats_or_long_phases_is_refused(drop, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.check([cycle for cycle in maj3_sequence() if not drop(cycle)], MAJ3, 2)


def test_an_expected_q_that_the_weights_do_not_give_is_refused():
    cycles = maj3_sequence()
    cycles[3] = dataclasses.replace(cycles[3], q=1 - cycles[3].q)
    with pytest.raises(bench.BenchError, match="but the weights give"):
        bench.check(cycles, MAJ3, 2)


def test_inputs_move_only_while_e_is_low():
    cycles = maj3_sequence()
    timings, stop = bench.timeline(cycles)
    lines = bench.sources(cycles, timings, VDD)
    edges = [(timing.rise, timing.rise + bench.EDGE_NS, timing.fall, timing.fall + bench.EDGE_NS) for timing in timings]
    for line in lines[1:]:
        times = [float(word.rstrip("n")) for word in line.split("(")[1].rstrip(")").split()[0::2]]
        for time in times[1:]:
            low = [fall_end for _, _, _, fall_end in edges if fall_end < time]
            rise = [rise for rise, _, _, _ in edges if rise > time]
            assert low and rise and time - low[-1] >= 1 and rise[0] - time >= 1
    assert stop == timings[-1].settle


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


def faulted(**planted):
    cycles = maj3_sequence()
    timings, _ = bench.timeline(cycles)
    return [index for index, _ in bench.judge(cycles, timings, waves(cycles, timings, **planted), VDD)]


def test_a_cell_that_follows_the_sequence_passes():
    assert faulted() == []


def test_a_stale_q_is_an_error():
    assert faulted(stale=5) == [5]


def test_an_excursion_between_the_judging_points_is_an_error():
    assert faulted(glitch=8) == [8]


def test_an_excursion_in_the_e_high_of_a_repeated_result_is_an_error():
    cycles = maj3_sequence()
    repeat = next(index for index, cycle in enumerate(cycles)
                  if cycle.part == "repeat" and cycle.q == cycles[index - 1].q)
    assert faulted(glitch=repeat) == [repeat]


def test_a_wrong_qb_is_an_error():
    assert faulted(wrong_qb=10) == [10]


def test_a_q_that_never_resolves_fails_every_cycle():
    cycles = maj3_sequence()
    timings, _ = bench.timeline(cycles)
    time = np.array([0.0, timings[-1].settle * 1e-9])
    middle = np.full(2, VDD / 2)
    assert len(bench.judge(cycles, timings, bench.Waves(time, middle, middle), VDD)) == len(cycles)


def test_waves_that_end_early_fail():
    cycles = maj3_sequence()
    timings, _ = bench.timeline(cycles)
    early = waves(cycles, timings)
    cut = early.time < timings[-1].settle * 1e-9 - 1e-9
    with pytest.raises(bench.BenchError, match="before the last judging point"):
        bench.judge(cycles, timings, bench.Waves(early.time[cut], early.q[cut], early.qb[cut]), VDD)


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
    """signoff's environment for one run at ss, with a netlist written by hand."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=3.0\n")
    for key, value in {"NETLIST": netlist, "HEADER": header, "DIR": tmp_path / "run", "VDD": "3.0", "TEMP": "125",
                       "SEED": ""}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    return tmp_path


def fake_ngspice(monkeypatch, logs, waves_text):
    """spice.run that reads the given log text for each run name and writes the given waves."""

    def run(folder, deck, expected, name="deck", minutes=20):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        log = logs[name]
        (folder / f"{name}.log").write_text(log)
        if waves_text is not None and "wrdata waves.txt" in deck:
            (folder / "waves.txt").write_text(waves_text)
        return spice.parse(log, expected)

    monkeypatch.setattr(spice, "run", run)


def wrdata(cycles, **planted):
    timings, _ = bench.timeline(cycles)
    planted_waves = waves(cycles, timings, **planted)
    scale = 3.0 / VDD
    rows = [f" {time:.10e} {q * scale:.10e} {qb * scale:.10e}"
            for time, q, qb in zip(planted_waves.time, planted_waves.q, planted_waves.qb)]
    return "\n".join([" time v(q) v(qb)", *rows]) + "\n"


CAPACITANCE = "result charge_up -1.2e-14\nresult charge_down 1.2e-14\n"
DELAYS = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\nresult q_rise 1.1e-09\nresult q_fall 2.2e-09\n"


def function_run(signoff_run, monkeypatch, capsys, log=DELAYS, text="good", **planted):
    setting = bench.Setting(function_maj3.CELL, function_maj3.NAME)
    cycles = bench.sequence(MAJ3, 2, *bench.patterns(setting))
    waves_text = {"good": wrdata(cycles, **planted), "none": None}.get(text, text)
    fake_ngspice(monkeypatch, {"capacitance": CAPACITANCE, "function": log}, waves_text)
    monkeypatch.setattr("sys.argv", ["function_maj3"])
    status = function_maj3.main()
    return status, capsys.readouterr()


def test_the_function_bench_prints_its_figures(signoff_run, monkeypatch, capsys):
    status, printed = function_run(signoff_run, monkeypatch, capsys)
    assert status == 0
    assert "errors = 0\n" in printed.out and "q_rise_ps = 1100.0\n" in printed.out
    assert "input_ff = 4.0000\n" in printed.out


def test_the_function_bench_counts_a_stale_cycle(signoff_run, monkeypatch, capsys):
    status, printed = function_run(signoff_run, monkeypatch, capsys, stale=6)
    assert status == 0 and "errors = 1\n" in printed.out
    assert "cycle 7" in printed.err


@pytest.mark.parametrize("log, text", [
    (DELAYS.replace("result q_fall 2.2e-09\n", ""), "good"),
    (DELAYS.replace("2.2e-09", ""), "good"),
    (DELAYS.replace("2.2e-09", "2.2ns"), "good"),
    (DELAYS + "doAnalyses: TRAN:  Timestep too small; time = 7.3e-07\n", "good"),
    (DELAYS.replace("TEMP = 125", "TEMP = 27"), "good"),
    (DELAYS, "none"),
    (DELAYS, GOOD.replace("3.3e+00 0.0e+00", "3.3e+00 garbled")),
])
def test_the_function_bench_fails_on_a_missing_or_garbled_result(signoff_run, monkeypatch, capsys, log, text):
    status, printed = function_run(signoff_run, monkeypatch, capsys, log=log, text=text)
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


def test_a_wrong_decision_is_not_correct(signoff_run, monkeypatch, capsys):
    status, printed = offset_run(monkeypatch, capsys, OFFSET.replace("result q_above 3.0", "result q_above 1.2"))
    assert status == 0 and "correct = 0\n" in printed.out


@pytest.mark.parametrize("log", [
    OFFSET.replace("result offset -0.0125\n", ""),
    OFFSET.replace("-0.0125", ""),
    OFFSET.replace("result common_swept 1.1", "result common_swept 0"),
])
def test_the_offset_bench_fails_on_a_missing_or_garbled_result(signoff_run, monkeypatch, capsys, log):
    status, printed = offset_run(monkeypatch, capsys, log)
    assert status == 1 and printed.out == ""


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
    cycles = maj3_sequence()[:4]
    timings, _ = bench.timeline(cycles)

    def points(line):
        words = line.split("(")[1].rstrip(")").split()
        return [(float(time.rstrip("n")), float(value)) for time, value in zip(words[0::2], words[1::2])]

    drawn, shifted = points(bench.enable_source(timings, VDD)), points(bench.enable_source(timings, VDD, "es", shift))
    assert shifted[0] == drawn[0] == (0.0, 0.0)
    assert all(moved == pytest.approx((time + shift, value)) for (time, value), moved in zip(drawn[1:], shifted[1:]))
    assert bench.enable_source(timings, VDD, "es", shift).startswith("ves es 0 pwl(")


# CG4: offset and threshold plate skew

CG4_NETLIST = Path(__file__).resolve().parent / "cases" / "crtl" / "ovtl_crtl_cg4.spice"


@pytest.fixture
def cg4_run(tmp_path, monkeypatch):
    """signoff's environment for one CG4 run at ss, with a netlist written by hand."""
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=3.0\n")
    for key, value in {"NETLIST": CG4_NETLIST, "HEADER": header, "DIR": tmp_path / "run", "VDD": "3.0", "TEMP": "125",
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
    monkeypatch.setattr(offset, "simulate", lambda setting, check: (1, sample if setting.seed else nominal))
    if message is None:
        offset.cross_check("ovtl_crtl_cg4", "offset_cg4", "ss", 19)
        printed = capsys.readouterr()
        assert "sweep_mismatch_mv = -15.300\n" in printed.out and "trim_mismatch_mv = -15.700\n" in printed.out
        assert printed.err == "offset_cg4: the two methods agree within 40%\n"
    else:
        with pytest.raises(bench.BenchError, match=message):
            offset.cross_check("ovtl_crtl_cg4", "offset_cg4", "ss", 19)


def test_the_threshold_nand_is_cut_from_e():
    parameters = cells.load("ovtl_crtl_cg4")
    assert skew_cg4.gated_net(parameters) == "PT_N" and skew_cg4.enable_fingers(parameters) == 8
    text, added = skew_cg4.skewed(CG4_NETLIST.read_text(), parameters)
    assert added == [skew_cg4.PORT] and text.splitlines()[0].endswith("VDD VSS threshold_enable")
    cut = [line.split()[0] for line in text.splitlines() if line.split()[2:3] == [skew_cg4.PORT]]
    assert cut == ["X9", "X11", "X13", "X15", "X17", "X19", "X21", "X23"]
    assert not [line for line in text.splitlines()[1:] if line.split()[2:3] == ["E"] and "pt_n" in line.split()[1:4]]


def test_a_finger_of_the_threshold_nand_that_is_not_found_fails():
    text = CG4_NETLIST.read_text().replace("X23 VDD E pt_n", "X23 VDD E pa0")
    with pytest.raises(bench.BenchError, match="7 transistors .* where the circuit draws 8"):
        skew_cg4.skewed(text, cells.load("ovtl_crtl_cg4"))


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
