import argparse
import os
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import jinja2

from ovtl import cells, layout, rules, spice

# Liberty function and timing sense of each cell function
LOGIC = {
    "inverter": ("!{input}", "negative_unate"),
    "buffer": ("{input}", "positive_unate"),
    "tie_high": ("1", None),
    "tie_low": ("0", None),
}
EMPTY = ("tap", "fill")

SLEWS_NS = (0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6)
LOADS_FF = (1, 2.5, 5, 10, 20, 40, 80)
LOWER, UPPER = 0.2, 0.8
START_NS = 0.1
BEND = 0.02
BEND_FLOOR_NS = 0.002
SETTLED = 0.01
SETTLING_NS_PER_FF = 0.03
OUTPUT_SLEW_NS_PER_FF = 0.006
STOP_OFFSET_NS = 0.0013
LEAKAGE_DIGITS = 3
TEMPLATES = Path(__file__).resolve().parent / "templates"


class CharacteriseError(RuntimeError):
    pass


def drive(parameters):
    """Load scale of a cell's tables: the finger count of its output stage."""
    fingers = parameters.get("fingers", 1)
    return fingers[-1] if isinstance(fingers, list) else fingers


def ramp(slew):
    """Full 0 to 100% time of a straight ramp whose 20 to 80% time is slew."""
    return slew / (UPPER - LOWER)


def half_period(slew, load, corner):
    """Time in ns allowed for each edge: twice the ramp, and a generous settling time for the load per finger in fF."""
    return round(2 * ramp(slew) + SETTLING_NS_PER_FF * load * 3.3 / corner.vdd + 1, 1)


def time_step(slew, load):
    """Largest time step in ns, a tenth of the faster of the input edge and an estimate of the output edge.

    A buffer's output edge is sharp even under a slow input, so the load per finger bounds the step as well."""
    return min(max(min(slew, OUTPUT_SLEW_NS_PER_FF * load) / 10, 0.002), 0.02)


