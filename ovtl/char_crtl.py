import functools
import math
import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import crtl as bench
from ovtl import cells, char, crtl, rules, spice
from ovtl.study import search, worstcase

# E to Q tables, slews 20 to 80% in ns and loads in fF
E_SLEWS_NS = (0.05, 0.2, 0.8)
LOADS_FF = (2.5, 10, 40)

# Constraints and pulse widths are found with the fastest E edge of the tables and a slow data edge, so that a
# data pin's max_transition covers the nets that a router gives it. The load is the middle one of the tables.
CONSTRAINT_E_SLEW_NS = E_SLEWS_NS[0]
DATA_SLEW_NS = 0.4
CONSTRAINT_LOAD_FF = LOADS_FF[1]

# Hold is a table over E's transition, the first and last of the E to Q tables, and the data edge's, from the
# fastest edge that the library's drivers give (10 ps from INVX4 at tt) to the data pins' max_transition. The data
# pins pass a sampler that shuts as E rises, so the contour moves with both edges.
HOLD_E_SLEWS_NS = (E_SLEWS_NS[0], E_SLEWS_NS[-1])
HOLD_DATA_SLEWS_NS = (0.01, DATA_SLEW_NS)

# failure contour: a wrong Q or QB, or E to Q or E to QB pushed out by this share
PUSH_OUT = 0.1

# E high is searched at the tables' largest load, the outputs' max_capacitance, since an output still on its edge
# when E falls is finished by the keeper alone, and a run of it also fails where a delay or a 20 to 80% slew strays
# from the relaxed run's by more than the Liberty's agreement, 5% or 2 ps. E low, the precharge, which the output
# load does not lengthen, keeps the middle load and the push-out alone.
HIGH_LOAD_FF = LOADS_FF[-1]
AGREEMENT = 0.05
AGREEMENT_FLOOR_NS = 0.002

# Offsets in sigma of the offset bench, five first (row S2). Where the cell fails even with relaxed timing
# against the full offset, its static margin is smaller than the offset, and the search takes the largest of
# the others at which the relaxed run works. The summary of the searches gives the offset of each constraint.
OFFSET_STEPS = (5, 4.5, 4, 3.5, 3, 2, 1, 0)
STEPS = 5

# search ranges in ns, the relaxed end first
SETUP_RANGE = (-0.6, 0.6)
HOLD_RANGE = (0.6, -0.4)
PULSE_RANGE = (2.5, 0.1)

# cycle of the runs in ns: the first E low follows a DC start, where phi and t are already reset
FIRST_LOW_NS = 0.2
LOW_NS = 1.2

# E low before the cycle of a hold search, which leaves room for a data edge up to 0.4 ns before E
HOLD_LOW_NS = 1.6
HIGH_NS = {"tt": 1.3, "ss": 1.8}
LAST_LOW_NS = 0.4
SWITCH_NS = 0.1

# The tables take a fine step limit, since a coarse one widens a 54 ps output slew of CG4 to 69 ps. A search's
# runs are judged on levels and on a 10% push-out, which the coarse limit resolves, and take less than half
# the time.
STEP_NS = 0.002
LIMIT_NS = 0.02
SEARCH_LIMIT_NS = 0.05
OFF_GRID_NS = 0.0013

RAIL = 0.1


class CharacteriseError(char.CharacteriseError):
    pass


class RelaxedFailure(CharacteriseError):
    """The cell fails at the relaxed end of a search, so no timing makes it work."""


@dataclass(frozen=True)
class Clocked:
    """A CRTL cell as the characteriser sees it, read once from its parameter file."""

    name: str
    weights: dict
    threshold: int
    enable: str
    q: str
    qb: str
    phi: str
    threshold_net: str
    plates: dict
    threshold_plate: str
    bias_plates: tuple
    sigma_mv: float

    @classmethod
    def load(cls, name):
        parameters = cells.load(name)
        if parameters["function"] != "crtl":
            raise CharacteriseError(f"{name} is not a CRTL cell")
        q, qb = parameters["outputs"]
        return cls(name, crtl.weights(parameters), crtl.threshold(parameters), parameters["enable"], q, qb,
                   parameters["phi_net"], parameters["threshold_net"], parameters["plates"],
                   parameters["threshold_plate"], tuple(worstcase.bias_plates(parameters)),
                   cells.number(parameters, "offset_sigma_mv"))

    @property
    def pins(self):
        return list(self.weights)

    def value(self, vector):
        return int(sum(self.weights[pin] * vector[pin] for pin in self.pins) >= self.threshold)


def next_state(weights, threshold):
    """The threshold function as a Liberty expression, expanded on the heaviest input first."""
    items = sorted(weights.items(), key=lambda item: -item[1])

    @functools.lru_cache(None)
    def part(index, need):
        if need <= 0:
            return "1"
        if need > sum(weight for _, weight in items[index:]):
            return "0"
        pin, weight = items[index]
        taken, left = part(index + 1, need - weight), part(index + 1, need)
        term = pin if taken == "1" else f"{pin}&({taken})" if "|" in taken else f"{pin}&{taken}"
        return term if left == "0" else f"{term}|{left}"

    return part(0, threshold)


def deciding(cell, network, pin):
    """The other inputs for each result of a pin's deciding patterns, as {q: vector with the pin at q}.

    A pattern decides when the pin alone sets Q. For each result the pattern whose phi lies nearest t on that
    result's side is taken, from the capacitances of the netlist that is simulated."""
    others = [other for other in cell.pins if other != pin]
    found = {}
    for q in (0, 1):
        best = None
        for bits in worstcase.vectors(others):
            vector = {**bits, pin: q}
            if cell.value({**bits, pin: 1}) != 1 or cell.value({**bits, pin: 0}) != 0:
                continue
            phi, t = network.solve([name for name in cell.pins if vector[name]])
            margin = phi - t if q else t - phi
            key = (margin, sum(vector.values()))
            if best is None or key < best[0]:
                best = (key, vector)
        if best is None:
            raise CharacteriseError(f"{cell.name}: no pattern in which {pin} decides")
        found[q] = best[1]
    return found


@dataclass(frozen=True)
class Cycle:
    vector: dict
    low_ns: float
    high_ns: float


@dataclass(frozen=True)
class Edge:
    """One input edge placed against a cycle's E: its 50% point at_ns after E's 50% point, to level. The cycle's
    result is that of the new level where the edge decides it (setup), else that of the old one (hold). The other
    pins given move with it, in the same direction."""

    pin: str
    cycle: int
    at_ns: float
    level: int
    decides: bool
    slew: float = DATA_SLEW_NS
    others: tuple = ()

    @property
    def pins(self):
        return (self.pin, *self.others)


