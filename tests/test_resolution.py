import re
from pathlib import Path

import pytest

from benches import crtl as bench
from benches import resolution
from ovtl import spice

CASES = Path(__file__).resolve().parent / "cases" / "resolution"
CELL = "ovtl_crtl_maj3"
VDD = 3.3


def log(split_above, split_below, seen=0.28, sense=5.9e-9, start=0.002):
    """ngspice's result lines for one view at tt, with the split times in s and phi - t in V."""
    values = {
        "above": {"sense": sense, "split": split_above, "start": start, "seen": seen,
                  "q_first": 0.0, "q_measured": VDD, "qb_first": VDD, "qb_measured": 0.0},
        "below": {"sense": sense, "split": split_below, "start": start, "seen": -seen,
                  "q_first": VDD, "q_measured": 0.0, "qb_first": 0.0, "qb_measured": VDD},
    }
    lines = []
    for label, table in values.items():
        for name, value in table.items():
            if name.startswith("q"):
                output, when = name.split("_")
                lines.append(f"result {output}_{when}_{label} {value:g}")
            else:
                lines.append(f"result {name}_{label} {value:g}")
    return "\n".join(lines) + "\n"


EXTRACTED = log(6.2e-9, 6.23e-9)
SCHEMATIC = log(6.1e-9, 6.11e-9)