def ports(netlist, cell):
    """Port order of the cell's subcircuit in its extracted netlist."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacteriseError(f"{netlist}: no subcircuit {cell}")


def instance(name, cell, order, nets):
    missing = [port for port in order if port not in nets]
    if missing:
        raise CharacteriseError(f"{cell}: no net for port {', '.join(missing)}")
    return f"{name} {' '.join(nets[port] for port in order)} {cell}"


def row_deck(cell, order, pin, output, slew, loads, corner, netlist, half, scale):
    """One instance driven by one pulse of the given slew, run once for each load."""
    vdd = corner.vdd
    full = ramp(slew)
    first, second = START_NS + half, START_NS + 2 * half
    lines = [f"* {cell} timing at {corner.name}, slew {slew} ns", spice.header(corner), f".include {netlist}"]
    lines.append(f"vin a 0 pulse(0 {vdd:g} {START_NS}n {full:.6g}n {full:.6g}n {half - full:.6g}n {4 * half:.6g}n)")
    lines.append("vdd vdd 0 {vdd}")
    lines.append(instance("xcell", cell, order, {pin: "a", output: "y", "VDD": "vdd", "VSS": "0"}))
    lines.append(f"cload y 0 {loads[0]:.6g}f")
    measures = {}
    for edge, input_edge, begin, end in (("up", "rise", START_NS, first), ("down", "fall", first, second)):
        measures[f"d_{edge}"] = (f"tran {{name}} trig v(a) val={vdd / 2:g} {input_edge}=1 "
                                 f"targ v(y) val={vdd / 2:g} cross=1 td={begin:.6g}n")
        measures[f"s_{edge}"] = (f"tran {{name}} trig v(y) val={LOWER * vdd:g} cross=1 td={begin:.6g}n "
                                 f"targ v(y) val={UPPER * vdd:g} cross=1 td={begin:.6g}n")
        measures[f"e_{edge}"] = f"tran {{name}} integ i(vdd) from={begin:.6g}n to={end:.6g}n"
        measures[f"q_{edge}"] = f"tran {{name}} integ i(vin) from={begin:.6g}n to={end:.6g}n"
        measures[f"v_{edge}"] = f"tran {{name}} find v(y) at={end - 0.01:.6g}n"
        measures[f"i_{edge}"] = f"tran {{name}} find i(vdd) at={end - 0.01:.6g}n"

    # stop off the step grid: ngspice gave "timestep too small" at a stop time that the step divides
    runs = [(f"alter cload = {load:.6g}e-15", f"tran {time_step(slew, load / scale):g}n {second + STOP_OFFSET_NS:.6g}n")
            for load in loads]
    control, expected = spice.repeated(runs, measures)
    lines += [control, ".end"]
    return "\n".join(lines) + "\n", expected


def run_row(job):
    """Delay and slew in ns, internal energy in pJ and input charge in C at each load of one slew."""
    cell, corner_name, slew, loads, folder, netlist_folder = job
    parameters = cells.load(cell)
    corner = spice.corner(corner_name)
    netlist = spice.netlist(cell, netlist_folder)
    (pin,), (output,) = parameters["inputs"], parameters["outputs"]
    sense = LOGIC[parameters["function"]][1]
    vdd = corner.vdd
    half = half_period(slew, max(loads) / drive(parameters), corner)
    deck, expected = row_deck(cell, ports(netlist, cell), pin, output, slew, loads, corner, netlist, half,
                              drive(parameters))
    values = spice.run(Path(folder) / cell / corner_name / f"slew_{slew:g}", deck, expected, name="row")
    results = {}
    for index, load in enumerate(loads):
        for edge in ("up", "down"):
            rises = (edge == "up") == (sense == "positive_unate")
            settled = values[f"v_{edge}_{index}"] / vdd
            if abs(settled - (1 if rises else 0)) > SETTLED:
                raise CharacteriseError(f"{cell} at {corner.name}: output at {settled:.3f} of the supply after "
                                        f"{half} ns, slew {slew} ns, load {load} fF")
            leakage = -values[f"i_{edge}_{index}"] * vdd
            energy = -values[f"e_{edge}_{index}"] * vdd - leakage * half * 1e-9
            if rises:
                energy -= load * 1e-15 * vdd * vdd
            results[("rise" if rises else "fall", slew, load)] = {
                "delay": values[f"d_{edge}_{index}"] * 1e9,
                "slew": abs(values[f"s_{edge}_{index}"]) * 1e9,
                "energy": energy * 1e12,
                "charge": -values[f"q_{edge}_{index}"],
            }
    return results


def midpoints(values):
    return [round((low + high) / 2, 6) for low, high in zip(values, values[1:])]


def interpolate(results, edge, slews, loads, slew, load, kind):
    """Liberty's bilinear interpolation at one point of a table."""
    def bracket(values, value):
        index = max(0, min(len(values) - 2, sum(1 for each in values if each <= value) - 1))
        low, high = values[index], values[index + 1]
        return index, (value - low) / (high - low)
    row, across = bracket(slews, slew)
    column, down = bracket(loads, load)
    corners = [[results[(edge, slews[row + i], loads[column + j])][kind] for j in (0, 1)] for i in (0, 1)]
    upper = corners[0][0] * (1 - down) + corners[0][1] * down
    lower = corners[1][0] * (1 - down) + corners[1][1] * down
    return upper * (1 - across) + lower * across


def bends(results, slews, loads):
    """Index intervals where interpolation misses the run at their midpoint by more than BEND."""
    bent = {"slew": set(), "load": set()}
    for axis, middles in (("slew", midpoints(slews)), ("load", midpoints(loads))):
        for index, middle in enumerate(middles):
            points = [(middle, load) for load in loads] if axis == "slew" else [(slew, middle) for slew in slews]
            for edge in ("rise", "fall"):
                for slew, load in points:
                    measured = results[(edge, slew, load)]
                    for kind in ("delay", "slew"):
                        guess = interpolate(results, edge, slews, loads, slew, load, kind)
                        if abs(guess - measured[kind]) > max(BEND * abs(measured[kind]), BEND_FLOOR_NS):
                            bent[axis].add(index)
    return bent


