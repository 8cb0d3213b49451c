from pathlib import Path

import pytest

from benches import settle
from ovtl import cells, spice

CG4 = Path(__file__).resolve().parent / "cases" / "crtl" / "ovtl_crtl_cg4_cut.spice"

# results of a CG4 run at ss as the deck echoes them, in seconds: the E edge that the deck draws is at 12.025 ns
RESULTS = {
    "sense_ps": 550e-12, "pa0_ps": 237e-12, "pb0_ps": 244e-12, "pa1_ps": 259e-12, "pb1_ps": 263e-12,
    "pa2_ps": 511e-12, "pb2_ps": 477e-12, "pa3_ps": 553e-12, "pb3_ps": 548e-12, "pt_ps": 633e-12,
    "node_phi_at": 12.662e-9, "node_th_at": 12.655e-9, "node_se_at": 12.575e-9,
}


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


@pytest.fixture
def fake_cg4(monkeypatch):
    """settle.settle on the hand-written CG4 netlist with ngspice replaced by the given results."""

    def use(results):
        def run(folder, deck, expected, name="deck", minutes=20):
            log = "".join(f"result {key} {value}\n" for key, value in results.items())
            return spice.parse(log, expected)

        monkeypatch.setattr(spice, "netlist", lambda cell: CG4)
        monkeypatch.setattr(spice, "header", lambda corner: "* header\n")
        monkeypatch.setattr(spice, "run", run)

    return use


def main(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr("sys.argv", ["settle", "--cell", "ovtl_crtl_cg4", "--runs", str(tmp_path)])
    status = settle.main()
    return status, capsys.readouterr()


def test_the_bench_prints_its_figures(fake_cg4, monkeypatch, capsys, tmp_path):
    fake_cg4(RESULTS)
    status, printed = main(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert "pt_ps = 633.0\n" in printed.out and "slowest_ps = 633.0\n" in printed.out
    assert "node_th_ps = 630.0\n" in printed.out and "node_se_ps = 550.0\n" in printed.out
    assert "sense_after_plates_ps = -83.0\n" in printed.out
    assert "slowest plate is PT" in printed.err


@pytest.mark.parametrize("change, message", [
    ({"node_th_at": 12.725e-9}, "more than 10% apart"),
    ({"node_se_at": 12.475e-9}, "more than 10% apart"),
    ({"pt_ps": None}, "missing results: pt_ps"),
    ({"node_phi_at": "12.6ns"}, "not a number"),
])
def test_the_bench_fails_on_a_missing_garbled_or_disagreeing_result(fake_cg4, monkeypatch, capsys, tmp_path, change,
                                                                    message):
    results = {key: value for key, value in (RESULTS | change).items() if value is not None}
    fake_cg4(results)
    status, printed = main(monkeypatch, capsys, tmp_path)
    assert status == 1 and printed.out == ""
    assert message in printed.err
