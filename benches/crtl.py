import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ovtl import cells, crtl, spice
from ovtl.char import CharacteriseError, instance, ports
from ovtl.study import worstcase

EDGE_NS = 0.1
LOW_NS = 4.0
HIGH_NS = 4.0
LONG_NS = 1000.0
RAIL = 0.1

# inputs move this long after E starts to fall, well clear of both E edges
SWITCH_NS = 1.5

# inputs keep at least this far from both E edges
GUARD_NS = 0.5

TRANSISTORS = ("sg13_hv_nmos", "sg13_hv_pmos")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


class BenchError(RuntimeError):
    pass


# errors that end a CRTL bench with their message and exit status 1
FAILURES = (spice.SpiceError, BenchError, worstcase.WorstCaseError, CharacteriseError, ValueError, KeyError, OSError)


class Setting:
    """Models, netlist, run folder and supply, from signoff's environment or, standing alone, from the project."""

    def __init__(self, cell, bench, corner_name=None, seed=None):
        self.cell = cell
        self.parameters = cells.load(cell)
        if "SIGNOFF_NETLIST" in os.environ:
            self.header_path = Path(os.environ["SIGNOFF_HEADER"])
            self.header = f'.include "{self.header_path}"\n'
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.seed = int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None
        else:
            corner = spice.corner(corner_name or "tt")
            self.header_path = None
            self.header = spice.header(corner, seed)
            self.netlist = spice.netlist(cell)
            self.folder = Path("build/benches") / bench / (corner.name if seed is None else f"{corner.name}_{seed}")
            self.vdd, self.temp, self.seed = corner.vdd, corner.temp, seed
        self.order = ports(self.netlist, cell)

    def instance(self, name, nets, cell=None, order=None):
        return instance(name, cell or self.cell, order or self.order, nets)


def function(weights, threshold, vector):
    return int(sum(weights[pin] * vector[pin] for pin in weights) >= threshold)


def patterns(setting):
    """The vector of Q = 0 whose phi comes nearest t from below and the vector of Q = 1 nearest from above, from the
    capacitances of the netlist that is simulated.

    Where the netlist puts a vector on the wrong side of t, as a layout with a swapped weight does, the vector that
    lies farthest beyond t takes its place, so that the simulation goes on and counts the errors. Ties go as in
    ovtl.study.worstcase.search, to the fewest inputs high and then to the earliest."""
    parameters = setting.parameters
    weights, threshold = crtl.weights(parameters), crtl.threshold(parameters)
    network = worstcase.extracted(setting.netlist, setting.cell, parameters["phi_net"], parameters["threshold_net"],
                                  parameters["plates"], parameters["threshold_plate"], worstcase.bias_plates(parameters))
    pins = list(weights)
    sides = {0: [], 1: []}
    for vector in worstcase.vectors(pins):
        phi, t = network.solve([pin for pin in pins if vector[pin]])
        q = function(weights, threshold, vector)
        sides[q].append((phi - t if q else t - phi, vector))

    found = {}
    for q, name in ((0, "below"), (1, "above")):
        if not sides[q]:
            raise BenchError(f"{setting.cell}: no input vector lands {name} t")
        least = min(margin for margin, _ in sides[q])
        ties = [vector for margin, vector in sides[q] if margin - least <= worstcase.TIE * abs(least)]
        found[q] = min(ties, key=lambda vector: (sum(vector.values()),
                                                 [index for index, pin in enumerate(pins) if vector[pin]]))
        beyond = [vector for margin, vector in sides[q] if margin <= 0]
        if beyond:
            print(f"{setting.cell}: the netlist's capacitances put {len(beyond)} vectors of Q = {q} on the wrong side "
                  f"of t, the farthest {worstcase.describe(found[q])}", file=sys.stderr)
    return found[0], found[1]


@dataclass(frozen=True)
class Phases:
    """One cycle's E low and E high, and the time after E starts to fall at which the inputs move, in ns."""

    low_ns: float
    high_ns: float
    switch_ns: float