def states(inputs):
    return [{pin: (number >> bit) & 1 for bit, pin in enumerate(inputs)} for number in range(2 ** len(inputs))]


def when(state):
    return " & ".join(pin if value else f"!{pin}" for pin, value in state.items()) or "1"


def evaluate(parameters, state):
    function = parameters["function"]
    if function == "inverter":
        return 1 - state[parameters["inputs"][0]]
    if function == "buffer":
        return state[parameters["inputs"][0]]
    if function in ("tie_high", "tie_low"):
        return 1 if function == "tie_high" else 0
    raise CharacteriseError(f"no logic for function '{function}'")


def run_leakage(job):
    """Supply power in pW in each input state at the DC point, with the output levels as shares of the supply."""
    cell, corner_name, folder, netlist_folder = job
    parameters = cells.load(cell)
    corner = spice.corner(corner_name)
    netlist = spice.netlist(cell, netlist_folder)
    order = ports(netlist, cell)
    vdd = corner.vdd
    lines = [f"* {cell} leakage at {corner.name}", spice.header(corner), f".include {netlist}"]
    measures = []
    table = states(parameters["inputs"])
    for index, state in enumerate(table):
        nets = {"VDD": f"vdd{index}", "VSS": "0"}
        for pin, value in state.items():
            nets[pin] = f"in{index}_{pin}"
            lines.append(f"v{index}_{pin} in{index}_{pin} 0 {vdd * value:g}")
        for pin in parameters["outputs"]:
            nets[pin] = f"out{index}_{pin}"
        lines.append(f"vdd{index} vdd{index} 0 {vdd:g}")
        lines.append(instance(f"x{index}", cell, order, nets))
        measures.append((f"i_{index}", f"i(vdd{index})"))
        measures += [(f"v_{index}_{pin}", f"v(out{index}_{pin})") for pin in parameters["outputs"]]
    lines += [".control", "op"] + [f"let {name} = {vector}" for name, vector in measures]
    lines += [f"echo result {name} $&{name}" for name, _ in measures] + [".endc", ".end"]
    values = spice.run(Path(folder) / cell / corner_name / "leakage", "\n".join(lines) + "\n",
                       [name for name, _ in measures], name="leakage")
    found = []
    for index, state in enumerate(table):
        # the tie cells' open outputs draw less than the solver resolves, and a sign of noise would read as a source
        power = round(-values[f"i_{index}"] * vdd * 1e12, LEAKAGE_DIGITS) + 0.0
        found.append({"when": when(state), "power": power})
        for pin in parameters["outputs"]:
            level = values[f"v_{index}_{pin}"] / vdd
            expected = evaluate(parameters, state)
            if abs(level - expected) > 0.1:
                raise CharacteriseError(f"{cell} at {corner_name}: {pin} at {level:.2f} of the supply "
                                        f"when {when(state)}, expected {expected}")
    return found


def area(parameters, table):
    return layout.cell_width(parameters, table) * table.design["row_height"] / 1e6


def grids(parameters):
    return list(SLEWS_NS), [round(load * drive(parameters), 6) for load in LOADS_FF]


def rows(points):
    """Points grouped by slew, one ngspice run each."""
    grouped = {}
    for slew, load in points:
        grouped.setdefault(slew, []).append(load)
    return {slew: sorted(set(loads)) for slew, loads in grouped.items()}


def pool_map(pool, function, jobs):
    return list(pool.map(function, jobs)) if pool else [function(job) for job in jobs]


