import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from benches import crtl as bench
from benches import static_cg as static
from benches.function import input_capacitance
from ovtl import cells, char, char_crtl, crtl, spice, verilog
from ovtl.cells import ROOT
from ovtl.char import instance, ports
from ovtl.study import search, static_cg, worstcase

CELL = "ovtl_crtl_cg4"
NAME = "compare_cg4"
LOAD = 10
SCHEMATIC = ROOT / "cdl" / f"{CELL}.cdl"
STATIC = {"static": "static_cg_w1", "static_w8": "static_cg_w8"}

# One timed run is a first cycle that sets Q to the other value, then the timed cycle. E rises first FIRST_NS
# after the DC point, the other inputs move MOVE_NS after E falls, and each E high is judged at its end.
FIRST_NS = 0.5
HIGH_NS = 2.0
LOW_NS = 2.0
MOVE_NS = 0.8
STEP_NS = 0.002
OFF_GRID_NS = 0.0013

# a step limit of 20 ps gave an E to Q 2.7 ps longer than 10 ps did on the extracted CG4 at tt, in 60% of the time
LIMIT_NS = 0.02

# The deciding input's edge is searched from EARLY_NS to LATE_NS after E rises (50% points). The plates are held
# at VSS while E is low, so an edge before E is as good as an early one, and the sense amplifier has decided
# well before LATE_NS. A run passes with the right Q and an E to Q within PUSH_OUT of the early run's.
EARLY_NS = -0.3
LATE_NS = 1.2
STEPS = 7
PUSH_OUT = 1.1

# Extracted figures against the schematic's. On the extracted CG4 at tt, Q falling came out 31% slower than on the
# schematic, E to Q and input to valid Q alike, and the static gate's slowest delay 10% slower. The schematic's
# default junction areas can also make it the slower one (INVX1's FO4 delay at ss is 14% longer there). A band of
# 1/1.5 to 1.5 holds these and refuses a factor of 2. Each figure is compared with the same edge on the schematic,
# and a delay taken from the wrong E edge or on the wrong sense of Q is a whole phase (2 ns) away or absent.
AGREEMENT = 1.5

