import pytest

from ovtl import cells, circuit, crtl, layout, rules
from ovtl.row import Terminal, Wiring, route_all

CELL = "ovtl_crtl_maj3"


@pytest.fixture(scope="module")
def table():
    return rules.load()


def changed(**values):
    parameters = cells.load(CELL)
    parameters["widths"] = dict(parameters["widths"])
    for key, value in values.items():
        if key in parameters["widths"]:
            parameters["widths"][key] = value
        else:
            parameters[key] = value
    return parameters


def test_schematic_counts_by_hand(table):
    # three inputs and one bias unit of two squares each, five squares on the threshold plate and
    # three on VSS. Each NAND finger is a stack of 4 devices: the three input drivers and the bias driver take
    # one and an inverter of 2, the threshold driver three and an inverter of 2. Each input's sampler takes 6,
    # and the two inverters that drive the pass gates 4, the enable chain 8, the resets 2, the sense amplifier 12
    # and the latch 12, after the enable chain's three inverters and NOR of 10.
    text = circuit.cdl(CELL, table)
    squares = [line for line in text.splitlines() if "cap_cmim" in line]
    assert len(squares) == 16
    assert sum(" TH PT " in line for line in squares) == 5
    assert sum(" TH VSS " in line for line in squares) == 3
    assert sum(" PHI PU " in line for line in squares) == 2
    drivers = 4 * (4 + 2) + 3 * 4 + 2
    assert sum(line.startswith("M") for line in text.splitlines()) == drivers + 3 * 6 + 4 + 10 + 2 + 12 + 12


@pytest.mark.parametrize("values, message", [
    ({"pair_fingers": 3}, "even number of fingers"),
    ({"tail_fingers": 1}, "even number of fingers"),
    ({"pair": 2.1, "pair_fingers": 2}, "does not fit the row"),
    ({"sense_stages": 3}, "invert the sense enable"),
    ({"threshold": 4}, "above the weight sum"),
    ({"bias_units": -1}, "not a whole number"),
    ({"bias_plate": ""}, "need a 'bias_plate'"),
    ({"unit_capacitor": 1.502}, "off the 5 nm grid"),
])
def test_a_cell_past_a_limit_fails(table, values, message):
    with pytest.raises(ValueError, match=message):
        layout.crtl_width(changed(**values), table)


def test_the_largest_pair_that_fits_draws(table):
    assert layout.crtl_width(changed(pair=2.0, pair_fingers=2), table) > 0


def test_a_square_too_large_for_two_rows_fails(table):
    with pytest.raises(ValueError, match="do not fit a row"):
        layout.crtl_width(changed(unit_capacitor=1.505), table)


def test_the_threshold_sits_half_a_level_below(table):
    # T = 2 with one bias unit: 2 + 1 - 1/2 = 2.5 units, five squares, on the threshold plate
    driven, grounded = crtl.threshold_units(cells.load(CELL))
    assert (driven, grounded) == (5, 3)


def test_a_split_gate_leaves_its_column_one_way(table):
    wiring = Wiring(table)
    wiring.route("N", [Terminal("N", 1000, 1850, direction=-1), Terminal("N", 3000, 1850)])
    (layer, y), = [route.track for route in wiring.routes]
    assert y <= 1850


def test_a_quiet_net_keeps_switching_nets_off_its_neighbours(table):
    terminals = [Terminal("PHI", 1000, 2100), Terminal("PHI", 5000, 2100),
                 Terminal("SE", 1000 + 830, 2100), Terminal("SE", 5000 + 830, 2100)]
    wiring = route_all(table, terminals, quiet=["PHI"])
    tracks = {route.net: route.track for route in wiring.routes}
    assert tracks["PHI"][0] != tracks["SE"][0] or abs(tracks["PHI"][1] - tracks["SE"][1]) > table.design["track_pitch"]


def test_a_net_that_finds_no_track_fails(table):
    wiring = Wiring(table)
    for layer, y in wiring.tracks:
        wiring.runs[layer][y].append(("OTHER", 0, 100000))
    with pytest.raises(ValueError, match="finds no free track"):
        wiring.route("N", [Terminal("N", 1000, 2100), Terminal("N", 3000, 2100)])


