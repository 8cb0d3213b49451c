import shutil

import pytest

from benches import compare_kit
from ovtl import spice

# zero-bias junction capacitance of the hv devices at tt, cjorbot in fF/um2 and cjorsti in fF/um, as the kit's model
# cards sg13g2_hv_nmos_psp and sg13g2_hv_pmos_psp give them
JUNCTION = {"sg13_hv_nmos": (0.85856, 0.024557), "sg13_hv_pmos": (0.8095, 0.042583)}

LEF = """\
MACRO ovtl_invx1
  CLASS CORE ;
  {size}
  SITE ovtl_hv_site ;
END ovtl_invx1
"""


def output_capacitance(netlist, cell):
    """Wiring on Y from the Cw lines, A to Y counted twice, and the drains on Y at zero bias, in fF."""
    wiring = junction = 0.0
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words[0].startswith("Cw") and "Y" in words[1:3]:
            wiring += float(words[3]) * 1e15 * (2 if "A" in words[1:3] else 1)
        elif inside and words[0].startswith("X") and words[5] in JUNCTION:
            settings = dict(word.split("=") for word in words[6:])
            bottom, side = JUNCTION[words[5]]
            for terminal, area, perimeter in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
                if terminal == "Y":
                    junction += bottom * float(settings[area][:-1]) + side * float(settings[perimeter][:-1])
    assert inside, f"{netlist}: no subcircuit {cell}"
    return wiring + junction, wiring


def test_energy_of_invx1_by_hand(tmp_path):
    # The energy per transition is compared with 1/2 C V^2 of what the output charges. The lower bound takes the
    # four load inputs (4 x the input capacitance measured in the same run) and the output's wiring. The upper bound
    # adds the drains at zero bias, which overstates them, and 20% for crowbar current and the gate-drain overlaps.
    # A pair energy reported as one transition, or a lost factor V, falls outside.
    bench = compare_kit.prepare("ovtl_invx1")
    figures = compare_kit.measure(bench, tmp_path)
    vdd = bench.corner.vdd
    whole, wiring = output_capacitance(bench.netlist, bench.cell)
    lower = (4 * figures["capacitance"] + wiring) * vdd**2 / 2
    upper = 1.2 * (4 * figures["capacitance"] + whole) * vdd**2 / 2
    assert upper < 1.5 * lower
    assert lower < figures["energy"] < upper


def test_kit_deck_uses_lv_models_at_its_supply():
    bench = compare_kit.prepare("sg13g2_inv_1")
    text, _ = compare_kit.deck(bench)
    assert bench.order == ("Y", "A", "VDD", "VSS")
    assert "cornerMOSlv.lib mos_tt" in text
    assert ".param vdd=1.2\n" in text

    # only the cell under test on its own supply
    assert "xdut y dut cell 0 sg13g2_inv_1" in text
    assert sum(" cell " in line for line in text.splitlines()) == 2


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    for cell in ("ovtl_invx1", "ovtl_invx4", "sg13g2_inv_1"):
        shutil.copy(spice.netlist(cell), tmp_path)
    monkeypatch.setattr(compare_kit, "EXTRACTED", tmp_path)
    monkeypatch.setattr(compare_kit, "FOLDER", tmp_path / "runs")
    assert compare_kit.main([]) == 1
    assert "sg13g2_inv_4.spice: no extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_areas_by_hand():
    assert compare_kit.area(compare_kit.kit_lef(), "sg13g2_inv_1") == pytest.approx(1.44 * 3.78)
    assert compare_kit.area(compare_kit.kit_lef(), "sg13g2_inv_4") == pytest.approx(2.88 * 3.78)
    assert compare_kit.area(compare_kit.ROOT / "lef" / "ovtl_invx1.lef", "ovtl_invx1") == pytest.approx(1.44 * 5.04)


@pytest.mark.parametrize("size", ["SIZE 1.44 BY ;", "SIZE 1.44 5.04 ;", "SIZE 1.44 BY 5.04x ;", "SIZE 0 BY 5.04 ;",
                                  "SIZE 1.44 BY 5.04 ;\n  SIZE 1.44 BY 5.04 ;", "ORIGIN 0 0 ;"])
def test_garbled_size_fails(tmp_path, size):
    path = tmp_path / "ovtl_invx1.lef"
    path.write_text(LEF.format(size="SIZE 1.44 BY 5.04 ;"))
    assert compare_kit.area(path, "ovtl_invx1") == pytest.approx(7.2576)
    path.write_text(LEF.format(size=size))
    with pytest.raises(compare_kit.CompareError, match="SIZE"):
        compare_kit.area(path, "ovtl_invx1")


def test_missing_macro_fails(tmp_path):
    path = tmp_path / "ovtl_invx1.lef"
    path.write_text(LEF.format(size="SIZE 1.44 BY 5.04 ;"))
    with pytest.raises(compare_kit.CompareError, match="no MACRO ovtl_invx4"):
        compare_kit.area(path, "ovtl_invx4")


def test_unsettled_supply_fails():
    bench = compare_kit.prepare("ovtl_invx1")
    values = {"rise": 9e-11, "fall": 9e-11, "charge_fall": -1.6e-14, "charge_rise": 1.6e-14, "supply": -7e-14,
              "leak_high": -1e-6, "leak_low": 0.0}
    with pytest.raises(compare_kit.CompareError, match="not settled"):
        compare_kit.figures(bench, values)
