import argparse
import itertools
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from benches import crtl as bench
from ovtl import spice
from ovtl.cells import ROOT
from ovtl.char import instance, ports
from ovtl.study import static_cg

CONFIGURATION = ROOT / "signoff" / "static_cg.toml"
SCHEMATICS = ROOT / "build" / "static" / "cdl"
EDGE_NS = bench.EDGE_NS
STEP_NS = 0.002
FINE_NS = 0.01

# The delay runs leave the step to ngspice's error control, which is about 12 times faster. On static_cg_w1 at
# tt the slowest delay moved by 0.07 ps against a step limit of 10 ps, but the input charge moved by 4%, so the
# capacitance runs keep the fine limit.
COARSE_NS = 0.1
OFF_GRID_NS = 0.0013

# time from an input edge to the next, long enough for the slowest edge at ss
PERIOD_NS = 2.0

# ngspice element letters that a netlist of the cells may hold besides transistors
ELEMENTS = "xcr"


@dataclass(frozen=True)
class Case:
    """One input that moves while the others hold a vector under which the output follows it."""
    pin: str
    sides: tuple


def cases(sized=None):
    """Every input with every side vector that makes the output follow it, the sized input first under all
    propagates high and all generates low."""
    found = []
    for bits in itertools.product((0, 1), repeat=len(static_cg.INPUTS) - 1):
        for pin in static_cg.INPUTS:
            others = [name for name in static_cg.INPUTS if name != pin]
            vector = dict(zip(others, bits))
            if static_cg.carry({**vector, pin: 1}) and not static_cg.carry({**vector, pin: 0}):
                found.append(Case(pin, tuple(sorted(vector.items()))))
    if sized:
        propagate = tuple(sorted((name, int(name.startswith("P"))) for name in static_cg.INPUTS if name != sized))
        first = Case(sized, propagate)
        if first not in found:
            raise bench.BenchError(f"the output does not follow {sized} with every propagate high")
        found.remove(first)
        found.insert(0, first)
    return found


def extracted(cell, folder=spice.EXTRACTED):
    """The netlist that signoff extract wrote for a static cell; a missing one fails with the command to make it."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise bench.BenchError(f"{path}: no extracted netlist of {cell}; run make, or "
                               f"signoff extract {CONFIGURATION.relative_to(ROOT)} {cell}")
    ports(path, cell)
    return path.resolve()


def schematic(text, cell, source="the schematic"):
    """A CDL subcircuit as ngspice reads it: transistor lines M become subcircuit calls X of the kit's devices."""
    lines, inside, found, ended = [], False, False, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif keyword == ".ends":
            ended = ended or inside
            inside = False
        elif keyword[0] == "m" and len(words) >= 6:
            line = "X" + line
        elif keyword[0] not in ELEMENTS and not keyword.startswith("+"):
            raise bench.BenchError(f"{source}:{number}: unparsed line '{line.strip()}'")
        lines.append(line)
    if not found:
        raise bench.BenchError(f"{source}: no subckt {cell}")
    if not ended:
        raise bench.BenchError(f"{source}: subckt {cell} has no .ends")
    return "\n".join(lines) + "\n"


def written_schematic(path, cell, folder):
    """The CDL at path, written into the run folder as ngspice reads it."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise bench.BenchError(f"{path}: {error.strerror or error}; run make to write the schematics") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = folder / f"{cell}_schematic.spice"
    written.write_text(schematic(text, cell, path))
    return written.resolve()


def sources(steps, vdd):
    """Source lines of the inputs for (time in ns, vector) steps in time order, each input starting at its level
    of the first step and moving on a ramp of EDGE_NS where its level changes."""
    first = steps[0][1] if steps else {}
    levels = {pin: [(0.0, first.get(pin, 0) * vdd)] for pin in static_cg.INPUTS}
    for time, vector in steps:
        for pin, bit in vector.items():
            last = levels[pin][-1][1]
            if bit * vdd != last:
                levels[pin] += [(time, last), (time + EDGE_NS, bit * vdd)]
    return [f"v{pin.lower()} {pin.lower()} 0 {bench.pwl(points)}" for pin, points in levels.items()]


def case_steps(selected):
    """Steps of each case, which sets its side inputs with its own input low, raises it one period later and drops
    it one more period later, with the times of its rising and falling edge and the end, in ns."""
    steps, edges = [], []
    for index, case in enumerate(selected):
        start = index * 3 * PERIOD_NS
        rise, fall = start + PERIOD_NS, start + 2 * PERIOD_NS
        sides = dict(case.sides)
        steps += [(start, sides | {case.pin: 0}), (rise, sides | {case.pin: 1}), (fall, sides | {case.pin: 0})]
        edges.append((rise, fall))
    return steps, edges, len(selected) * 3 * PERIOD_NS


def deck(setting, cell, netlist, steps, stop, load, measures, limit_ns):
    """One transient of the cell under the input steps, its output into load, with the measures (name to
    statement) echoed as results."""
    order = ports(netlist, cell)
    nets = {pin: pin.lower() for pin in static_cg.INPUTS} | {static_cg.OUTPUT: "y", "VDD": "vdd", "VSS": "0"}
    lines = [f"* {cell}", setting.header, f".include {netlist}", "vdd vdd 0 {vdd}", *sources(steps, setting.vdd),
             instance("x1", cell, order, nets), f"cload y 0 {load:.6g}"]
    lines += [spice.control(f"tran {STEP_NS}n {stop + OFF_GRID_NS:.6g}n 0 {limit_ns:g}n", measures), ".end"]
    return "\n".join(lines) + "\n"


def timed(setting, netlist, cell, selected, load, label):
    """Delays in s of the output from each case's input edges into load, as dN_rise and dN_fall, in one run."""
    middle = setting.vdd / 2
    steps, edges, stop = case_steps(selected)
    measures = {}
    for index, (case, (rise, fall)) in enumerate(zip(selected, edges)):
        net = case.pin.lower()
        for edge, at in (("rise", rise), ("fall", fall)):
            measures[f"d{index}_{edge}"] = (f"tran {{name}} trig v({net}) val={middle:g} {edge}=1 td={at:.6g}n "
                                            f"targ v(y) val={middle:g} {edge}=1 td={at:.6g}n")
    text = deck(setting, cell, netlist, steps, stop, load, measures, COARSE_NS)
    return spice.run(setting.folder / label, text, list(measures), name="delays")


