import argparse
import datetime
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import gdstk

from ovtl import cells, circuit, crtl, rules
from ovtl.layout import Drawing, draw_row, snap
from ovtl.row import Band, Block, Gate, Row, route_all

PARAMETERS = Path(__file__).with_name("static_cg.toml")
INPUTS = ("G0", "P1", "G1", "P2", "G2", "P3", "G3")
OUTPUT = "Y"
PORTS = (*INPUTS, OUTPUT, "VDD", "VSS")
WIDTH_GRID_NM = 10


@dataclass(frozen=True)
class Topology:
    """A series-parallel gate: nMOS and pMOS width units of each input, against 1 and 1 in the unit inverter, and
    the diffusion chains of one finger of every input, in input order, with Y for the output, N and P for the inner
    nodes of the nMOS and pMOS networks."""
    nmos: tuple
    pmos: tuple
    nmos_chain: tuple
    pmos_chain: tuple


TOPOLOGIES = {
    # Y = !(a b + c)
    "aoi21": Topology((2, 2, 1), (2, 2, 2), ("Y", "N", "VSS", "Y"), ("P", "VDD", "P", "Y")),
    # Y = !(a b)
    "nand2": Topology((2, 2), (1, 1), ("Y", "N", "VSS"), ("Y", "VDD", "Y")),
    # Y = !((a + b) c)
    "oai21": Topology((2, 2, 2), (2, 2, 1), ("N", "VSS", "N", "Y"), ("Y", "P", "VDD", "Y")),
}


@dataclass(frozen=True)
class Stage:
    output: str
    kind: str
    inputs: tuple


# two AOI21 and a NAND2, then an OAI21: Y = !((X0 + X2) X1)
NETWORK = (
    Stage("X0", "aoi21", ("G0", "P1", "G1")),
    Stage("X1", "aoi21", ("G2", "P3", "G3")),
    Stage("X2", "nand2", ("P2", "P3")),
    Stage(OUTPUT, "oai21", ("X0", "X2", "X1")),
)


LOGIC = {
    "aoi21": lambda a, b, c: not (a and b or c),
    "nand2": lambda a, b: not (a and b),
    "oai21": lambda a, b, c: not ((a or b) and c),
}


def carry(vector):
    """The carry-generate function of a vector of 0 and 1 by input name."""
    g, p = [vector[f"G{index}"] for index in range(4)], [None] + [vector[f"P{index}"] for index in range(1, 4)]
    return int(bool(g[3] or p[3] and (g[2] or p[2] and (g[1] or p[1] and g[0]))))


def evaluate(network, vector):
    """The output of a network of gates for a vector of 0 and 1 by input name."""
    levels = dict(vector)
    for stage in network:
        levels[stage.output] = int(LOGIC[stage.kind](*(levels[net] for net in stage.inputs)))
    return levels[OUTPUT]


@dataclass(frozen=True)
class Parameters:
    unit_input_ff: float
    load_inputs: float
    gate_ff_per_um: float
    sized_input: str
    least_width: float
    ratio: float
    cells: dict  # name to the gate capacitance of its inputs in fF, the wiring taken off


def positive(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int | float) or not (math.isfinite(value) and value > 0):
        raise ValueError(f"{where}: '{key}' = {value!r} is not a positive number")
    return float(value)