# Row F4: the bench's figures against the Liberty file's at the bench's E slew (20 to 80% of its E ramp) and load.
# E to Q is the same measurement on the same netlist, and the two edges of Q differ by 8%. The Liberty's setup carries
# an adverse offset and a slower data edge, so its input to valid Q may be longer than the bench's, by at most
# PESSIMISM, and shorter by no more than one step of the setup search.
LIBERTY = ROOT / "lib" / "ovtl_hv_{corner}.lib"
E_SLEW_NS = bench.EDGE_NS * (char.UPPER - char.LOWER)
DELAY_AGREEMENT = 0.02
PESSIMISM = 0.25
SETUP_STEP_NS = (char_crtl.SETUP_RANGE[1] - char_crtl.SETUP_RANGE[0]) / 2 ** char_crtl.STEPS
DECIDED = re.compile(r"^compare_cg4: Q (rise|fall) is decided by (\S+) (rising|falling)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


@dataclass(frozen=True)
class Edge:
    """The timed cycle of one edge of Q: its vector after the first cycle's, with the deciding input."""
    name: str
    before: dict
    vector: dict
    pin: str
    q: int


def deciding(weights, before, after):
    """The heaviest input that moves between the two vectors, the first of equal weights: the one whose late edge
    leaves phi farthest from its level."""
    moved = [pin for pin in weights if before[pin] != after[pin]]
    if not moved:
        raise bench.BenchError(f"no input moves from {worstcase.describe(before)} to "
                               f"{worstcase.describe(after)}")
    return max(moved, key=lambda pin: weights[pin])


def edges(weights, threshold, below, above):
    """Q rising on the worst case above t after all inputs low, and falling on the one below t after all high."""
    pins = list(weights)
    zeros, ones = dict.fromkeys(pins, 0), dict.fromkeys(pins, 1)
    found = []
    for name, before, vector, q in (("rise", zeros, above, 1), ("fall", ones, below, 0)):
        if bench.function(weights, threshold, vector) != q or bench.function(weights, threshold, before) == q:
            raise bench.BenchError(f"{worstcase.describe(vector)} after {worstcase.describe(before)} "
                                   f"does not take Q {name}")
        found.append(Edge(name, before, vector, deciding(weights, before, vector), q))
    return found


@dataclass(frozen=True)
class Run:
    """One timed run: whether both cycles gave the right Q and QB, and the timed cycle's E to Q in ns."""
    correct: bool
    e_to_q: float | None
    offset: float

    @property
    def input_to_q(self):
        return None if self.e_to_q is None else self.e_to_q - self.offset


def schedule(offset):
    """E edges of the two cycles, the time the other inputs move and the deciding input's edge, in ns."""
    first_rise = FIRST_NS
    first_fall = first_rise + HIGH_NS
    move = first_fall + MOVE_NS
    rise = first_fall + LOW_NS
    fall = rise + HIGH_NS
    pin_edge = rise + offset
    if not move + bench.EDGE_NS <= pin_edge <= fall - bench.EDGE_NS:
        raise bench.BenchError(f"a deciding edge {offset:g} ns from E lies outside the timed cycle")
    return first_rise, first_fall, move, rise, fall, pin_edge


def timed_deck(setting, netlist, cell, order, edge, offset, load):
    first_rise, first_fall, move, rise, fall, pin_edge = schedule(offset)
    vdd = setting.vdd
    enable = [(0.0, 0.0), (first_rise, 0.0), (first_rise + bench.EDGE_NS, vdd), (first_fall, vdd),
              (first_fall + bench.EDGE_NS, 0.0), (rise, 0.0), (rise + bench.EDGE_NS, vdd)]
    lines = [f"* {CELL} {edge.name} with {edge.pin} {offset:g} ns after E", setting.header, f".include {netlist}",
             "vdd vdd 0 {vdd}", f"ve e 0 {bench.pwl(enable)}"]
    for pin in edge.vector:
        old, new = edge.before[pin] * vdd, edge.vector[pin] * vdd
        at = pin_edge if pin == edge.pin else move
        points = [(0.0, old)] if old == new else [(0.0, old), (at, old), (at + bench.EDGE_NS, new)]
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {bench.pwl(points)}")
    q, qb = setting.parameters["outputs"]
    nets = {pin: pin.lower() for pin in setting.parameters["inputs"]} | {q: "q", qb: "qb", "VDD": "vdd", "VSS": "0"}
    lines.append(instance("x1", cell, order, nets))
    lines += [f"cq q 0 {load:.6g}", f"cqb qb 0 {load:.6g}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP_NS}n {fall + OFF_GRID_NS:.6g}n 0 {LIMIT_NS}n", "wrdata waves.txt v(q) v(qb)", ".endc", ".end"]
    return "\n".join(lines) + "\n", (first_fall, rise, fall)


def judge(waves, edge, offset, times, vdd):
    """The run's verdict from its waveforms: the first cycle must leave Q at the other value, or the run is no test."""
    first_fall, rise, fall = times
    band = bench.RAIL * vdd
    for name, values, bit, at in (("Q", waves.q, 1 - edge.q, first_fall), ("QB", waves.qb, edge.q, first_fall)):
        level = float(np.interp(at * 1e-9, waves.time, values))
        if abs(level - bit * vdd) > band:
            raise bench.BenchError(f"{edge.name}: {name} = {level:.3f} V at the end of the first E high after "
                                   f"{worstcase.describe(edge.before)}, not {bit}")
    correct = True
    for values, bit in ((waves.q, edge.q), (waves.qb, 1 - edge.q)):
        level = float(np.interp(fall * 1e-9, waves.time, values))
        correct = correct and abs(level - bit * vdd) <= band
    middle = (rise + bench.EDGE_NS / 2) * 1e-9
    found = bench.crossing(waves.time, waves.q, vdd / 2, middle, waves.time[-1], bool(edge.q))
    e_to_q = None if found is None else (found - middle) * 1e9
    return Run(correct and e_to_q is not None, e_to_q, offset)


class Timer:
    """Timed runs of one netlist of CG4, each in its own folder."""

    def __init__(self, setting, netlist, cell, load, label):
        self.setting, self.netlist, self.cell, self.load, self.label = setting, netlist, cell, load, label
        self.order = ports(netlist, cell)

    def run(self, edge, offset):
        deck, times = timed_deck(self.setting, self.netlist, self.cell, self.order, edge, offset, self.load)
        folder = self.setting.folder / f"{self.label}_{edge.name}_{offset * 1000:+.1f}ps"
        (folder / "waves.txt").unlink(missing_ok=True)
        spice.run(folder, deck, [], name="timed")
        return judge(bench.read_waves(folder / "waves.txt"), edge, offset, times, self.setting.vdd)

    def early(self, edge):
        """E to Q with every input settled before E, which must give the right Q."""
        found = self.run(edge, EARLY_NS)
        if not found.correct:
            raise bench.BenchError(f"{self.label}: Q is wrong after {worstcase.describe(edge.vector)} with "
                                   f"every input early, where Q should {edge.name}")
        return found

    def latest(self, edge):
        """The run at the latest deciding edge that gives the right Q without pushing E to Q out, and the early run."""
        early = self.early(edge)

        def passes(offset):
            found = early if offset == EARLY_NS else self.run(edge, offset)
            return bool(found.correct and found.e_to_q <= PUSH_OUT * early.e_to_q), found

        try:
            _, found = search.latest(passes, EARLY_NS, LATE_NS, STEPS)
        except search.SearchError as error:
            raise bench.BenchError(f"{self.label} {edge.name} with {edge.pin} late: {error}") from None
        return found, early


def agreement(name, extracted, schematic):
    """Refuse an extracted figure outside the band about the schematic's."""
    if extracted is None or schematic is None or extracted <= 0 or schematic <= 0:
        raise bench.BenchError(f"{name}: no positive figure to compare ({extracted!r} extracted, {schematic!r} schematic)")
    ratio = extracted / schematic
    if not 1 / AGREEMENT <= ratio <= AGREEMENT:
        raise bench.BenchError(f"{name}: extracted {extracted:.4g} against {schematic:.4g} on the schematic, "
                               f"a ratio of {ratio:.3f} outside 1/{AGREEMENT:g} to {AGREEMENT:g}")
    return ratio


def crtl_figures(setting, load):
    """E to Q and input to valid Q of both edges of the extracted CG4, each edge printed as it is found, then the
    slower of each and the same figures on the schematic."""
    weights, threshold = crtl.weights(setting.parameters), crtl.threshold(setting.parameters)
    below, above = bench.patterns(setting)
    timed = edges(weights, threshold, below, above)
    extracted = Timer(setting, setting.netlist, CELL, load, "extracted")

    # an edge that fails does not hide the other's figures, which are printed before the error
    def attempt(edge):
        try:
            return extracted.latest(edge), None
        except bench.FAILURES as error:
            return None, error

    for edge in timed:
        print(f"{NAME}: Q {edge.name} is decided by {edge.pin} {'rising' if edge.vector[edge.pin] else 'falling'}",
              file=sys.stderr)
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip([edge.name for edge in timed], pool.map(attempt, timed)))
    for edge in timed:
        if found[edge.name][0]:
            latest, early = found[edge.name][0]
            report({f"crtl_{edge.name}_ps": early.e_to_q * 1e3,
                    f"crtl_{edge.name}_input_to_q_ps": latest.input_to_q * 1e3,
                    f"crtl_{edge.name}_latest_edge_ps": latest.offset * 1e3})
    errors = [error for _, error in found.values() if error]
    if errors:
        raise bench.BenchError("; ".join(str(error) for error in errors))
    found = {name: runs for name, (runs, _) in found.items()}

    figures = {}
    slower = max(timed, key=lambda edge: found[edge.name][1].e_to_q)
    later = max(timed, key=lambda edge: found[edge.name][0].input_to_q)
    figures["crtl_delay_ps"] = found[slower.name][1].e_to_q * 1e3
    figures["crtl_input_to_q_ps"] = found[later.name][0].input_to_q * 1e3

    schematic = Timer(setting, static.written_schematic(SCHEMATIC, CELL, setting.folder), CELL, load, "schematic")
    latest, early = schematic.latest(later)
    if slower != later:
        early = schematic.early(slower)
    figures["crtl_delay_schematic_ps"] = early.e_to_q * 1e3
    figures["crtl_input_to_q_schematic_ps"] = latest.input_to_q * 1e3
    agreement("crtl_delay_ps", figures["crtl_delay_ps"], figures["crtl_delay_schematic_ps"])
    agreement("crtl_input_to_q_ps", figures["crtl_input_to_q_ps"], figures["crtl_input_to_q_schematic_ps"])
    return figures, slower, later


