import itertools

import pytest

from ovtl import rules
from ovtl.study import static_cg
from ovtl.study.static_cg import Stage

RATIO = 1.6


@pytest.fixture(scope="module")
def table():
    return rules.load()


def vectors():
    for bits in itertools.product((0, 1), repeat=len(static_cg.INPUTS)):
        yield dict(zip(static_cg.INPUTS, bits))


def pulled(devices, vector):
    """Rails that reach the output through conducting devices, by a switch-level walk."""
    levels = dict(vector)
    reached = {}
    for rail, model, on in (("VDD", "sg13_hv_pmos", 0), ("VSS", "sg13_hv_nmos", 1)):
        found, grown = {rail}, True
        while grown:
            grown = False
            for device in devices:
                if device.model != model or levels.get(device.gate) != on:
                    continue
                ends = {device.drain, device.source}
                if ends & found and not ends <= found:
                    found |= ends
                    grown = True
        reached[rail] = found
    return reached


def test_network_computes_the_carry_generate():
    # G = g3 + p3 g2 + p3 p2 g1 + p3 p2 p1 g0, written out term by term
    for vector in vectors():
        g = [vector[f"G{index}"] for index in range(4)]
        p = [0] + [vector[f"P{index}"] for index in range(1, 4)]
        wanted = int(g[3] or p[3] and g[2] or p[3] and p[2] and g[1] or p[3] and p[2] and p[1] and g[0])
        assert static_cg.carry(vector) == wanted
        assert static_cg.evaluate(static_cg.NETWORK, vector) == wanted


def test_transistors_pull_each_node_to_one_rail(table):
    # the devices of the schematic, walked switch by switch for every vector, give the function at every node
    gates, _, _ = static_cg.design("static_cg_w8", table=table)
    devices = static_cg.transistors(static_cg.NETWORK, gates)
    for vector in vectors():
        levels = dict(vector)
        for stage in static_cg.NETWORK:
            reached = pulled(devices, levels)
            high, low = stage.output in reached["VDD"], stage.output in reached["VSS"]
            assert high != low, f"{stage.output} for {vector}"
            levels[stage.output] = int(high)
        assert levels[static_cg.OUTPUT] == static_cg.carry(vector)


def test_logical_efforts_by_hand():
    # AOI21 series input (2 + 2 r) / (1 + r) = 2, its parallel input (1 + 2 r) / (1 + r), NAND2 (2 + r) / (1 + r)
    aoi, nand, oai = static_cg.NETWORK[0], static_cg.NETWORK[2], static_cg.NETWORK[3]
    assert static_cg.effort(aoi, 0, RATIO) == pytest.approx(2.0)
    assert static_cg.effort(aoi, 2, RATIO) == pytest.approx(4.2 / 2.6)
    assert static_cg.effort(nand, 1, RATIO) == pytest.approx(3.6 / 2.6)
    assert static_cg.effort(oai, 0, RATIO) == pytest.approx(2.0)
    assert static_cg.effort(oai, 2, RATIO) == pytest.approx(3.6 / 2.6)


def test_sizing_by_hand():
    # G0 path: AOI21 series input then OAI21 input a, G = 4, H = 10, f = sqrt(40) = 6.325;
    # OAI21 input a = 2 x 39.9 / 6.325 = 12.62 fF over 1.84 fF/um and 5.2 units = 1.319 um;
    # X0 = 3.99 / 1.84 / 5.2, and X1 with X2 share P3 of 5.2 + 3.6 units
    scales, stage_effort = static_cg.size(static_cg.NETWORK, 3.99, 39.9, 1.84, RATIO, "G0")
    assert stage_effort == pytest.approx(40 ** 0.5)
    assert scales["Y"] == pytest.approx(2 * 39.9 / 40 ** 0.5 / 1.84 / 5.2)
    assert scales["X0"] == pytest.approx(3.99 / 1.84 / 5.2)
    assert scales["X1"] == scales["X2"] == pytest.approx(3.99 / 1.84 / 8.8)


def test_no_input_presents_more_than_its_target():
    scales = static_cg.input_scales(static_cg.NETWORK, 3.99, 1.84, RATIO)
    presented = dict.fromkeys(static_cg.INPUTS, 0.0)
    for stage in static_cg.first_level(static_cg.NETWORK):
        for index, net in enumerate(stage.inputs):
            presented[net] += scales[stage.output] * static_cg.units(stage, index, RATIO) * 1.84
    assert max(presented.values()) == pytest.approx(3.99)
    assert presented["P3"] == pytest.approx(3.99)
    assert presented["G0"] == pytest.approx(3.99)
    assert presented["G3"] < presented["G2"] < 3.99


def test_groups_join_gates_in_either_order():
    first = Stage("A", "nand2", ("X", "Y"))
    second = Stage("B", "nand2", ("Y", "Z"))
    alone = Stage("C", "nand2", ("U", "V"))
    for order in ([first, second, alone], [alone, second, first]):
        found = static_cg.groups(order)
        assert sorted(sorted(stage.output for stage in group) for group in found) == [["A", "B"], ["C"]]