def test_antenna_gate_area_of_e_by_hand(tmp_path, table):
    # E reaches the two fingers of the E inverter and the one of the SAMPLE inverter (1.0 by 0.45 and 1.6 by 0.40 um)
    # and the NAND fingers of the three input drivers, the three of the threshold driver and the one of the bias
    # driver (1.0 by 0.45 and 1.0 by 0.40 um each) through the wiring over the cell. A reaches its sampler's input
    # inverter alone, 0.5 by 0.45 and 0.8 by 0.40 um.
    from ovtl import lef
    layout.write(CELL, tmp_path, table)
    abstract = lef.Abstract(tmp_path / f"{CELL}.gds", CELL)
    assert abstract.gate_area("E") == pytest.approx(3 * 1.09e6 + 7 * 0.85e6)
    assert abstract.gate_area("A") == pytest.approx(0.545e6)


def cg4(**values):
    parameters = cells.load("ovtl_crtl_cg4")
    parameters.update(values)
    return parameters


def test_nand_fingers_follow_the_driver_fanout():
    # MAJ3 has no fanout: one finger for an input, one a driver finger where the data is tied high
    assert [crtl.gate_fingers(cells.load(CELL), 3, tied) for tied in (False, True)] == [1, 3]
    parameters = cg4()
    assert parameters["driver_fanout"] == 2
    assert [crtl.gate_fingers(parameters, fingers, False) for fingers in (1, 2, 3, 8, 16)] == [1, 1, 2, 4, 8]
    with pytest.raises(ValueError, match="driver_fanout"):
        crtl.gate_fingers(cg4(driver_fanout=0), 8, False)


@pytest.mark.parametrize("fingers, nmos, pmos", [
    (1, ["X1", "S1", "S2", "X2"], ["VDD", "S1", "S2", "VDD"]),
    (2, ["X1", "S1", "X1", "X2", "S2", "X2"], ["S1", "VDD", "S1", "S2", "VDD", "S2"]),
])
def test_the_cross_coupled_pair_mirrors_about_the_equaliser(fingers, nmos, pmos):
    block = layout.cross_block(changed(cross_fingers=fingers))
    assert block.nmos.nets == nmos and block.pmos.nets == pmos
    gates = [gate.net if gate else None for gate in block.nmos.gates]
    assert gates == ["S2"] * fingers + [None] + ["S1"] * fingers
    assert [gate.net for gate in block.pmos.gates] == ["S2"] * fingers + ["SE"] + ["S1"] * fingers


PAIRS = ("S1", "S2", "X1", "X2", "PHI", "TH")
ENABLES = ("E", "EB", "ED1", "ED2", "SE", "SE_X", "SAMPLE", "SAMPLEB")


def covered(runs, left, right):
    """True where the runs, as (left, right), cover left to right without a gap."""
    reach = left
    for start, end in sorted(runs):
        if start > reach:
            break
        reach = max(reach, end)
    return reach >= right


@pytest.mark.parametrize("cell", ["ovtl_crtl_maj3", "ovtl_crtl_cg4"])
def test_each_pair_runs_beside_a_supply_and_clear_of_the_enables(table, cell):
    parameters = cells.load(cell)
    drawing = layout.Drawing(cell, layout.cell_width(parameters, table), table)
    wiring = layout.draw_crtl(drawing, parameters)
    pitch = table.design["track_pitch"]
    runs = [(route.net, *route.track, route.left, route.right) for route in wiring.routes]
    for net, layer, y, left, right in runs:
        if net not in PAIRS:
            continue
        supplies = {side: [(start, end) for other, other_layer, other_y, start, end in runs
                           if other.split()[0] in ("VDD", "VSS") and other_layer == layer and other_y == y + side * pitch]
                    for side in (-1, 1)}
        assert any(covered(found, left, right) for found in supplies.values()), f"{net} on {layer} at {y} nm"
        for other, other_layer, other_y, start, end in runs:
            near = abs(other_y - y) <= pitch and (other_layer, other_y) != (layer, y)
            if other in ENABLES and near and start < right and left < end:
                raise AssertionError(f"{other} on {other_layer} at {other_y} nm runs beside {net} on {layer} at {y} nm")