def static_figures(setting, load):
    """Slowest input to output delay of each static cell and its sized input's capacitance, then the slowest case of
    the first cell on its schematic, both edges."""
    parameters = static_cg.load()
    selected = static.cases(parameters.sized_input)
    figures, slowest = {}, {}
    for prefix, cell in STATIC.items():
        netlist = static.extracted(cell)
        values = static.timed(setting, netlist, cell, selected, load, f"{cell}_delays")
        capacitance = static.capacitance(setting, netlist, cell, selected[0], load, f"{cell}_capacitance")
        slowest[prefix] = static.slowest(selected, values)
        figures[f"{prefix}_delay_ps"] = slowest[prefix].delay * 1e12
        figures[f"{prefix}_input_ff"] = capacitance * 1e15
        index = selected.index(slowest[prefix].case)
        slowest[prefix] = (slowest[prefix], {edge: values[f"d{index}_{edge}"] for edge in ("rise", "fall")})

    first, cell = next(iter(STATIC.items()))
    found, extracted = slowest[first]
    netlist = static.written_schematic(static.SCHEMATICS / f"{cell}.cdl", cell, setting.folder)
    values = static.timed(setting, netlist, cell, [found.case], load, f"{cell}_schematic")
    for edge in ("rise", "fall"):
        agreement(f"{first}_delay_ps {found.case.pin} {edge}", extracted[edge], values[f"d0_{edge}"])
    figures[f"{first}_delay_schematic_ps"] = values[f"d0_{found.edge}"] * 1e12
    return figures, {prefix: found for prefix, (found, _) in slowest.items()}


