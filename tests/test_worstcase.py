import itertools
from pathlib import Path

import pytest

from ovtl import spice
from ovtl.study import worstcase

CASES = Path(__file__).resolve().parent / "cases" / "worstcase"
FEMTO = 1e-15
VDD = 3.3
MAJ3 = {"A": 1, "B": 1, "C": 1}
CG4 = {"A0": 1, "A1": 2, "A2": 4, "A3": 8, "B0": 1, "B1": 2, "B2": 4, "B3": 8}
NETS = ("PHI", "TH", {"A": "PA", "B": "PB", "C": "PC"}, "PT")


def maj3(*extra):
    """MAJ3 of 1 fF units, with t at 1.5 units to the threshold plate and 1.5 to VSS, and any extra capacitors."""
    capacitors = [("phi", pin.lower(), FEMTO) for pin in MAJ3]
    capacitors += [("t", "pt", 1.5 * FEMTO), ("t", "vss", 1.5 * FEMTO), *extra]
    return worstcase.Network("phi", "t", {pin: pin.lower() for pin in MAJ3}, "pt", capacitors)


def test_the_mim_law_against_ngspice(tmp_path):
    # 1.5 fF/um2 over 1.145 um squared plus 0.04 fF/um over 4.58 um gives 1.9665 + 0.1832 = 2.1497 fF
    models = spice.kit() / "models"
    deck = f"""one cap_cmim square
.lib {models}/cornerCAP.lib cap_typ
x1 top 0 cap_cmim w=1.145u l=1.145u
v1 top 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let farads = imag(-i(v1)) / (2 * pi * 1e6)
echo result farads $&farads
.endc
.end
"""
    simulated = spice.run(tmp_path, deck, ["farads"])["farads"]
    square = worstcase.mim_law().capacitance(1.145e-6, 1.145e-6)
    assert square == pytest.approx(simulated, rel=1e-6)
    assert square == pytest.approx(2.1497e-15, rel=1e-4)
    assert worstcase.unit_capacitance(1.145) == pytest.approx(2 * square)


def test_maj3_drawn():
    found = worstcase.search(MAJ3, 2, worstcase.nominal(MAJ3, 2, 1.145), VDD)
    assert found["below"].vector == {"A": 1, "B": 0, "C": 0}
    assert found["above"].vector == {"A": 1, "B": 1, "C": 0}
    assert found["below"].margin == pytest.approx(-VDD / 6)
    assert found["above"].margin == pytest.approx(VDD / 6)


def test_maj3_drawn_with_a_bias_unit():
    # a bias unit makes n + b = 4 levels, so phi is (sum + 1) / 4 VDD against t at 2.5 / 4 VDD
    network = worstcase.nominal(MAJ3, 2, 1.145, bias=1)
    found = worstcase.search(MAJ3, 2, network, VDD)
    assert found["below"].vector == {"A": 1, "B": 0, "C": 0}
    assert found["below"].margin == pytest.approx(-VDD / 8)
    assert found["above"].margin == pytest.approx(VDD / 8)
    assert network.solve([])[1] == pytest.approx(2.5 / 4)


@pytest.mark.parametrize("bias", [-1, True, 0.5])
def test_a_bad_bias_fails(bias):
    with pytest.raises(worstcase.WorstCaseError, match="bias units"):
        worstcase.nominal(MAJ3, 2, 1.145, bias=bias)


def test_cg4_drawn():
    # t sits at 15.5 / 30 VDD. The sums of 15 and 16 lie 1/60 VDD either side. 15 needs four inputs, and the
    # first four pins come first. 16 needs at least the two eights.
    found = worstcase.search(CG4, 16, worstcase.nominal(CG4, 16, 1.145), VDD)
    assert found["below"].vector == dict(zip(CG4, [1, 1, 1, 1, 0, 0, 0, 0]))
    assert found["above"].vector == dict(zip(CG4, [0, 0, 0, 1, 0, 0, 0, 1]))
    assert found["below"].margin == pytest.approx(-VDD / 60)
    assert found["above"].margin == pytest.approx(VDD / 60)


@pytest.mark.parametrize("extra, below, above", [
    (("t", "vss", FEMTO), 1 / 3 - 1.5 / 4, 2 / 3 - 1.5 / 4),
    (("t", "pt", FEMTO), 1 / 3 - 2.5 / 4, 2 / 3 - 2.5 / 4),
], ids=["below_nearer", "above_nearer"])
def test_unequal_margins(extra, below, above):
    # one more fF on t moves it to 1.5 / 4 or 2.5 / 4 VDD, nearer the one-input or the two-input vectors
    network = maj3(extra)
    found = worstcase.search(MAJ3, 2, network, VDD)
    assert found["below"].margin == pytest.approx(below * VDD)
    assert found["above"].margin == pytest.approx(above * VDD)
    for _, margin in worstcase.differences(MAJ3, 2, network, VDD):
        assert abs(margin) >= abs(found["above" if margin > 0 else "below"].margin) - 1e-12


def test_ties_go_to_fewest_inputs_then_pin_order():
    # A alone and B with C both give phi = 2/4 VDD, 0.1 VDD under t
    weights = {"A": 2, "B": 1, "C": 1}
    capacitors = [("phi", "a", 2 * FEMTO), ("phi", "b", FEMTO), ("phi", "c", FEMTO),
                  ("t", "pt", 0.6 * FEMTO), ("t", "vss", 0.4 * FEMTO)]
    network = worstcase.Network("phi", "t", {"A": "a", "B": "b", "C": "c"}, "pt", capacitors)
    found = worstcase.search(weights, 3, network, VDD)
    assert found["below"].vector == {"A": 1, "B": 0, "C": 0}
    assert found["above"].vector == {"A": 1, "B": 1, "C": 0}
    reordered = worstcase.search({"C": 1, "B": 1, "A": 2}, 3, network, VDD)
    assert reordered["above"].vector == {"C": 1, "B": 0, "A": 1}


