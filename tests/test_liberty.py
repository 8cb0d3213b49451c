import tomllib
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from ovtl import cells, char, layout, rules, spice, verilog

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module", params=["tt", "ss"])
def library(request):
    path = ROOT / "lib" / f"ovtl_hv_{request.param}.lib"
    return request.param, parse_liberty(path.read_text())


def library_cells():
    with (ROOT / "signoff" / "ovtl_hv.toml").open("rb") as file:
        return tomllib.load(file)["library"]["cells"]


def tables(library):
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
                for table in group.groups:
                    yield cell.args[0], table


# a listed miss: the CRTL cells join the Liberty with their flip-flop models in part 5
@pytest.mark.xfail(strict=True, reason="ovtl_crtl_maj3 has no Liberty yet, see signoff/pending")
def test_every_library_cell_is_described(library):
    _, parsed = library
    assert sorted(cell.args[0] for cell in parsed.get_groups("cell")) == sorted(library_cells())


def test_conditions_are_the_corner(library):
    name, parsed = library
    corner = spice.corner(name)
    assert float(parsed["nom_voltage"]) == corner.vdd
    assert float(parsed["nom_temperature"]) == corner.temp


def test_areas_are_the_layout(library):
    _, parsed = library
    table = rules.load()
    for cell in parsed.get_groups("cell"):
        expected = char.area(cells.load(cell.args[0]), table)
        assert float(cell["area"]) == pytest.approx(expected), cell.args[0]
        assert expected == pytest.approx(layout.cell_width(cells.load(cell.args[0]), table) / 1000 * 5.04)


def test_tables_fit_their_indices(library):
    _, parsed = library
    count = 0
    for name, table in tables(parsed):
        slews = table.get_array("index_1")[0]
        loads = table.get_array("index_2")[0]
        values = table.get_array("values")
        assert values.shape == (len(slews), len(loads)), name
        assert len(slews) >= 7 and len(loads) >= 7, name
        assert numpy.all(numpy.diff(slews) > 0) and numpy.all(numpy.diff(loads) > 0), name
        if table.group_name.startswith("cell_") or table.group_name.endswith("_transition"):
            assert numpy.all(numpy.diff(values, axis=1) > 0), f"{name} {table.group_name} does not grow with load"
        count += 1
    assert count == 3 * 6


def test_every_input_has_a_capacitance(library):
    _, parsed = library
    for cell in parsed.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]) == "input":
                assert 0.001 < float(pin["capacitance"]) < 0.05, cell.args[0]


def test_tie_cells_hold_constants(library):
    _, parsed = library
    assert str(parsed.get_group("cell", "ovtl_tiehi").get_group("pin", "HI")["function"]).strip('"') == "1"
    assert str(parsed.get_group("cell", "ovtl_tielo").get_group("pin", "LO")["function"]).strip('"') == "0"


def small_library(slews, loads, capacitance):
    rows = [", ".join(f"{slew * 10 + load:g}" for load in loads) for slew in slews]
    values = ", ".join(f'"{row}"' for row in rows)
    table = f'index_1 ("{", ".join(map(str, slews))}"); index_2 ("{", ".join(map(str, loads))}"); values ({values});'
    return parse_liberty(f"""library (small) {{
  cell (ovtl_invx1) {{
    pin (A) {{ direction : input; capacitance : {capacitance}; }}
    pin (Y) {{ direction : output; function : "!A";
      timing () {{ related_pin : "A"; cell_rise (t) {{ {table} }} cell_fall (t) {{ {table} }} }} }}
  }}
}}""")


def test_specify_takes_the_nearest_entry_from_below():
    # slew 0.05 is nearer 0.1 than 0.2 is, and load 0.02 nearer 4 x 0.004 than 0.03 is
    parsed = small_library([0.01, 0.05, 0.2], [0.001, 0.02, 0.03], 0.004)
    assert verilog.delays(parsed, "ovtl_invx1") == [("A", "Y", pytest.approx(0.52), pytest.approx(0.52))]


def test_specify_takes_the_nearest_entry_from_above():
    parsed = small_library([0.01, 0.12, 0.3], [0.001, 0.012, 0.03], 0.004)
    assert verilog.delays(parsed, "ovtl_invx1") == [("A", "Y", pytest.approx(1.212), pytest.approx(1.212))]


def test_specify_needs_the_cell_and_its_tables():
    parsed = small_library([0.01, 0.12], [0.001, 0.03], 0.004)
    with pytest.raises(ValueError, match="0 cells"):
        verilog.delays(parsed, "ovtl_invx4")
    broken = parse_liberty('library (small) { cell (ovtl_invx1) { pin (A) { direction : input; capacitance : 0.004; }'
                           ' pin (Y) { timing () { related_pin : "A"; } } } }')
    with pytest.raises(ValueError, match="no cell_rise"):
        verilog.delays(broken, "ovtl_invx1")


def test_a_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(ValueError):
        verilog.read_library(tmp_path / "absent.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (y) { area : ; ")
    with pytest.raises(ValueError, match="not readable"):
        verilog.read_library(garbled)


def test_committed_specify_delays_are_the_tt_liberty():
    parsed = parse_liberty((ROOT / "lib" / "ovtl_hv_tt.lib").read_text())
    for name in ("ovtl_invx1", "ovtl_invx4", "ovtl_bufx2"):
        text = (ROOT / "verilog" / f"{name}.v").read_text()
        for source, target, rise, fall in verilog.delays(parsed, name):
            assert f"({source} => {target}) = ({rise:.3f}, {fall:.3f});" in text


def test_leakage_is_never_negative(library):
    _, parsed = library
    for cell in parsed.get_groups("cell"):
        for group in cell.get_groups("leakage_power"):
            assert float(group["value"]) >= 0, cell.args[0]
    slow_gate = parsed.get_group("cell", "ovtl_invx4")
    assert float(slow_gate["cell_leakage_power"]) > 0
