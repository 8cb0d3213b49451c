import dataclasses
import math
import re
from pathlib import Path
from types import MappingProxyType

import gdstk
import klayout.db as db
import pytest

from ovtl import capacitors, layout, rules
from ovtl.capacitors import MAJ3
from ovtl.layers import LAYERS

CASES = Path(__file__).parent / "cases" / "rules"
NAME = "ovtl_capacitors_maj3"
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


@pytest.fixture(scope="module")
def table():
    return rules.load()


def build(table, sites):
    drawing = layout.Drawing(NAME, sites * table.design["site_width"], table)
    layout.draw_row(drawing)
    return drawing, capacitors.draw_array(drawing, MAJ3)


@pytest.fixture(scope="module")
def maj3(table):
    return build(table, capacitors.sites(MAJ3, table))


@pytest.fixture(scope="module")
def gds(tmp_path_factory, maj3):
    drawing, _ = maj3
    width = drawing.width / 1000
    height = drawing.table.design["row_height"] / 1000

    # abutted, mirrored in x, and in a flipped row sharing VDD, as a placer sets cells
    placed = gdstk.Cell(f"{NAME}_placed")
    placed.add(gdstk.Reference(drawing.cell, (0, 0)))
    placed.add(gdstk.Reference(drawing.cell, (width, 0)))
    placed.add(gdstk.Reference(drawing.cell, (3 * width, 0), rotation=math.pi, x_reflection=True))
    placed.add(gdstk.Reference(drawing.cell, (3 * width, 0)))
    placed.add(gdstk.Reference(drawing.cell, (0, 2 * height), x_reflection=True))
    library = gdstk.Library("ovtl", unit=1e-6, precision=1e-9)
    library.add(drawing.cell, placed)
    path = tmp_path_factory.mktemp("capacitors") / f"{NAME}.gds"
    library.write_gds(path)
    return path


def region(gds, layer, name=NAME):
    target = db.Layout()
    target.read(str(gds))
    return db.Region(target.cell(name).begin_shapes_rec(target.layer(*LAYERS[layer]))).merged()


def test_maj3_has_twelve_squares_of_the_rule_side(gds, maj3, table):
    side = table.design["mim_side"]
    squares = list(region(gds, "MIM").each())
    assert len(squares) == 12
    assert all(square.is_box() and square.bbox().width() == square.bbox().height() == side for square in squares)

    _, result = maj3
    plates = [(top, bottom) for top, bottom, _ in result.devices]
    assert sorted(plates) == sorted([("PHI", "PA")] * 2 + [("PHI", "PB")] * 2 + [("PHI", "PC")] * 2
                                    + [("TH", "PT")] * 3 + [("TH", "VSS")] * 3)


def test_islands_keep_their_space(gds, table):
    metal5 = region(gds, "Metal5")
    assert metal5.count() == 7
    assert metal5.space_check(table.design["island_space"]).is_empty()
    assert region(gds, "Metal5", f"{NAME}_placed").space_check(table.design["island_space"]).is_empty()


def test_layers_keep_clear_of_the_cell_edges(gds, maj3, table):
    drawing, _ = maj3
    design = table.design
    cell = db.Box(0, 0, drawing.width, design["row_height"])
    for layer, keepout in (("Metal5", "metal5_keepout"), ("MIM", "mim_keepout"), ("TopMetal1", "topmetal1_keepout")):
        assert region(gds, layer).bbox().inside(cell.enlarged(-design[keepout], -design[keepout])), layer

    band = design["rail_width"] // 2 + table.kit["metal2_space"]
    rails = db.Region([db.Box(0, -band, drawing.width, band), db.Box(0, cell.top - band, drawing.width, cell.top + band)])
    for layer in ("Metal2", "Metal3", "Metal4"):
        assert (region(gds, layer) & rails).is_empty(), layer


def test_width_is_the_smallest(table):
    sites = capacitors.sites(MAJ3, table)
    assert sites == 52
    with pytest.raises(ValueError, match="arrays need"):
        build(table, sites - 1)


def test_plates_reach_the_landings_of_their_nets(gds, maj3):
    target = db.Layout()
    target.read(str(gds))
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(target, target.cell(NAME), []))
    layers = {name: netlist.make_polygon_layer(target.layer(*LAYERS[name]), name) for name in METALS + VIAS}
    layers["MIM"] = netlist.make_polygon_layer(target.layer(*LAYERS["MIM"]), "MIM")
    layers["Vmim"] = netlist.make_polygon_layer(target.layer(*LAYERS["Vmim"]), "Vmim")
    for layer in layers.values():
        netlist.connect(layer)
    chain = [item for pair in zip(METALS, VIAS) for item in pair] + ["TopMetal1"]
    for lower, upper in zip(chain, chain[1:]):
        netlist.connect(layers[lower], layers[upper])
    netlist.connect(layers["TopMetal1"], layers["Vmim"])
    netlist.connect(layers["Vmim"], layers["MIM"])
    netlist.extract_netlist()

    def net(layer, x, y):
        return netlist.probe_net(layers[layer], db.DPoint(x / 1000, y / 1000)).cluster_id

    _, result = maj3
    pads = {name: net("Metal4", x, y) for name, x, y in result.pads}
    assert len(pads) == len(result.pads)
    assert len(set(pads.values())) == len(pads)
    for top, bottom, (x0, y0, x1, y1) in result.devices:
        assert net("MIM", (x0 + x1) // 2, (y0 + y1) // 2) == pads[top]
        assert net("Metal5", (x0 + x1) // 2, (y0 + y1) // 2) == pads[bottom]


def overridden(table, case):
    case = rules.load(CASES / case)
    return dataclasses.replace(
        table,
        kit=MappingProxyType({**table.kit, **case.kit}),
        design=MappingProxyType({**table.design, **case.design}),
        rules=MappingProxyType({**table.rules, **case.rules}),
        bound=MappingProxyType({**table.bound, **case.bound}),
    )


@pytest.mark.parametrize(
    "case, message",
    [
        ("mim_side_below_width.toml", "MIM square of 1135 nm is narrower than MIM.a (1140 nm)"),
        ("mim_side_below_area.toml", "MIM square of 1140 nm is smaller than MIM.f (1.3 um2)"),
        ("island_space_below_wide_space.toml", "island space of 235 nm is below M5.e (240 nm)"),
    ],
)
def test_table_below_the_kit_fails(table, case, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        capacitors.sites(MAJ3, overridden(table, case))


def test_unlike_arrays_fail(table):
    arrays = (MAJ3[0], capacitors.Array("TH", (capacitors.Island("PT", 3), capacitors.Island("VSS", 2))))
    with pytest.raises(ValueError, match="arrays of 5, 6 squares are not alike"):
        capacitors.sites(arrays, table)