def test_a_shield_spans_the_nets_it_lies_beside(table):
    terminals = [Terminal("N", 1000, 2100), Terminal("N", 9000, 2100), Terminal("VSS shield 0", 5000, 800)]
    wiring = route_all(table, terminals, planned={"N": ("Metal3", 2310), "VSS shield 0": ("Metal3", 1890)},
                       spans={"VSS shield 0": Wiring(table).segment([1000, 9000])})
    runs = {route.net: (route.left, route.right) for route in wiring.routes}
    assert runs["VSS shield 0"] == runs["N"]


@pytest.mark.parametrize("entry, message", [
    ({"net": "VDD", "track": ["Metal3", 1]}, "needs net, track and beside"),
    ({"net": "E", "track": ["Metal3", 1], "beside": ["S1"]}, "on no supply"),
    ({"net": "VSS", "track": ["Metal3", 1], "beside": []}, "names no nets"),
    ({"net": "VSS", "track": ["Metal5", 1], "beside": ["S1"]}, "is not"),
])
def test_a_garbled_shield_fails(table, entry, message):
    with pytest.raises(ValueError, match=message):
        layout.shields(cg4(shields=[entry]), table)


@pytest.mark.parametrize("place", [["Metal2", 1], ["Metal3", -1], ["Metal3", 1.5], ["Metal3"], "Metal3 1"])
def test_a_garbled_track_plan_fails(table, place):
    with pytest.raises(ValueError, match="is not"):
        layout.planned_tracks(cg4(tracks={"X1": place}), table)


def test_a_planned_net_goes_first_on_its_track(table):
    terminals = [Terminal("N", 1000, 2100), Terminal("N", 5000, 2100)]
    wiring = route_all(table, terminals, planned={"N": ("Metal4", 4410)})
    assert [route.track for route in wiring.routes] == [("Metal4", 4410)]


@pytest.mark.parametrize("planned, message", [
    ({"N": ("Metal3", 4411)}, "which is no track"),
    ({"M": ("Metal3", 630)}, "have no terminals"),
])
def test_a_plan_off_the_tracks_or_the_nets_fails(table, planned, message):
    terminals = [Terminal("N", 1000, 2100), Terminal("N", 5000, 2100)]
    with pytest.raises(ValueError, match=message):
        route_all(table, terminals, planned=planned)


def test_a_planned_track_that_is_taken_fails(table):
    terminals = [Terminal("N", 1000, 2100), Terminal("N", 5000, 2100),
                 Terminal("M", 2000, 2100), Terminal("M", 6000, 2100)]
    with pytest.raises(ValueError, match="does not fit its planned track"):
        route_all(table, terminals, planned={"N": ("Metal3", 2310), "M": ("Metal3", 2310)})


def test_close_landings_of_a_metal4_track_merge(table):
    # stubs 600 nm apart leave Metal3 landings closer than Metal3's space, drawn as one piece; stubs
    # 3 um apart keep two
    drawing = layout.Drawing("probe", 20000, table)
    wiring = Wiring(table)
    wiring.place("N", ("Metal4", 4410), [Terminal("N", x, 2100) for x in (1000, 1600, 4600)])
    wiring.draw(drawing)
    pieces = [polygon for polygon in drawing.cell.polygons if (polygon.layer, polygon.datatype) == layout.LAYERS["Metal3"]]
    assert len(pieces) == 2