def interpolated(table, slew, load):
    """A Liberty table's value at one E slew and load, in its own units, bilinear between its index points. A point
    outside the index is refused rather than extrapolated."""
    try:
        slews = [float(value) for value in table.get_array("index_1")[0]]
        loads = [float(value) for value in table.get_array("index_2")[0]]
        values = table.get_array("values")
    except (ValueError, TypeError, IndexError) as error:
        raise bench.BenchError(f"unreadable table values or index ({error})") from None
    if values.shape != (len(slews), len(loads)):
        raise bench.BenchError(f"a table of {values.shape} values on an index of {len(slews)} by {len(loads)}")
    found = []
    for index, point, name in ((slews, slew, "E slew"), (loads, load, "load")):
        if index != sorted(index) or len(set(index)) != len(index) or len(index) < 2:
            raise bench.BenchError(f"the {name} index {index} does not rise")
        if not index[0] <= point <= index[-1]:
            raise bench.BenchError(f"{name} {point:g} lies outside the table's {index[0]:g} to {index[-1]:g}")
        upper = min(max(1, next(number for number, value in enumerate(index) if value >= point)), len(index) - 1)
        found.append((upper, (point - index[upper - 1]) / (index[upper] - index[upper - 1])))
    (row, across), (column, along) = found
    corners = values[row - 1:row + 1, column - 1:column + 1].astype(float)
    value = ((1 - across) * ((1 - along) * corners[0, 0] + along * corners[0, 1]) +
             across * ((1 - along) * corners[1, 0] + along * corners[1, 1]))
    if not math.isfinite(value):
        raise bench.BenchError(f"the table gives {value!r}")
    return float(value)


def by_liberty(library, pin, rising, q_rising, load_ff, e_slew_ns=E_SLEW_NS, cell=CELL):
    """The setup of the data pin's edge and E to Q of Q's edge from a parsed Liberty file, in ns, the delay at the
    given E slew and load."""
    parameters = cells.load(cell)
    q = parameters["outputs"][0]
    checks, _ = verilog.constraints(library, cell, parameters["enable"])
    setups = {label: (setup_rise, setup_fall) for label, setup_rise, setup_fall, _, _ in checks}
    if pin not in setups:
        raise bench.BenchError(f"{cell}: the Liberty gives no setup of pin {pin}")
    setup = setups[pin][0 if rising else 1]

    groups = [timing for output in verilog.library_cell(library, cell).get_groups("pin") if output.args[0] == q
              for timing in output.get_groups("timing")
              if str(timing["related_pin"]).strip('"') == parameters["enable"]
              and str(timing["timing_type"]) == "rising_edge"]
    if len(groups) != 1:
        raise bench.BenchError(f"{cell}: the Liberty has {len(groups)} rising_edge arcs from "
                               f"{parameters['enable']} to {q}")
    kind = "cell_rise" if q_rising else "cell_fall"
    tables = groups[0].get_groups(kind)
    if len(tables) != 1:
        raise bench.BenchError(f"{cell}: the arc to {q} has {len(tables)} {kind} tables")
    delay = interpolated(tables[0], e_slew_ns, load_ff / 1000)
    if not math.isfinite(setup):
        raise bench.BenchError(f"{cell}: the setup of {pin} is {setup!r}")
    return setup, delay