def characterise(names, corner_names, folder, netlist_folder, pool=None):
    """Records of every cell at every corner, for the Liberty template."""
    table = rules.load()
    parameters = {name: cells.load(name) for name in names}
    for name, each in parameters.items():
        if each["function"] not in LOGIC and each["function"] not in EMPTY:
            raise CharacteriseError(f"{name}: no Liberty function for '{each['function']}'")
    timed = [name for name in names if parameters[name]["function"] in LOGIC and parameters[name]["inputs"]]
    powered = [name for name in names if parameters[name]["function"] in LOGIC]
    for name in timed:
        if len(parameters[name]["inputs"]) != 1 or len(parameters[name]["outputs"]) != 1:
            raise CharacteriseError(f"{name}: only cells of one input and one output are characterised yet")

    # grid, midpoints and leakage
    wanted = {}
    for name in timed:
        slews, loads = grids(parameters[name])
        points = [(slew, load) for slew in slews for load in loads + midpoints(loads)]
        points += [(slew, load) for slew in midpoints(slews) for load in loads]
        wanted[name] = points
    jobs = [(name, corner, slew, loads, folder, netlist_folder)
            for name in timed for corner in corner_names for slew, loads in rows(wanted[name]).items()]
    results = {}
    for job, found in zip(jobs, pool_map(pool, run_row, jobs)):
        results.setdefault((job[0], job[1]), {}).update(found)
    jobs = [(name, corner, folder, netlist_folder) for name in powered for corner in corner_names]
    leaks = dict(zip([(job[0], job[1]) for job in jobs], pool_map(pool, run_leakage, jobs)))

    # extra index points where a table bends at either corner
    indices = {}
    for name in timed:
        slews, loads = grids(parameters[name])
        bent = {"slew": set(), "load": set()}
        for corner in corner_names:
            for axis, found in bends(results[(name, corner)], slews, loads).items():
                bent[axis] |= found
        indices[name] = (sorted(slews + [midpoints(slews)[index] for index in bent["slew"]]),
                         sorted(loads + [midpoints(loads)[index] for index in bent["load"]]))
    jobs = []
    for name in timed:
        slews, loads = indices[name]
        for corner in corner_names:
            missing = [(slew, load) for slew in slews for load in loads if ("rise", slew, load) not in results[(name, corner)]]
            jobs += [(name, corner, slew, row, folder, netlist_folder) for slew, row in rows(missing).items()]
    for job, found in zip(jobs, pool_map(pool, run_row, jobs)):
        results[(job[0], job[1])].update(found)

    records = {}
    for corner_name in corner_names:
        corner = spice.corner(corner_name)
        for name in names:
            each = parameters[name]
            record = {"name": name, "area": area(each, table), "inputs": [], "outputs": [], "leakage": []}
            if each["function"] in LOGIC:
                record["leakage"] = leaks[(name, corner_name)]
                record["cell_leakage"] = sum(entry["power"] for entry in record["leakage"]) / len(record["leakage"])
                expression, sense = LOGIC[each["function"]]
                source = each["inputs"][0] if each["inputs"] else ""
                record["outputs"] = [{"name": pin, "function": expression.format(input=source)} for pin in each["outputs"]]
                if not each["inputs"]:
                    # a tie output holds a level, and takes the largest load of a one-finger cell's tables
                    for pin in record["outputs"]:
                        pin["max_capacitance"] = max(LOADS_FF) * drive(each) / 1000
            if name in timed:
                arc(record, each["inputs"][0], results[(name, corner_name)], indices[name], corner, sense)
            records[(name, corner_name)] = record
    return records