@dataclass(frozen=True)
class Stimulus:
    """The cycles of one run, each judged on the result of its vector, the cycles timed for E to Q, and a moved
    input edge. Inputs move switch_ns after E has fallen, or before it where switch_ns is negative."""

    cycles: tuple
    timed: tuple
    edge: Edge | None = None
    switch_ns: float = SWITCH_NS


@dataclass(frozen=True)
class Run:
    """What one run measured: the faults of its cycles, and E to Q and E to QB of each timed cycle in ns."""

    faults: list
    delays: dict
    slews: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)


def ramp(slew):
    return slew / (char.UPPER - char.LOWER)


def timeline(stimulus, e_slew):
    """E rise and fall starts of each cycle, and the end of the run, in ns."""
    full = ramp(e_slew)
    edges, start = [], 0.0
    for cycle in stimulus.cycles:
        rise = start + cycle.low_ns
        fall = rise + cycle.high_ns
        start = fall + full
        edges.append((rise, fall))
    return edges, start + LAST_LOW_NS


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {value:.6g}" for time, value in points) + ")"


def input_points(cell, stimulus, edges, vdd, e_slew):
    """Set-points of each input: moved in the E low before each cycle, and the moved edge where the stimulus has one."""
    full_e, full_data = ramp(e_slew), ramp(DATA_SLEW_NS)
    points = {}
    for pin in cell.pins:
        level = stimulus.cycles[0].vector[pin]
        track = [(0.0, level * vdd)]
        for index, cycle in enumerate(stimulus.cycles[1:], 1):
            new = cycle.vector[pin]
            if stimulus.edge and pin in stimulus.edge.pins and stimulus.edge.cycle == index:
                new = 1 - stimulus.edge.level
            if new != level:
                at = edges[index - 1][1] + full_e + stimulus.switch_ns
                track += [(at, level * vdd), (at + full_data, new * vdd)]
                level = new
        if stimulus.edge and pin in stimulus.edge.pins:
            rise = edges[stimulus.edge.cycle][0]
            full_edge = ramp(stimulus.edge.slew)
            middle = rise + full_e / 2 + stimulus.edge.at_ns
            start = middle - full_edge / 2
            if start <= track[-1][0]:
                raise CharacteriseError(f"the edge of {pin} at {stimulus.edge.at_ns:g} ns comes before its input "
                                        "has settled from the last cycle")
            track += [(start, level * vdd), (start + full_edge, stimulus.edge.level * vdd)]
        points[pin] = track
    return points


def expected(cell, stimulus):
    """Q of each cycle: its vector's result, or, where the moved edge comes after E, the result before the edge."""
    values = []
    for index, cycle in enumerate(stimulus.cycles):
        vector = dict(cycle.vector)
        if stimulus.edge and stimulus.edge.cycle == index:
            vector[stimulus.edge.pin] = stimulus.edge.level if stimulus.edge.decides else 1 - stimulus.edge.level
        values.append(cell.value(vector))
    return values


def judge(cell, stimulus, edges, stop, waves, vdd, e_slew, expected_q):
    """Faults and the E to Q and E to QB delays of the timed cycles.

    Q and QB must sit within RAIL of the rails of the cycle's result at the end of the E low after it. A timed
    cycle must pass half the supply on both outputs between E's 50% point and that end."""
    end = waves.time[-1] * 1e9
    if stop > end * (1 + 1e-9):
        raise CharacteriseError(f"the waveforms end at {end:.3f} ns, before the run's end {stop:.3f} ns")
    full = ramp(e_slew)
    band = RAIL * vdd
    faults, delays = [], {}
    for index, (rise, _) in enumerate(edges):
        settle = edges[index + 1][0] if index + 1 < len(edges) else stop
        q = expected_q[index]
        for name, values, bit in (("Q", waves.q, q), ("QB", waves.qb, 1 - q)):
            value = float(np.interp(settle * 1e-9, waves.time, values))
            if abs(value - bit * vdd) > band:
                faults.append(f"cycle {index + 1}: {name} = {value:.3f} V at {settle:.3f} ns, expected {bit}")
        if index in stimulus.timed:
            if index == 0 or expected_q[index - 1] == q:
                raise CharacteriseError(f"timed cycle {index + 1} does not change Q")
            middle = rise + full / 2
            for name, values, rising in (("Q", waves.q, q == 1), ("QB", waves.qb, q == 0)):
                passed = bench.crossing(waves.time, values, vdd / 2, middle * 1e-9, settle * 1e-9, rising)
                delays[(index, name)] = None if passed is None else passed * 1e9 - middle
                if passed is None:
                    faults.append(f"cycle {index + 1}: {name} does not pass half the supply")
    return faults, delays


def output_slews(waves, edges, stimulus, vdd, expected_q):
    slews = {}
    for index in stimulus.timed:
        start = edges[index][0] * 1e-9
        settle = (edges[index + 1][0] if index + 1 < len(edges) else waves.time[-1] * 1e9) * 1e-9
        q = expected_q[index]
        for name, values, rising in (("Q", waves.q, q == 1), ("QB", waves.qb, q == 0)):
            levels = (char.LOWER, char.UPPER) if rising else (char.UPPER, char.LOWER)
            first = bench.crossing(waves.time, values, levels[0] * vdd, start, settle, rising)
            second = bench.crossing(waves.time, values, levels[1] * vdd, start, settle, rising)
            if first is None or second is None:
                raise CharacteriseError(f"cycle {index + 1}: {name} does not pass 20% and 80% of the supply")
            slews[(index, name)] = (second - first) * 1e9
    return slews