def load(path=PARAMETERS):
    """The study's parameters, with the pMOS to nMOS width ratio of INVX1 as the unit inverter's."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    sized = data.get("sized_input")
    if sized not in INPUTS:
        raise ValueError(f"{path}: 'sized_input' = {sized!r} is not one of {', '.join(INPUTS)}")
    table = data.get("cells")
    if not isinstance(table, dict) or not table:
        raise ValueError(f"{path}: no [cells] table")
    targets = {}
    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise ValueError(f"{path}: cells.{name} is not a table")
        where = f"{path}: cells.{name}"
        wiring = positive(entry, "wiring_ff", where) if "wiring_ff" in entry else 0.0
        targets[name] = positive(entry, "input_ff", where) - wiring
        if targets[name] <= 0:
            raise ValueError(f"{where}: the wiring takes all of the input capacitance")
    inverter = cells.load("ovtl_invx1")
    ratio = cells.number(inverter, "pmos_width") / cells.number(inverter, "nmos_width")
    return Parameters(positive(data, "unit_input_ff", path), positive(data, "load_inputs", path),
                      positive(data, "gate_ff_per_um", path), sized, positive(data, "least_width", path), ratio, targets)


def units(stage, index, ratio):
    """Input capacitance of one input of a gate in units of the nMOS unit width, pMOS counted at the ratio."""
    topology = TOPOLOGIES[stage.kind]
    return topology.nmos[index] + ratio * topology.pmos[index]


def effort(stage, index, ratio):
    """Logical effort of one input: its capacitance over that of the unit inverter of equal drive."""
    return units(stage, index, ratio) / (1 + ratio)


def first_level(network):
    return [stage for stage in network if all(net in INPUTS for net in stage.inputs)]


def groups(stages):
    """The gates that share an input, which get one scale, as lists of stages."""
    found = []
    for stage in stages:
        joined = [group for group in found if any(set(stage.inputs) & set(other.inputs) for other in group)]
        merged = [stage] + [other for group in joined for other in group]
        found = [group for group in found if group not in joined] + [merged]
    return found


def input_scales(network, input_ff, gate_ff, ratio):
    """nMOS unit width in um of each first-level gate, the largest at which no input presents more than input_ff.

    Gates that share an input share one scale, so the shared input presents input_ff."""
    scales = {}
    for group in groups(first_level(network)):
        loads = {}
        for stage in group:
            for index, net in enumerate(stage.inputs):
                loads[net] = loads.get(net, 0.0) + units(stage, index, ratio)
        scale = input_ff / gate_ff / max(loads.values())
        scales.update({stage.output: scale for stage in group})
    return scales


def path(network, start):
    """Stages and the input index on each, from an input pin to the output."""
    found, net = [], start
    while net != OUTPUT:
        driven = [(stage, stage.inputs.index(net)) for stage in network if net in stage.inputs]
        if not driven:
            raise ValueError(f"net {net} drives no gate on the way to {OUTPUT}")
        stage, index = driven[0]
        found.append((stage, index))
        net = stage.output
    return found


def size(network, input_ff, load_ff, gate_ff, ratio, sized_input):
    """nMOS unit width in um of every gate: the first level for input_ff, the later stages by logical effort along
    the path from sized_input, so that each stage of it bears the same effort into load_ff."""
    for name, value in (("input capacitance", input_ff), ("load", load_ff), ("gate capacitance", gate_ff),
                        ("width ratio", ratio)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} {value!r} is not a positive number")
    scales = input_scales(network, input_ff, gate_ff, ratio)
    stages = path(network, sized_input)
    first, index = stages[0]
    driven = scales[first.output] * units(first, index, ratio) * gate_ff
    path_effort = load_ff / driven
    for stage, index in stages:
        path_effort *= effort(stage, index, ratio)
    stage_effort = path_effort ** (1 / len(stages))

    # backwards from the load, each stage's input for the same stage effort
    load = load_ff
    for stage, index in reversed(stages[1:]):
        capacitance = effort(stage, index, ratio) * load / stage_effort
        scales[stage.output] = capacitance / gate_ff / units(stage, index, ratio)
        load = capacitance
    missing = [stage.output for stage in network if stage.output not in scales]
    if missing:
        raise ValueError(f"gates {', '.join(missing)} are on no sized path")
    return scales, stage_effort


@dataclass(frozen=True)
class Gates:
    """Finger count of each gate and the finger width in nm of each of its devices, nMOS and pMOS by input."""
    fingers: dict
    nmos: dict
    pmos: dict


def fingers(network, scales, ratio, table, least_width):
    """Fingers that fit the row's bands, the same count for every device of a gate, each at least least_width."""
    design = table.design
    rooms = {"nmos": design["nmos_top"] - design["nmos_bottom"], "pmos": design["pmos_top"] - design["pmos_bottom"]}
    least = round(least_width * 1000)
    counts, nmos, pmos = {}, {}, {}
    for stage in network:
        topology = TOPOLOGIES[stage.kind]
        totals = {"nmos": [scales[stage.output] * 1000 * unit for unit in topology.nmos],
                  "pmos": [scales[stage.output] * 1000 * ratio * unit for unit in topology.pmos]}
        count = max(math.ceil(width / rooms[band]) for band, widths in totals.items() for width in widths)
        widths = {band: [max(least, snap(round(width / count), WIDTH_GRID_NM)) for width in values]
                  for band, values in totals.items()}
        for band, values in widths.items():
            if any(value > rooms[band] for value in values):
                raise ValueError(f"gate {stage.output}: a {band} finger of {max(values)} nm does not fit the row")
        counts[stage.output] = count
        nmos[stage.output], pmos[stage.output] = widths["nmos"], widths["pmos"]
    return Gates(counts, nmos, pmos)


def nets(stage, chain):
    inner = {"Y": stage.output, "N": f"{stage.output}_N", "P": f"{stage.output}_P"}
    return [inner.get(net, net) for net in chain]


