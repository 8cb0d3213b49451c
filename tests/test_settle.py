from pathlib import Path

import subprocess
import tomllib

import pytest

from benches import crtl as bench
from benches import settle, settle_cg4, settle_maj3
from ovtl import cells, spice

CASES = Path(__file__).resolve().parent / "cases" / "crtl"
CG4 = CASES / "ovtl_crtl_cg4_cut.spice"
ROOT = Path(__file__).resolve().parent.parent

# results of a CG4 run at ss as the decks echo them, in seconds: the E edge that the decks draw is at 12.025 ns
RESULTS = {
    "sense_ps": 550e-12, "pa0_ps": 237e-12, "pb0_ps": 244e-12, "pa1_ps": 259e-12, "pb1_ps": 263e-12,
    "pa2_ps": 511e-12, "pb2_ps": 477e-12, "pa3_ps": 553e-12, "pb3_ps": 548e-12, "pt_ps": 633e-12,
    "node_phi_at": 12.662e-9, "node_th_at": 12.655e-9, "node_se_at": 12.575e-9, "pattern_phi_at": 12.645e-9,
}

# the Q-rising worst case of the test netlist, whose weight capacitors are exact
ABOVE = {"A0": 0, "B0": 0, "A1": 0, "B1": 0, "A2": 0, "B2": 0, "A3": 1, "B3": 1}
ORDER = "A0 B0 A1 B1 A2 B2 A3 B3 E Q QB VDD VSS".split()


def test_allowances_by_hand():
    # with one bias unit there are four levels, so at 3.0 V delta/2 is 0.375 V and 5% of it 18.75 mV;
    # a weight-1 plate and the bias plate move phi by a quarter of their step, and the threshold
    # plate of 2.5 units moves t by 2.5 quarters of its step
    found = settle.allowances(cells.load("ovtl_crtl_maj3"), 3.0)
    assert found == pytest.approx({"PA": 0.075, "PB": 0.075, "PC": 0.075, "PU": 0.075, "PT": 0.03})


def test_cg4_allowances_by_hand():
    # 30 levels: delta/2 is 50 mV at 3.0 V and 5% of it 2.5 mV; a plate of weight w moves phi by w/30 of
    # its step and the threshold plate of 15.5 units moves t by 15.5/30 of its step
    found = settle.allowances(cells.load("ovtl_crtl_cg4"), 3.0)
    expected = {"PA0": 0.075, "PB0": 0.075, "PA1": 0.0375, "PB1": 0.0375, "PA2": 0.01875, "PB2": 0.01875,
                "PA3": 0.009375, "PB3": 0.009375, "PT": 0.075 / 15.5}
    assert found == pytest.approx(expected)


def test_node_shares_by_hand():
    # MAJ3: phi steps by 4 levels and t by 2.5, so 5% of half a level is 1/160 and 1/100 of the steps
    assert settle.node_fractions(cells.load("ovtl_crtl_maj3")) == pytest.approx({"PHI": 0.00625, "TH": 0.01})
    # CG4: phi steps by 30 levels and t by 15.5
    assert settle.node_fractions(cells.load("ovtl_crtl_cg4")) == pytest.approx({"PHI": 0.05 / 60, "TH": 0.05 / 31})


def test_a_cell_without_weights_fails():
    parameters = dict(cells.load("ovtl_crtl_maj3"))
    del parameters["weights"]
    with pytest.raises(ValueError, match="weights"):
        settle.allowances(parameters, 3.0)


@pytest.mark.parametrize("order", [("pa_ps", "pt_ps"), ("pt_ps", "pa_ps")])
def test_the_slowest_plate_is_picked_in_either_order(order):
    times = dict(zip(order, (290.0, 301.0)))
    assert settle.slowest(times) == (order[1], 301.0)


def test_no_plate_is_no_slowest():
    with pytest.raises(settle.SettleError, match="no plate"):
        settle.slowest({})


@pytest.mark.parametrize("second, agrees", [
    (109.9, True), (90.1, True), (110.1, False), (89.9, False),
])
def test_the_two_methods_agree_within_a_tenth(second, agrees):
    if agrees:
        settle.agree("plate", 100.0, "node", second)
    else:
        with pytest.raises(settle.SettleError, match="apart"):
            settle.agree("plate", 100.0, "node", second)


@pytest.mark.parametrize("first, second", [(0.0, 5.0), (100.0, -3.0)])
def test_a_time_that_is_not_positive_fails(first, second):
    with pytest.raises(settle.SettleError, match="positive"):
        settle.agree("plate", first, "node", second)