def capacitance(setting, netlist, cell, case, load, label):
    """Charge from the source of the case's input over the supply in F, the mean of its rise and fall."""
    steps, ((rise, fall),), stop = case_steps([case])
    net = case.pin.lower()
    measures = {"charge_up": f"tran {{name}} integ i(v{net}) from={rise - 0.5:.6g}n to={fall - 0.5:.6g}n",
                "charge_down": f"tran {{name}} integ i(v{net}) from={fall - 0.5:.6g}n to={stop - 0.5:.6g}n"}
    text = deck(setting, cell, netlist, steps, stop, load, measures, FINE_NS)
    values = spice.run(setting.folder / label, text, list(measures), name="capacitance")
    return (abs(values["charge_up"]) + abs(values["charge_down"])) / 2 / setting.vdd


@dataclass(frozen=True)
class Slowest:
    case: Case
    edge: str
    delay: float


def slowest(selected, values):
    """The case and edge of the greatest delay; the first of equal ones."""
    found = None
    for index, case in enumerate(selected):
        for edge in ("rise", "fall"):
            delay = values[f"d{index}_{edge}"]
            if delay <= 0:
                raise bench.BenchError(f"{case.pin} {edge}: delay of {delay:g} s, not after the input edge")
            if found is None or delay > found.delay:
                found = Slowest(case, edge, delay)
    if found is None:
        raise bench.BenchError("no case was timed")
    return found


class Setting:
    """Models, netlist, run folder and supply of a static cell's own bench, from signoff or from the project."""

    def __init__(self, cell, corner_name=None):
        self.cell = cell
        if "SIGNOFF_NETLIST" in os.environ:
            self.header = f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            corner = spice.corner(corner_name or "tt", CONFIGURATION)
            self.header = spice.header(corner)
            self.netlist = extracted(cell)
            self.folder = Path("build/benches") / f"function_{cell}" / corner.name
            self.vdd = corner.vdd


def function_errors(setting, load):
    """Vectors, in Gray order, at whose period's end the output is not within a tenth of the supply of the function,
    with the output level, and the number of vectors."""
    count = 2 ** len(static_cg.INPUTS)
    vectors = []
    for index in range(count):
        code = index ^ (index >> 1)
        vectors.append({pin: (code >> bit) & 1 for bit, pin in enumerate(static_cg.INPUTS)})
    steps = [(index * PERIOD_NS, vector) for index, vector in enumerate(vectors)]
    measures = {f"y{index}": f"tran {{name}} find v(y) at={(index + 1) * PERIOD_NS - 0.01:.6g}n" for index in range(count)}
    text = deck(setting, setting.cell, setting.netlist, steps, count * PERIOD_NS, load, measures, COARSE_NS)
    values = spice.run(setting.folder / "function", text, list(measures), name="function")
    return wrong(vectors, values, setting.vdd), count


def wrong(vectors, values, vdd):
    """(vector, level) of each vector whose output level yN lies farther than RAIL of the supply from its rail."""
    errors = []
    for index, vector in enumerate(vectors):
        level = values[f"y{index}"]
        if abs(level - static_cg.carry(vector) * vdd) > bench.RAIL * vdd:
            errors.append((vector, level))
    return errors


def main():
    parser = argparse.ArgumentParser(description="function of a static carry-generate cell over every input vector")
    parser.add_argument("cell", choices=sorted(static_cg.load().cells))
    parser.add_argument("--corner", help="corner when run outside signoff")
    arguments = parser.parse_args()
    try:
        parameters = static_cg.load()
        setting = Setting(arguments.cell, arguments.corner)
        load = parameters.load_inputs * parameters.unit_input_ff * 1e-15
        errors, count = function_errors(setting, load)
    except bench.FAILURES as error:
        print(f"function_{arguments.cell}: {error}", file=sys.stderr)
        return 1
    for vector, level in errors:
        print(f"function_{arguments.cell}: Y = {level:.3f} V for {' '.join(f'{pin}={bit}' for pin, bit in vector.items())}",
              file=sys.stderr)
    print(f"errors = {len(errors)}")
    print(f"vectors = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