@pytest.fixture
def standalone(tmp_path, monkeypatch):
    """A run outside signoff at tt on the case netlists, from a folder of its own."""
    for key in ("NETLIST", "HEADER", "DIR", "VDD", "TEMP", "SEED"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(spice, "netlist", lambda cell, folder=None: CASES / f"{cell}.spice")
    monkeypatch.setattr(resolution, "SCHEMATICS", CASES)
    return tmp_path


def fake_ngspice(monkeypatch, logs):
    """spice.run that answers each view's deck with the given log text."""
    decks = {}

    def run(folder, deck, expected, name="deck", minutes=20):
        view = re.match(r"\* \S+ resolution, (\w+)$", deck.splitlines()[0]).group(1)
        decks[view] = deck
        return spice.parse(logs[view], expected)

    monkeypatch.setattr(spice, "run", run)
    return decks


def bench_run(monkeypatch, capsys, extracted=EXTRACTED, schematic=SCHEMATIC, arguments=()):
    decks = fake_ngspice(monkeypatch, {"extracted": extracted, "schematic": schematic})
    status = resolution.main(["--cell", CELL, "--corner", "tt", *arguments])
    return status, capsys.readouterr(), decks


# ratio, worse sign and target

def test_the_ratio_is_extracted_over_schematic_for_each_sign():
    times = {("extracted", "above"): 300.0, ("schematic", "above"): 200.0,
             ("extracted", "below"): 330.0, ("schematic", "below"): 300.0}
    assert resolution.ratios(times) == pytest.approx({"above": 1.5, "below": 1.1})


@pytest.mark.parametrize("found, expected", [
    ({"above": 1.2, "below": 1.3}, ("below", 1.3)),
    ({"above": 1.3, "below": 1.2}, ("above", 1.3)),
    ({"below": 1.2, "above": 1.3}, ("above", 1.3)),
    ({"below": 1.3, "above": 1.2}, ("below", 1.3)),
])
def test_the_worse_sign_is_the_greater_ratio_in_either_order(found, expected):
    assert resolution.worse(found) == expected


def test_no_ratio_has_no_worse_sign():
    with pytest.raises(bench.BenchError, match="no ratio"):
        resolution.worse({})


@pytest.mark.parametrize("ratio, met", [(1.3499, True), (1.35, True), (1.3501, False)])
def test_the_target_is_met_up_to_1_35(ratio, met):
    assert resolution.within(ratio) == met


@pytest.mark.parametrize("schematic", [0.0, -200.0])
def test_a_resolution_time_that_is_not_positive_has_no_ratio(schematic):
    times = {("extracted", "above"): 300.0, ("schematic", "above"): schematic,
             ("extracted", "below"): 300.0, ("schematic", "below"): 200.0}
    with pytest.raises(bench.BenchError, match="both must be positive"):
        resolution.ratios(times)


# one sign of one view

GOOD = spice.parse(EXTRACTED, [])


def test_a_sound_result_gives_its_resolution_and_phi_minus_t():
    ps, seen = resolution.resolved(GOOD, "extracted", "above", 0.28, VDD)
    assert ps == pytest.approx(300.0) and seen == pytest.approx(0.28)
    ps, seen = resolution.resolved(GOOD, "extracted", "below", 0.28, VDD)
    assert ps == pytest.approx(330.0) and seen == pytest.approx(-0.28)


@pytest.mark.parametrize("change, message", [
    ({"q_measured_above": 1.2}, "the measured cycle left Q at 1.200 V"),
    ({"qb_measured_above": 3.3}, "the measured cycle left Q"),
    ({"q_first_above": 3.3, "qb_first_above": 0.0}, "the first cycle left Q at 3.300 V"),
    ({"start_above": 1.65}, "already 1.650 V apart when E rises"),
    ({"seen_above": 0.2802}, "phi - t is 280.200 mV at the sense enable, not +280.000 mV"),
    ({"seen_above": -0.28}, "not +280.000 mV"),
    ({"split_above": 5.8e-9}, "split -100.0 ps after the sense enable"),
    ({"split_above": 5.9e-9}, "split 0.0 ps after the sense enable"),
])
def test_a_wrong_result_of_one_sign_fails(change, message):
    with pytest.raises(bench.BenchError, match=re.escape(message)):
        resolution.resolved(GOOD | change, "extracted", "above", 0.28, VDD)


def test_phi_minus_t_just_within_its_readback_passes():
    resolution.resolved(GOOD | {"seen_above": 0.28 + 0.99e-4}, "extracted", "above", 0.28, VDD)


# the bench with ngspice replaced

def test_the_bench_prints_its_figures(standalone, monkeypatch, capsys):
    status, printed, decks = bench_run(monkeypatch, capsys)
    assert status == 0
    assert printed.out == (
        "difference_mv = 280.000\n"
        "extracted_above_ps = 300.0\nextracted_below_ps = 330.0\n"
        "schematic_above_ps = 200.0\nschematic_below_ps = 210.0\n"
        "ratio_above = 1.500\nratio_below = 1.571\nratio = 1.571\n"
        "seen_extracted_above_mv = 280.000\nseen_extracted_below_mv = -280.000\n"
        "seen_schematic_above_mv = 280.000\nseen_schematic_below_mv = -280.000\n"
        "within_target = 0\n")
    assert "the worse sign is phi below t, 1.571" in printed.err


def test_a_ratio_within_the_target_is_met(standalone, monkeypatch, capsys):
    status, printed, _ = bench_run(monkeypatch, capsys, extracted=log(6.15e-9, 6.16e-9))
    assert status == 0
    assert "ratio_above = 1.250\nratio_below = 1.238\nratio = 1.250\n" in printed.out
    assert printed.out.endswith("within_target = 1\n")


def test_both_views_drive_the_pair_alike_from_t(standalone, monkeypatch, capsys):
    _, _, decks = bench_run(monkeypatch, capsys)
    for view, deck in decks.items():
        assert f"* {CELL} resolution, {view}" in deck
        assert ("xabove a_above b_above c_above e q_above qb_above vdd 0 phi_gate_above th_gate_above phi_above "
                f"th_above s1_above s2_above se_above {CELL}_probed") in deck
        assert "vth_above th_above th_gate_above 0\n" in deck
        assert ("bphi_above phi_gate_above 0 v=(1 - v(blend)) * v(phi_above) + "
                "v(blend) * (v(th_gate_above) + 0.28)\n") in deck
        assert "v(blend) * (v(th_gate_below) + -0.28)\n" in deck
        assert "bapart_below apart_below 0 v=abs(v(s1_below) - v(s2_below))\n" in deck
    assert decks["extracted"].split("\n", 1)[1].replace("extracted", "") == \
        decks["schematic"].split("\n", 1)[1].replace("schematic", "")


def test_the_pair_is_cut_in_both_netlists_and_nothing_else(standalone, monkeypatch, capsys):
    bench_run(monkeypatch, capsys)
    folder = standalone / "build" / "benches" / "resolution" / CELL / "tt"
    extracted = (folder / "extracted" / f"{CELL}_probed.spice").read_text()
    schematic = (folder / "schematic" / f"{CELL}_probed.spice").read_text()
    assert extracted.count(" phi_gate tail VSS") == 2 and extracted.count(" th_gate tail VSS") == 2
    assert "X7 phi VSS VSS VSS" in extracted
    assert "XMNPHI X1 phi_gate TAIL VSS" in schematic and "XMNTH X2 th_gate TAIL VSS" in schematic
    assert "XMNRPHI PHI EB VSS VSS" in schematic


def test_the_measured_cycle_follows_a_first_cycle_of_the_other_result(standalone, monkeypatch, capsys):
    _, printed, decks = bench_run(monkeypatch, capsys)
    deck = decks["extracted"]
    assert "ve e 0 pwl(0n 0 4n 0 4.1n 3.3 8n 3.3 8.1n 0 12n 0 12.1n 3.3 16n 3.3 16.1n 0)" in deck
    assert "vblend blend 0 pwl(0n 0 9.5n 0 9.6n 1)" in deck
    assert "meas tran split_above when v(apart_above)=1.65 rise=1 td=12n" in deck
    assert "meas tran seen_below find v(difference_below) when v(se_below)=1.65 rise=1 td=12n" in deck
    assert "va_above a_above 0 pwl(0n 0 9.5n 0 9.6n 3.3)" in deck and "vc_above c_above 0 pwl(0n 0)" in deck
    assert "va_below a_below 0 pwl(0n 3.3)" in deck and "vb_below b_below 0 pwl(0n 3.3 9.5n 3.3 9.6n 0)" in deck
    assert "phi above t on A=1 B=1 C=0, after all inputs low" in printed.err
    assert "phi below t on A=1 B=0 C=0, after all inputs high" in printed.err


NEVER = EXTRACTED.replace("result split_above 6.2e-09\n", " meas tran split_above when v(apart_above)=1.65 rise=1 "
                                                           "td=12n failed!\nresult split_above\n")


@pytest.mark.parametrize("extracted, schematic, message", [
    (EXTRACTED.replace("result seen_below -0.28\n", ""), SCHEMATIC, "missing results: seen_below"),
    (EXTRACTED, SCHEMATIC.replace("result split_above 6.1e-09", "result split_above 6.1e-O9"), "not a number"),
    (EXTRACTED, SCHEMATIC.replace("result split_above 6.1e-09", "result split_above nan"), "not a finite number"),
    (EXTRACTED, SCHEMATIC.replace("result sense_below 5.9e-09", "result sense_below 5.9e-09 1"), "unparsed"),
    (NEVER, SCHEMATIC, "failed"),
    (EXTRACTED + "Error: measure  split_below  when : out of interval\n", SCHEMATIC, "out of interval"),
    (EXTRACTED, "doAnalyses: TRAN:  Timestep too small; time = 6.1e-09\n" + SCHEMATIC, "Timestep too small"),
    (EXTRACTED, SCHEMATIC.replace("result seen_above 0.28", "result seen_above 0.14"), "not +280.000 mV"),
])
def test_a_missing_or_garbled_result_fails(standalone, monkeypatch, capsys, extracted, schematic, message):
    status, printed, _ = bench_run(monkeypatch, capsys, extracted, schematic)
    assert status == 1 and printed.out == ""
    assert printed.err.startswith("resolution: ") and message in printed.err


def test_an_ngspice_that_fails_fails_the_bench(standalone, monkeypatch, capsys):
    def run(folder, deck, expected, name="deck", minutes=20):
        raise spice.SpiceError(f"{folder}/{name}.sp: ngspice exited with 1")

    monkeypatch.setattr(spice, "run", run)
    assert resolution.main(["--cell", CELL]) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "ngspice exited with 1" in printed.err


@pytest.mark.parametrize("difference", ["0", "-40", "nan"])
def test_a_difference_that_is_not_positive_fails(standalone, monkeypatch, capsys, difference):
    status, printed, _ = bench_run(monkeypatch, capsys, arguments=("--difference-mv", difference))
    assert status == 1 and printed.out == "" and "must be a positive number" in printed.err


def test_a_difference_given_replaces_the_cells_own(standalone, monkeypatch, capsys):
    status, printed, decks = bench_run(monkeypatch, capsys, extracted=log(6.2e-9, 6.23e-9, seen=0.1),
                                       schematic=log(6.1e-9, 6.12e-9, seen=0.1), arguments=("--difference-mv", "100"))
    assert status == 0 and printed.out.startswith("difference_mv = 100.000\n")
    assert "v(blend) * (v(th_gate_above) + 0.1)" in decks["schematic"]


def test_an_unknown_corner_fails(standalone, monkeypatch, capsys):
    decks = fake_ngspice(monkeypatch, {"extracted": EXTRACTED, "schematic": SCHEMATIC})
    assert resolution.main(["--cell", CELL, "--corner", "nocorner"]) == 1
    assert "no corner nocorner" in capsys.readouterr().err and not decks


def test_a_missing_schematic_fails(standalone, monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(resolution, "SCHEMATICS", tmp_path / "none")
    status, printed, decks = bench_run(monkeypatch, capsys)
    assert status == 1 and printed.out == "" and "run make to write the schematics" in printed.err and not decks


def test_a_schematic_without_the_cell_fails(standalone, monkeypatch, capsys, tmp_path):
    folder = tmp_path / "cdl"
    folder.mkdir()
    text = (CASES / f"{CELL}.cdl").read_text().replace(f".SUBCKT {CELL} ", ".SUBCKT other ")
    (folder / f"{CELL}.cdl").write_text(text)
    monkeypatch.setattr(resolution, "SCHEMATICS", folder)
    status, printed, _ = bench_run(monkeypatch, capsys)
    assert status == 1 and f"no subckt {CELL}" in printed.err


def test_a_netlist_without_the_sense_nodes_fails(standalone, monkeypatch, capsys, tmp_path):
    netlist = tmp_path / "cut.spice"
    netlist.write_text(re.sub(r"\bs2\b", "s3", (CASES / f"{CELL}.spice").read_text()))
    monkeypatch.setattr(spice, "netlist", lambda cell, folder=None: netlist)
    status, printed, decks = bench_run(monkeypatch, capsys)
    assert status == 1 and "no net S2" in printed.err and not decks


def test_an_unknown_cell_is_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        resolution.main(["--cell", "ovtl_invx1"])
    assert stop.value.code != 0
