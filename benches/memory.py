import argparse
import copy
import dataclasses
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from benches import crtl as bench
from benches import offset
from ovtl import cells, crtl, spice, verilog
from ovtl.cells import ROOT
from ovtl.study import worstcase

# inner nets of the sense amplifier, as ovtl.crtl names them
INNER = ("X1", "X2", "S1", "S2")
RAIL_NET = "VSS"

# Couplings above this are moved to the rail, one copy each. A value within a part in 1e9 of it counts as on it,
# since 0.2f and 2e-16 read as different floats.
LEAST_F = 0.2e-15
TOLERANCE = 1e-9

# Each step of the trim's bisection is a transient of two cycles, so a cell's span of trims takes only the steps that
# bring the bracket within this.
RESOLUTION = 0.2e-3

# ngspice jobs at once, as in the function bench
JOBS = 2

# the input level of the first cycle, which sets the previous Q
FIRST = {"after_high": 1, "after_low": 0}

# E low of every cycle after the first is the least pulse width of E low in the Liberty file of the corner
LIBERTY = ROOT / "lib" / "ovtl_hv_{corner}.lib"


@dataclass(frozen=True)
class Coupling:
    """The capacitors between one floating node and one inner net of the sense amplifier, by their names in the
    netlist, and their sum in F."""

    floating: str
    inner: str
    names: tuple
    farads: float

    def describe(self):
        return f"{self.floating} to {self.inner}, {self.farads * 1e15:.3f} fF ({' '.join(self.names)})"


@dataclass(frozen=True)
class Case:
    """One instance of the cell in a decoupled run: a first vector, then the worst-case pattern."""

    label: str
    first: dict
    pattern: dict
    first_q: int
    q: int