@pytest.mark.parametrize("fingers", [2, 4])
def test_the_sense_enable_nor_mirrors_its_fingers_about_the_output(fingers):
    block = layout.nor_block("SE", "EB", "ED2", 2000, 5200, fingers)
    assert [gate.net for gate in block.nmos.gates] == ["EB", "ED2", "ED2", "EB"] * (fingers // 2)
    assert block.nmos.nets == ["SE", "VSS"] * fingers + ["SE"]
    assert block.pmos.nets == ["VDD", "SE_X", "SE", "SE_X"] * (fingers // 2) + ["VDD"]
    assert {gate.width for gate in block.pmos.gates} == {5200 // fingers}


def test_the_sense_enable_nor_has_the_late_pmos_next_to_its_output():
    devices = {device.name: device for device in crtl.transistors(cells.load("ovtl_crtl_cg4"))}
    late, early = devices["MPSEA"], devices["MPSEB"]
    assert (late.drain, late.gate, late.source) == ("SE", "ED2", "SE_X")
    assert (early.drain, early.gate, early.source) == ("SE_X", "EB", "VDD")
    assert late.fingers == 4 and late.width == 5200


def test_an_odd_nor_finger_count_fails():
    with pytest.raises(ValueError, match="even number of fingers"):
        crtl.transistors(cg4(sense_fingers=3))


def test_two_sense_stages_take_an_inverter_for_the_sense_enable(table):
    # CG4's NOR of 2.0 um n and 5.2 um p in four fingers becomes an inverter of four fingers of 0.5 and 0.65 um
    devices = {device.name: device for device in crtl.transistors(cg4(sense_stages=2))}
    assert "MPSEA" not in devices
    assert (devices["MNSE"].width, devices["MPSE"].width, devices["MNSE"].fingers) == (2000, 2600, 4)
    assert layout.crtl_width(cg4(sense_stages=2), table) > 0


def test_the_inner_nodes_are_precharged_on_the_sense_enable():
    devices = {device.name: device for device in crtl.transistors(cells.load(CELL))}
    for node in ("X1", "X2"):
        device = devices[f"MPP{node}"]
        assert (device.drain, device.gate, device.source, device.model) == (node, "SE", "VDD", crtl.PMOS)


def test_a_shield_takes_a_strap_whose_other_band_needs_no_stub(table):
    parameters = cells.load(CELL)
    drawing = layout.Drawing(CELL, layout.cell_width(parameters, table), table)
    row = layout.Row(drawing, layout.crtl_blocks(parameters, table))
    terminal = row.rail_terminal("VSS", 0)
    column, = [column for column in row.columns if column.x == terminal.x and column.kind == "contact"]
    assert column.nmos == "VSS" and column.pmos in (None, "VDD", "VSS")


def test_a_shield_beside_a_net_without_terminals_fails(table):
    parameters = cg4(shields=[{"net": "VSS", "track": ["Metal3", 0], "beside": ["NOWHERE"]}])
    drawing = layout.Drawing("ovtl_crtl_cg4", layout.cell_width(parameters, table), table)
    with pytest.raises(ValueError, match="beside NOWHERE, which has no terminals"):
        layout.draw_crtl(drawing, parameters)


@pytest.mark.parametrize("cell", ["ovtl_crtl_maj3", "ovtl_crtl_cg4"])
def test_the_plates_run_clear_of_the_sampler(table, cell):
    # SAMPLE and SAMPLEB switch as E rises, and a kick on a plate would delay its settling
    parameters = cells.load(cell)
    drawing = layout.Drawing(cell, layout.cell_width(parameters, table), table)
    wiring = layout.draw_crtl(drawing, parameters)
    pitch = table.design["track_pitch"]
    plates = set(parameters["plates"].values())
    runs = [(route.net, *route.track, route.left, route.right) for route in wiring.routes]
    sampler = [run for run in runs if run[0] in ("SAMPLE", "SAMPLEB")]
    assert {run[0] for run in sampler} == {"SAMPLE", "SAMPLEB"}
    for net, layer, y, left, right in runs:
        if net not in plates:
            continue
        for other, other_layer, other_y, start, end in sampler:
            near = abs(other_y - y) <= pitch and (other_layer, other_y) != (layer, y)
            assert not (near and start < right and left < end), f"{other} runs beside {net}"


def test_samplers_by_hand():
    # widths per NAND finger in one finger for each two: A0 of CG4 has one NAND finger, A2 two and A3 four
    devices = {device.name: device for device in crtl.transistors(cells.load("ovtl_crtl_cg4"))}
    for pin, nmos, fingers in (("A0", 500, 1), ("A2", 1000, 1), ("A3", 2000, 2)):
        inverted, held, data = (f"P{pin}_{suffix}" for suffix in "ISD")
        expected = {f"MNIN{pin}": (inverted, pin, "VSS"), f"MNPASS{pin}": (inverted, "SAMPLE", held),
                    f"MPPASS{pin}": (inverted, "SAMPLEB", held), f"MNBUF{pin}": (data, held, "VSS")}
        for name, terminals in expected.items():
            device = devices[name]
            assert (device.drain, device.gate, device.source) == terminals
            assert (device.width, device.fingers) == (nmos, fingers)
        assert devices[f"MPIN{pin}"].width == nmos * 8 // 5
    assert devices["MNGA30B"].gate == "PA3_D" and devices["MNGA33A"].drain == "PA3_N"
    assert (devices["MNSAMPLE"].gate, devices["MNSAMPLEB"].gate) == ("E", "SAMPLE")