class Bench:
    """Runs of one CRTL cell on its extracted netlist, with the sense amplifier's input pair cut from phi so that
    an input offset can be put in series with phi's gates."""

    def __init__(self, cell, header, netlist, folder, vdd, corner_name):
        self.cell = cell
        self.header = header
        self.vdd = vdd
        self.corner_name = corner_name
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.order = char.ports(netlist, cell.name)
        text, self.added = bench.probed(Path(netlist).read_text(), cell.name, cell.phi, cell.threshold_net, ())
        # every job of a pool writes the same text, so a rename keeps a reader from a half-written file
        self.netlist = self.folder / f"{cell.name}_probed.spice"
        with tempfile.NamedTemporaryFile("w", dir=self.folder, suffix=".partial", delete=False) as partial:
            partial.write(text)
        os.replace(partial.name, self.netlist)
        self.network = worstcase.extracted(netlist, cell.name, cell.phi, cell.threshold_net, cell.plates,
                                           cell.threshold_plate, cell.bias_plates)
        self.high_ns = HIGH_NS.get(corner_name, max(HIGH_NS.values()))

    @classmethod
    def at_corner(cls, cell, corner_name, folder, netlist_folder=spice.EXTRACTED):
        corner = spice.corner(corner_name)
        return cls(cell, spice.header(corner), spice.netlist(cell.name, netlist_folder),
                   Path(folder) / cell.name / corner_name, corner.vdd, corner_name)

    @classmethod
    def under(cls, cell, setting, corner_name):
        """The runs of a bench, on the netlist, models and folder of its benches.crtl.Setting."""
        return cls(cell, setting.header, setting.netlist, setting.folder, setting.vdd, corner_name)

    def nets(self):
        cell = self.cell
        nets = {pin: pin.lower() for pin in [*cell.pins, cell.enable]}
        nets |= {cell.q: "q", cell.qb: "qb", "VDD": "vdd", "VSS": "0"}
        return nets | {port: port.lower() for port in self.added}

    def sources(self, stimulus, e_slew):
        """The set-points of E and of every input, by source name."""
        cell, vdd, nets = self.cell, self.vdd, self.nets()
        edges, _ = timeline(stimulus, e_slew)
        full = ramp(e_slew)
        points = [(0.0, 0.0)]
        for rise, fall in edges:
            points += [(rise, 0.0), (rise + full, vdd), (fall, vdd), (fall + full, 0.0)]
        found = {f"v{nets[cell.enable]}": points}
        for pin, track in input_points(cell, stimulus, edges, vdd, e_slew).items():
            found[f"v{nets[pin]}"] = track
        return found

    def circuit(self, stimulus, load_ff, e_slew, name):
        """The deck up to its control block, with the offset source at zero."""
        nets = self.nets()
        lines = [f"* {self.cell.name} at {self.corner_name}, {name}", self.header,
                 f".include {self.netlist.resolve()}", "vdd vdd 0 {vdd}"]
        for source, points in self.sources(stimulus, e_slew).items():
            lines.append(f"{source} {source[1:]} 0 {pwl(points)}")
        phi_gate, threshold_gate, phi, threshold_node = (nets[port] for port in self.added[:4])
        lines += [f"voffset {phi_gate} {phi} 0", f"vthreshold {threshold_gate} {threshold_node} 0"]
        lines.append(char.instance("x1", f"{self.cell.name}_probed", self.order + self.added, nets))
        lines += [f"cq q 0 {load_ff:.6g}f", f"cqb qb 0 {load_ff:.6g}f"]
        return lines

    def analysis(self, stimulus, e_slew, limit_ns, waves):
        """Control lines of one transient that writes Q and QB to waves and measures the supply's charge in each
        timed cycle, from its E rise to the next."""
        edges, stop = timeline(stimulus, e_slew)
        lines = [f"tran {STEP_NS}n {stop + OFF_GRID_NS:.6g}n 0 {limit_ns}n", f"wrdata {waves} v(q) v(qb)"]
        names = []
        for index in stimulus.timed:
            end = edges[index + 1][0] if index + 1 < len(edges) else stop
            lines.append(f"meas tran charge_{index} integ i(vdd) from={edges[index][0]:.6g}n to={end:.6g}n")
            names.append(f"charge_{index}")
        lines += [f"echo result {label} $&{label}" for label in names]
        return lines, names

    def run(self, stimulus, offset_mv, load_ff, e_slew, name, limit_ns=LIMIT_NS):
        """Simulate one stimulus in a run of its own and judge it. A run that ngspice cannot finish is an error."""
        folder = self.folder / name
        (folder / "waves.txt").unlink(missing_ok=True)
        analysis, names = self.analysis(stimulus, e_slew, limit_ns, "waves.txt")
        # the offset is set by alter, as in a session, so that both give it alike
        lines = self.circuit(stimulus, load_ff, e_slew, name) + [
            ".control", "set wr_singlescale", "set wr_vecnames", f"alter voffset dc = {offset_mv / 1000:.6g}",
            *analysis, ".endc", ".end"]
        values = spice.run(folder, "\n".join(lines) + "\n", names, name="run")
        return self.verdict(stimulus, e_slew, folder / "waves.txt", values)

    def verdict(self, stimulus, e_slew, path, values):
        edges, stop = timeline(stimulus, e_slew)
        waves = bench.read_waves(path)
        expected_q = expected(self.cell, stimulus)
        faults, delays = judge(self.cell, stimulus, edges, stop, waves, self.vdd, e_slew, expected_q)
        slews, energy = {}, {}
        if not faults:
            slews = output_slews(waves, edges, stimulus, self.vdd, expected_q)
            # leakage over one cycle is below 1e-5 pJ, so it is not taken off
            energy = {index: -values[f"charge_{index}"] * self.vdd * 1e12 for index in stimulus.timed}
        return Run(faults, delays, slews, energy)


class Sweep:
    """Runs in one ngspice session, which parses the netlist once. Each run alters E, the inputs and the offset
    and simulates again."""

    def __init__(self, runs, first, load_ff, e_slew, name, limit_ns=SEARCH_LIMIT_NS):
        self.runs, self.load_ff, self.e_slew, self.limit_ns = runs, load_ff, e_slew, limit_ns
        self.folder = runs.folder / name
        self.count = 0
        deck = "\n".join(runs.circuit(first, load_ff, e_slew, name) + [".end"]) + "\n"
        self.session = spice.Session(self.folder, deck, name="sweep")
        self.session.send(["set wr_singlescale", "set wr_vecnames"], [])

    def run(self, stimulus, offset_mv, load_ff=None, e_slew=None):
        """One run, at the session's load and E transition unless others are given."""
        self.count += 1
        load_ff = self.load_ff if load_ff is None else load_ff
        e_slew = self.e_slew if e_slew is None else e_slew
        waves = f"waves_{self.count}.txt"
        (self.folder / waves).unlink(missing_ok=True)
        commands = [f"alter @{source}[pwl] = [ {' '.join(f'{time * 1e-9:.6g} {value:.6g}' for time, value in points)} ]"
                    for source, points in self.runs.sources(stimulus, e_slew).items()]
        commands += [f"alter voffset dc = {offset_mv / 1000:.6g}", f"alter cq = {load_ff * 1e-15:.6g}",
                     f"alter cqb = {load_ff * 1e-15:.6g}"]
        analysis, names = self.runs.analysis(stimulus, e_slew, self.limit_ns, waves)
        values = self.session.send([*commands, *analysis, "destroy all"], names)
        return self.runs.verdict(stimulus, e_slew, self.folder / waves, values)

    def close(self, kill=False):
        self.session.close(kill)


def worst(cell, network):
    """The vector of each result whose phi lies nearest t, as {q: vector}."""
    found = {}
    for vector in worstcase.vectors(cell.pins):
        q = cell.value(vector)
        phi, t = network.solve([pin for pin in cell.pins if vector[pin]])
        key = (phi - t if q else t - phi, sum(vector.values()))
        if q not in found or key < found[q][0]:
            found[q] = (key, vector)
    if set(found) != {0, 1}:
        raise CharacteriseError(f"{cell.name}: its function has one result only")
    return {q: vector for q, (_, vector) in found.items()}