def read_output(text):
    """The figures a run of the bench printed, as {name: value}, and the deciding input of each edge of Q, as
    {edge: (pin, rising)}. A line of figures that does not parse is refused."""
    figures, deciding = {}, {}
    for line in text.splitlines():
        if match := DECIDED.match(line):
            deciding[match.group(1)] = (match.group(2), match.group(3) == "rising")
        elif match := FIGURE.match(line):
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise bench.BenchError(f"unparsed figure '{line.strip()}'") from None
        elif " = " in line:
            raise bench.BenchError(f"unparsed figure '{line.strip()}'")
    return figures, deciding


def against_liberty(figures, deciding, library):
    """The Liberty's E to Q and setup plus E to Q of each edge of Q at the bench's load, in ps, after checking them
    against the bench's figures: E to Q within DELAY_AGREEMENT, input to valid Q no more than one setup step shorter
    and no more than PESSIMISM longer, and the same edge of Q the later from its input."""
    if set(deciding) != {"rise", "fall"}:
        raise bench.BenchError(f"the bench's output names the deciding input of {sorted(deciding) or 'no edge'}, "
                               "not of both edges")
    wanted = ["load_ff"] + [f"crtl_{edge}_{kind}" for edge in ("rise", "fall") for kind in ("ps", "input_to_q_ps")]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise bench.BenchError(f"the bench's output has no {', '.join(missing)}")

    found, misses = {}, []
    for edge, (pin, rising) in deciding.items():
        setup, delay = by_liberty(library, pin, rising, edge == "rise", figures["load_ff"])
        found[f"{edge}_ps"] = delay * 1e3
        found[f"{edge}_input_to_q_ps"] = (setup + delay) * 1e3
        measured, published = figures[f"crtl_{edge}_ps"], delay * 1e3
        if abs(published - measured) > DELAY_AGREEMENT * measured:
            misses.append(f"E to Q as Q {edge}s is {published:.1f} ps in the Liberty against {measured:.1f} ps")
        measured, published = figures[f"crtl_{edge}_input_to_q_ps"], (setup + delay) * 1e3
        if not measured - SETUP_STEP_NS * 1e3 <= published <= (1 + PESSIMISM) * measured:
            misses.append(f"input to valid Q as Q {edge}s, {pin} {'rising' if rising else 'falling'}, is "
                          f"{published:.1f} ps in the Liberty ({setup * 1e3:.1f} ps setup) against {measured:.1f} ps")
    later = {source: max(("rise", "fall"), key=lambda edge: values[edge])
             for source, values in (("bench", {edge: figures[f"crtl_{edge}_input_to_q_ps"] for edge in ("rise", "fall")}),
                                    ("Liberty", {edge: found[f"{edge}_input_to_q_ps"] for edge in ("rise", "fall")}))}
    if later["bench"] != later["Liberty"]:
        misses.append(f"input to valid Q is longer as Q {later['bench']}s in the bench and as Q {later['Liberty']}s "
                      "in the Liberty")
    if misses:
        raise bench.BenchError("; ".join(misses))
    return found


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ff") else f"{name} = {value:.1f}")


def main():
    parser = argparse.ArgumentParser(description=f"{CELL} against a static carry-generate at equal input capacitance")
    parser.add_argument("--corner", help="corner when run outside signoff")
    arguments = parser.parse_args()
    try:
        setting = bench.Setting(CELL, NAME, arguments.corner)
        unit = [pin for pin, weight in crtl.weights(setting.parameters).items() if weight == 1]
        if not unit:
            raise bench.BenchError(f"{CELL} has no input of weight 1 to load its outputs with")
        capacitance = input_capacitance(setting, unit[0])
        load = LOAD * capacitance
        print(f"crtl_input_ff = {capacitance * 1e15:.4f}")
        print(f"load_ff = {load * 1e15:.4f}")

        # the static cells first, so that their figures stand even where CG4 fails
        figures, slowest = static_figures(setting, load)
        for prefix, found in slowest.items():
            sides = " ".join(f"{pin}={bit}" for pin, bit in found.case.sides)
            print(f"{NAME}: {STATIC[prefix]} is slowest from {found.case.pin} {found.edge} with {sides}", file=sys.stderr)
        report(figures)
        figures, slower, later = crtl_figures(setting, load)
        print(f"{NAME}: CG4 E to Q is slower as Q {slower.name}s, and input to valid Q as Q {later.name}s with "
              f"{later.pin} late", file=sys.stderr)
        report(figures)
    except bench.FAILURES as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