# MAJ3's cycle, which its offset bench shares
PHASES = Phases(LOW_NS, HIGH_NS, SWITCH_NS)


def worst_case_cycles(setting, part, phases=PHASES):
    """All inputs high, the worst case below t, all inputs low, the worst case above t, so that Q changes in
    every cycle, with their timings."""
    weights, threshold = crtl.weights(setting.parameters), crtl.threshold(setting.parameters)
    below, above = patterns(setting)
    pins = list(weights)
    vectors = [dict.fromkeys(pins, 1), below, dict.fromkeys(pins, 0), above]
    cycles = [Cycle(vector, function(weights, threshold, vector), part, phases.low_ns, phases.high_ns)
              for vector in vectors]
    timings, _ = timeline(cycles, phases.low_ns)
    return cycles, timings


@dataclass(frozen=True)
class Cycle:
    """One E low, in which the inputs move to the vector, then one E high, after which Q should be q."""

    vector: dict
    q: int
    part: str
    low_ns: float = LOW_NS
    high_ns: float = HIGH_NS


@dataclass(frozen=True)
class Timing:
    rise: float
    fall: float
    settle: float


def distance(weights, threshold, vector):
    """How far the weighted sum of the vector lies from t, in units of weight."""
    return abs(sum(weights[pin] * vector[pin] for pin in weights) - threshold + 0.5)


def sequence(weights, threshold, below, above, phases=PHASES, runs=1):
    """Runs of cycles, each an ngspice job of its own that starts from the DC point with E low.

    The main runs drive every input vector after a vector of the other result, so that Q changes in every cycle.
    The worst-case pattern below t follows all inputs high and the one above t all inputs low. The worst-case pair
    comes first, so that a short run can time it. The vectors nearest t then follow the vectors farthest from it on
    the other side, or all inputs high or low where one result has fewer vectors. The main cycles are shared out
    among the given number of runs, and each run after the first starts with all inputs high or low. The last run
    holds the repeated results and the two long phases."""
    pins = list(weights)
    zeros, ones = dict.fromkeys(pins, 0), dict.fromkeys(pins, 1)

    def cycle(vector, part, low_ns=phases.low_ns, high_ns=phases.high_ns):
        return Cycle(vector, function(weights, threshold, vector), part, low_ns, high_ns)

    # farthest highs first, nearest lows first
    others = [vector for vector in worstcase.vectors(pins) if vector not in (zeros, ones, below, above)]
    highs = [vector for vector in others if function(weights, threshold, vector)]
    lows = [vector for vector in others if not function(weights, threshold, vector)]
    highs.sort(key=lambda vector: -distance(weights, threshold, vector))
    lows.sort(key=lambda vector: distance(weights, threshold, vector))
    highs = [ones] * (len(lows) - len(highs)) + highs
    lows += [zeros] * (len(highs) - len(lows))

    main = [zeros, above, zeros, ones, below]
    for high, low in zip(highs, lows):
        main += [high, low]
    size = math.ceil(len(main) / runs)
    parts = [main[start:start + size] for start in range(0, len(main), size)]
    for part in parts[1:]:
        part.insert(0, zeros if function(weights, threshold, part[0]) else ones)
    cycles = [[cycle(vector, "main") for vector in part] for part in parts]

    # results that repeat, with the inputs held and with the inputs moving, then E held low for 1 us before a
    # change of Q and E held high for 1 us before another
    hold = [cycle(vector, "repeat") for vector in (zeros, above, ones, ones, below, below, zeros)]
    hold += [cycle(above, "long low", low_ns=LONG_NS), cycle(below, "long high", high_ns=LONG_NS),
             cycle(above, "after long high")]
    cycles.append(hold)
    check(cycles, weights, threshold, below, above, phases)
    return cycles