def test_the_held_copy_cuts_the_sense_enable_driver():
    from benches import crtl as bench

    held, added = bench.rewired(CG4.read_text(), "ovtl_crtl_cg4", [bench.Cut(settle.HELD, channel="SE")],
                                "ovtl_crtl_cg4_held")
    assert added == [settle.HELD]
    cut = [line.split()[0] for line in held.splitlines() if settle.HELD in line.split()[2:3]]
    assert cut == ["X7", "X8"]
    assert "X4 tail se VSS VSS" in held


def test_the_deck_times_plates_on_the_held_copy_and_the_enable_on_the_drawn_one():
    parameters = cells.load("ovtl_crtl_cg4")
    order = "A0 B0 A1 B1 A2 B2 A3 B3 E Q QB VDD VSS".split()
    text, plates, nodes = settle.deck("* header", CG4, Path("held.spice"), order, 3.0, parameters)
    assert plates[0] == "sense_ps" and len(plates) == 10
    assert nodes == ["node_phi_at", "node_th_at", "node_se_at"]
    assert "targ v(xcell.se) val=1.5 rise=2" in text
    assert "targ v(xheld.pt) val=2.99516 rise=1" in text
    assert "xheld a0 b0 a1 b1 a2 b2 a3 b3 e q_held qb_held vdd 0 held ovtl_crtl_cg4_held" in text

    # the held copy fires in the first cycle only, after E rises and falls
    source = next(line for line in text.splitlines() if line.startswith("vheld"))
    assert source == "vheld held 0 pwl(0 3 4.5n 3 4.55n 0 8.5n 0 8.55n 3)"


def fake_ngspice(monkeypatch, results):
    """spice.run that writes each deck into its folder and gives the results asked for, from one table."""

    def run(folder, deck, expected, name="deck", minutes=20):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        log = "".join(f"result {key} {value}\n" for key, value in results.items())
        return spice.parse(log, expected)

    monkeypatch.setattr(spice, "run", run)


@pytest.fixture
def fake_cg4(monkeypatch, tmp_path):
    """The CG4 bench standing alone in tmp_path, on the hand-written CG4 netlist, with ngspice replaced by the given
    results."""

    def use(results):
        monkeypatch.chdir(tmp_path)
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
        monkeypatch.setattr(spice, "netlist", lambda cell: CG4)
        monkeypatch.setattr(spice, "header", lambda corner, seed=None: "* header\n")
        fake_ngspice(monkeypatch, results)

    return use


