import functools
from pathlib import Path

import numpy
from liberty.parser import parse_liberty

from ovtl import cells, crtl

PRIMITIVES = {"inverter": "not", "buffer": "buf"}
CONSTANTS = {"tie_high": "1'b1", "tie_low": "1'b0"}
LIBERTY = Path("build/lib/ovtl_hv_tt.lib")

# the specify delay is the table entry nearest this input slew and four times the input capacitance
SPECIFY_SLEW_NS = 0.1
SPECIFY_FANOUT = 4

CONSTRAINTS = ("setup_rising", "hold_rising")


def nearest(values, target):
    return min(range(len(values)), key=lambda index: abs(values[index] - target))


@functools.lru_cache
def read_library(path):
    try:
        return parse_liberty(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    except Exception as error:
        raise ValueError(f"{path}: not readable Liberty ({error})") from None


def library_cell(library, name):
    found = [group for group in library.get_groups("cell") if group.args and group.args[0] == name]
    if len(found) != 1:
        raise ValueError(f"Liberty has {len(found)} cells {name}")
    return found[0]


def capacitance(cell, name, pin):
    pins = [group for group in cell.get_groups("pin") if group.args[0] == pin]
    if len(pins) != 1 or pins[0]["capacitance"] is None:
        raise ValueError(f"{name}: no capacitance of pin {pin}")
    return float(pins[0]["capacitance"])


def table(group, kind, where):
    """Input slews, loads and values of the one table of this kind in a timing or internal_power group."""
    found = group.get_groups(kind)
    if len(found) != 1:
        raise ValueError(f"{where}: {'no' if not found else len(found)} {kind} table{'s' if found else ''}")
    try:
        slews = [float(value) for value in found[0].get_array("index_1")[0]]
        loads = [float(value) for value in found[0].get_array("index_2")[0]]
        values = numpy.asarray(found[0].get_array("values"), dtype=float)
    except (ValueError, TypeError, IndexError) as error:
        raise ValueError(f"{where}: {kind} table is garbled ({error})") from None
    if values.shape != (len(slews), len(loads)):
        raise ValueError(f"{where}: {kind} table is {values.shape}, its index {len(slews)} by {len(loads)}")
    return slews, loads, values


def delays(library, name, load_pin=None):
    """(input, output, rise, fall) in ns of each arc of a cell, taken from its Liberty tables.

    The load is four times the capacitance of the arc's input, or of load_pin where given."""
    cell = library_cell(library, name)
    arcs = []
    for output in cell.get_groups("pin"):
        for timing in output.get_groups("timing"):
            if str(timing["timing_type"]) in CONSTRAINTS:
                continue
            related = str(timing["related_pin"]).strip('"')
            load = SPECIFY_FANOUT * capacitance(cell, name, load_pin or related)
            entries = []
            for kind in ("cell_rise", "cell_fall"):
                slews, loads, values = table(timing, kind, f"{name}: {related}")
                entries.append(float(values[nearest(slews, SPECIFY_SLEW_NS)][nearest(loads, load)]))
            arcs.append((related, output.args[0], *entries))
    return arcs


def constraint_table(timing, kind, where):
    """The one group of this kind in a constraint's timing group, and its values, every one a finite number."""
    tables = timing.get_groups(kind)
    if len(tables) != 1:
        raise ValueError(f"{where}: {'no' if not tables else len(tables)} {kind}")
    try:
        values = numpy.asarray(tables[0].get_array("values"), dtype=float)
    except (ValueError, TypeError, IndexError) as error:
        raise ValueError(f"{where}: the {kind} is not a number ({error})") from None
    if not values.size or not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"{where}: the {kind} is not a number")
    return tables[0], values


def greatest(timing, kind, where):
    """A constraint's value, the greatest of its table where it is one."""
    _, values = constraint_table(timing, kind, where)
    return float(values.max())


def checks(library, name, enable):
    """The pulse widths of enable, high and low, and {pin: {timing_type: timing group}} of the setup and hold of every
    data pin clocked on enable."""
    cell = library_cell(library, name)
    found, pulses = {}, None
    for pin in cell.get_groups("pin"):
        label = pin.args[0]
        if label == enable:
            if pin["min_pulse_width_high"] is None or pin["min_pulse_width_low"] is None:
                raise ValueError(f"{name}: no pulse widths of {enable}")
            pulses = (float(pin["min_pulse_width_high"]), float(pin["min_pulse_width_low"]))
            continue
        groups = {str(timing["timing_type"]): timing for timing in pin.get_groups("timing")
                  if str(timing["timing_type"]) in CONSTRAINTS}
        if not groups:
            continue
        if set(groups) != set(CONSTRAINTS):
            raise ValueError(f"{name}: pin {label} has {', '.join(sorted(groups))} but not both setup and hold")
        for timing in groups.values():
            if str(timing["related_pin"]).strip('"') != enable:
                raise ValueError(f"{name}: a constraint of pin {label} is not related to {enable}")
        found[label] = groups
    if pulses is None:
        raise ValueError(f"{name}: no pin {enable}")
    return pulses, found


def constraints(library, name, enable):
    """(pin, setup rise, setup fall, hold rise, hold fall) in ns of each data pin clocked on enable, and E's least
    high and low pulse widths, from the Liberty file. A constraint given as a table is its greatest entry."""
    pulses, found = checks(library, name, enable)
    rows = [(label, *(greatest(groups[kind], edge, f"{name}: pin {label}")
                      for kind in CONSTRAINTS for edge in ("rise_constraint", "fall_constraint")))
            for label, groups in found.items()]
    return rows, pulses


CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")