@dataclass(frozen=True)
class Search:
    """One constraint: its kind (setup, hold, high or low), the pin, the data edge's level after it, and the
    transitions of E and of the data edge at which it is searched."""

    kind: str
    pin: str | None = None
    level: int | None = None
    e_slew: float = CONSTRAINT_E_SLEW_NS
    data_slew: float = DATA_SLEW_NS

    @property
    def label(self):
        if self.pin is None:
            return f"pulse_{self.kind}"
        label = f"{self.kind}_{self.pin}_{'rise' if self.level else 'fall'}"
        if (self.e_slew, self.data_slew) != (CONSTRAINT_E_SLEW_NS, DATA_SLEW_NS):
            label += f"_e{self.e_slew * 1000:g}_d{self.data_slew * 1000:g}"
        return label


def stimulus(cell, network, wanted, point, high_ns):
    """The run of one search at one point, in ns: the data edge's time against E, or the pulse width."""
    zeros, ones = dict.fromkeys(cell.pins, 0), dict.fromkeys(cell.pins, 1)
    if wanted.kind in ("setup", "hold"):
        patterns = deciding(cell, network, wanted.pin)
        # setup takes the new level's pattern, hold the old one's
        decided = wanted.level if wanted.kind == "setup" else 1 - wanted.level
        test = patterns[decided]
        before = ones if decided == 0 else zeros
        cycles = (Cycle(before, FIRST_LOW_NS, high_ns), Cycle(test, LOW_NS if wanted.kind == "setup" else HOLD_LOW_NS,
                                                                 high_ns))
        if wanted.kind == "setup":
            return Stimulus(cycles, (1,), Edge(wanted.pin, 1, point, wanted.level, True, wanted.data_slew))

        # every other pin at the old level moves with the held pin, which pushes phi furthest toward the new result
        others = tuple(pin for pin in cell.pins if pin != wanted.pin and test[pin] == 1 - wanted.level)
        return Stimulus(cycles, (1,), Edge(wanted.pin, 1, point, wanted.level, False, wanted.data_slew, others))
    below, above = worst(cell, network)[0], worst(cell, network)[1]
    if wanted.kind == "high":
        cycles = (Cycle(zeros, FIRST_LOW_NS, high_ns), Cycle(above, LOW_NS, point), Cycle(ones, LOW_NS, point),
                  Cycle(below, LOW_NS, point))
        return Stimulus(cycles, (1, 3))
    if wanted.kind == "low":
        # A cycle's E low runs from the end of E's fall to the start of its rise, one ramp short of the width
        # between the 50% points. The inputs move as E falls, since a short E low has no room for them.
        low = point - ramp(CONSTRAINT_E_SLEW_NS)
        cycles = (Cycle(zeros, FIRST_LOW_NS, high_ns), Cycle(above, low, high_ns), Cycle(ones, low, high_ns),
                  Cycle(below, low, high_ns))
        return Stimulus(cycles, (1, 3), switch_ns=-ramp(CONSTRAINT_E_SLEW_NS))
    raise CharacteriseError(f"no search of kind {wanted.kind!r}")


def contour(run_at, wanted, relaxed, tight, steps=STEPS, reference=None, done=None):
    """The constraint at the failure contour of one search, by a bracketed bisection of a fixed number of steps.

    run_at(point) simulates the search's run at one point and gives a Run. The reference point, the relaxed end
    unless another is given, is simulated first and sets the reference E to Q and E to QB, against which
    acceptable() judges every point. Setup and hold are the data edge's time against E, the pulse widths their
    length, each given as the constraint's own sign."""
    done = {} if done is None else done

    # The relaxed end is both the reference and the bisection's first end, and runs once. Runs already made at a
    # point, with the same offset, may be passed in as done.
    def judged(point):
        if point not in done:
            done[point] = run_at(point)
            if not isinstance(done[point], Run):
                raise CharacteriseError(f"{wanted.label}: the run at {point:g} ns gave no result")
        return done[point]

    def passes(point):
        return acceptable(wanted, judged(point), first, f"{wanted.label}: the run at {point:g} ns")

    first = judged(relaxed if reference is None else reference)
    if first.faults:
        raise RelaxedFailure(f"{wanted.label}: the relaxed run fails, so the range does not bracket the "
                             f"contour: {'; '.join(first.faults)}")
    if not first.delays:
        raise CharacteriseError(f"{wanted.label}: the relaxed run times no cycle")

    # the bisection wants the passing end lower, so hold and pulse widths search their negatives
    sign = 1 if wanted.kind == "setup" else -1
    if steps == 0:
        # a range of one step, whose ends are the whole search
        if not passes(relaxed):
            raise CharacteriseError(f"{wanted.label}: the early end {relaxed:g} fails, so the range does not bracket "
                                    "the limit")
        if passes(tight):
            raise CharacteriseError(f"{wanted.label}: the late end {tight:g} passes, so the range does not bracket "
                                    "the limit")
        point = sign * relaxed
    else:
        try:
            point, _ = search.latest(lambda value: passes(sign * value), sign * relaxed, sign * tight, steps)
        except search.SearchError as error:
            raise CharacteriseError(f"{wanted.label}: {error}") from None
    # setup is how long before E the data must settle
    return -point if wanted.kind == "setup" else sign * point


def acceptable(wanted, found, reference, where):
    """Whether a run works against its search's relaxed run: no fault, no E to Q or E to QB of a timed cycle pushed
    out by more than PUSH_OUT, and for E high every delay and slew within AGREEMENT or AGREEMENT_FLOOR_NS."""
    if found.faults:
        return False
    for key, delay in found.delays.items():
        if key not in reference.delays:
            raise CharacteriseError(f"{where} times {key}, the relaxed run not")
        if delay is None or delay > (1 + PUSH_OUT) * reference.delays[key]:
            return False
    if wanted.kind != "high":
        return True
    for measured, expected in ((found.delays, reference.delays), (found.slews, reference.slews)):
        for key, value in expected.items():
            if measured.get(key) is None or abs(measured[key] - value) > max(AGREEMENT * value, AGREEMENT_FLOOR_NS):
                return False
    return True


def worse(first, second):
    """The larger of the two offset directions' constraints, which is the worse whichever came first."""
    for value in (first, second):
        if not isinstance(value, float | int) or isinstance(value, bool) or not math.isfinite(value):
            raise CharacteriseError(f"a constraint of {value!r} is not a number")
    return max(first, second)


def chains(cell):
    """The searches of a cell in chains that run in turn: for each kind, data edge and point of the hold table the
    pins from the heaviest weight down, so that each search can start from the last one's result, and each pulse
    width alone."""
    pins = sorted(cell.pins, key=lambda pin: -cell.weights[pin])
    found = [[Search("setup", pin, level) for pin in pins] for level in (1, 0)]
    found += [[Search("hold", pin, level, e_slew, data_slew) for pin in pins] for level in (1, 0)
              for e_slew in HOLD_E_SLEWS_NS for data_slew in HOLD_DATA_SLEWS_NS]
    return found + [[Search("high")], [Search("low")]]


