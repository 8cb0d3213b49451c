import difflib
import re
import tomllib
from pathlib import Path

import pytest

from benches import crtl as bench
from benches import memory, memory_cg4, memory_maj3
from ovtl import spice

CASE = Path(__file__).parent / "cases" / "memory" / "ovtl_crtl_maj3.spice"
LIBRARIES = Path(__file__).parent / "cases" / "memory" / "lib"
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "ovtl_hv.limits.toml"
CELL = "ovtl_crtl_maj3"
VDD = 3.0


def found(text=None):
    return memory.couplings(text or CASE.read_text(), CELL, "PHI", "TH")


def limit(row):
    with LIMITS.open("rb") as file:
        rows = tomllib.load(file)["spec"]
    return next(entry["max"] for entry in rows if entry["name"] == row)


# the coupling finder

def test_couplings_of_phi_and_t_to_the_inner_nets_are_found_in_either_order():
    assert [(each.floating, each.inner, each.names) for each in found()] == [
        ("phi", "x1", ("Cw1",)), ("phi", "x2", ("Cw3",)), ("th", "s1", ("Cw4",))]
    assert [each.farads for each in found()] == pytest.approx([2.01e-16, 3e-16, 5e-16])


@pytest.mark.parametrize("value, taken", [("2.01e-16", True), ("1.99e-16", False), ("2e-16", False),
                                          ("0.2f", False), ("0.201f", True)])
def test_a_coupling_is_taken_only_above_0_2_ff(value, taken):
    text = CASE.read_text().replace("Cw1 phi x1 2.01e-16", f"Cw1 phi x1 {value}")
    assert any(each.names == ("Cw1",) for each in found(text)) == taken


@pytest.mark.parametrize("line", ["Cw1 phi x1 2.01e-16", "Cw1 x1 phi 2.01e-16", "Cw1 X1 PHI 2.01e-16"])
def test_the_order_and_case_of_the_terminals_do_not_matter(line):
    text = CASE.read_text().replace("Cw1 phi x1 2.01e-16", line)
    assert ("phi", "x1", ("Cw1",)) in [(each.floating, each.inner, each.names) for each in found(text)]


def test_couplings_to_other_nets_are_left_alone():
    names = {name for each in found() for name in each.names}
    assert not names & {"Cw0", "Cw5", "Cw6", "Cw8"}


def test_capacitors_on_one_pair_add_up():
    text = CASE.read_text().replace("Cw1 phi x1 2.01e-16", "Cw1 phi x1 1.5e-16\nCw9 x1 phi 1.5e-16")
    coupling = next(each for each in found(text) if each.inner == "x1")
    assert coupling.names == ("Cw1", "Cw9") and coupling.farads == pytest.approx(3e-16)
    written = memory.moved(text, CELL, coupling)
    assert "Cw1 phi VSS 1.5e-16\n" in written and "Cw9 VSS phi 1.5e-16\n" in written


def test_a_netlist_without_couplings_gives_none():
    text = re.sub(r"^Cw[1-7] .*\n", "", CASE.read_text(), flags=re.M)
    assert found(text) == []


@pytest.mark.parametrize("change, message", [
    (("Cw5 phi tail 1e-15", "Cw5 phi tail"), "unparsed capacitor"),
    (("Cw5 phi tail 1e-15", "Cw5 phi tail 1e-15 2"), "unparsed capacitor"),
    (("Cw5 phi tail 1e-15", "Cw5 phi tail 1e-1x5"), "is not a number"),
    (("Cw5 phi tail 1e-15", "Cw5 phi tail -1e-15"), "capacitor Cw5 of"),
    ((r"\bx2\b", "x3"), "no net x2"),
    ((r"\bphi\b", "fi"), "no net phi"),
    ((r"\.subckt ovtl_crtl_maj3", ".subckt ovtl_crtl_cg4"), "no subckt ovtl_crtl_maj3"),
    ((r"\.ends ovtl_crtl_maj3", ""), "no .ends"),
])
def test_a_garbled_netlist_fails(change, message):
    with pytest.raises(bench.BenchError, match=message):
        found(re.sub(*change, CASE.read_text()))


