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
    """The delay, transition and energy tables, without the scalar constraints."""
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
                if str(group["timing_type"]) in verilog.CONSTRAINTS:
                    continue
                for table in group.groups:
                    yield cell.args[0], table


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
        # the CRTL cells take small E tables, which the sign-off budget holds
        least = 3 if cells.load(name)["function"] == "crtl" else 7
        assert len(slews) >= least and len(loads) >= least, name
        assert numpy.all(numpy.diff(slews) > 0) and numpy.all(numpy.diff(loads) > 0), name
        if table.group_name.startswith("cell_") or table.group_name.endswith("_transition"):
            assert numpy.all(numpy.diff(values, axis=1) > 0), f"{name} {table.group_name} does not grow with load"
        count += 1
    assert count == 3 * 6 + 2 * 2 * 6


def test_every_input_has_a_capacitance(library):
    _, parsed = library
    for cell in parsed.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]) == "input":
                # E of CG4 drives every plate driver and the enable chain
                largest = 0.2 if pin["clock"] is not None else 0.05
                assert 0.001 < float(pin["capacitance"]) < largest, cell.args[0]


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


def clocked_library(pin_b_hold="hold_rising", high="0.7"):
    constraint = ('timing () {{ related_pin : "E"; timing_type : {kind}; rise_constraint (scalar) {{ values ("{rise}"); }}'
                  ' fall_constraint (scalar) {{ values ("{fall}"); }} }}')
    a = constraint.format(kind="setup_rising", rise=-0.2, fall=-0.1) + constraint.format(kind="hold_rising", rise=0.3, fall=0.4)
    b = constraint.format(kind="setup_rising", rise=-0.25, fall=-0.15) + constraint.format(kind=pin_b_hold, rise=0.35, fall=0.45)
    return parse_liberty(f"""library (small) {{
  cell (ovtl_crtl_maj3) {{
    pin (A) {{ direction : input; capacitance : 0.004; {a} }}
    pin (B) {{ direction : input; capacitance : 0.004; {b} }}
    pin (E) {{ direction : input; clock : true; capacitance : 0.02; min_pulse_width_high : {high};
               min_pulse_width_low : 0.4; }}
  }}
}}""")


def test_constraints_are_read_pin_by_pin_and_edge_by_edge():
    checks, pulses = verilog.constraints(clocked_library(), "ovtl_crtl_maj3", "E")
    assert checks == [("A", -0.2, -0.1, 0.3, 0.4), ("B", -0.25, -0.15, 0.35, 0.45)]
    assert pulses == (0.7, 0.4)


@pytest.mark.parametrize("rows, greatest", [('"0.3, 0.1", "0.05, -0.2"', 0.3), ('"-0.2, 0.05", "0.1, 0.3"', 0.3),
                                            ('"0.1, 0.05", "0.3, -0.2"', 0.3)])
def test_a_hold_table_is_read_as_its_greatest_entry(rows, greatest):
    table = (f'template (scalar) {{ index_1 ("0.05, 0.8"); index_2 ("0.01, 0.4"); values ({rows}); }}')
    library = parse_liberty(f"""library (small) {{
  cell (ovtl_crtl_maj3) {{
    pin (A) {{ direction : input;
      timing () {{ related_pin : "E"; timing_type : setup_rising; rise_constraint (scalar) {{ values ("0.1"); }}
                   fall_constraint (scalar) {{ values ("0.1"); }} }}
      timing () {{ related_pin : "E"; timing_type : hold_rising; {table.replace("template", "rise_constraint")}
                   {table.replace("template", "fall_constraint")} }} }}
    pin (E) {{ direction : input; clock : true; min_pulse_width_high : 0.7; min_pulse_width_low : 0.4; }}
  }}
}}""")
    checks, _ = verilog.constraints(library, "ovtl_crtl_maj3", "E")
    assert checks == [("A", 0.1, 0.1, greatest, greatest)]


def test_a_pin_with_setup_and_no_hold_fails():
    with pytest.raises(ValueError, match="not both setup and hold"):
        verilog.constraints(clocked_library(pin_b_hold="setup_falling"), "ovtl_crtl_maj3", "E")


def test_a_clock_without_pulse_widths_fails():
    text = 'library (x) { cell (ovtl_crtl_maj3) { pin (E) { direction : input; clock : true; } } }'
    with pytest.raises(ValueError, match="no pulse widths"):
        verilog.constraints(parse_liberty(text), "ovtl_crtl_maj3", "E")


def test_committed_crtl_models_carry_the_tt_constraints():
    parsed = parse_liberty((ROOT / "lib" / "ovtl_hv_tt.lib").read_text())
    for name in ("ovtl_crtl_maj3", "ovtl_crtl_cg4"):
        text = (ROOT / "verilog" / f"{name}.v").read_text()
        checks, (high, low) = verilog.constraints(parsed, name, "E")
        for pin, setup_rise, setup_fall, hold_rise, hold_fall in checks:
            assert f"$setuphold(posedge E, posedge {pin}, {setup_rise:.3f}, {hold_rise:.3f});" in text
            assert f"$setuphold(posedge E, negedge {pin}, {setup_fall:.3f}, {hold_fall:.3f});" in text
        assert f"$width(posedge E, {high:.3f});" in text and f"$width(negedge E, {low:.3f});" in text
        assert "always @(posedge E)" in text