def main(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr("sys.argv", ["settle_cg4", "--corner", "ss"])
    status = settle_cg4.main()
    return status, capsys.readouterr()


def test_the_bench_prints_its_figures(fake_cg4, monkeypatch, capsys, tmp_path):
    fake_cg4(RESULTS)
    status, printed = main(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert "pt_ps = 633.0\n" in printed.out and "slowest_ps = 633.0\n" in printed.out
    assert "node_th_ps = 630.0\n" in printed.out and "node_se_ps = 550.0\n" in printed.out
    assert "sense_after_plates_ps = -83.0\n" in printed.out
    assert "pattern_phi_ps = 620.0\n" in printed.out
    assert "slowest plate is PT" in printed.err
    assert "A3=1 B3=1" in printed.err


@pytest.mark.parametrize("change, message", [
    ({"node_th_at": 12.725e-9}, "more than 10% apart"),
    ({"node_se_at": 12.475e-9}, "more than 10% apart"),
    ({"pt_ps": None}, "missing results: pt_ps"),
    ({"node_phi_at": "12.6ns"}, "not a number"),
    ({"pattern_phi_at": None}, "missing results: pattern_phi_at"),
    ({"pattern_phi_at": "12.6ns"}, "not a number"),
    ({"pattern_phi_at": 12.0e-9}, "must be positive"),
])
def test_the_bench_fails_on_a_missing_garbled_or_disagreeing_result(fake_cg4, monkeypatch, capsys, tmp_path, change,
                                                                    message):
    results = {key: value for key, value in (RESULTS | change).items() if value is not None}
    fake_cg4(results)
    status, printed = main(monkeypatch, capsys, tmp_path)
    assert status == 1 and printed.out == ""
    assert message in printed.err


def test_pattern_shares_by_hand():
    # MAJ3 above t: A and C with the bias plate step phi by 3 levels, so 5% of half a level is 1/120 of the step
    maj3 = cells.load("ovtl_crtl_maj3")
    assert settle.pattern_share(maj3, {"A": 1, "B": 0, "C": 1}) == pytest.approx(0.05 / 2 / 3)
    # CG4 above t: a sum of 16 with no bias units
    assert settle.pattern_share(cells.load("ovtl_crtl_cg4"), ABOVE) == pytest.approx(0.05 / 2 / 16)


@pytest.mark.parametrize("vector, message", [
    (dict.fromkeys(ABOVE, 0), "phi does not step"),
    ({pin: bit for pin, bit in ABOVE.items() if pin != "B3"}, "is not a vector on"),
    (ABOVE | {"E": 1}, "is not a vector on"),
])
def test_a_pattern_with_no_step_or_the_wrong_pins_fails(vector, message):
    with pytest.raises(settle.SettleError, match=message):
        settle.pattern_share(cells.load("ovtl_crtl_cg4"), vector)


def test_the_pattern_deck_times_phi_of_the_held_copy_after_all_inputs_low():
    parameters = cells.load("ovtl_crtl_cg4")
    text, name = settle.pattern_deck("* header", Path("held.spice"), ORDER, 3.0, parameters, ABOVE)
    lines = text.splitlines()
    assert name == "pattern_phi_at"
    assert ".include held.spice" in lines and "xcell" not in text
    assert "xheld a0 b0 a1 b1 a2 b2 a3 b3 e q_held qb_held vdd 0 held ovtl_crtl_cg4_held" in lines

    # the same E and held source as the plate deck, and the pattern's inputs rising 1.5 ns after E falls
    plates, _, _ = settle.deck("* header", CG4, Path("held.spice"), ORDER, 3.0, parameters)
    for source in ("ve ", "vheld "):
        assert next(line for line in lines if line.startswith(source)) in plates.splitlines()
    assert "va3 a3 0 pwl(0n 0 9.5n 0 9.6n 3)" in lines and "vb3 b3 0 pwl(0n 0 9.5n 0 9.6n 3)" in lines
    assert "va2 a2 0 pwl(0n 0)" in lines

    # a sum of 16 levels, so 5% of delta/2 is 1/640 of the step, read 1.5 ns after the E edge at 12 ns
    assert "meas tran pattern_phi_at_start find v(xheld.phi) at=12n" in lines
    assert "meas tran pattern_phi_at_end find v(xheld.phi) at=13.5n" in lines
    assert "let pattern_phi_at_level = pattern_phi_at_end - 0.0015625 * (pattern_phi_at_end - pattern_phi_at_start)" \
        in lines
    assert "meas tran pattern_phi_at when v(xheld.phi)=$&pattern_phi_at_level rise=1 td=11n" in lines


@pytest.mark.parametrize("second, agrees", [
    (124.9, True), (75.1, True), (125.1, False), (74.9, False),
])
def test_the_second_method_agrees_within_a_quarter(second, agrees):
    if agrees:
        settle.agree("plate", 100.0, "phi", second, settle.SECOND_METHOD)
    else:
        with pytest.raises(settle.SettleError, match="more than 25% apart"):
            settle.agree("plate", 100.0, "phi", second, settle.SECOND_METHOD)


# the slowest plate, PT, at 633 ps puts the limits of the second method at 474.75 and 791.25 ps after the E edge
@pytest.mark.parametrize("phi_ps, passes", [(791.1, True), (791.4, False), (474.9, True), (474.6, False)])
def test_the_bench_fails_when_phi_on_the_pattern_lies_past_the_second_method_tolerance(
        fake_cg4, monkeypatch, capsys, tmp_path, phi_ps, passes):
    fake_cg4(RESULTS | {"pattern_phi_at": 12.025e-9 + phi_ps * 1e-12})
    status, printed = main(monkeypatch, capsys, tmp_path)
    if passes:
        assert status == 0 and f"pattern_phi_ps = {phi_ps:.1f}\n" in printed.out
    else:
        assert status == 1 and printed.out == ""
        assert "the slowest plate, PT, comes at 633.0 ps" in printed.err and "more than 25% apart" in printed.err


# with PA3 the slowest, phi on the pattern at 800 ps lies within a quarter of it, but not of PT
@pytest.mark.parametrize("pa3_ps, pt_ps, passes", [(700.0, 633.0, True), (633.0, 700.0, True),
                                                   (633.0, 620.0, False), (620.0, 633.0, False)])
def test_the_second_method_is_judged_against_the_slowest_plate_in_either_order(
        fake_cg4, monkeypatch, capsys, tmp_path, pa3_ps, pt_ps, passes):
    # t moves with PT, so that the threshold plate and t keep agreeing
    fake_cg4(RESULTS | {"pa3_ps": pa3_ps * 1e-12, "pt_ps": pt_ps * 1e-12, "node_th_at": 12.025e-9 + pt_ps * 1e-12,
                        "pattern_phi_at": 12.825e-9})
    status, printed = main(monkeypatch, capsys, tmp_path)
    slowest = max(pa3_ps, pt_ps)
    if passes:
        assert status == 0 and f"slowest_ps = {slowest:.1f}\n" in printed.out
        assert f"sense_after_plates_ps = {550.0 - slowest:.1f}\n" in printed.out
    else:
        assert status == 1 and f"comes at {slowest:.1f} ps and phi" in printed.err


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """signoff's environment for one CG4 run at ss, with the netlist written for the tests."""
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=3.0\n")
    for key, value in {"NETLIST": CG4, "HEADER": header, "DIR": tmp_path / "run", "VDD": "3.0", "TEMP": "125",
                       "SEED": ""}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    monkeypatch.setattr(spice, "netlist", lambda cell: pytest.fail("the project's netlist was read under signoff"))
    return tmp_path


def test_under_signoff_the_bench_runs_on_its_netlist_header_and_folder(signoff_run, monkeypatch, capsys):
    fake_ngspice(monkeypatch, RESULTS)
    monkeypatch.setattr("sys.argv", ["settle_cg4"])
    assert settle_cg4.main() == 0
    assert "sense_after_plates_ps = -83.0\n" in capsys.readouterr().out

    run = signoff_run / "run"
    held = run / "ovtl_crtl_cg4_held.spice"
    assert held.read_text().startswith(".subckt ovtl_crtl_cg4_held ")
    plates, pattern = (run / "plates" / "settle.sp").read_text(), (run / "pattern" / "pattern.sp").read_text()
    for text in (plates, pattern):
        assert f'.include "{signoff_run / "header.spice"}"' in text and f".include {held.resolve()}" in text
    assert f".include {CG4}" in plates and f".include {CG4}" not in pattern


@pytest.mark.parametrize("entry, cell", [(settle_maj3, "ovtl_crtl_maj3"), (settle_cg4, "ovtl_crtl_cg4")])
def test_each_entry_point_fails_without_its_netlist(signoff_run, monkeypatch, capsys, entry, cell):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff_run / "cells.spice"))
    monkeypatch.setattr("sys.argv", [entry.NAME])
    assert entry.CELL == cell
    status, printed = entry.main(), capsys.readouterr()
    assert status == 1 and printed.out == ""
    assert printed.err.startswith(f"{entry.NAME}: ") and "cells.spice" in printed.err