RANGES = {"setup": SETUP_RANGE, "hold": HOLD_RANGE, "high": PULSE_RANGE, "low": PULSE_RANGE}

# A search that follows another of its chain first bisects a range of 2 ** NARROW_STEPS of the full range's last
# steps around the last result, or after a pin of equal weight tries the one step beyond it, and takes the full
# range where that does not bracket the contour.
NARROW_STEPS = 2
TWIN_STEPS = 0


def adverse(wanted):
    """The offset direction that works against the result of the search's cycle, which is searched first: phi's
    gates lower where the cycle decides Q = 1. The pulse widths time both results, so either can be the worse."""
    if wanted.kind in ("setup", "hold"):
        decided = wanted.level if wanted.kind == "setup" else 1 - wanted.level
        return -1 if decided else 1
    return -1


def narrowed(wanted, prior, steps=NARROW_STEPS):
    """A range of 2 ** steps of the full range's last steps centred on prior, in the search's own terms, or with
    no steps the one step from prior toward the tight end."""
    relaxed, tight = RANGES[wanted.kind]
    step = abs(tight - relaxed) / 2 ** STEPS
    # prior is a constraint; setup is searched as the data edge's time, which is its negative
    point = -prior if wanted.kind == "setup" else prior
    toward = 1 if tight > relaxed else -1
    if steps == 0:
        return point, point + toward * step
    half = step * 2 ** steps / 2
    return point - toward * half, point + toward * half


class Searcher:
    """The searches of one chain of one cell at one corner, in one ngspice session."""

    def __init__(self, runs, label):
        self.cell = runs.cell
        self.runs = runs
        self.label = label
        self.session = None
        self.done = {}

    def stimulus(self, wanted, point):
        return stimulus(self.cell, self.runs.network, wanted, point, self.runs.high_ns)

    def run(self, wanted, point, offset_mv):
        chosen = self.stimulus(wanted, point)
        load = HIGH_LOAD_FF if wanted.kind == "high" else CONSTRAINT_LOAD_FF
        if self.session is None:
            self.session = Sweep(self.runs, chosen, load, wanted.e_slew, self.label)
        return self.session.run(chosen, offset_mv, load, wanted.e_slew)

    def close(self, kill=False):
        if self.session is not None:
            self.session.close(kill)

    def search(self, wanted, direction, prior=None, steps=NARROW_STEPS):
        """The constraint with the offset in one direction and the offset in sigma that it carries."""
        for sigmas in OFFSET_STEPS:
            try:
                return self.at_offset(wanted, direction, sigmas, prior, steps), sigmas
            except RelaxedFailure:
                continue
        raise CharacteriseError(f"{wanted.label}: the cell fails with relaxed timing even without an offset")

    def at_offset(self, wanted, direction, sigmas, prior, steps):
        """The constraint from a narrowed range where a prior is given and it brackets the contour, else from the
        full range."""
        relaxed, tight = RANGES[wanted.kind]
        tries = [steps] + [NARROW_STEPS] * (steps < NARROW_STEPS) if prior is not None else []
        for count in tries:
            near_relaxed, near_tight = narrowed(wanted, prior, count)
            if (near_relaxed - relaxed) * (tight - relaxed) > 0 and (tight - near_tight) * (tight - relaxed) > 0:
                try:
                    return self.bisect(wanted, direction, sigmas, near_relaxed, near_tight, count, relaxed)
                except RelaxedFailure:
                    raise
                except CharacteriseError as error:
                    if "bracket" not in str(error):
                        raise
        return self.bisect(wanted, direction, sigmas, relaxed, tight, STEPS)

    def bisect(self, wanted, direction, sigmas, relaxed, tight, steps, reference=None):
        offset = direction * sigmas * self.cell.sigma_mv
        return contour(lambda point: self.run(wanted, point, offset), wanted, relaxed, tight, steps, reference,
                       self.done.setdefault((wanted, offset), {}))

    def works(self, wanted, direction, sigmas, value):
        """Whether the cell with the offset in one direction works at a constraint, against its own relaxed run."""
        relaxed, _ = RANGES[wanted.kind]
        offset = direction * sigmas * self.cell.sigma_mv
        done = self.done.setdefault((wanted, offset), {})

        def judged(point):
            if point not in done:
                done[point] = self.run(wanted, point, offset)
            return done[point]

        reference = judged(relaxed)
        if reference.faults:
            return False
        return acceptable(wanted, judged(-value if wanted.kind == "setup" else value), reference,
                          f"{wanted.label} at {value:g} ns")


def published(wanted, value):
    """The constraint that the Liberty file gives: the search's result, and for hold one bisection step more.

    A hold search moves the pins of one deciding pattern, and another pattern near t, whose moving pins shut their
    pass gates a little later, can need up to about 10 ps more (MAJ3 at ss, with E at 0.8 ns and 0.4 ns data
    edges, where B and C rise together)."""
    if wanted.kind != "hold":
        return value
    relaxed, tight = RANGES["hold"]
    return value + abs(tight - relaxed) / 2 ** STEPS


def kept(first, second):
    """The constraint of a search: the first direction's, or the worse of both where the second was searched
    because the cell failed at the first's value."""
    return first if second is None else worse(first, second)


def run_chain(job):
    """The constraints of one chain, as [(search, first direction, its value and offset in sigma, the other's
    value and offset or None, kept)].

    The other direction is searched only where the cell fails at the first direction's value with it, since
    otherwise its contour lies no further out."""
    name, corner_name, chain, folder, netlist_folder = job
    searcher = Searcher(Bench.at_corner(Clocked.load(name), corner_name, folder, netlist_folder), chain[0].label)
    results, prior, previous = [], None, None
    try:
        for wanted in chain:
            direction = adverse(wanted)
            twin = previous is not None and searcher.cell.weights[previous.pin] == searcher.cell.weights[wanted.pin]
            value, sigmas = searcher.search(wanted, direction, prior, TWIN_STEPS if twin else NARROW_STEPS)
            other = None
            if not searcher.works(wanted, -direction, sigmas, value):
                other = searcher.search(wanted, -direction, value)
            results.append((wanted, direction, (value, sigmas), other, kept(value, other and other[0])))
            prior, previous = value, wanted
    except BaseException:
        searcher.close(kill=True)
        raise
    searcher.close()
    return results