@pytest.mark.parametrize("scale, count", [(0.5, 1), (0.505, 2)])
def test_fingers_at_the_band_edge(table, scale, count):
    # the nMOS band holds 1000 nm, so the AOI21 series devices of 2 units fit one finger up to a scale of 0.5 um
    network = (Stage("Y", "aoi21", ("G0", "P1", "G1")),)
    gates = static_cg.fingers(network, {"Y": scale}, RATIO, table, 0.3)
    assert gates.fingers["Y"] == count
    assert max(gates.nmos["Y"]) * count >= scale * 2000


@pytest.mark.parametrize("scale, narrowest", [(0.3, 300), (0.29, 300), (0.32, 320)])
def test_least_width(table, scale, narrowest):
    # the AOI21 parallel nMOS has one unit: at 0.29 um it is raised to the least width of 0.30 um
    network = (Stage("Y", "aoi21", ("G0", "P1", "G1")),)
    gates = static_cg.fingers(network, {"Y": scale}, RATIO, table, 0.3)
    assert gates.nmos["Y"][2] == narrowest


def test_blocks_share_the_columns_of_both_bands(table):
    gates, _, _ = static_cg.design("static_cg_w8", table=table)
    for block, stage in zip(static_cg.blocks(static_cg.NETWORK, gates), static_cg.NETWORK):
        count = gates.fingers[stage.output]
        assert len(block.nmos.gates) == len(block.pmos.gates) == count * len(stage.inputs)
        assert [gate.net for gate in block.nmos.gates] == [gate.net for gate in block.pmos.gates]


def test_cdl_sizes_follow_the_fingers(table):
    text = static_cg.cdl("static_cg_w1", table=table)
    assert ".SUBCKT static_cg_w1 G0 P1 G1 P2 G2 P3 G3 Y VDD VSS\n" in text
    assert sum(line.startswith("M") for line in text.splitlines()) == 2 * (3 + 3 + 2 + 3)
    assert "MNY_X0 Y_N X0 VSS VSS sg13_hv_nmos m=1 w=1.7u l=0.45u ng=2" in text


@pytest.mark.parametrize("values", [
    dict(input_ff=0.0), dict(input_ff=float("nan")), dict(load_ff=-1.0), dict(gate_ff=0.0), dict(ratio=0.0),
])
def test_size_refuses_a_value_that_is_not_positive(values):
    arguments = dict(input_ff=3.99, load_ff=39.9, gate_ff=1.84, ratio=RATIO) | values
    with pytest.raises(ValueError, match="not a positive number"):
        static_cg.size(static_cg.NETWORK, arguments["input_ff"], arguments["load_ff"], arguments["gate_ff"],
                       arguments["ratio"], "G0")


def test_path_from_a_net_that_drives_nothing_fails():
    with pytest.raises(ValueError, match="drives no gate"):
        static_cg.path(static_cg.NETWORK[:3], "G0")


GOOD = """\
unit_input_ff = 3.99
load_inputs = 10
gate_ff_per_um = 1.84
sized_input = "G0"
least_width = 0.30

[cells.one]
input_ff = 3.99

[cells.eight]
input_ff = 9.69
wiring_ff = 2.75
"""


def test_load_takes_the_wiring_off(tmp_path):
    path = tmp_path / "study.toml"
    path.write_text(GOOD)
    parameters = static_cg.load(path)
    assert parameters.cells == {"one": pytest.approx(3.99), "eight": pytest.approx(9.69 - 2.75)}
    assert parameters.ratio == pytest.approx(1.6)


@pytest.mark.parametrize("old, new, message", [
    ("gate_ff_per_um = 1.84", "gate_ff_per_um = 0", "'gate_ff_per_um' = 0 is not a positive number"),
    ("gate_ff_per_um = 1.84", "gate_ff_per_um = \"1.84\"", "is not a positive number"),
    ("least_width = 0.30\n", "", "'least_width' = None"),
    ('sized_input = "G0"', 'sized_input = "G4"', "'sized_input' = 'G4' is not one of"),
    ("wiring_ff = 2.75", "wiring_ff = 9.69", "the wiring takes all"),
    ("[cells.one]\ninput_ff = 3.99", "[cells.one]\ninput_ff = true", "cells.one: 'input_ff' = True"),
    ("[cells.one]\ninput_ff = 3.99\n\n[cells.eight]\ninput_ff = 9.69\nwiring_ff = 2.75\n", "", "no \\[cells\\] table"),
    ("[cells.one]\ninput_ff = 3.99\n", "[cells]\none = 3.99\n", "cells.one is not a table"),
    ("unit_input_ff = 3.99", "unit_input_ff = = 3.99", "Invalid|invalid|Expected|expected"),
])
def test_load_refuses_a_garbled_file(tmp_path, old, new, message):
    path = tmp_path / "study.toml"
    assert old in GOOD
    path.write_text(GOOD.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        static_cg.load(path)


def test_load_of_a_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="No such file"):
        static_cg.load(tmp_path / "absent.toml")


def test_design_of_an_unknown_cell_fails(table):
    with pytest.raises(ValueError, match="no entry"):
        static_cg.design("static_cg_w2", table=table)
