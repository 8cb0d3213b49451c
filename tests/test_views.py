from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from ovtl import cells, circuit, layout, lef, rules, verilog


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def gds(tmp_path_factory, table):
    folder = tmp_path_factory.mktemp("gds")
    for name in cells.names():
        layout.write(name, folder, table)
    return folder


def test_cells_fill_whole_sites(gds, table):
    for name in cells.names():
        cell = gdstk.read_gds(gds / f"{name}.gds").top_level()[0]
        (left, bottom), (right, top) = cell.bounding_box()
        boundary = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (189, 4)]
        assert len(boundary) == 1, name
        (x0, y0), (x1, y1) = boundary[0].bounding_box()
        assert (x0, y0) == (0, 0)
        assert round(y1 * 1000) == table.design["row_height"]
        assert round(x1 * 1000) % table.design["site_width"] == 0


def test_inverter_gate_area_by_hand(gds, table):
    # one finger of 1.0 um by 0.45 um and one of 1.6 um by 0.40 um
    abstract = lef.Abstract(gds / "ovtl_invx1.gds", "ovtl_invx1")
    assert abstract.gate_area("A") == pytest.approx(1.0 * 0.45e6 + 1.6 * 0.40e6)
    abstract = lef.Abstract(gds / "ovtl_invx4.gds", "ovtl_invx4")
    assert abstract.gate_area("A") == pytest.approx(4 * (1.0 * 0.45e6 + 1.6 * 0.40e6))


def test_inverter_drain_area_by_hand(gds, table):
    # the drain runs from the gate edge to the diffusion edge, 0.34 um in nMOS and 0.365 um in pMOS
    abstract = lef.Abstract(gds / "ovtl_invx1.gds", "ovtl_invx1")
    assert abstract.diffusion_area("Y") == pytest.approx(1.0 * 0.34e6 + 1.6 * 0.365e6)


def test_lef_pins_and_size(gds, table):
    text = lef.cell_lef("ovtl_invx4", gds / "ovtl_invx4.gds", table)
    assert "SIZE 3.84 BY 5.04 ;" in text
    for pin in ("A", "Y", "VDD", "VSS"):
        assert f"  PIN {pin}\n" in text
    assert "CLASS CORE WELLTAP ;" in lef.cell_lef("ovtl_tap", gds / "ovtl_tap.gds", table)


def test_schematic_sizes(table):
    text = circuit.cdl("ovtl_invx4", table)
    assert "MN0 Y A VSS VSS sg13_hv_nmos m=1 w=4u l=0.45u ng=4" in text
    assert "MP0 Y A VDD VDD sg13_hv_pmos m=1 w=6.4u l=0.4u ng=4" in text
    assert ".SUBCKT ovtl_invx4 A Y VDD VSS" in text


@pytest.fixture(scope="module")
def typical():
    return verilog.read_library(Path(__file__).resolve().parent.parent / "lib" / "ovtl_hv_tt.lib")


def test_verilog_function(typical):
    assert "not (Y, A);" in verilog.model("ovtl_invx1", typical)


def test_verilog_of_a_gate_needs_the_liberty():
    with pytest.raises(ValueError, match="needs the Liberty"):
        verilog.model("ovtl_invx1")
    assert "specify" not in verilog.model("ovtl_tiehi")


def test_finger_wider_than_its_band_fails(table):
    parameters = {**cells.load("ovtl_invx1"), "nmos_width": 1.005}
    with pytest.raises(ValueError, match="nMOS finger"):
        layout.build("ovtl_invx1", table, parameters)
    parameters = {**cells.load("ovtl_invx1"), "pmos_width": 1.615}
    with pytest.raises(ValueError, match="pMOS finger"):
        layout.build("ovtl_invx1", table, parameters)


def test_widest_fingers_fit(table):
    parameters = {**cells.load("ovtl_invx1"), "nmos_width": 1.0, "pmos_width": 1.61}
    layout.build("ovtl_invx1", table, parameters)


def test_unknown_function_fails(table):
    parameters = {**cells.load("ovtl_invx1"), "function": "nand7"}
    with pytest.raises(ValueError, match="no generator"):
        layout.build("ovtl_invx1", table, parameters)
    with pytest.raises(ValueError, match="no circuit"):
        circuit.devices(parameters, table)


def test_missing_and_garbled_parameter_files(tmp_path, monkeypatch):
    monkeypatch.setattr(cells, "CELLS", tmp_path)
    with pytest.raises(ValueError, match="no parameter file"):
        cells.load("ovtl_invx1")
    (tmp_path / "ovtl_invx1.toml").write_text("function = inverter\n")
    with pytest.raises(ValueError, match="ovtl_invx1.toml"):
        cells.load("ovtl_invx1")
    (tmp_path / "ovtl_invx1.toml").write_text('function = "inverter"\ninputs = ["A"]\n')
    with pytest.raises(ValueError, match="no 'outputs'"):
        cells.load("ovtl_invx1")


def test_off_grid_edge_fails(table):
    drawing = layout.Drawing("ovtl_invx1", 1440, table)
    with pytest.raises(ValueError, match="off the"):
        drawing.box("Metal1", 0, 0, 1442, 100)