def test_no_vector_above_t():
    # t is wholly on the threshold plate and phi reaches only 2/3 VDD
    capacitors = [("phi", "a", FEMTO), ("phi", "b", FEMTO), ("phi", "vss", FEMTO), ("t", "pt", FEMTO)]
    network = worstcase.Network("phi", "t", {"A": "a", "B": "b"}, "pt", capacitors)
    found = worstcase.search({"A": 1, "B": 1}, 3, network, VDD)
    assert found["above"] is None
    assert found["below"].margin == pytest.approx(-VDD / 3)


def test_phi_to_t_coupling_by_hand():
    # With 1 fF from phi to t, each node has 4 fF in all. A alone gives 4 phi - t = 1 and 4 t - phi = 1.5, so
    # phi = 5.5 / 15 and t = 7 / 15 and phi - t = -0.1 VDD. A with B gives +0.1 VDD the same way.
    found = worstcase.search(MAJ3, 2, maj3(("phi", "t", FEMTO)), VDD)
    assert found["below"].margin == pytest.approx(-0.1 * VDD)
    assert found["above"].margin == pytest.approx(0.1 * VDD)


def test_every_swap_of_unequal_weights_changes_q():
    for first, second in itertools.combinations(CG4, 2):
        if CG4[first] != CG4[second]:
            swapped = {**CG4, first: CG4[second], second: CG4[first]}
            assert worstcase.truth(swapped, 16) != worstcase.truth(CG4, 16), (first, second)


def test_extracted_maj3():
    # the extra 0.24 fF from pb makes B the strongest input, so B alone and A with C lie nearest t
    network = worstcase.extracted(CASES / "maj3.spice", "MAJ3", *NETS)
    unit = worstcase.unit_capacitance(1.145)
    assert network.between("PHI", "PB") == pytest.approx(unit + 0.24 * FEMTO)
    assert network.between("phi", "pc") == pytest.approx(unit)
    found = worstcase.search(MAJ3, 2, network, VDD)
    assert found["below"].vector == {"A": 0, "B": 1, "C": 0}
    assert found["above"].vector == {"A": 1, "B": 0, "C": 1}
    assert -VDD / 6 < found["below"].margin < 0 < found["above"].margin < VDD / 6


@pytest.mark.parametrize("name, message", [
    ("garbled.spice", "unparsed capacitor"),
    ("no_subckt.spice", "no subckt maj3"),
    ("no_plate.spice", "plate pc of input C has no capacitance"),
    ("missing.spice", "No such file"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(worstcase.WorstCaseError, match=message):
        worstcase.extracted(CASES / name, "maj3", *NETS)


@pytest.mark.parametrize("old, new, message", [
    ("Cw1 phi VSS 3.1e-16", "Cw1 phi VSS -3.1e-16", "not a positive value"),
    ("Cw1 phi VSS 3.1e-16", "Cw1 phi VSS 0", "not a positive value"),
    ("Cw1 phi VSS 3.1e-16", "Cw1 phi VSS 3.1x-16", "not a number"),
    ("w=1.145u l=1.145u m=3", "w=1.145u m=3", "unparsed MIM"),
    ("X5 Q th", "X5 Q th VDD", "unparsed line"),
    ("Cw4 th VDD 9e-17", "R4 th VDD 9", "unparsed line"),
    (".ends maj3", "", "no .ends"),
])
def test_garbled_lines_fail(tmp_path, old, new, message):
    path = tmp_path / "maj3.spice"
    path.write_text((CASES / "maj3.spice").read_text().replace(old, new, 1))
    with pytest.raises(worstcase.WorstCaseError, match=message):
        worstcase.extracted(path, "maj3", *NETS)


@pytest.mark.parametrize("weights, threshold, message", [
    (MAJ3, 0, "outside 1 to 3"),
    (MAJ3, 4, "outside 1 to 3"),
    ({"A": 1, "B": 0}, 1, "not a positive whole number"),
    ({f"I{index}": 1 for index in range(17)}, 2, "more than the 16"),
])
def test_bad_cells_fail(weights, threshold, message):
    with pytest.raises(worstcase.WorstCaseError, match=message):
        worstcase.nominal(weights, threshold, 1.145)


def test_a_wrong_side_or_a_wrong_kit_fails(monkeypatch, tmp_path):
    with pytest.raises(worstcase.WorstCaseError, match="has Q = 1 but phi lies"):
        worstcase.search(MAJ3, 0, maj3(), VDD)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(worstcase.WorstCaseError, match="no ihp-sg13g2 ngspice models"):
        worstcase.mim_law()


def test_command_line(capsys):
    case = ["maj3", "--parameters", str(CASES / "maj3.toml")]
    assert worstcase.main(case) == 0
    printed = capsys.readouterr().out
    assert "below  A=1 B=0 C=0  phi - t -550.0 mV at 3.3 V, -500.0 mV at 3.0 V" in printed
    assert worstcase.main(case + ["--netlist", str(CASES / "maj3.spice")]) == 0
    assert "above  A=1 B=0 C=1" in capsys.readouterr().out
    assert worstcase.main(case + ["--netlist", str(CASES / "garbled.spice")]) == 1
    assert "unparsed capacitor" in capsys.readouterr().err