def constraint_at(library, timing, kind, where, related, constrained):
    """A constraint in ns at the related pin's and the constrained pin's transitions: a scalar as it is, and a table
    over both transitions interpolated between its points, as OpenSTA does. A transition outside the table fails."""
    group, values = constraint_table(timing, kind, where)
    template = group.args[0] if group.args else None
    if template == "scalar":
        if values.size != 1:
            raise ValueError(f"{where}: the scalar {kind} is not one value")
        return float(values.flat[0])
    found = [group for group in library.get_groups("lu_table_template") if group.args and group.args[0] == template]
    variables = tuple(text(found[0][f"variable_{index}"]) for index in (1, 2)) if len(found) == 1 else None
    if variables != CONSTRAINT_VARIABLES:
        raise ValueError(f"{where}: {kind} uses template {template!r}, not one over "
                         f"{' and '.join(CONSTRAINT_VARIABLES)}")
    first, second, values = table(timing, kind, where)
    return between(first, second, values, (related, constrained), where, kind,
                   (("related pin transition", "ns"), ("constrained pin transition", "ns")))


def between(first, second, values, point, where, kind, names):
    """A table's value at a point of its two indices, interpolated bilinearly between its entries. names gives the
    name and unit of each index for the messages. A point outside the index fails."""
    for value, index, (name, unit) in zip(point, (first, second), names):
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise ValueError(f"{where}: the {name}s of the {kind} table do not rise")
        if not index[0] <= value <= index[-1]:
            raise ValueError(f"{where}: a {name} of {value:g} {unit} lies outside the {kind} table's "
                             f"{index[0]:g} to {index[-1]:g} {unit}")
    along = [numpy.interp(point[1], second, row) for row in values]
    return float(numpy.interp(point[0], first, along))


def text(value):
    return str(value).strip('"')


def holds_at(library, name, enable, related, constrained):
    """The hold of each data pin's rising (1) and falling (0) edge in ns, as {(pin, level): ns}, at the transition of
    enable and each pin's own transition, {pin: ns}."""
    _, found = checks(library, name, enable)
    holds = {}
    for pin, groups in found.items():
        if pin not in constrained:
            raise ValueError(f"{name}: no transition given for pin {pin}")
        for level, kind in ((1, "rise_constraint"), (0, "fall_constraint")):
            holds[(pin, level)] = constraint_at(library, groups["hold_rising"], kind, f"{name}: hold of pin {pin}",
                                                related, constrained[pin])
    return holds


def model(name, library=None):
    parameters = cells.load(name)
    function = parameters["function"]
    ports = [*parameters["inputs"], *parameters["outputs"]]
    source = f"cells/{name}.toml and the tt Liberty" if parameters["inputs"] else f"cells/{name}.toml"
    lines = [
        f"// written by python -m ovtl.verilog from {source}",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {name} ({', '.join(ports)});",
    ]
    lines += [f"  input {pin};" for pin in parameters["inputs"]]
    lines += [f"  output {pin};" for pin in parameters["outputs"]]
    if function in PRIMITIVES:
        lines.append(f"  {PRIMITIVES[function]} ({', '.join([*parameters['outputs'], *parameters['inputs']])});")
    elif function in CONSTANTS:
        lines.append(f"  assign {parameters['outputs'][0]} = {CONSTANTS[function]};")
    elif function == "crtl":
        if library is None:
            raise ValueError(f"{name}: a CRTL model needs the Liberty for its delays and constraints")
        return "\n".join(lines + register(name, parameters, library))
    elif function not in ("tap", "fill"):
        raise ValueError(f"{name}: no Verilog model for function '{function}'")
    if parameters["inputs"] and parameters["outputs"]:
        if library is None:
            raise ValueError(f"{name}: a model with inputs needs the Liberty for its delays")
        lines.append("  specify")
        for source, target, rise, fall in delays(library, name):
            lines.append(f"    ({source} => {target}) = ({rise:.3f}, {fall:.3f});")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def register(name, parameters, library):
    """A positive-edge register of the threshold function, with the delays, setup, hold and pulse widths of the
    Liberty file. Setup and hold are the rise and fall constraints of each data pin, which may be negative."""
    q, qb = parameters["outputs"]
    enable = parameters["enable"]
    weights = crtl.weights(parameters)
    total = " + ".join(f"{weight} * {pin}" for pin, weight in weights.items())
    unit = next(pin for pin, weight in weights.items() if weight == min(weights.values()))
    lines = [
        "  reg state;",
        f"  always @(posedge {enable}) state <= ({total}) >= {crtl.threshold(parameters)};",
        f"  assign {q} = state;",
        f"  assign {qb} = ~state;",
        "  specify",
    ]
    for source, target, rise, fall in delays(library, name, unit):
        lines.append(f"    ({source} => {target}) = ({rise:.3f}, {fall:.3f});")
    checks, (high, low) = constraints(library, name, enable)
    for pin, setup_rise, setup_fall, hold_rise, hold_fall in checks:
        lines.append(f"    $setuphold(posedge {enable}, posedge {pin}, {setup_rise:.3f}, {hold_rise:.3f});")
        lines.append(f"    $setuphold(posedge {enable}, negedge {pin}, {setup_fall:.3f}, {hold_fall:.3f});")
    lines += [f"    $width(posedge {enable}, {high:.3f});", f"    $width(negedge {enable}, {low:.3f});",
              "  endspecify", "endmodule", "`endcelldefine", ""]
    return lines


def write(name, folder, liberty=LIBERTY):
    path = folder / f"{name}.v"
    path.write_text(model(name, read_library(liberty)))
    return path


def main():
    cells.command("write the Verilog models of OVTL cells", "build/verilog", write, {"liberty": LIBERTY})


if __name__ == "__main__":
    main()