@pytest.mark.parametrize("changes, message", [
    ((("X7 se ed4", "X7 s1 ed4"), ("X8 VDD ed4 se", "X8 VDD ed4 s1")), "no transistor has its channel on se"),
    (((".subckt ovtl_crtl_cg4 ", ".subckt other_cg4 "),), "no subcircuit ovtl_crtl_cg4"),
    ((("X33 phi pa3 cap_cmim", "X33 th pa3 cap_cmim"),), "plate pa3 of input A3 has no capacitance to phi"),
    ((("X27 phi pa0 cap_cmim l=1.15u", "X27 phi pa0 cap_cmim l=wide"),), "unparsed MIM capacitor"),
])
def test_the_bench_fails_on_a_garbled_netlist(signoff_run, monkeypatch, capsys, changes, message):
    text = CG4.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    netlist = signoff_run / "cells.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    fake_ngspice(monkeypatch, RESULTS)
    monkeypatch.setattr("sys.argv", ["settle_cg4"])
    status, printed = settle_cg4.main(), capsys.readouterr()
    assert status == 1 and printed.out == ""
    assert message in printed.err


def test_the_planted_fault_cuts_the_sense_stages_of_cg4_alone(tmp_path):
    patch = ROOT / "tests" / "faults" / "sense_stages.patch"
    assert patch.read_text().startswith("deliberate test bug: ")
    (tmp_path / "cells").mkdir()
    original = ROOT / "cells" / "ovtl_crtl_cg4.toml"
    (tmp_path / "cells" / "ovtl_crtl_cg4.toml").write_text(original.read_text())
    subprocess.run(["patch", "-p1", "--quiet", "--no-backup-if-mismatch", "-i", str(patch)], cwd=tmp_path, check=True)

    with original.open("rb") as file:
        drawn = tomllib.load(file)
    with (tmp_path / "cells" / "ovtl_crtl_cg4.toml").open("rb") as file:
        faulted = tomllib.load(file)
    assert drawn["sense_stages"] == 4 and faulted == drawn | {"sense_stages": 2}