def run_tables(job):
    """E to Q and E to QB delays and slews in ns and the cycle's internal energy in pJ at every point of the table
    grid, for Q rising and Q falling, on the nominal cell, in one ngspice session."""
    name, corner_name, folder, netlist_folder = job
    cell = Clocked.load(name)
    runs = Bench.at_corner(cell, corner_name, folder, netlist_folder)
    below, above = worst(cell, runs.network)[0], worst(cell, runs.network)[1]
    zeros, ones = dict.fromkeys(cell.pins, 0), dict.fromkeys(cell.pins, 1)

    # E high is the relaxed end of the pulse width searches, so that every edge into the largest load ends in it
    high = PULSE_RANGE[0]
    cycles = (Cycle(zeros, FIRST_LOW_NS, high), Cycle(above, LOW_NS, high), Cycle(ones, LOW_NS, high),
              Cycle(below, LOW_NS, high))
    sequence = Stimulus(cycles, (1, 3))
    sweep = Sweep(runs, sequence, LOADS_FF[0], E_SLEWS_NS[0], "tables", LIMIT_NS)
    results = {}
    try:
        for slew in E_SLEWS_NS:
            for load in LOADS_FF:
                found = sweep.run(sequence, 0.0, load, slew)
                if found.faults:
                    raise CharacteriseError(f"{name} at {corner_name}, E slew {slew} ns, load {load} fF: "
                                            f"{'; '.join(found.faults)}")
                for index, edge in ((1, "rise"), (3, "fall")):
                    # the output that rises charges its load from the supply
                    energy = found.energy[index] - load * 1e-15 * runs.vdd ** 2 * 1e12
                    for pin, label, pin_edge in ((cell.q, "Q", edge), (cell.qb, "QB", "fall" if edge == "rise" else "rise")):
                        results[(pin, pin_edge, slew, load)] = {"delay": found.delays[(index, label)],
                                                                "slew": found.slews[(index, label)],
                                                                "energy": energy / 2}
    except BaseException:
        sweep.close(kill=True)
        raise
    sweep.close()
    return results


# a data pin's capacitance from the charge of one pulse, each input in turn with E high; E's comes from run_enable
PULSE_NS = 2.0


def run_pins(job):
    """Rise and fall capacitance of every data pin in pF, charge over the swing of the source that drives it."""
    name, corner_name, folder, netlist_folder = job
    cell = Clocked.load(name)
    corner = spice.corner(corner_name)
    netlist = spice.netlist(name, netlist_folder)
    order = char.ports(netlist, name)
    full = ramp(DATA_SLEW_NS)
    nets = {pin: pin.lower() for pin in [*cell.pins, cell.enable]} | {cell.q: "q", cell.qb: "qb", "VDD": "vdd", "VSS": "0"}
    lines = [f"* {name} pin capacitance at {corner_name}", spice.header(corner), f".include {netlist}",
             "vdd vdd 0 {vdd}", char.instance("x1", name, order, nets)]

    def pulse(start):
        return [(start, 0.0), (start + full, corner.vdd), (start + PULSE_NS, corner.vdd), (start + PULSE_NS + full, 0.0)]

    measures, starts = {}, {}
    for index, pin in enumerate(cell.pins):
        starts[pin] = (2 * index + 1) * PULSE_NS
        lines.append(f"v{nets[pin]} {nets[pin]} 0 {pwl([(0.0, 0.0), *pulse(starts[pin])])}")
    data_end = (2 * len(cell.pins) + 1) * PULSE_NS
    enable = [(0.0, 0.0), (PULSE_NS / 2, 0.0), (PULSE_NS / 2 + full, corner.vdd), (data_end, corner.vdd),
              (data_end + full, 0.0)]
    lines.append(f"v{nets[cell.enable]} {nets[cell.enable]} 0 {pwl(enable)}")
    for pin, start in starts.items():
        source = f"v{nets[pin]}"
        measures[f"up_{pin}"] = f"tran {{name}} integ i({source}) from={start - 0.1:.6g}n to={start + PULSE_NS - 0.1:.6g}n"
        measures[f"down_{pin}"] = (f"tran {{name}} integ i({source}) from={start + PULSE_NS - 0.1:.6g}n "
                                   f"to={start + 2 * PULSE_NS - 0.1:.6g}n")
    stop = data_end + PULSE_NS
    lines += [spice.control(f"tran {STEP_NS}n {stop + OFF_GRID_NS:.6g}n 0 {LIMIT_NS}n", measures), ".end"]
    values = spice.run(Path(folder) / name / corner_name / "pins", "\n".join(lines) + "\n", list(measures), name="pins")
    return {pin: {"rise": abs(values[f"up_{pin}"]) / corner.vdd * 1e12,
                  "fall": abs(values[f"down_{pin}"]) / corner.vdd * 1e12} for pin in starts}


# E's capacitance is the load with which the library's largest inverter, driven through its smallest from an E edge
# of the tables' first slew, gives the same delay and 20 to 80% edge as into the pin, the two errors weighted
# alike. A capacitor of the pin's charge over the supply made the driver's stage 8 to 15% too fast at CG4, since
# the gates take much of their charge late in the edge, and with the data high the NAND outputs fall as E rises and
# pull their Miller charge through it. The range runs from the data low to the data high.
ENABLE_DRIVERS = ("ovtl_invx1", "ovtl_invx4")
ENABLE_STATES = (0, 1)
ENABLE_BRACKET_FF = (10.0, 400.0)
ENABLE_STEPS = 12
ENABLE_FIRST_NS = 1.0
ENABLE_PERIOD_NS = 6.0


@dataclass(frozen=True)
class DriverEdge:
    """The driver's delay from its input's 50% point to the pin's and the pin's 20 to 80% transition, in ns."""

    delay: float
    slew: float

    def error(self, reference):
        """The delay's and the transition's relative errors against the reference, summed."""
        return (self.delay - reference.delay) / reference.delay + (self.slew - reference.slew) / reference.slew

    def spread(self, reference):
        return max(abs(self.delay - reference.delay) / reference.delay, abs(self.slew - reference.slew) / reference.slew)