def check(runs, weights, threshold, below, above, phases=PHASES):
    """Refuse a sequence that could pass a cell that never resolves or never clears phi."""
    pins = list(weights)
    zeros, ones = dict.fromkeys(pins, 0), dict.fromkeys(pins, 1)
    for name, vector, q in (("below", below, 0), ("above", above, 1)):
        if function(weights, threshold, vector) != q:
            raise BenchError(f"the worst-case pattern {name} t, {worstcase.describe(vector)}, gives Q = {1 - q}")
    if phases.switch_ns < EDGE_NS + GUARD_NS or phases.low_ns < phases.switch_ns + EDGE_NS + GUARD_NS:
        raise BenchError(f"inputs that move {phases.switch_ns:g} ns into an E low of {phases.low_ns:g} ns "
                         f"come within {GUARD_NS:g} ns of an E edge")
    if not runs or any(len(run) < 2 for run in runs):
        raise BenchError("every run needs two cycles or more")

    for number, run in enumerate(runs, 1):
        for index, cycle in enumerate(run, 1):
            where = f"run {number}, cycle {index}"
            if set(cycle.vector) != set(pins) or any(bit not in (0, 1) for bit in cycle.vector.values()):
                raise BenchError(f"{where}: {worstcase.describe(cycle.vector)} is not a vector of 0 and 1 "
                                 f"on {' '.join(pins)}")
            if cycle.q != function(weights, threshold, cycle.vector):
                raise BenchError(f"{where} expects Q = {cycle.q}, but the weights give "
                                 f"{function(weights, threshold, cycle.vector)} for {worstcase.describe(cycle.vector)}")
            if cycle.low_ns < phases.low_ns or cycle.high_ns < phases.high_ns:
                raise BenchError(f"{where} is shorter than the cycle of {phases.low_ns:g} ns low "
                                 f"and {phases.high_ns:g} ns high")

    # every vector after one of the other result, the worst-case pair after all inputs high or low
    followed, changes = set(), 0
    for number, run in enumerate(runs, 1):
        main = [cycle for cycle in run if cycle.part == "main"]
        for index, (before, cycle) in enumerate(zip(main, main[1:]), 2):
            if cycle.q == before.q:
                raise BenchError(f"expected Q does not change in run {number}, main cycle {index} "
                                 f"({worstcase.describe(cycle.vector)} after {worstcase.describe(before.vector)})")
            for pattern, extreme, level in ((below, ones, "high"), (above, zeros, "low")):
                if cycle.vector == pattern and before.vector != extreme:
                    raise BenchError(f"{worstcase.describe(cycle.vector)} does not follow all inputs {level} "
                                     f"in run {number}, main cycle {index}")
            followed.add(tuple(cycle.vector[pin] for pin in pins))
            changes += 1
    if not changes:
        raise BenchError("the sequence has no main part in which Q changes")
    missing = [vector for vector in worstcase.vectors(pins) if tuple(vector.values()) not in followed]
    if missing:
        raise BenchError(f"the main part never drives {worstcase.describe(missing[0])} "
                         "after a vector of the other result")

    pairs = [pair for run in runs for pair in zip(run, run[1:])]
    held = {cycle.q for before, cycle in pairs if cycle.part == "repeat" and cycle.q == before.q
            and cycle.vector == before.vector}
    if held != {0, 1}:
        raise BenchError("the sequence needs cycles that repeat 0 and cycles that repeat 1 with the inputs held")
    if not any(cycle.low_ns >= LONG_NS and cycle.q != before.q for before, cycle in pairs):
        raise BenchError(f"no cycle holds E low for {LONG_NS:g} ns before Q changes")
    if not any(cycle.high_ns >= LONG_NS and after.q != cycle.q for cycle, after in pairs):
        raise BenchError(f"no cycle holds E high for {LONG_NS:g} ns and is followed by a change of Q")


def timeline(cycles, last_low_ns=LOW_NS):
    """E edges of each cycle in ns and the time at which its result is judged again, the end of the next E low.

    E starts low from the DC point, and a last E low of the given length ends the run."""
    edges, start = [], 0.0
    for cycle in cycles:
        rise = start + cycle.low_ns
        start = rise + cycle.high_ns
        edges.append((rise, start))
    stop = start + last_low_ns
    settles = [rise for rise, _ in edges[1:]] + [stop]
    return [Timing(rise, fall, settle) for (rise, fall), settle in zip(edges, settles)], stop


