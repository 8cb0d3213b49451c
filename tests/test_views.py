import gdstk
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


def test_verilog_function():
    assert "not (Y, A);" in verilog.model("ovtl_invx1")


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
    with pytest.raises(Exception):
        lef.cell_lef("ovtl_invx1", tmp_path / "none.gds", table)