def enable_deck(title, corner, netlists, chains):
    """A deck of one driver chain per entry of chains, (label, lines of what its pin drives), with the measures of
    each chain's second E rise and fall, as {label: {"rise": names, "fall": names}}."""
    full = ramp(CONSTRAINT_E_SLEW_NS)
    high = ENABLE_PERIOD_NS / 2 - full
    lines = [f"* {title}", spice.header(corner), *[f".include {path}" for path in netlists], "vdd vdd 0 {vdd}",
             f"vsource source 0 pulse(0 {corner.vdd:g} {ENABLE_FIRST_NS:g}n {full:.6g}n {full:.6g}n {high:.6g}n "
             f"{ENABLE_PERIOD_NS:g}n)"]
    measures, names = {}, {}
    middle, low, upper = corner.vdd / 2, char.LOWER * corner.vdd, char.UPPER * corner.vdd
    for label, load in chains:
        small, large = ENABLE_DRIVERS
        middle_net, pin = f"d_{label}", f"e_{label}"
        lines += [f"x{label}_1 source {middle_net} vdd 0 {small}", f"x{label}_4 {middle_net} {pin} vdd 0 {large}", *load]
        names[label] = {}
        for edge, driven, other in (("rise", "rise", "fall"), ("fall", "fall", "rise")):
            start, end = (low, upper) if edge == "rise" else (upper, low)
            keys = [f"{edge}_{part}_{label}" for part in ("in", "out", "start", "end")]
            measures[keys[0]] = f"tran {{name}} when v({middle_net})={middle:.6g} {other}=2"
            measures[keys[1]] = f"tran {{name}} when v({pin})={middle:.6g} {driven}=2"
            measures[keys[2]] = f"tran {{name}} when v({pin})={start:.6g} {driven}=2"
            measures[keys[3]] = f"tran {{name}} when v({pin})={end:.6g} {driven}=2"
            names[label][edge] = keys
    stop = ENABLE_FIRST_NS + 2.5 * ENABLE_PERIOD_NS
    lines += [spice.control(f"tran {STEP_NS}n {stop + OFF_GRID_NS:.6g}n 0 {LIMIT_NS}n", measures), ".end"]
    return "\n".join(lines) + "\n", measures, names


def enable_edges(folder, text, measures, names, label):
    """Each chain's rising and falling Edge, as {label: {"rise": DriverEdge, "fall": DriverEdge}}."""
    values = spice.run(folder, text, list(measures), name=label)
    found = {}
    for chain, edges in names.items():
        found[chain] = {}
        for edge, (into, out, start, end) in edges.items():
            delay, slew = (values[out] - values[into]) * 1e9, (values[end] - values[start]) * 1e9
            if not (delay > 0 and slew > 0):
                raise CharacteriseError(f"{folder}: chain {chain} {edge}: delay {delay:g} ns, transition {slew:g} ns")
            found[chain][edge] = DriverEdge(delay, slew)
    return found


def matched_loads(lumped, references, targets, where, bracket=ENABLE_BRACKET_FF, steps=ENABLE_STEPS):
    """The load of each target, (data state, edge), at which the two errors of its DriverEdge cancel, by a bisection
    on the log of the load. lumped(loads, step) runs every target at its load and gives its DriverEdge."""
    low, high = (dict.fromkeys(targets, value) for value in bracket)
    below, above = lumped(low, "low"), lumped(high, "high")
    for key in targets:
        reference = references[key[0]][key[1]]
        if not (below[key].error(reference) < 0 < above[key].error(reference)):
            raise CharacteriseError(f"{where}: E {key[1]} with the data at {key[0]} is not matched between "
                                    f"{bracket[0]:g} and {bracket[1]:g} fF")
    for step in range(steps):
        middle = {key: math.sqrt(low[key] * high[key]) for key in targets}
        found = lumped(middle, step)
        for key in targets:
            if found[key].error(references[key[0]][key[1]]) < 0:
                low[key] = middle[key]
            else:
                high[key] = middle[key]
    return {key: math.sqrt(low[key] * high[key]) for key in targets}


def run_enable(job):
    """E's rise and fall capacitance with the data low and high, in pF, as {"rise": [low, high], "fall": [...]}.
    The match of each is written to enable/summary.txt in the run folder."""
    name, corner_name, folder, netlist_folder = job
    cell = Clocked.load(name)
    corner = spice.corner(corner_name)
    netlist = spice.netlist(name, netlist_folder)
    drivers = [spice.netlist(driver, netlist_folder) for driver in ENABLE_DRIVERS]
    order = char.ports(netlist, name)
    base = Path(folder) / name / corner_name / "enable"

    # the pin at each data state
    chains = []
    for state in ENABLE_STATES:
        nets = {pin: "vdd" if state else "0" for pin in cell.pins}
        nets |= {cell.enable: f"e_{state}", cell.q: f"q_{state}", cell.qb: f"qb_{state}", "VDD": "vdd", "VSS": "0"}
        chains.append((str(state), [char.instance(f"xcell_{state}", name, order, nets),
                                    f"cq_{state} q_{state} 0 {CONSTRAINT_LOAD_FF:g}f",
                                    f"cqb_{state} qb_{state} 0 {CONSTRAINT_LOAD_FF:g}f"]))
    text, measures, names = enable_deck(f"{name} E driven at {corner_name}", corner, [*drivers, netlist], chains)
    references = enable_edges(base / "pin", text, measures, names, "pin")

    # the driver into capacitors, one chain for each state and edge
    targets = [(str(state), edge) for state in ENABLE_STATES for edge in ("rise", "fall")]

    def lumped(loads, step):
        chains = [(f"{state}{edge}", [f"cload_{state}{edge} e_{state}{edge} 0 {loads[(state, edge)]:.6g}f"])
                  for state, edge in targets]
        text, measures, names = enable_deck(f"{name} E driver into capacitors at {corner_name}", corner, drivers, chains)
        found = enable_edges(base / f"step_{step}", text, measures, names, "lumped")
        return {(state, edge): found[f"{state}{edge}"][edge] for state, edge in targets}

    chosen = matched_loads(lumped, references, targets, f"{name} at {corner_name}")
    found = lumped(chosen, "chosen")
    lines = []
    for state, edge in targets:
        reference, match = references[state][edge], found[(state, edge)]
        lines.append(f"{edge} {state} {chosen[(state, edge)]:.2f} {reference.delay * 1000:.1f} {match.delay * 1000:.1f} "
                     f"{reference.slew * 1000:.1f} {match.slew * 1000:.1f} {100 * match.spread(reference):.2f}")
    (base / "summary.txt").write_text("edge data load_ff pin_delay_ps load_delay_ps pin_transition_ps "
                                      "load_transition_ps worst_error_pct\n" + "\n".join(lines) + "\n")
    return {edge: [chosen[(str(state), edge)] / 1000 for state in ENABLE_STATES] for edge in ("rise", "fall")}


PULL_OHMS = 1e4