def pwl(points):
    text = " ".join(f"{time:.6g}n {value:.6g}" for time, value in points)
    return f"pwl({text})"


def enable_source(timings, vdd, net="e", shift=0.0):
    """The source line of E, with every edge moved by shift ns."""
    points = [(0.0, 0.0)]
    for timing in timings:
        points += [(timing.rise + shift, 0.0), (timing.rise + shift + EDGE_NS, vdd),
                   (timing.fall + shift, vdd), (timing.fall + shift + EDGE_NS, 0.0)]
    return f"v{net} {net} 0 {pwl(points)}"


def sources(cycles, timings, vdd, enable="e", nets=None, switch_ns=SWITCH_NS):
    """Source lines for E and each input. Inputs move switch_ns after E starts to fall."""
    lines = [enable_source(timings, vdd, enable)]
    nets = nets or {pin: pin.lower() for pin in cycles[0].vector}
    for pin, net in nets.items():
        level = cycles[0].vector[pin] * vdd
        points = [(0.0, level)]
        for cycle, before in zip(cycles[1:], timings):
            new = cycle.vector[pin] * vdd
            if new != level:
                switch = before.fall + switch_ns
                points += [(switch, level), (switch + EDGE_NS, new)]
                level = new
        lines.append(f"v{net} {net} 0 {pwl(points)}")
    return lines


@dataclass(frozen=True)
class Waves:
    time: np.ndarray
    q: np.ndarray
    qb: np.ndarray


