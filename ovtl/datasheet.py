import argparse
import csv
import io
import itertools
import math
import os
import re
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from ovtl import cells, crtl, verilog
from ovtl.cells import ROOT

COMMAND = "python -m ovtl.datasheet"
CORNERS = ("tt", "ss")
LIBERTY = Path("lib")
GDS = Path("build/gds")
LEF = Path("lef")
FIGURES = Path("doc/datasheets/figures.csv")
LIMITS = ROOT / "signoff" / "ovtl_hv.limits.toml"
CONFIGURATION = ROOT / "signoff" / "ovtl_hv.toml"
SITE = "ovtl_hv_site"
LAYER_PROPERTIES = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

SLEW_NS = 0.2
LOADS_FF = (2.5, 10, 40)
DIGITS = 4
COMMENT_WIDTH = 110
INDEX_SHARES = (16, 6, 9, 69)
PICTURE_BYTES = 150_000

# A layout wider than this many row heights is cut into strips stacked one above the other, so that CG4
# stays readable at the page's width.
STRIP_ASPECT = 16
PICTURE_WIDTH_PX = 1600
PIXELS_PER_UM = 80
PAGE_WIDTH_CM = 16.0
CM_PER_UM = 0.7
PLOT_CM_PER_INCH = 1.8
PLOT_DPI = 200

TIME_UNITS = {"1ns": 1.0, "1ps": 1e-3}
CAPACITANCE_UNITS = {"pf": 1e3, "ff": 1.0}
LEAKAGE_UNITS = {"1pW": 1.0, "1nW": 1e3, "1uW": 1e6}
VOLTAGE_UNITS = {"1V": 1.0, "1mV": 1e-3}

DELAYS = ("cell_rise", "cell_fall")
SLEWS = ("rise_transition", "fall_transition")
ENERGIES = ("rise_power", "fall_power")
EDGES = {"cell_rise": "rise", "cell_fall": "fall", "rise_transition": "rise", "fall_transition": "fall"}
DESCRIPTIONS = {"tap": "wide ntap1 to VDD and ptap1 to VSS"}
WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight"}
RUN = "# copied by make figures from "
COLUMNS = ("row", "where", "value", "unit", "netlist")


@dataclass(frozen=True)
class Units:
    """Factors from the Liberty file's units to ns, fF, pW and fJ."""
    time: float
    capacitance: float
    leakage: float
    energy: float


@dataclass(frozen=True)
class Table:
    slews: tuple
    loads: tuple
    values: tuple

    def row(self, slew):
        return self.values[self.slews.index(slew)]

    def at(self, slew, load):
        return self.row(slew)[self.loads.index(load)]


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    clock: bool
    capacitance: dict
    max_load: dict


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    tables: dict
    energy: dict


@dataclass(frozen=True)
class Constraint:
    pin: str
    values: dict


@dataclass(frozen=True)
class Leakage:
    name: str
    value: dict


@dataclass(frozen=True)
class Cell:
    name: str
    function: str
    text: str
    weights: dict
    threshold: int | None
    enable: str | None
    pins: tuple
    arcs: tuple
    constraints: tuple
    pulse_widths: dict
    leakage: tuple
    width: float
    height: float
    sites: int
    area: float
    slew: float | None
    loads: tuple
    gds: str
    sources: tuple


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    minimum: float | None
    maximum: float | None
    unit: str
    samples: int | None
    statistic: str | None
    stretch: bool
    corners: tuple
    cell: str | None


@dataclass(frozen=True)
class Figure:
    row: str
    corner: str
    sample: int | None
    statistic: str | None
    value: float


@dataclass(frozen=True)
class Judged:
    row: Row
    limit: str
    figures: dict
    status: str