def test_a_continuation_of_nothing_fails():
    with pytest.raises(Exception, match="continues nothing"):
        found("+ w=1u\n" + CASE.read_text())


# the copy writer

@pytest.mark.parametrize("name, before, after", [
    ("Cw1", "Cw1 phi x1 2.01e-16", "Cw1 phi VSS 2.01e-16"),
    ("Cw3", "Cw3 x2 phi 3e-16", "Cw3 VSS phi 3e-16"),
    ("Cw4", "Cw4 S1 TH 0.5f", "Cw4 VSS TH 0.5f"),
])
def test_the_chosen_capacitor_moves_to_vss_and_nothing_else_changes(name, before, after):
    text = CASE.read_text()
    coupling = next(each for each in found() if each.names == (name,))
    written = memory.moved(text, CELL, coupling)
    changed = [line for line in difflib.ndiff(text.splitlines(), written.splitlines()) if line[:1] in "+-"]
    assert changed == [f"- {before}", f"+ {after}"]
    assert written.endswith("\n") and len(written.splitlines()) == len(text.splitlines())

    # the capacitor of the same name in another subckt stays
    assert ".subckt other A Q VDD VSS\nX0 x1 phi tail VSS" in written and "Cw1 phi x1 5e-16\n" in written


@pytest.mark.parametrize("coupling, message", [
    (memory.Coupling("phi", "x1", ("Cw99",), 3e-16), "no capacitor Cw99"),
    (memory.Coupling("phi", "x1", ("Cw5",), 1e-15), "does not join phi to x1"),
    (memory.Coupling("th", "x2", ("Cw3",), 3e-16), "does not join th to x2"),
])
def test_a_coupling_named_but_not_found_fails(coupling, message):
    with pytest.raises(bench.BenchError, match=message):
        memory.moved(CASE.read_text(), CELL, coupling)


def test_a_capacitor_over_two_lines_is_not_moved():
    text = CASE.read_text().replace("Cw1 phi x1 2.01e-16", "Cw1 phi x1\n+ 2.01e-16")
    coupling = next(each for each in found(text) if each.names == ("Cw1",))
    with pytest.raises(bench.BenchError, match="does not join phi to x1 on one line"):
        memory.moved(text, CELL, coupling)


# the memory figure

@pytest.mark.parametrize("after_high, after_low, figure", [
    (0.0020, -0.0031, 5.1), (-0.0031, 0.0020, 5.1), (0.0020, -0.0029, 4.9), (-0.0029, 0.0020, 4.9)])
def test_the_memory_is_the_absolute_difference(after_high, after_low, figure):
    assert memory.memory(after_high, after_low) * 1e3 == pytest.approx(figure)


# the bench with ngspice replaced

@pytest.fixture
def signoff_run(signoff_environment, monkeypatch):
    monkeypatch.setattr("sys.argv", ["memory_maj3"])
    monkeypatch.setattr(memory, "LIBERTY", LIBRARIES / "ovtl_hv_{corner}.lib")
    return signoff_environment(CASE, "ss", VDD, 125)