def read_waves(path, names=("v(q)", "v(qb)")):
    """Q and QB as ngspice's wrdata wrote them, with one time column and the vector names on top."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror or error}") from None
    if not lines or lines[0].split() != ["time", *names]:
        raise BenchError(f"{path}: the first line is not 'time {' '.join(names)}'")
    rows = []
    for place, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{place}: unparsed line '{line.strip()}'") from None
        if len(row) != len(names) + 1 or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}:{place}: unparsed line '{line.strip()}'")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise BenchError(f"{path}: time runs backwards")
    return Waves(data[:, 0], data[:, 1], data[:, 2])


def judge(cycles, timings, waves, vdd):
    """Faults of each cycle, as (index, [text]), for the cycles with any.

    Q and QB must lie within RAIL of their rails at the end of the cycle's E high and at the end of the E low
    after it, and stay there in between. In a cycle whose result repeats the last one, they must also stay there
    through the E high."""
    end = waves.time[-1] * 1e9
    if timings[-1].settle > end * (1 + 1e-9):
        raise BenchError(f"the waveforms end at {end:.3f} ns, before the last judging point {timings[-1].settle:.3f} ns")
    band = RAIL * vdd
    faults = []
    for index, (cycle, timing) in enumerate(zip(cycles, timings)):
        problems = []
        for name, values, bit in (("Q", waves.q, cycle.q), ("QB", waves.qb, 1 - cycle.q)):
            rail = bit * vdd
            for label, at in (("end of E high", timing.fall), ("end of E low", timing.settle)):
                value = float(np.interp(at * 1e-9, waves.time, values))
                if abs(value - rail) > band:
                    problems.append(f"{name} = {value:.3f} V at the {label}, {at:.3f} ns")
            windows = [(timing.fall, timing.settle)]
            if index and cycles[index - 1].q == cycle.q:
                windows.append((timing.rise, timing.fall))
            for start, stop in windows:
                time, value = excursion(waves.time, values, start * 1e-9, stop * 1e-9, rail)
                if abs(value - rail) > band:
                    problems.append(f"{name} leaves its rail while it should hold, {value:.3f} V at {time * 1e9:.3f} ns")
        if problems:
            faults.append((index, problems))
    return faults


def excursion(times, values, start, stop, rail):
    """The point farthest from the rail between start and stop, ends included."""
    inside = (times > start) & (times < stop)
    points = [(start, float(np.interp(start, times, values))), (stop, float(np.interp(stop, times, values)))]
    points += zip(times[inside].tolist(), values[inside].tolist())
    return max(points, key=lambda point: abs(point[1] - rail))


def crossing(times, values, level, start, stop, rising):
    """The first time between start and stop at which the values pass level in the given direction, interpolated
    linearly, or None where they do not."""
    inside = (times >= start) & (times <= stop)
    points = [(start, float(np.interp(start, times, values)))]
    points += zip(times[inside].tolist(), values[inside].tolist())
    points.append((stop, float(np.interp(stop, times, values))))
    for (time, value), (next_time, next_value) in zip(points, points[1:]):
        if (value < level <= next_value) if rising else (value > level >= next_value):
            return time + (level - value) / (next_value - value) * (next_time - time)
    return None


def temperatures(log_path):
    """Every temperature that ngspice says it ran at."""
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise BenchError(f"{log_path}: {error.strerror or error}") from None
    return {float(value) for value in TEMPERATURE.findall(text)}


@dataclass(frozen=True)
class Cut:
    """Transistors whose gates move onto a port of their own: those with the gate on a net, those with a channel
    end on a net, or those with both. Net names are compared in lower case, as Magic lowers inner nets."""

    port: str
    gate: str | None = None
    channel: str | None = None

    def takes(self, drain, gate, source):
        return ((self.gate is None or gate.lower() == self.gate.lower()) and
                (self.channel is None or self.channel.lower() in (drain.lower(), source.lower())))

    def describe(self):
        parts = [f"its gate on {self.gate.lower()}" if self.gate else "",
                 f"its channel on {self.channel.lower()}" if self.channel else ""]
        return " and ".join(part for part in parts if part)


def rewired(text, cell, cuts, name, nets=()):
    """The cell's subcircuit, renamed, with the gates of each cut brought out onto the cut's port.

    Gives the text of the subcircuit and the ports that it adds after the cell's own: the ports of the cuts, then
    the given inner nets. A deck may then tie each port back to its net, or drive it apart."""
    lines = [line for _, line in worstcase.joined(text)]

    starts = [index for index, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise BenchError(f"the netlist has {'no' if not starts else 'more than one'} subckt {cell}")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"]
    if not ends:
        raise BenchError(f"subckt {cell} has no .ends")
    body = lines[start + 1:ends[0]]

    count, used, written = [0] * len(cuts), set(), []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            written.append(line)
            continue
        connections = [word for word in words[1:] if "=" not in word]
        used.update(net.lower() for net in connections)
        if words[0][0].lower() in "xm" and len(connections) == 5 and connections[-1].lower() in TRANSISTORS:
            for index, cut in enumerate(cuts):
                if cut.takes(*connections[:3]):
                    count[index] += 1
                    words[2] = cut.port
                    line = " ".join(words)
                    break
        written.append(line)
    for cut, taken in zip(cuts, count):
        if not taken:
            raise BenchError(f"subckt {cell}: no transistor has {cut.describe()}")
    absent = [net for net in nets if net.lower() not in used]
    if absent:
        raise BenchError(f"subckt {cell}: no net {', '.join(absent)}")

    head = lines[start].split()
    added = [cut.port for cut in cuts] + list(nets)
    taken = [port for port in added if port.lower() in {each.lower() for each in head[2:]}]
    if taken:
        raise BenchError(f"subckt {cell} already has a port {', '.join(taken)}")
    text = "\n".join([" ".join([head[0], name, *head[2:], *added]), *written, f".ends {name}"])
    return text + "\n", added


def probed(text, cell, phi, threshold_node, nets=("S1", "S2", "SE")):
    """The cell's subcircuit CELL_probed with the input pair's gates cut from phi and t onto the ports phi_gate
    and th_gate, and phi, t and the given inner nets brought out after them."""
    cuts = [Cut("phi_gate", gate=phi), Cut("th_gate", gate=threshold_node)]
    return rewired(text, cell, cuts, f"{cell}_probed", [phi, threshold_node, *nets])