def shown(path):
    """A path as the pages name it, from the repository's root where it lies inside it."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def number(value):
    if value == 0:
        return "0"
    return numpy.format_float_positional(value, precision=DIGITS, unique=False, fractional=False, trim="-")


def word(count):
    return WORDS.get(count, str(count))


def text_of(value):
    return str(value).strip('"') if value is not None else None


def units(library, path):
    time = text_of(library["time_unit"])
    voltage = text_of(library["voltage_unit"])
    leakage = text_of(library["leakage_power_unit"])
    load = library["capacitive_load_unit"]
    try:
        scale, unit = float(load[0]), str(load[1]).lower()
    except (TypeError, ValueError, IndexError):
        raise ValueError(f"{path}: capacitive_load_unit {load!r} is not handled") from None
    for name, value, known in (("time_unit", time, TIME_UNITS), ("voltage_unit", voltage, VOLTAGE_UNITS),
                               ("leakage_power_unit", leakage, LEAKAGE_UNITS), ("capacitive_load_unit", unit,
                                                                                CAPACITANCE_UNITS)):
        if value not in known:
            raise ValueError(f"{path}: {name} {value!r} is not handled, only {', '.join(known)}")
    capacitance = scale * CAPACITANCE_UNITS[unit]

    # internal energy is in the capacitance unit times the square of the voltage unit, so 1 pF at 1 V is 1000 fJ
    return Units(TIME_UNITS[time], capacitance, LEAKAGE_UNITS[leakage], capacitance * VOLTAGE_UNITS[voltage] ** 2)


def read_table(group, kind, scale, units, where):
    slews, loads, values = verilog.table(group, kind, where)
    return Table(tuple(value * units.time for value in slews), tuple(value * units.capacitance for value in loads),
                 tuple(tuple(float(value) * scale for value in row) for row in values))


def read_corner(name, parameters, path, library, units):
    """One corner's view of a cell, as plain values keyed for the merge of the corners."""
    try:
        cell = verilog.library_cell(library, name)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    where = f"{path}: {name}"

    # pins with their arcs and energy
    pins, arcs, energy = {}, {}, {}
    for group in cell.get_groups("pin"):
        label = group.args[0]
        direction = text_of(group["direction"])
        if direction not in ("input", "output"):
            raise ValueError(f"{where}: pin {label} has direction {direction!r}")
        try:
            capacitance = group["capacitance"]
            max_load = group["max_capacitance"]
            pins[label] = {
                "direction": direction,
                "clock": text_of(group["clock"]) == "true",
                "capacitance": None if capacitance is None else float(capacitance) * units.capacitance,
                "max_load": None if max_load is None else float(max_load) * units.capacitance,
                "function": text_of(group["function"]),
            }
        except (TypeError, ValueError) as error:
            raise ValueError(f"{where}: pin {label} has a garbled capacitance ({error})") from None

        for timing in group.get_groups("timing"):
            if text_of(timing["timing_type"]) in verilog.CONSTRAINTS:
                continue
            related = text_of(timing["related_pin"])
            arc = f"{where}: {related} to {label}"
            arcs[(related, label)] = {kind: read_table(timing, kind, units.time, units, arc)
                                      for kind in (*DELAYS, *SLEWS)}
        for power in group.get_groups("internal_power"):
            related = text_of(power["related_pin"])
            arc = f"{where}: {related} to {label}"
            energy[(related, label)] = {kind: read_table(power, kind, units.energy, units, arc) for kind in ENERGIES}

    expected = [*parameters["inputs"], *parameters["outputs"]]
    if sorted(pins) != sorted(expected):
        raise ValueError(f"{where}: pins {', '.join(sorted(pins)) or 'none'}, but cells/{name}.toml has "
                         f"{', '.join(sorted(expected)) or 'none'}")
    if sorted(arcs) != sorted(energy):
        raise ValueError(f"{where}: the timing arcs and the internal_power groups name different pins")

    # leakage
    leakage = {}
    try:
        if cell["cell_leakage_power"] is not None:
            leakage["cell_leakage_power"] = float(cell["cell_leakage_power"]) * units.leakage
        for group in cell.get_groups("leakage_power"):
            state = text_of(group["when"])
            leakage[f"when {state}" if state else "leakage_power"] = float(group["value"]) * units.leakage
    except (TypeError, ValueError) as error:
        raise ValueError(f"{where}: garbled leakage ({error})") from None

    # constraints of a CRTL cell
    constraints, pulse_widths = [], {}
    if parameters["function"] == "crtl":
        try:
            checks, (high, low) = verilog.constraints(library, name, parameters["enable"])
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
        constraints = [(pin, *(value * units.time for value in values)) for pin, *values in checks]
        pulse_widths = {"high": high * units.time, "low": low * units.time}

    try:
        area = float(cell["area"])
    except (TypeError, ValueError):
        raise ValueError(f"{where}: no area") from None
    next_state = [text_of(group["next_state"]) for group in cell.get_groups("ff")]
    return {"pins": pins, "arcs": arcs, "energy": energy, "leakage": leakage, "constraints": constraints,
            "pulse_widths": pulse_widths, "area": area, "next_state": next_state}


def same(by_corner, what, name):
    """A value that must be the same in every corner's Liberty file."""
    values = list(by_corner.values())
    if any(value != values[0] for value in values[1:]):
        raise ValueError(f"{name}: the {what} differ between the Liberty files of {' and '.join(by_corner)}")
    return values[0]