def stub(monkeypatch, trims=(0.3051, 0.3), wrong=(), fails=None, drops=None):
    """spice.run that answers each deck with a decided cell and the given trims. wrong names (copy, case) pairs
    whose second decision comes out the other way; fails names a run whose simulation raises, and drops one
    whose result goes missing."""
    decks = {}

    def run(folder, deck, expected, name="deck", minutes=20):
        decks[folder] = deck
        where = folder.parent.name
        if where == fails:
            raise spice.SpiceError(f"{folder}: ngspice exited with 1")
        values = {}
        for result in expected:
            if name == "memory":
                label = "after_high" if result.startswith("after_high") else "after_low"
                level = VDD if label == "after_high" else 0.0
                values[result] = {"low_prior": level, "high_prior": level, "low_end": 0.0,
                                  "high_end": VDD}.get(result[len(label) + 1:], trims[label == "after_low"])
                continue
            output, rest = result.split("_", 1)
            case, when = rest.rsplit("_", 1)
            q = int(case.endswith("after_high")) if when == "first" else int(case.startswith("above"))
            if when == "second" and (where, case) in wrong:
                q = 1 - q
            values[result] = (q if output == "q" else 1 - q) * VDD
        if where == drops:
            values.pop(expected[-1])
        return values

    monkeypatch.setattr(spice, "run", run)
    return decks


def figures(out):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}


def test_the_bench_prints_its_figures(signoff_run, monkeypatch, capsys):
    decks = stub(monkeypatch)
    assert memory_maj3.main() == 0
    printed = capsys.readouterr()
    assert figures(printed.out) == {"e_low_ns": 0.731, "memory_mv": 5.1, "trim_after_high_mv": 305.1,
                                    "trim_after_low_mv": 300.0, "decoupled_copies": 4, "decoupled_correct": 1}
    assert printed.err == ("memory_maj3: couplings above 0.2 fF moved to VSS, each in a copy of its own: "
                           "phi to x1, 0.201 fF (Cw1), phi to x2, 0.300 fF (Cw3), th to s1, 0.500 fF (Cw4)\n")

    # each copy moves its own coupling, and the netlist as it is runs as well
    run = signoff_run / "run"
    assert (run / "decoupled" / "copy_1" / "netlist.spice").read_text().count("Cw1 phi VSS 2.01e-16\n") == 1
    assert "Cw3 VSS phi 3e-16" in (run / "decoupled" / "copy_2" / "netlist.spice").read_text()
    assert "Cw4 VSS TH 0.5f" in (run / "decoupled" / "copy_3" / "netlist.spice").read_text()
    assert not (run / "decoupled" / "copy_0" / "netlist.spice").exists()
    assert f".include {CASE}\n" in decks[run / "decoupled" / "copy_0" / "run"]


def test_four_instances_share_one_e_with_their_own_inputs(signoff_run, monkeypatch):
    decks = stub(monkeypatch)
    memory_maj3.main()
    deck = decks[signoff_run / "run" / "decoupled" / "copy_1" / "run"]
    instances = [line for line in deck.splitlines() if line.startswith("x")]
    assert instances == [f"x{case} a_{case} b_{case} c_{case} e q_{case} qb_{case} vdd 0 ovtl_crtl_maj3"
                         for case in ("below_after_high", "below_after_low", "above_after_high", "above_after_low")]
    assert sum(line.startswith("ve e 0 pwl(") for line in deck.splitlines()) == 1

    # E rises after 0.731 ns, the width of the ss case's Liberty, and again 0.731 ns after its fall at 4.731 ns,
    # and is judged as it falls
    assert "meas tran qb_below_after_high_first find v(qb_below_after_high) at=4.731n" in deck
    assert "meas tran q_above_after_low_second find v(q_above_after_low) at=9.462n" in deck


@pytest.mark.parametrize("trims, figure", [((0.3051, 0.3), 5.1), ((0.3, 0.3051), 5.1),
                                           ((0.3049, 0.3), 4.9), ((0.3, 0.3049), 4.9)])
def test_the_printed_memory_is_judged_as_the_spec_row_would(signoff_run, monkeypatch, capsys, trims, figure):
    stub(monkeypatch, trims)
    assert memory_maj3.main() == 0
    printed = figures(capsys.readouterr().out)["memory_mv"]
    assert printed == pytest.approx(figure)
    for row in ("maj3_memory", "cg4_memory"):
        assert (printed <= limit(row)) == (figure < 5)