def body(lines, cell):
    """The numbered lines of the cell's subcircuit, between its .subckt and .ends lines."""
    starts = [index for index, (_, line) in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise bench.BenchError(f"the netlist has {'no' if not starts else 'more than one'} subckt {cell}")
    for index in range(starts[0] + 1, len(lines)):
        if lines[index][1].split()[:1] and lines[index][1].split()[0].lower() == ".ends":
            return lines[starts[0] + 1:index]
    raise bench.BenchError(f"subckt {cell} has no .ends")


def capacitors(text, cell):
    """The capacitors of the cell's subcircuit as (name, net, net, F), nets in lower case as Magic lowers inner
    nets, and the set of every net that the subcircuit names."""
    found, nets = [], set()
    for place, line in body(worstcase.joined(text), cell):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        nets.update(word.lower() for word in words[1:] if "=" not in word)
        if words[0][0].lower() != "c":
            continue

        if len(words) != 4:
            raise bench.BenchError(f"line {place}: unparsed capacitor '{line.strip()}'")
        try:
            value = worstcase.number(words[3])
        except worstcase.WorstCaseError as error:
            raise bench.BenchError(f"line {place}: {error} in '{line.strip()}'") from None
        if not (math.isfinite(value) and value >= 0):
            raise bench.BenchError(f"line {place}: capacitor {words[0]} of {value!r} F")
        found.append((words[0], words[1].lower(), words[2].lower(), value))
    return found, nets


def couplings(text, cell, phi, threshold_node, least=LEAST_F):
    """Every coupling of more than least F between phi or t and an inner net, in the order of the netlist.

    Capacitors that join the same two nets add up to one coupling, and phi, t and every inner net must be in the
    subcircuit."""
    floating = {phi.lower(), threshold_node.lower()}
    inner = {net.lower() for net in INNER}
    found = {}
    capacitors_found, nets = capacitors(text, cell)
    for name, first, second, value in capacitors_found:
        for one, other in ((first, second), (second, first)):
            if one in floating and other in inner:
                names, total = found.get((one, other), ((), 0.0))
                found[(one, other)] = ((*names, name), total + value)

    absent = sorted(net for net in floating | inner if net not in nets)
    if absent:
        raise bench.BenchError(f"subckt {cell} has no net {', '.join(absent)}")
    return [Coupling(one, other, names, total) for (one, other), (names, total) in found.items()
            if total > least * (1 + TOLERANCE)]


def wiring(text, cell, nets, least=LEAST_F):
    """For each of the given nets, its wiring capacitance, the sum of every capacitor on it, and its couplings of
    more than least F to other nets, largest first, all in F."""
    found, named = capacitors(text, cell)
    wanted = [net.lower() for net in nets]
    absent = [net for net in wanted if net not in named]
    if absent:
        raise bench.BenchError(f"subckt {cell} has no net {', '.join(absent)}")
    table = {}
    for net in wanted:
        pairs = {}
        for _, first, second, value in found:
            if net in (first, second) and first != second:
                other = second if first == net else first
                pairs[other] = pairs.get(other, 0.0) + value
        above = sorted(((other, value) for other, value in pairs.items() if value > least * (1 + TOLERANCE)),
                       key=lambda pair: (-pair[1], pair[0]))
        table[net] = (sum(pairs.values()), above)
    return table


def moved(text, cell, coupling):
    """The netlist with the inner terminal of each capacitor of the coupling on VSS, every other line as it was."""
    lines = text.splitlines(keepends=True)
    inside = {place for place, _ in body(list(enumerate(lines, 1)), cell)}
    for name in coupling.names:
        places = [place for place in inside if lines[place - 1].split()[:1] and
                  lines[place - 1].split()[0].lower() == name.lower()]
        if len(places) != 1:
            raise bench.BenchError(f"subckt {cell} has {len(places) or 'no'} capacitor{'s' if places else ''} {name}")
        place = places[0]
        line = lines[place - 1]
        words = line.split()
        terminals = [word.lower() for word in words[1:3]]
        if len(words) != 4 or sorted(terminals) != sorted([coupling.floating, coupling.inner]):
            raise bench.BenchError(f"line {place}: capacitor {name} does not join {coupling.floating} to "
                                   f"{coupling.inner} on one line")
        if place < len(lines) and lines[place].startswith("+"):
            raise bench.BenchError(f"line {place}: capacitor {name} goes on over the next line")
        words[1 + terminals.index(coupling.inner)] = RAIL_NET
        ending = line[len(line.rstrip("\r\n")):]
        lines[place - 1] = " ".join(words) + ending
    return "".join(lines)


def memory(after_high, after_low):
    """The memory of the previous decision: the absolute difference of the two trims."""
    return abs(after_high - after_low)


def simulated(folder, deck, expected, name):
    """spice.run, with every expected result checked again, whatever the runner returns."""
    values = spice.run(folder, deck, expected, name=name)
    missing = [result for result in expected if result not in values]
    if missing:
        raise bench.BenchError(f"{folder}: no result {', '.join(missing)}")
    return values


def steps(span):
    """Bisection steps that bring the span within RESOLUTION."""
    low, high = span
    if not high > low:
        raise bench.BenchError(f"the span of trims {low * 1e3:g} to {high * 1e3:g} mV is empty")
    return max(1, math.ceil(math.log2((high - low) / RESOLUTION)))


def trim_run(setting, cycles, timings, phases, span, label):
    """One bisection of the trim on phi's gates, in its own folder, at which the worst case below t flips after a
    first cycle of all inputs high or all low.

    The trim is a source in series between phi and the gates of its half of the pair, so phi keeps their load and
    what the last cycle left on phi, t and the sense amplifier all reach the decision. The kick is not used."""
    own = copy.copy(setting)
    own.folder = setting.folder / label
    bit = FIRST[label]
    first = dataclasses.replace(cycles[0], vector=dict.fromkeys(cycles[0].vector, bit), q=bit)
    control, expected = offset.bisection(own, timings, label, 0.0, span, steps(span))
    lines = offset.circuit(own, [first, *cycles[1:]], timings, phases, reference=setting.parameters["phi_net"])
    return simulated(own.folder / "run", "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n",
                     expected, "memory")


def cases(below, above):
    pins = list(below)
    ones, zeros = dict.fromkeys(pins, 1), dict.fromkeys(pins, 0)
    return [Case(f"{name}_{after}", first, pattern, first_q, q)
            for name, pattern, q in (("below", below, 0), ("above", above, 1))
            for after, first, first_q in (("after_high", ones, 1), ("after_low", zeros, 0))]


def decoupled_deck(setting, netlist, judged, phases):
    """One instance of the cell for each case on one E, each with its own inputs. Q and QB are read at the end of
    both E highs."""
    parameters = setting.parameters
    q, qb = parameters["outputs"]
    enable = parameters["enable"]
    weights = crtl.weights(parameters)
    lines = [f"* {setting.cell} decoupled", setting.header, f".include {netlist}", "vdd vdd 0 {vdd}"]

    runs = {case.label: [bench.Cycle(case.first, case.first_q, "first", phases.low_ns, phases.high_ns),
                         bench.Cycle(case.pattern, case.q, "decided", phases.low_ns, phases.high_ns)]
            for case in judged}
    timings, _ = bench.timeline(runs[judged[0].label], phases.low_ns)
    for number, case in enumerate(judged):
        cycles = runs[case.label]
        inputs = {pin: f"{pin.lower()}_{case.label}" for pin in weights}
        sourced = bench.sources(cycles, timings, setting.vdd, enable="e", nets=inputs, switch_ns=phases.switch_ns)
        lines += sourced if number == 0 else sourced[1:]
        table = inputs | {enable: "e", q: f"q_{case.label}", qb: f"qb_{case.label}", "VDD": "vdd", "VSS": "0"}
        lines.append(setting.instance(f"x{case.label}", table))

    control, expected = [offset.transient(timings[1].fall)], []
    for case in judged:
        for when, timing in (("first", timings[0]), ("second", timings[1])):
            for output in ("q", "qb"):
                result = f"{output}_{case.label}_{when}"
                control.append(f"meas tran {result} find v({output}_{case.label}) at={timing.fall:.6g}n")
                expected.append(result)
    control += [f"echo result {name} $&{name}" for name in expected]
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n", expected


def faults(values, judged, vdd):
    """What each case got wrong: Q and QB must lie within RAIL of their rails at the end of both E highs."""
    band = bench.RAIL * vdd
    found = []
    for case in judged:
        for when, wanted in (("first", case.first_q), ("second", case.q)):
            got = {output: values[f"{output}_{case.label}_{when}"] for output in ("q", "qb")}
            if abs(got["q"] - wanted * vdd) > band or abs(got["qb"] - (1 - wanted) * vdd) > band:
                found.append(f"{case.label.replace('_', ' ')}, {when} decision: Q = {got['q']:.3f} V and "
                             f"QB = {got['qb']:.3f} V where Q = {wanted} is expected")
    return found


def decoupled_run(setting, judged, phases, index, coupling):
    """The faults of one copy of the netlist, with one coupling moved to the rail, or of the netlist as it is."""
    folder = setting.folder / "decoupled" / f"copy_{index}"
    netlist = setting.netlist
    if coupling:
        folder.mkdir(parents=True, exist_ok=True)
        netlist = (folder / "netlist.spice").resolve()
        netlist.write_text(moved(setting.netlist.read_text(), setting.cell, coupling))
    deck, expected = decoupled_deck(setting, netlist, judged, phases)
    return faults(simulated(folder / "run", deck, expected, "decoupled"), judged, setting.vdd)


def measure(setting, phases, span):
    """The two trims and the faults of each copy, all runs in one pool."""
    if setting.seed is not None:
        raise bench.BenchError(f"the memory is measured on the nominal netlist, not on mismatch sample {setting.seed}")
    parameters = setting.parameters
    cycles, timings, _ = offset.cycles_of(setting, phases)
    judged = cases(cycles[1].vector, cycles[3].vector)
    found = couplings(setting.netlist.read_text(), setting.cell, parameters["phi_net"], parameters["threshold_net"])
    copies = [None, *found]

    tasks = [lambda label=label: trim_run(setting, cycles, timings, phases, span, label) for label in FIRST]
    tasks += [lambda index=index, coupling=coupling: decoupled_run(setting, judged, phases, index, coupling)
              for index, coupling in enumerate(copies)]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(task) for task in tasks]
        try:
            results = [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    values = results[0] | results[1]
    offset.trimmed(setting, values, span)
    return values, list(zip(copies, results[2:]))


def corner_name(standing_alone):
    """The corner that signoff runs the bench at, or the one given on the command line."""
    if "SIGNOFF_NETLIST" in os.environ:
        if not os.environ.get("SIGNOFF_CORNER"):
            raise bench.BenchError("signoff gave no SIGNOFF_CORNER, so no Liberty file can be chosen")
        return os.environ["SIGNOFF_CORNER"]
    return standing_alone or "tt"


def shortest_low(cell, corner):
    """min_pulse_width_low of E from the corner's Liberty file, in ns."""
    path = Path(str(LIBERTY).format(corner=corner))
    enable = cells.load(cell)["enable"]
    _, (_, low) = verilog.constraints(verilog.read_library(path), cell, enable)
    if not math.isfinite(low) or low <= bench.EDGE_NS:
        raise bench.BenchError(f"{path}: E low of {cell} of {low!r} ns leaves no time between E's edges of "
                               f"{bench.EDGE_NS:g} ns")
    return low


def at_liberty_width(phases, low_ns):
    """The cell's cycle with E low at the Liberty width. The inputs move as E starts to fall, as in the Liberty's
    search of E low, since a short E low leaves them no room after E."""
    return dataclasses.replace(phases, low_ns=low_ns, switch_ns=0.0)


def main(cell, name, phases, span):
    parser = argparse.ArgumentParser(description=f"memory of the previous decision of {cell}, and its decisions "
                                                 "with each coupling of phi or t to the sense amplifier moved to VSS, "
                                                 "with E low at its Liberty pulse width")
    parser.add_argument("--corner", help="corner when run outside signoff")
    arguments = parser.parse_args()
    try:
        corner = corner_name(arguments.corner)
        low_ns = shortest_low(cell, corner)
        setting = bench.Setting(cell, name, arguments.corner)
        values, copies = measure(setting, at_liberty_width(phases, low_ns), span)
    except bench.FAILURES as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    moved_text = ", ".join(coupling.describe() for coupling, _ in copies[1:]) or "none"
    print(f"{name}: couplings above {LEAST_F * 1e15:g} fF moved to {RAIL_NET}, each in a copy of its own: {moved_text}",
          file=sys.stderr)
    for coupling, found in copies:
        where = f"{coupling.describe()} moved to {RAIL_NET}" if coupling else "the netlist as it is"
        for fault in found:
            print(f"{name}: {where}: {fault}", file=sys.stderr)
    high, low = values["after_high"], values["after_low"]
    print(f"e_low_ns = {low_ns:.4f}")
    print(f"memory_mv = {memory(high, low) * 1e3:.3f}")
    print(f"trim_after_high_mv = {high * 1e3:.3f}")
    print(f"trim_after_low_mv = {low * 1e3:.3f}")
    print(f"decoupled_copies = {len(copies)}")
    print(f"decoupled_correct = {int(not any(found for _, found in copies))}")
    return 0