def lef_size(path, pattern):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    block = re.search(pattern + r".*?\bSIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.S)
    if block is None:
        raise ValueError(f"{path}: no SIZE")
    return float(block.group(1)), float(block.group(2))


def evaluate(expression, values):
    """A Liberty function of &, |, ! and parentheses, at one input state."""
    if not re.fullmatch(r"[A-Za-z0-9_&|!() ]+", expression):
        raise ValueError(f"Liberty function {expression!r} is not handled")
    python = re.sub(r"[A-Za-z_]\w*", lambda match: f"values[{match.group(0)!r}]", expression)
    python = python.replace("&", " and ").replace("|", " or ").replace("!", " not ")
    return bool(eval(python, {"__builtins__": {}}, {"values": values}))


def check_threshold(name, parameters, next_state):
    weights = crtl.weights(parameters)
    threshold = crtl.threshold(parameters)
    for levels in itertools.product((0, 1), repeat=len(weights)):
        state = dict(zip(weights, levels))
        expected = sum(weight * state[pin] for pin, weight in weights.items()) >= threshold
        if evaluate(next_state, state) != expected:
            raise ValueError(f"{name}: the Liberty next_state differs from the threshold function of cells/{name}.toml "
                             f"at {', '.join(f'{pin}={level}' for pin, level in state.items())}")
    return weights, threshold


def threshold_text(parameters, weights, threshold):
    groups = {}
    for pin, weight in weights.items():
        groups.setdefault(weight, []).append(pin)
    terms = []
    for weight, pins in groups.items():
        total = " + ".join(pins)
        if weight == 1:
            terms.append(total)
        elif len(pins) == 1:
            terms.append(f"{weight} {total}")
        else:
            terms.append(f"{weight} ({total})")
    q, qb = parameters["outputs"]
    return f"{q} = ({' + '.join(terms)} >= {threshold}) at the rising edge of {parameters['enable']}, {qb} = !{q}"


def static_text(parameters, functions):
    kind = parameters["function"]
    if kind == "fill":
        sites = cells.count(parameters, "sites")
        return f"fill of {word(sites)} site{'s' if sites > 1 else ''}"
    if kind in DESCRIPTIONS:
        return DESCRIPTIONS[kind]
    inputs, outputs = parameters["inputs"], parameters["outputs"]
    expected = {"inverter": f"!{inputs[0]}" if inputs else None, "buffer": inputs[0] if inputs else None,
                "tie_high": "1", "tie_low": "0"}
    if kind not in expected or len(outputs) != 1:
        raise ValueError(f"{parameters['name']}: no datasheet function for '{kind}'")
    if functions[outputs[0]] != expected[kind]:
        raise ValueError(f"{parameters['name']}: Liberty function {functions[outputs[0]]!r} of {outputs[0]} is not "
                         f"the {kind} of cells/{parameters['name']}.toml")
    text = f"{outputs[0]} = {functions[outputs[0]]}"
    if kind == "inverter" and cells.count(parameters, "fingers") > 1:
        text += f", {word(parameters['fingers'])} times the drive"
    if kind == "buffer":
        text += f", {word(len(cells.stages(parameters)))} inverter stages"
    return text


def table_points(arcs, name):
    """The input slew nearest SLEW_NS and the loads nearest LOADS_FF, common to every table of the cell."""
    tables = [table for arc in arcs for table in (*arc.tables.values(), *arc.energy.values())]
    if not tables:
        return None, ()
    first = tables[0]
    if any((table.slews, table.loads) != (first.slews, first.loads) for table in tables):
        raise ValueError(f"{name}: the tables of the cell have different indices")
    loads = tuple(first.loads[verilog.nearest(first.loads, target)] for target in LOADS_FF)
    if len(set(loads)) != len(loads):
        raise ValueError(f"{name}: the tables have no three loads near {', '.join(map(str, LOADS_FF))} fF")
    return first.slews[verilog.nearest(first.slews, SLEW_NS)], loads


def describe(name, liberty=LIBERTY, lef=LEF, gds=GDS):
    """Everything a page shows of one cell, from cells/NAME.toml, the Liberty file of each corner and the LEF."""
    parameters = cells.load(name)

    # one view per corner
    views, paths = {}, []
    for corner in CORNERS:
        path = Path(liberty) / f"ovtl_hv_{corner}.lib"
        library = verilog.read_library(path)
        views[corner] = read_corner(name, parameters, path, library, units(library, path))
        paths.append(path)

    # pins
    pin_views = same({corner: {label: {**pin, "capacitance": None, "max_load": None}
                               for label, pin in view["pins"].items()} for corner, view in views.items()}, "pins", name)
    pins = tuple(Pin(label, pin_views[label]["direction"], pin_views[label]["clock"],
                     {corner: view["pins"][label]["capacitance"] for corner, view in views.items()
                      if view["pins"][label]["capacitance"] is not None},
                     {corner: view["pins"][label]["max_load"] for corner, view in views.items()
                      if view["pins"][label]["max_load"] is not None})
                 for label in [*parameters["inputs"], *parameters["outputs"]])
    for pin in pins:
        if pin.direction == "input" and len(pin.capacitance) != len(CORNERS):
            raise ValueError(f"{name}: input {pin.name} has no capacitance in every Liberty file")

    # arcs, those of the first output first
    keys = same({corner: sorted(view["arcs"]) for corner, view in views.items()}, "timing arcs", name)
    arcs = tuple(Arc(related, output,
                     {(corner, kind): view["arcs"][(related, output)][kind] for corner, view in views.items()
                      for kind in (*DELAYS, *SLEWS)},
                     {(corner, kind): view["energy"][(related, output)][kind] for corner, view in views.items()
                      for kind in ENERGIES})
                 for related, output in sorted(keys, key=lambda key: (key[1] != parameters["outputs"][0], key)))
    slew, loads = table_points(arcs, name)

    # leakage states
    leakage_names = same({corner: list(view["leakage"]) for corner, view in views.items()}, "leakage states", name)
    leakage = tuple(Leakage(state, {corner: view["leakage"][state] for corner, view in views.items()})
                    for state in leakage_names)

    # setup, hold and pulse widths
    constraint_pins = same({corner: [entry[0] for entry in view["constraints"]] for corner, view in views.items()},
                           "constrained pins", name)
    constraints = []
    for index, pin in enumerate(constraint_pins):
        values = {}
        for corner, view in views.items():
            _, setup_rise, setup_fall, hold_rise, hold_fall = view["constraints"][index]
            values |= {(corner, "setup", "rise"): setup_rise, (corner, "setup", "fall"): setup_fall,
                       (corner, "hold", "rise"): hold_rise, (corner, "hold", "fall"): hold_fall}
        constraints.append(Constraint(pin, values))
    pulse_widths = {(corner, edge): value for corner, view in views.items()
                    for edge, value in view["pulse_widths"].items()}

    # size from the LEF
    area = same({corner: view["area"] for corner, view in views.items()}, "areas", name)
    cell_lef = Path(lef) / f"{name}.lef"
    site_lef = Path(lef) / f"{SITE}.lef"
    width, height = lef_size(cell_lef, rf"\bMACRO\s+{name}\b")
    site_width, site_height = lef_size(site_lef, rf"\bSITE\s+{SITE}\b")
    sites = round(width / site_width)
    if not math.isclose(sites * site_width, width, abs_tol=1e-6) or not math.isclose(height, site_height, abs_tol=1e-6):
        raise ValueError(f"{cell_lef}: {width} um by {height} um is not a whole number of {SITE} sites")
    if not math.isclose(area, width * height, rel_tol=1e-6):
        raise ValueError(f"{name}: Liberty area {area} um2 is not the LEF size {width} um by {height} um")

    # function
    weights, threshold, enable = {}, None, None
    if parameters["function"] == "crtl":
        next_state = same({corner: view["next_state"] for corner, view in views.items()}, "next_state", name)
        if len(next_state) != 1:
            raise ValueError(f"{name}: {len(next_state)} ff groups in the Liberty files")
        weights, threshold = check_threshold(name, parameters, next_state[0])
        enable = parameters["enable"]
        text = threshold_text(parameters, weights, threshold)
        for pin in weights:
            if pin not in constraint_pins:
                raise ValueError(f"{name}: no setup and hold of pin {pin}")
    else:
        functions = {label: pin["function"] for label, pin in views[CORNERS[0]]["pins"].items()}
        text = static_text(parameters, functions)

    layout = Path(gds) / f"{name}.gds"
    sources = (*paths, cells.CELLS / f"{name}.toml", cell_lef, site_lef, layout)
    return Cell(name, parameters["function"], text, weights, threshold, enable, pins, arcs, tuple(constraints),
                pulse_widths, leakage, width, height, sites, area, slew, loads, shown(layout),
                tuple(shown(path) for path in sources))


def read_toml(path):
    try:
        with Path(path).open("rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None


def limit(entry, key, path):
    value = entry.get(key)
    if value is not None and (isinstance(value, bool) or not isinstance(value, int | float)):
        raise ValueError(f"{path}: row {entry.get('name')} has {key} = {value!r}")
    return value


def read_rows(names, limits=LIMITS, configuration=CONFIGURATION):
    """Specification rows of both sign-off files, each with the cell that its bench holds.

    A row whose bench is not declared yet belongs to the cell whose name ends in the bench's last word, as
    model_maj3 to ovtl_crtl_maj3; a row that names no cell of the library belongs to no page."""
    specification, setup = read_toml(limits), read_toml(configuration)
    corners = tuple(entry["name"] for entry in specification.get("corner", []))
    benches = {entry["name"]: entry.get("cell") for entry in setup.get("bench", []) + specification.get("bench", [])}
    rows = []
    for path, entries in ((limits, specification.get("spec", [])), (configuration, setup.get("spec", []))):
        for entry in entries:
            figure = entry.get("figure", "")
            if "name" not in entry or "." not in figure:
                raise ValueError(f"{path}: a [[spec]] row without a name or a figure BENCH.NAME")
            bench = figure.split(".")[0]
            cell = entry.get("cell") or benches.get(bench)
            if cell is None:
                ending = "_" + bench.rsplit("_", 1)[-1]
                matches = [name for name in names if name.endswith(ending)]
                cell = matches[0] if len(matches) == 1 else None
            rows.append(Row(entry["name"], bench, limit(entry, "min", path), limit(entry, "max", path),
                            entry.get("unit", ""), entry.get("samples"), entry.get("statistic"),
                            bool(entry.get("stretch", False)), tuple(entry.get("corners", corners)), cell))
    return rows


WHERE = (
    (re.compile(r"(\w+)"), lambda match: (match[1], None, None)),
    (re.compile(r"(\w+) sample (\d+)"), lambda match: (match[1], int(match[2]), None)),
    (re.compile(r"(\w+), (\w+ of \d+ samples)"), lambda match: (match[1], None, match[2])),
)


def read_figures(path=FIGURES):
    """The run named in the first line of the figures file, and its figures."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    first, _, rest = text.partition("\n")
    if not first.startswith(RUN):
        raise ValueError(f"{path}: the first line does not name the run, it must start '{RUN}'")
    reader = csv.DictReader(io.StringIO(rest))
    missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    figures = []
    for line, entry in enumerate(reader, start=3):
        if None in entry or None in entry.values():
            raise ValueError(f"{path}:{line}: not {len(COLUMNS)} columns")
        try:
            value = float(entry["value"])
        except ValueError:
            raise ValueError(f"{path}:{line}: value {entry['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{line}: value {entry['value']!r} is not a number")
        for pattern, parts in WHERE:
            match = pattern.fullmatch(entry["where"])
            if match:
                break
        else:
            raise ValueError(f"{path}:{line}: where {entry['where']!r} names no corner, sample or statistic")
        figures.append((Figure(entry["row"], *parts(match), value), entry["unit"], line))
    return first[2:], figures


def meets(value, minimum, maximum):
    return (minimum is None or value >= minimum) and (maximum is None or value <= maximum)


def worst(values, minimum, maximum):
    """The value furthest past the row's limits, or the nearest to them where every value meets them."""
    if minimum is None and maximum is None:
        raise ValueError("a row without a limit has no worst value")

    def excess(value):
        return max(value - maximum if maximum is not None else -math.inf,
                   minimum - value if minimum is not None else -math.inf)

    return max(values, key=excess)


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if unlimited(row):
        return "no limit"
    if row.minimum is not None and row.maximum is not None:
        return f"{number(row.minimum)} to {number(row.maximum)}{unit}"
    if row.maximum is not None:
        return f"at most {number(row.maximum)}{unit}"
    return f"at least {number(row.minimum)}{unit}"


def unlimited(row):
    return row.stretch or (row.minimum is None and row.maximum is None)


def judge_corner(row, corner, found):
    """The figure text and the state of a row at one of its corners."""
    if not found:
        return "not measured", "not measured"
    values = [figure.value for figure in found]
    samples = [figure for figure in found if figure.sample is not None]
    statistics = [figure for figure in found if figure.statistic is not None]
    if unlimited(row):
        if len(found) != 1:
            raise ValueError(f"row {row.name}: {len(found)} figures at {corner} for a row without a limit")
        return number(values[0]), "measured"

    if row.statistic is not None:
        if len(found) != 1 or len(statistics) != 1 or not statistics[0].statistic.startswith(f"{row.statistic} of "):
            raise ValueError(f"row {row.name}: not one {row.statistic} of its samples at {corner}")
        state = "met" if meets(values[0], row.minimum, row.maximum) else "missed"
        return f"{number(values[0])}, {statistics[0].statistic}", state

    if row.samples is not None:
        if len(samples) != len(found) or len(found) > row.samples:
            raise ValueError(f"row {row.name}: {len(found)} figures at {corner}, of which {len(samples)} are "
                             f"samples, for {row.samples} samples")
        met = sum(meets(value, row.minimum, row.maximum) for value in values)
        text = f"{met} of {row.samples}, worst {number(worst(values, row.minimum, row.maximum))}"
        return text, "met" if met == row.samples else "missed"

    if samples or statistics:
        raise ValueError(f"row {row.name}: a sample or statistic at {corner} of a row without samples")
    value = worst(values, row.minimum, row.maximum)
    return number(value), "met" if meets(value, row.minimum, row.maximum) else "missed"


def judge(row, figures):
    """Each corner's figure text and the row's status, from its figures in the figures file."""
    texts, states = {}, []
    for corner in CORNERS:
        found = [figure for figure in figures if figure.corner == corner]
        if corner not in row.corners:
            if found:
                raise ValueError(f"row {row.name}: a figure at {corner}, which the row does not name")
            texts[corner] = ""
            continue
        texts[corner], state = judge_corner(row, corner, found)
        states.append(state)
    if "missed" in states:
        status = "missed"
    elif "not measured" in states:
        status = "not measured"
    elif unlimited(row):
        status = "no limit"
    else:
        status = "met"
    return Judged(row, limit_text(row), texts, status)


def specification(names, figures_path=FIGURES, limits=LIMITS, configuration=CONFIGURATION):
    """Cell to its judged rows, and the run that the figures came from."""
    rows = read_rows(names, limits, configuration)
    run, figures = read_figures(figures_path)
    known = {row.name: row for row in rows}
    for figure, unit, line in figures:
        if figure.row not in known:
            raise ValueError(f"{figures_path}:{line}: row {figure.row} is in neither {shown(limits)} nor "
                             f"{shown(configuration)}")
        if unit != known[figure.row].unit:
            raise ValueError(f"{figures_path}:{line}: unit {unit!r} of row {figure.row}, which is in "
                             f"{known[figure.row].unit or 'no unit'}")
    judged = {}
    for row in rows:
        if row.cell in names:
            found = [figure for figure, _, _ in figures if figure.row == row.name]
            judged.setdefault(row.cell, []).append(judge(row, found))
    return judged, run


def simple_table(header, rows, shares=None):
    """A table of text, in a table directive with relative column widths where shares gives them."""
    widths = [max(len(line[column]) for line in [header, *rows]) for column in range(len(header))]
    ruler = " ".join("=" * width for width in widths)

    def line(entries):
        return " ".join(entry.ljust(width) for entry, width in zip(entries, widths)).rstrip()

    lines = [ruler, line(header), ruler, *(line(row) for row in rows), ruler]
    if shares:
        lines = [".. table::", f"   :widths: {' '.join(map(str, shares))}", "", *(f"   {text}" for text in lines)]
    return [*lines, ""]


def comment(text):
    return textwrap.wrap(text, COMMENT_WIDTH, initial_indent=".. ", subsequent_indent="   ", break_on_hyphens=False)


def heading(title, mark="-"):
    return [title, mark * len(title), ""]


def pin_lines(cell):
    crtl_cell = cell.function == "crtl"
    outputs = [pin.name for pin in cell.pins if pin.direction == "output"]
    header = ["Pin", "Direction", *(["Role"] if crtl_cell else []),
              *(f"Capacitance {corner} (fF)" for corner in CORNERS), "Max load (fF)"]
    rows = []
    for pin in cell.pins:
        role = []
        if crtl_cell:
            if pin.clock:
                role = ["clock, rising edge"]
            elif pin.name in cell.weights:
                role = [f"weight {cell.weights[pin.name]}"]
            else:
                role = ["threshold function" if pin.name == outputs[0] else f"complement of {outputs[0]}"]
        loads = sorted(set(pin.max_load.values()))
        rows.append([pin.name, pin.direction, *role,
                     *(number(pin.capacitance[corner]) if corner in pin.capacitance else "" for corner in CORNERS),
                     " or ".join(number(load) for load in loads)])
    return simple_table(header, rows)


def timing_lines(cell):
    if not cell.arcs:
        return ["The cell has no timing arcs.", ""]
    columns = [(corner, load) for corner in CORNERS for load in cell.loads]
    header = ["Arc", *(f"{corner} {number(load)} fF (ns)" for corner, load in columns)]
    kinds = [(kind, "delay") for kind in DELAYS]
    if cell.function != "crtl":
        kinds = [(kind, quantity) for pair in zip(DELAYS, SLEWS) for kind, quantity in zip(pair, ("delay", "slew"))]
    rows = [[f"{arc.related} to {arc.output} {EDGES[kind]} {quantity}",
             *(number(arc.tables[(corner, kind)].at(cell.slew, load)) for corner, load in columns)]
            for arc in cell.arcs for kind, quantity in kinds]
    lines = []
    if cell.function == "crtl":
        lines += [f"Delays are taken at an E transition of {number(cell.slew)} ns.", ""]
    else:
        lines += [f"Delay and output slew are taken at an input slew of {number(cell.slew)} ns.", ""]
    lines += simple_table(header, rows)
    if cell.constraints:
        checks = [(corner, check, edge) for corner in CORNERS for check in ("setup", "hold")
                  for edge in ("rise", "fall")]
        header = ["Pin", *(f"{check.capitalize()} {edge} {corner} (ns)" for corner, check, edge in checks)]
        rows = [[constraint.pin, *(number(constraint.values[key]) for key in checks)]
                for constraint in cell.constraints]
        lines += simple_table(header, rows)
        rows = [[f"min_pulse_width_{edge} of {cell.enable}", *(number(cell.pulse_widths[(corner, edge)])
                                                               for corner in CORNERS)] for edge in ("high", "low")]
        lines += simple_table(["Pulse width", *(f"{corner} (ns)" for corner in CORNERS)], rows)
    return lines


def power_lines(cell):
    lines = []
    if cell.leakage:
        rows = [[entry.name, *(number(entry.value[corner]) for corner in CORNERS)] for entry in cell.leakage]
        lines += simple_table(["Leakage", *(f"{corner} (pW)" for corner in CORNERS)], rows)
    else:
        lines += ["The Liberty files give no leakage for this cell.", ""]
    if cell.arcs:
        columns = [(corner, load) for corner in CORNERS for load in cell.loads]
        rows = [[f"{arc.related} to {arc.output} {kind}",
                 *(number(arc.energy[(corner, kind)].at(cell.slew, load)) for corner, load in columns)]
                for arc in cell.arcs for kind in ENERGIES]
        lines += ["Switching energy is the internal_power table at the input slew of the delays.", ""]
        lines += simple_table(["Energy", *(f"{corner} {number(load)} fF (fJ)" for corner, load in columns)], rows)
    return lines


def specification_lines(judged):
    waiting = [entry for entry in judged if all(entry.figures[corner] in ("", "not measured") for corner in CORNERS)]
    rows = [[entry.row.name, entry.limit, *(entry.figures[corner] for corner in CORNERS), entry.status]
            for entry in judged if entry not in waiting]
    lines = ["The rows are those whose benches hold this cell. A blank lies at a corner that the row does not name.",
             ""]
    if rows:
        lines += simple_table(["Row", "Limit", *CORNERS, "Status"], rows)
    if waiting:
        names = [entry.row.name for entry in waiting]
        named = ", ".join(names[:-1]) + f" and {names[-1]}" if len(names) > 1 else names[0]
        lines += [f"Not measured yet: {named}.", ""]
    return lines


def strips(width, height):
    return max(1, math.ceil(width / (STRIP_ASPECT * height)))


def plot_size(cell):
    """Size of the delay plot in inches, a panel for each arc and room for the legend."""
    return 2.5 * len(cell.arcs) + 0.7, 1.35


def picture_width(cell):
    """Width of the layout picture on the page in cm, at one scale for every cell up to the page's width."""
    return min(PAGE_WIDTH_CM, round(cell.width / strips(cell.width, cell.height) * CM_PER_UM, 1))


def page(cell, judged=(), run=None, figures_path=FIGURES):
    sources = list(cell.sources)
    if judged:
        sources += [shown(figures_path), shown(LIMITS), shown(CONFIGURATION)]
    named = ", ".join(sources[:-1]) + f" and {sources[-1]}"
    lines = [*comment(f"written by {COMMAND} from {named}; do not edit"), ""]
    lines += heading(cell.name, "=")
    lines += heading("Function") + [f"{cell.text[0].upper()}{cell.text[1:]}.", ""]
    lines += heading("Pins") + (pin_lines(cell) if cell.pins else ["The cell has no signal pins.", ""])
    lines += heading("Size") + simple_table(["Sites", "Width (um)", "Height (um)", "Area (um2)"],
                                            [[str(cell.sites), f"{cell.width:g}", f"{cell.height:g}",
                                              f"{cell.area:.2f}"]])
    lines += heading("Timing") + timing_lines(cell)
    lines += heading("Power") + power_lines(cell)
    if judged:
        lines += heading("Specification") + specification_lines(judged)

    lines += heading("Pictures")
    layout = f"the layout is {cell.gds} drawn by KLayout with the kit's layer properties"
    if cell.arcs:
        width = round(plot_size(cell)[0] * PLOT_CM_PER_INCH, 1)
        lines += [f"The plot gives the delay against load at an input slew of {number(cell.slew)} ns, and {layout}.",
                  "", f".. image:: {cell.name}_delay.png", f"   :width: {width}cm", ""]
    else:
        lines += [f"The cell has no delay to plot, and {layout}.", ""]
    lines += [f".. image:: {cell.name}_layout.png", f"   :width: {picture_width(cell)}cm", ""]

    lines += heading("Provenance")
    text = f"This page was written by ``{COMMAND}`` from the files named in its first lines."
    if judged:
        text += f" The specification figures were {run}."
    lines += [text, ""]
    return "\n".join(lines)


def index(described, lef=LEF):
    sources = [*described[0].sources[:len(CORNERS)], "cells/*.toml", f"{shown(lef)}/*.lef"]
    lines = [*comment(f"written by {COMMAND} from {', '.join(sources[:-1])} and {sources[-1]}; do not edit"), ""]
    lines += heading("Datasheets", "=")
    lines += ["Each cell of the library has one page, written from the committed Liberty files, the LEF, the built "
              "layout and the sign-off figures. ``README`` in this folder says how to render the pages.", ""]
    rows = [[f"`{cell.name} <{cell.name}.rst>`_", str(cell.sites), f"{cell.area:.2f}", cell.text] for cell in described]
    return "\n".join(lines + simple_table(["Cell", "Sites", "Area (um2)", "Function"], rows, INDEX_SHARES))


def delay_plot(cell, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(cell.arcs), figsize=plot_size(cell), sharey=True, squeeze=False)
    for axis, arc in zip(axes[0], cell.arcs):
        for corner, style in zip(CORNERS, ("-", "--")):
            for kind, colour in zip(DELAYS, ("tab:blue", "tab:red")):
                table = arc.tables[(corner, kind)]
                axis.plot(table.loads, table.row(cell.slew), style, color=colour, marker="o", markersize=3,
                          linewidth=1, label=f"{corner} {EDGES[kind]}")
        axis.set_title(f"{arc.related} to {arc.output}", fontsize=9)
        axis.set_xlabel("load (fF)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0][0].set_ylabel("delay (ns)", fontsize=8)
    axes[0][-1].legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5), frameon=False)
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": COMMAND})
    pyplot.close(figure)
    return path


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    path = Path(root) / LAYER_PROPERTIES
    if not path.is_file():
        raise ValueError(f"{path}: no layer properties of the kit")
    return path


def layout_picture(cell, gds, path, properties=None):
    """The cell's GDS drawn by KLayout, cut into strips stacked downwards where it is long."""
    import klayout.db as db
    import klayout.lay as lay
    from PIL import Image, ImageChops, PngImagePlugin

    source = Path(gds) / f"{cell.name}.gds"
    if not source.is_file():
        raise ValueError(f"{cell.name}: no GDS {source}, which make views builds")
    properties = properties or layer_properties()
    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise ValueError(f"{source}: not readable ({error})") from None
    if not layout.has_cell(cell.name):
        raise ValueError(f"{source}: no cell {cell.name}")
    top = layout.cell(cell.name)
    box = top.bbox()
    count = strips(cell.width, cell.height)

    # strips are clipped copies of the cell placed one below the other with a gap of a tenth of the row
    picture = layout.create_cell(f"{cell.name}_picture")
    length = math.ceil(cell.width / layout.dbu / count)
    gap = box.height() // 10
    for strip in range(count):
        left = box.left if strip == 0 else strip * length
        right = box.right if strip == count - 1 else (strip + 1) * length
        clipped = layout.clip(top.cell_index(), db.Box(left, box.bottom, right, box.top))
        offset = db.Trans(db.Vector(-strip * length, -strip * (box.height() + gap)))
        picture.insert(db.CellInstArray(clipped, offset))

    # draw
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    index = view.show_layout(layout, False)
    view.load_layer_props(str(properties))
    view.cellview(index).cell = picture
    view.max_hier()
    target = picture.dbbox().enlarged(0.2, 0.2)
    scale = min(PIXELS_PER_UM, PICTURE_WIDTH_PX / target.width())
    width, height = round(target.width() * scale), round(target.height() * scale)
    try:
        pixels = view.get_pixels_with_options(width, height, 0, 1, 0, target)
        image = Image.open(io.BytesIO(pixels.to_png_data()))
    except (RuntimeError, OSError) as error:
        raise ValueError(f"{source}: KLayout could not draw it ({error})") from None

    # KLayout draws without oversampling in a few dozen colours, which a palette image holds exactly and small
    # enough for CG4. A drawing of more colours is saved as it is.
    image = image.convert("RGB")
    if image.getcolors(256) is not None:
        palette = image.quantize(colors=256, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
        if ImageChops.difference(palette.convert("RGB"), image).getbbox() is None:
            image = palette
    information = PngImagePlugin.PngInfo()
    information.add_text("Software", COMMAND)
    image.save(path, pnginfo=information, optimize=True)
    return path


def checked(path):
    size = Path(path).stat().st_size
    if size > PICTURE_BYTES:
        raise ValueError(f"{path}: {size} bytes, over the {PICTURE_BYTES} that a picture may take")
    return path


def library_names(configuration=CONFIGURATION):
    names = read_toml(configuration).get("library", {}).get("cells")
    if not names:
        raise ValueError(f"{configuration}: no [library] cells")
    return names


def write(out, names=None, liberty=LIBERTY, gds=GDS, lef=LEF, figures=FIGURES, pictures=True):
    """Write the page of each cell, and the index where every cell of the library is written."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    every = library_names()
    for name in names or []:
        if name not in every:
            raise ValueError(f"{name}: no cell of the library in {shown(CONFIGURATION)}")
    judged, run = specification(every, figures)
    described = [describe(name, liberty, lef, gds) for name in names or every]
    written = []
    for cell in described:
        path = out / f"{cell.name}.rst"
        path.write_text(page(cell, judged.get(cell.name, ()), run, figures))
        written.append(path)
        if pictures:
            if cell.arcs:
                written.append(checked(delay_plot(cell, out / f"{cell.name}_delay.png")))
            written.append(checked(layout_picture(cell, gds, out / f"{cell.name}_layout.png")))
    if not names:
        path = out / "index.rst"
        path.write_text(index(described, lef))
        written.append(path)
    return written


def main():
    parser = argparse.ArgumentParser(description="write one datasheet page for each OVTL cell, and their index")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheets"))
    parser.add_argument("--liberty", type=Path, default=LIBERTY, help="folder of ovtl_hv_tt.lib and ovtl_hv_ss.lib")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--lef", type=Path, default=LEF)
    parser.add_argument("--figures", type=Path, default=FIGURES)
    parser.add_argument("cells", nargs="*", help="only these cells, without the index")
    arguments = parser.parse_args()
    try:
        written = write(arguments.out, arguments.cells, arguments.liberty, arguments.gds, arguments.lef,
                        arguments.figures)
    except ValueError as error:
        raise SystemExit(f"ovtl.datasheet: {error}") from None
    for path in written:
        print(path)


if __name__ == "__main__":
    main()