def test_a_wrong_decision_in_one_copy_is_not_correct(signoff_run, monkeypatch, capsys):
    stub(monkeypatch, wrong={("copy_2", "above_after_low")})
    assert memory_maj3.main() == 0
    printed = capsys.readouterr()
    assert figures(printed.out)["decoupled_correct"] == 0
    assert printed.err.splitlines()[1:] == ["memory_maj3: phi to x2, 0.300 fF (Cw3) moved to VSS: above after low, "
                                            "second decision: Q = 0.000 V and QB = 3.000 V where Q = 1 is expected"]


def test_a_wrong_decision_on_the_netlist_as_it_is_is_not_correct(signoff_run, monkeypatch, capsys):
    stub(monkeypatch, wrong={("copy_0", "below_after_high")})
    assert memory_maj3.main() == 0
    printed = capsys.readouterr()
    assert figures(printed.out)["decoupled_correct"] == 0
    assert printed.err.splitlines()[1].startswith("memory_maj3: the netlist as it is: below after high, second")


def test_a_netlist_without_couplings_runs_as_it_is(signoff_run, monkeypatch, capsys):
    netlist = signoff_run / "cells.spice"
    netlist.write_text(re.sub(r"^Cw[1-7] .*\n", "", CASE.read_text(), flags=re.M))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    decks = stub(monkeypatch)
    assert memory_maj3.main() == 0
    printed = capsys.readouterr()
    assert figures(printed.out)["decoupled_copies"] == 1 and printed.err.endswith("each in a copy of its own: none\n")
    assert sorted(folder.parent.name for folder in decks) == ["after_high", "after_low", "copy_0"]


@pytest.mark.parametrize("where", ["after_high", "after_low", "copy_0", "copy_3"])
def test_a_simulation_that_fails_fails_the_bench(signoff_run, monkeypatch, capsys, where):
    stub(monkeypatch, fails=where)
    assert memory_maj3.main() == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "ngspice exited with 1" in printed.err


@pytest.mark.parametrize("where", ["after_high", "after_low", "copy_0", "copy_3"])
def test_a_missing_result_fails_the_bench(signoff_run, monkeypatch, capsys, where):
    stub(monkeypatch, drops=where)
    assert memory_maj3.main() == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "no result" in printed.err


def test_a_failed_measure_in_the_log_fails_the_bench(signoff_run, monkeypatch, capsys):
    def run(folder, deck, expected, name="deck", minutes=20):
        return spice.parse("result after_high_low_prior\n", expected)

    monkeypatch.setattr(spice, "run", run)
    assert memory_maj3.main() == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "measurement after_high_low_prior failed" in printed.err


def test_trims_that_the_range_does_not_bracket_fail(signoff_run, monkeypatch, capsys):
    stub(monkeypatch)
    original = spice.run

    def run(folder, deck, expected, name="deck", minutes=20):
        values = original(folder, deck, expected, name, minutes)
        if "after_low_high_end" in values:
            values["after_low_high_end"] = 0.0
        return values

    monkeypatch.setattr(spice, "run", run)
    assert memory_maj3.main() == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "after_low: a trim of +200 to +400 mV does not bracket the decision" in printed.err