def transistors(network, gates):
    """Devices of the schematic, one per input and band, with all of its gate's fingers."""
    devices = []
    for stage in network:
        topology = TOPOLOGIES[stage.kind]
        count = gates.fingers[stage.output]
        for band, model, chain, widths in (("N", crtl.NMOS, topology.nmos_chain, gates.nmos),
                                           ("P", crtl.PMOS, topology.pmos_chain, gates.pmos)):
            chain = nets(stage, chain)
            for index, gate in enumerate(stage.inputs):
                devices.append(crtl.Transistor(f"M{band}{stage.output}_{gate}", chain[index], gate, chain[index + 1],
                                               model, widths[stage.output][index] * count, count))
    return devices


def blocks(network, gates):
    """One diffusion chain a gate, its fingers alternately in input order and reversed so that they share columns."""
    found = []
    for stage in network:
        topology = TOPOLOGIES[stage.kind]
        bands = []
        for chain, widths in ((topology.nmos_chain, gates.nmos), (topology.pmos_chain, gates.pmos)):
            chain = nets(stage, chain)
            forward = [Gate(net, width) for net, width in zip(stage.inputs, widths[stage.output])]
            chain_nets, chain_gates = list(chain), []
            for finger in range(gates.fingers[stage.output]):
                if finger % 2 == 0:
                    chain_gates += forward
                    if finger:
                        chain_nets += chain[1:]
                else:
                    chain_gates += forward[::-1]
                    chain_nets += chain[::-1][1:]
            bands.append(Band(chain_nets, chain_gates))
        found.append(Block(f"gate {stage.output}", *bands))
    return found


def design(name, parameters=None, table=None):
    """The gates of one cell, with their scales and the stage effort of the sized path."""
    parameters = parameters or load()
    table = table or rules.load()
    if name not in parameters.cells:
        raise ValueError(f"{name}: no entry in the study's [cells] table")
    load_ff = parameters.load_inputs * parameters.unit_input_ff
    scales, stage_effort = size(NETWORK, parameters.cells[name], load_ff, parameters.gate_ff_per_um,
                                parameters.ratio, parameters.sized_input)
    return fingers(NETWORK, scales, parameters.ratio, table, parameters.least_width), scales, stage_effort


def cdl(name, parameters=None, table=None):
    table = table or rules.load()
    gates, _, _ = design(name, parameters, table)
    lengths = {crtl.NMOS: table.kit["nmos_length"], crtl.PMOS: table.kit["pmos_length"]}
    pininfo = " ".join(f"{port}:{'I' if port in INPUTS else 'O' if port == OUTPUT else 'B'}" for port in PORTS)
    lines = [f"* written by python -m ovtl.study.static_cg from {PARAMETERS.name}",
             f".SUBCKT {name} {' '.join(PORTS)}", f"*.PININFO {pininfo}"]
    lines += [circuit.transistor_line(device.name, device.drain, device.gate, device.source, device.bulk, device.model,
                                      device.width, lengths[device.model], device.fingers)
              for device in transistors(NETWORK, gates)]
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def draw(name, parameters=None, table=None):
    table = table or rules.load()
    gates, _, _ = design(name, parameters, table)
    site = table.design["site_width"]
    probe = Row(Drawing(name, 0, table), blocks(NETWORK, gates))
    drawing = Drawing(name, snap(probe.right, site), table)
    draw_row(drawing)
    row = Row(drawing, blocks(NETWORK, gates))
    row.draw_devices()
    row.draw_gates()
    terminals = row.draw_metal1()
    route_all(table, terminals).draw(drawing)

    # pins on the first gate pad of each input and on the output's first strap
    for net in INPUTS:
        column = next(column for column in row.columns if column.kind == "gate" and column.nmos.net == net)
        drawing.pin(net, *row.gate_pad(column, "nmos"))
    spans = row.contact_spans("nmos")
    column = next(column for column in row.columns if column.kind == "contact" and column.nmos == OUTPUT)
    low, high = row.strap(column, "nmos", spans)
    drawing.pin(OUTPUT, column.x - row.half, low, column.x + row.half, high)
    return drawing


def write(name, folder, parameters=None, table=None):
    folder = Path(folder)
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "cdl").mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("ovtl", unit=1e-6, precision=1e-9)
    library.add(draw(name, parameters, table).cell)
    library.write_gds(folder / "gds" / f"{name}.gds", timestamp=datetime.datetime(2000, 1, 1))
    (folder / "cdl" / f"{name}.cdl").write_text(cdl(name, parameters, table))
    return folder / "gds" / f"{name}.gds", folder / "cdl" / f"{name}.cdl"


def main():
    parser = argparse.ArgumentParser(description="write the layout and CDL of the static carry-generate cells")
    parser.add_argument("--out", type=Path, default=Path("build/static"))
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args()
    parameters, table = load(), rules.load()
    for name in arguments.cells or parameters.cells:
        for path in write(name, arguments.out, parameters, table):
            print(path)


if __name__ == "__main__":
    main()