def arc(record, source, results, indices, corner, sense):
    """Input pin and the output's timing and power tables, from the runs at every index point."""
    slews, loads = indices
    output = record["outputs"][0]
    middle = (SLEWS_NS[len(SLEWS_NS) // 2], loads[len(loads) // 2])
    charge = {edge: abs(results[(edge, *middle)]["charge"]) for edge in ("rise", "fall")}
    input_edge = {"rise": "rise", "fall": "fall"} if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}
    record["inputs"] = [{
        "name": source,
        "rise_capacitance": charge[input_edge["rise"]] / corner.vdd * 1e12,
        "fall_capacitance": charge[input_edge["fall"]] / corner.vdd * 1e12,
        "max_transition": max(slews),
    }]
    record["inputs"][0]["capacitance"] = (record["inputs"][0]["rise_capacitance"] + record["inputs"][0]["fall_capacitance"]) / 2
    tables = {}
    for edge in ("rise", "fall"):
        tables[f"cell_{edge}"] = [[results[(edge, slew, load)]["delay"] for load in loads] for slew in slews]
        tables[f"{edge}_transition"] = [[results[(edge, slew, load)]["slew"] for load in loads] for slew in slews]
        tables[f"{edge}_power"] = [[results[(edge, slew, load)]["energy"] for load in loads] for slew in slews]
    output.update({
        "related": source,
        "sense": sense,
        "max_capacitance": max(loads) / 1000,
        "slews": slews,
        "loads": [load / 1000 for load in loads],
        "tables": tables,
    })


def number(value):
    if isinstance(value, jinja2.Undefined) or not isinstance(value, (int, float)):
        raise CharacteriseError("a Liberty figure is missing from its record or is not a number")
    return f"{value:.6g}"


def grid_text(first, second, values):
    indent = " " * 10
    rows = [", ".join(number(value) for value in row) for row in values]
    lines = [f'{indent}index_1 ("{", ".join(number(value) for value in first)}");',
             f'{indent}index_2 ("{", ".join(number(value) for value in second)}");',
             f'{indent}values ( \\']
    lines += [f'{indent}  "{row}"' + (", \\" if index < len(rows) - 1 else " \\") for index, row in enumerate(rows)]
    lines.append(f"{indent});")
    return "\n".join(lines)


def table_text(pin, kind):
    return grid_text(pin["slews"], pin["loads"], pin["tables"][kind])


def constraint_text(constraint, edge):
    """A constraint table over the clock's transition and the data edge's."""
    return grid_text(constraint["clock_slews"], constraint["data_slews"], constraint[edge])


def liberty(library, corner, records):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True,
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    environment.filters["number"] = number
    # an area is a product of grid multiples, which six digits would round
    environment.filters["exact"] = lambda value: f"{value:.10g}" if isinstance(value, float | int) else number(value)
    sizes = sorted({(len(pin["slews"]), len(pin["loads"])) for record in records for pin in record["outputs"] if "tables" in pin})
    constraint_sizes = sorted({(len(constraint["clock_slews"]), len(constraint["data_slews"]))
                               for record in records for pin in record["inputs"]
                               for constraint in pin.get("constraints", []) if "clock_slews" in constraint})
    return environment.get_template("liberty.lib.j2").render(
        library=library, corner=corner, cells=records, sizes=sizes, constraint_sizes=constraint_sizes,
        table=table_text, constraint_table=constraint_text,
        lower=round(LOWER * 100), upper=round(UPPER * 100), max_transition=number(max(SLEWS_NS)))


def main():
    parser = argparse.ArgumentParser(description="characterise OVTL cells in ngspice and write Liberty")
    parser.add_argument("--out", type=Path, default=Path("build/lib"))
    parser.add_argument("--runs", type=Path, default=Path("build/char"))
    parser.add_argument("--netlists", type=Path, default=spice.EXTRACTED)
    parser.add_argument("--corners", nargs="*", default=[corner.name for corner in spice.corners()])
    # the cores this process may run on, which taskset narrows and os.cpu_count() does not
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args()
    # imported here, as the CRTL characteriser builds on this module
    from ovtl import char_crtl

    names = arguments.cells or cells.names()
    clocked = [name for name in names if cells.load(name)["function"] == "crtl"]
    static = [name for name in names if name not in clocked]
    started = time.monotonic()
    runs = arguments.runs.resolve()
    # the static cells' jobs go first, so that their second round of index points overlaps the CRTL searches
    with ProcessPoolExecutor(arguments.workers) as pool, ThreadPoolExecutor(1) as side:
        waiting = side.submit(characterise, static, arguments.corners, runs, arguments.netlists, pool)
        records = char_crtl.characterise(clocked, arguments.corners, runs, arguments.netlists, pool)
        records |= waiting.result()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for corner_name in arguments.corners:
        corner = spice.corner(corner_name)
        path = arguments.out / f"ovtl_hv_{corner_name}.lib"
        path.write_text(liberty(f"ovtl_hv_{corner_name}", corner, [records[(name, corner_name)] for name in names]))
        print(path)
    print(f"characterised {len(names)} cells at {len(arguments.corners)} corners in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