def test_a_garbled_netlist_fails_the_bench(signoff_run, monkeypatch, capsys):
    netlist = signoff_run / "cells.spice"
    netlist.write_text(CASE.read_text().replace("Cw4 S1 TH 0.5f", "Cw4 S1 TH"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    stub(monkeypatch)
    assert memory_maj3.main() == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "unparsed capacitor" in printed.err


def test_a_mismatch_sample_is_refused(signoff_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    stub(monkeypatch)
    assert memory_maj3.main() == 1
    assert "nominal netlist, not on mismatch sample 3" in capsys.readouterr().err


@pytest.mark.parametrize("span, count", [((0.0, 0.2), 10), ((0.2, 0.4), 10), ((0.0, 0.1), 9), ((0.0, 0.205), 11)])
def test_the_bisection_takes_the_steps_that_resolve_0_2_mv(span, count):
    assert memory.steps(span) == count
    assert (span[1] - span[0]) / 2 ** count <= memory.RESOLUTION < (span[1] - span[0]) / 2 ** (count - 1)


@pytest.mark.parametrize("span", [(0.2, 0.2), (0.4, 0.2)])
def test_an_empty_span_fails(span):
    with pytest.raises(bench.BenchError, match="is empty"):
        memory.steps(span)


@pytest.mark.parametrize("label, level", [("after_high", "3"), ("after_low", "0")])
def test_the_trim_is_in_series_with_phi_after_a_first_cycle_of_all_inputs_high_or_low(signoff_run, monkeypatch,
                                                                                     label, level):
    decks = stub(monkeypatch)
    memory_maj3.main()
    deck = decks[signoff_run / "run" / label / "run"]
    assert re.findall(r"^alter vtrim dc = (\S+)$", deck, re.M)[:2] == ["0.2", "0.4"]
    assert "repeat 10" in deck and "alter vkick_level dc = 0" in deck
    assert "bkick kicked phi v=" in deck and "bkick kicked th " not in deck
    starts = [line for line in deck.splitlines() if re.match(r"v[abc] [abc] 0 pwl\(0n ", line)]
    assert len(starts) == 3 and all(re.match(rf"v[abc] [abc] 0 pwl\(0n {level}[ )]", line) for line in starts)


def test_cg4_takes_the_cycle_of_its_function_bench(monkeypatch):
    monkeypatch.setattr(memory, "main", lambda cell, name, phases, span: (cell, name, phases, span))
    cell, name, phases, span = memory_cg4.main()
    assert (cell, name, phases.low_ns, span) == ("ovtl_crtl_cg4", "memory_cg4", 1.5, (0.0, 0.2))
    cell, name, phases, span = memory_maj3.main()
    assert (cell, name, phases.low_ns, span) == ("ovtl_crtl_maj3", "memory_maj3", 4.0, (0.2, 0.4))


def test_the_wiring_of_a_net_adds_every_capacitor_on_it():
    # phi: 1 fF to VSS, 0.201 to x1, 0.3 to x2 and 1 to tail, by hand; x1 takes 0.201 from phi and 1 from s1
    table = memory.wiring(CASE.read_text(), CELL, ["PHI", "x1"])
    total, above = table["phi"]
    assert total == pytest.approx(2.501e-15)
    assert above == [("tail", pytest.approx(1e-15)), ("vss", pytest.approx(1e-15)), ("x2", pytest.approx(3e-16)),
                     ("x1", pytest.approx(2.01e-16))]
    assert [other for other, _ in table["x1"][1]] == ["s1", "phi"]


@pytest.mark.parametrize("least, taken", [(2.00e-16, ["s1", "phi"]), (2.02e-16, ["s1"])])
def test_a_coupling_of_the_wiring_table_is_listed_only_above_the_least(least, taken):
    _, above = memory.wiring(CASE.read_text(), CELL, ["x1"], least)["x1"]
    assert [other for other, _ in above] == taken


def test_the_wiring_of_a_missing_net_fails():
    with pytest.raises(bench.BenchError, match="has no net nowhere"):
        memory.wiring(CASE.read_text(), CELL, ["nowhere"])


# E low from the Liberty file

def enable_points(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(f"{source} "))
    words = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(time[:-1]), float(value)) for time, value in zip(words[::2], words[1::2])]


@pytest.mark.parametrize("corner, width", [("ss", 0.731), ("tt", 0.912)])
def test_e_low_is_the_liberty_width_of_the_corner(signoff_run, monkeypatch, capsys, corner, width):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    decks = stub(monkeypatch)
    assert memory_maj3.main() == 0
    assert figures(capsys.readouterr().out)["e_low_ns"] == width

    # the trim's E: a first E low of 0.5 ns after the DC point, then the width, 50% to 50%
    points = enable_points(decks[signoff_run / "run" / "after_high" / "run"], "vheld")
    rises = [time for (time, value), (_, after) in zip(points, points[1:]) if value == 0 and after > 0]
    falls = [time for (time, value), (_, after) in zip(points, points[1:]) if value > 0 and after == 0]
    assert rises[:2] == pytest.approx([0.5, 4.5 + width])
    assert falls[0] == pytest.approx(4.5)

    # the inputs move as E starts to fall
    deck = decks[signoff_run / "run" / "after_high" / "run"]
    moves = {time for source in ("va", "vb", "vc") for time, _ in enable_points(deck, source)[1::2]}
    assert 4.5 in moves and moves <= set(falls)

    decoupled = enable_points(decks[signoff_run / "run" / "decoupled" / "copy_0" / "run"], "ve")
    assert [time for time, _ in decoupled[:4]] == pytest.approx([0.0, width, width + 0.1, width + 4.0])


def test_cg4_reads_its_own_cell(signoff_run, monkeypatch, capsys):
    assert memory.shortest_low("ovtl_crtl_cg4", "ss") == 1.093
    assert memory.shortest_low("ovtl_crtl_maj3", "ss") == 0.731


LIBERTY = (LIBRARIES / "ovtl_hv_ss.lib").read_text()


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    (LIBERTY[:LIBERTY.index("  cell (ovtl_crtl_cg4)")], "not readable Liberty"),
    ("", "not readable Liberty"),
    (LIBERTY.replace("cell (ovtl_crtl_maj3)", "cell (ovtl_crtl_maj5)"), "0 cells ovtl_crtl_maj3"),
    (LIBERTY.replace("min_pulse_width_low : 0.731;\n", "", 1), "no pulse widths of E"),
    (LIBERTY.replace("pin (E)", "pin (EN)", 1), "no pin E"),
    (LIBERTY.replace("0.731", "0.7x1"), "0.7x1"),
    (LIBERTY.replace("0.731", "0.1"), "0.1 ns leaves no time"),
    (LIBERTY.replace("0.731", "0"), "0.0 ns leaves no time"),
    (LIBERTY.replace("0.731", "-0.5"), "-0.5 ns leaves no time"),
])
def test_a_missing_or_garbled_liberty_stops_the_bench(signoff_run, monkeypatch, capsys, text, message):
    folder = signoff_run / "lib"
    folder.mkdir()
    if text is not None:
        (folder / "ovtl_hv_ss.lib").write_text(text)
    monkeypatch.setattr(memory, "LIBERTY", folder / "ovtl_hv_{corner}.lib")
    decks = stub(monkeypatch)
    assert memory_maj3.main() == 1
    printed = capsys.readouterr()
    assert printed.out == "" and message in printed.err
    assert not decks


def test_a_width_just_past_the_edges_runs(signoff_run, monkeypatch, capsys):
    folder = signoff_run / "lib"
    folder.mkdir()
    (folder / "ovtl_hv_ss.lib").write_text(LIBERTY.replace("0.731", "0.101"))
    monkeypatch.setattr(memory, "LIBERTY", folder / "ovtl_hv_{corner}.lib")
    stub(monkeypatch)
    assert memory_maj3.main() == 0
    assert figures(capsys.readouterr().out)["e_low_ns"] == 0.101


def test_a_corner_without_a_liberty_file_stops_the_bench(signoff_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    stub(monkeypatch)
    assert memory_maj3.main() == 1
    assert "ovtl_hv_ff.lib" in capsys.readouterr().err


def test_signoff_without_a_corner_stops_the_bench(signoff_run, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER")
    stub(monkeypatch)
    assert memory_maj3.main() == 1
    assert "no SIGNOFF_CORNER" in capsys.readouterr().err


def test_standing_alone_the_corner_comes_from_the_command_line(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert memory.corner_name("tt") == "tt"
    assert memory.corner_name(None) == "tt"
    assert memory.corner_name("ss") == "ss"