def run_leakage(job):
    """Supply power in pW with E low and the inputs low, holding Q at 0 and at 1, which a resistor to the level
    sets."""
    name, corner_name, folder, netlist_folder = job
    cell = Clocked.load(name)
    corner = spice.corner(corner_name)
    netlist = spice.netlist(name, netlist_folder)
    order = char.ports(netlist, name)
    found = []
    for q in (0, 1):
        nets = {pin: "0" for pin in [*cell.pins, cell.enable]} | {cell.q: "q", cell.qb: "qb", "VDD": "vdd", "VSS": "0"}
        lines = [f"* {name} leakage at {corner_name} holding Q = {q}", spice.header(corner), f".include {netlist}",
                 "vdd vdd 0 {vdd}", char.instance("x1", name, order, nets),
                 # The keeper's symmetric point is a solution too, which a nodeset alone can reach. Q is pulled to
                 # its level from a source of its own, so the pull draws nothing from VDD.
                 f"rpull q held {PULL_OHMS:g}", f"vheld held 0 {q * corner.vdd:g}",
                 ".control", "op", "let current = i(vdd)", "let level = v(q)",
                 "echo result current $&current", "echo result level $&level", ".endc", ".end"]
        values = spice.run(Path(folder) / name / corner_name / f"leakage_{q}", "\n".join(lines) + "\n",
                           ["current", "level"], name="leakage")
        level = values["level"] / corner.vdd
        if abs(level - q) > RAIL:
            raise CharacteriseError(f"{name} at {corner_name}: Q at {level:.2f} of the supply when held at {q}")
        when = f"!{cell.enable} & {cell.q if q else '!' + cell.q}"
        found.append({"when": when, "power": round(-values["current"] * corner.vdd * 1e12, char.LEAKAGE_DIGITS) + 0.0})
    return found


def characterise(names, corner_names, folder, netlist_folder, pool=None):
    """Records of every CRTL cell at every corner, for the Liberty template."""
    table = rules.load()
    described = {name: Clocked.load(name) for name in names}
    jobs = {
        "table": [(name, corner, folder, netlist_folder) for name in names for corner in corner_names],
        "search": [(name, corner, chain, folder, netlist_folder)
                   for name in names for corner in corner_names for chain in chains(described[name])],
        "pins": [(name, corner, folder, netlist_folder) for name in names for corner in corner_names],
        "leakage": [(name, corner, folder, netlist_folder) for name in names for corner in corner_names],
        "enable": [(name, corner, folder, netlist_folder) for name in names for corner in corner_names],
    }
    functions = {"table": run_tables, "search": run_chain, "pins": run_pins, "leakage": run_leakage,
                 "enable": run_enable}

    # the searches take longest, so they start first
    order = ["search", "table", "pins", "enable", "leakage"]
    flat = [(kind, job) for kind in order for job in jobs[kind]]
    if pool:
        futures = [(kind, job, pool.submit(functions[kind], job)) for kind, job in flat]
        done = [(kind, job, future.result()) for kind, job, future in futures]
    else:
        done = [(kind, job, functions[kind](job)) for kind, job in flat]

    tables, constraints, capacitance, leakage, enable = {}, {}, {}, {}, {}
    for kind, job, result in done:
        key = (job[0], job[1])
        if kind == "table":
            tables.setdefault(key, {}).update(result)
        elif kind == "search":
            constraints.setdefault(key, []).extend(result)
        elif kind == "pins":
            capacitance[key] = result
        elif kind == "enable":
            enable[key] = result
        else:
            leakage[key] = result

    records = {}
    for name in names:
        cell = described[name]
        parameters = cells.load(name)
        for corner_name in corner_names:
            key = (name, corner_name)
            # to 0.1 ps, so that a bisection's rounding leaves no -0 or 1e-17 in the file
            found = {wanted: round(published(wanted, value), 4) + 0.0 for wanted, _, _, _, value in constraints[key]}
            lines = [f"{wanted.label} {'plus' if direction > 0 else 'minus'} {first[0]:.4f} {first[1]:g} "
                     f"{'works - ' if other is None else f'{other[0]:.4f} {other[1]:g}'} {value:.4f} "
                     f"{found[wanted]:.4f}" for wanted, direction, first, other, value in constraints[key]]
            summary = Path(folder) / name / corner_name / "constraints.txt"
            summary.write_text("search first_direction first_ns first_sigmas other_ns other_sigmas kept_ns "
                               "published_ns\n" + "\n".join(lines) + "\n")
            records[key] = record(cell, char.area(parameters, table), tables[key], found, capacitance[key], leakage[key],
                                  enable[key])
    return records


def record(cell, area, tables, constraints, capacitance, leakage, enable):
    """One cell's record for the Liberty template. E takes the driver's match at the data high as its rise and fall
    capacitance, and the span from the data low as their ranges, which OpenSTA takes in early and late paths."""
    inputs = []
    for pin in [*cell.pins, cell.enable]:
        if pin == cell.enable:
            rise, fall = max(enable["rise"]), max(enable["fall"])
            entry = {"rise_capacitance_range": sorted(enable["rise"]), "fall_capacitance_range": sorted(enable["fall"]),
                     "clock": True, "max_transition": max(E_SLEWS_NS),
                     "pulse_high": constraints[Search("high")], "pulse_low": constraints[Search("low")]}
        else:
            rise, fall = capacitance[pin]["rise"], capacitance[pin]["fall"]
            hold = {level: [[constraints[Search("hold", pin, level, e_slew, data_slew)]
                             for data_slew in HOLD_DATA_SLEWS_NS] for e_slew in HOLD_E_SLEWS_NS]
                    for level in (1, 0)}
            entry = {"max_transition": DATA_SLEW_NS, "constraints": [
                {"related": cell.enable, "kind": "setup_rising",
                 "rise": constraints[Search("setup", pin, 1)], "fall": constraints[Search("setup", pin, 0)]},
                {"related": cell.enable, "kind": "hold_rising", "rise": hold[1], "fall": hold[0],
                 "clock_slews": list(HOLD_E_SLEWS_NS), "data_slews": list(HOLD_DATA_SLEWS_NS)}]}
        inputs.append(entry | {"name": pin, "rise_capacitance": rise, "fall_capacitance": fall,
                               "capacitance": (rise + fall) / 2})
    outputs = []
    for pin, function in ((cell.q, "IQ"), (cell.qb, "IQN")):
        grid = {}
        for edge in ("rise", "fall"):
            grid[f"cell_{edge}"] = [[tables[(pin, edge, slew, load)]["delay"] for load in LOADS_FF] for slew in E_SLEWS_NS]
            grid[f"{edge}_transition"] = [[tables[(pin, edge, slew, load)]["slew"] for load in LOADS_FF]
                                          for slew in E_SLEWS_NS]
            grid[f"{edge}_power"] = [[tables[(pin, edge, slew, load)]["energy"] for load in LOADS_FF] for slew in E_SLEWS_NS]
        outputs.append({"name": pin, "function": function, "related": cell.enable, "sense": "non_unate",
                        "timing_type": "rising_edge", "max_capacitance": max(LOADS_FF) / 1000,
                        "slews": list(E_SLEWS_NS), "loads": [load / 1000 for load in LOADS_FF], "tables": grid})
    return {"name": cell.name, "area": area, "ff": {"clock": cell.enable, "next_state": next_state(cell.weights, cell.threshold)},
            "leakage": leakage, "cell_leakage": sum(entry["power"] for entry in leakage) / len(leakage),
            "inputs": inputs, "outputs": outputs}