def test_lef_refuses_unlabelled_pin(tmp_path, table):
    drawing = layout.build("ovtl_invx1", table)
    drawing.cell.remove(*[label for label in drawing.cell.labels if label.text == "A"])
    library = gdstk.Library("ovtl", unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    library.write_gds(tmp_path / "ovtl_invx1.gds")
    with pytest.raises(ValueError, match="pin A has no labelled Metal1"):
        lef.cell_lef("ovtl_invx1", tmp_path / "ovtl_invx1.gds", table)


def test_lef_refuses_missing_layout(tmp_path, table):
    with pytest.raises(RuntimeError, match="Unable to open file"):
        lef.cell_lef("ovtl_invx1", tmp_path / "none.gds", table)


def test_buffer_gate_and_drain_areas_by_hand(gds, table):
    # stage one is one finger of 1.0 um by 0.45 um and 1.6 um by 0.40 um, stage two is two such fingers
    abstract = lef.Abstract(gds / "ovtl_bufx2.gds", "ovtl_bufx2")
    assert abstract.gate_area("A") == pytest.approx(1.0 * 0.45e6 + 1.6 * 0.40e6)
    gates = abstract.region("GatPoly") & abstract.region("Activ")
    assert gates.area() == pytest.approx(3 * (1.0 * 0.45e6 + 1.6 * 0.40e6))

    # the shared drain of stage two runs 0.38 um between its nMOS gates and 0.43 um between its pMOS gates
    assert abstract.diffusion_area("X") == pytest.approx(1.0 * 0.38e6 + 1.6 * 0.43e6)


def test_buffer_schematic_and_model(table, typical):
    text = circuit.cdl("ovtl_bufx2", table)
    assert "MN0 AN A VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1" in text
    assert "MP0 AN A VDD VDD sg13_hv_pmos m=1 w=1.6u l=0.4u ng=1" in text
    assert "MN1 X AN VSS VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=2" in text
    assert "MP1 X AN VDD VDD sg13_hv_pmos m=1 w=3.2u l=0.4u ng=2" in text
    assert "buf (X, A);" in verilog.model("ovtl_bufx2", typical)


def test_buffer_inner_net_is_no_pin(gds, table):
    text = lef.cell_lef("ovtl_bufx2", gds / "ovtl_bufx2.gds", table)
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == ["A", "X", "VDD", "VSS"]
    assert "  OBS\n" in text


def test_signal_pins_take_a_via_on_a_track(gds, table):
    kit, design = table.kit, table.design
    via_reach = kit["via1_size"] // 2 + kit["metal1_endcap_over_via1"]
    via_height = kit["via1_size"] + 2 * kit["metal1_over_via1"]
    for name in cells.names():
        parameters = cells.load(name)
        abstract = lef.Abstract(gds / f"{name}.gds", name)
        tracks = range(design["site_width"] // 2, abstract.size.width(), design["site_width"])
        for pin in [*parameters["inputs"], *parameters["outputs"]]:
            metal = abstract.net_region(pin)

            # a landing that fits anywhere also fits with its bottom on a horizontal edge, and the
            # endcaps of V1.c1 may take either pair of sides
            bottoms = {point.y for polygon in metal.each() for point in polygon.each_point_hull()}
            landings = [(via_reach, via_height), (via_height // 2, 2 * via_reach)]
            assert any(
                (db.Region(db.Box(x - half, y, x + half, y + height)) - metal).is_empty()
                for x in tracks
                for y in bottoms
                for half, height in landings
            ), f"{name} {pin}"


@pytest.mark.parametrize("name, output, diode", [("ovtl_tiehi", "HI", "MN0"), ("ovtl_tielo", "LO", "MP0")])
def test_tie_cells_hold_no_gate_on_a_rail(table, name, output, diode):
    lines = [line.split() for line in circuit.cdl(name, table).splitlines() if line.startswith("M")]
    assert len(lines) == 2
    for device, drain, gate, source, bulk, *_ in lines:
        assert gate not in ("VDD", "VSS", output), device
        if device == diode:
            assert drain == gate
        else:
            assert drain == output
    assert {line[2] for line in lines} == {"G"}


def test_tie_cell_views(gds, table):
    assert "assign HI = 1'b1;" in verilog.model("ovtl_tiehi")
    assert "assign LO = 1'b0;" in verilog.model("ovtl_tielo")
    assert "CLASS CORE TIEHIGH ;" in lef.cell_lef("ovtl_tiehi", gds / "ovtl_tiehi.gds", table)
    assert "CLASS CORE TIELOW ;" in lef.cell_lef("ovtl_tielo", gds / "ovtl_tielo.gds", table)


@pytest.mark.parametrize("name, sites", [("ovtl_fill1", 1), ("ovtl_fill2", 2)])
def test_fill_cells_have_no_devices(gds, table, name, sites):
    assert circuit.devices(cells.load(name), table) == []
    assert f".SUBCKT {name} VDD VSS\n" in circuit.cdl(name, table)
    abstract = lef.Abstract(gds / f"{name}.gds", name)
    assert abstract.region("GatPoly").is_empty()
    assert abstract.size.width() == sites * table.design["site_width"]
    text = lef.cell_lef(name, gds / f"{name}.gds", table)
    assert "CLASS CORE SPACER ;" in text
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == ["VDD", "VSS"]
    model = verilog.model(name)
    assert f"module {name} ();\nendmodule" in model


@pytest.mark.parametrize(
    "name, key, value, message",
    [
        ("ovtl_bufx2", "fingers", [1], "does not give two stages"),
        ("ovtl_bufx2", "fingers", [1, "2"], "not a list of positive whole numbers"),
        ("ovtl_tiehi", "nmos_width", None, "no 'nmos_width'"),
        ("ovtl_tielo", "pmos_width", -0.8, "not a positive number"),
        ("ovtl_fill1", "sites", 0, "not a positive whole number"),
    ],
)
def test_garbled_or_missing_parameter_fails(table, name, key, value, message):
    parameters = cells.load(name)
    if value is None:
        del parameters[key]
    else:
        parameters[key] = value
    with pytest.raises(ValueError, match=message):
        layout.build(name, table, parameters)
    if key != "sites":
        with pytest.raises(ValueError, match=message):
            circuit.devices(parameters, table)
