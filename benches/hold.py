import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from benches import crtl as bench
from benches import function, memory
from ovtl import char_crtl, spice, verilog
from ovtl.char_crtl import Clocked, ramp
from ovtl.study import worstcase

# E between the 50% points of its edges, in ns
HIGH_NS = 2.5
LOW_NS = 1.5

# E's transitions, 20 to 80%: the first index of the E to Q tables, and E's max_transition, which is their last
E_TRANSITIONS_NS = (min(char_crtl.E_SLEWS_NS), max(char_crtl.E_SLEWS_NS))

LOAD_FF = 10

# The step limit is a fifth of the function bench's 0.05 ns, which changed verdicts of cycles that decide near
# their contour: at 0.05 ns the 16 cycles of sum 15 in CG4's run at tt with a 0.05 ns E and 0.4 ns data edges came
# out wrong and at 0.02 ns right, and MAJ3's run at tt with a 0.05 ns E and the fastest data edges had 7, 6 and 5
# wrong cycles at 0.05, 0.02 and 0.01 ns. Every run tried at 0.01 and 0.005 ns agreed.
LIMIT_NS = 0.01

TRANSITIONS = ("rise_transition", "fall_transition")


@dataclass(frozen=True)
class Plan:
    """A cell's hold bench: the span of weighted sums, ends included, whose vectors it drives."""

    cell: str
    name: str
    sums: tuple


@dataclass(frozen=True)
class Run:
    """One ngspice run: E's transition, each data pin's, and each pin's hold for a rising (1) and a falling (0)
    edge, as {(pin, level): ns}."""

    label: str
    e_transition: float
    data_transitions: dict
    holds: dict


@dataclass(frozen=True)
class Result:
    run: Run
    cycles: list
    faults: list


def weighted_sum(cell, vector):
    return sum(cell.weights[pin] * vector[pin] for pin in cell.pins)


def sequence(cell, sums):
    """The cycles of every run. Each vector of Q = 1 whose weighted sum lies in the span follows all inputs low,
    then each of Q = 0 comes before all inputs high, so that Q changes in every cycle. The first cycle, all inputs
    low, starts from the DC point."""
    least, most = sums
    pins = cell.pins
    zeros, ones = dict.fromkeys(pins, 0), dict.fromkeys(pins, 1)
    chosen = [vector for vector in worstcase.vectors(pins) if least <= weighted_sum(cell, vector) <= most]
    highs = [vector for vector in chosen if cell.value(vector)]
    lows = [vector for vector in chosen if not cell.value(vector)]
    if not highs or not lows:
        raise bench.BenchError(f"{cell.name}: weighted sums {least} to {most} do not hold vectors of both results")
    vectors = [vector for high in highs for vector in (zeros, high)]
    vectors += [vector for low in lows for vector in (low, ones)]
    return [bench.Cycle(vector, cell.value(vector), "hold", LOW_NS, HIGH_NS) for vector in vectors]


def timeline(count, e_transition, high_ns=HIGH_NS, low_ns=LOW_NS, first_ns=LOW_NS):
    """E's 50% rise of each cycle, the timings that benches.crtl.judge reads, and the end of the run, in ns.

    A cycle's E high ends as E starts to fall, and the E low after it as E starts to rise again. The first E low,
    of first_ns to E's 50% rise, follows the DC point."""
    full = ramp(e_transition)
    if full >= min(high_ns, low_ns):
        raise bench.BenchError(f"an E ramp of {full:.3f} ns does not fit an E high of {high_ns:g} ns "
                               f"and an E low of {low_ns:g} ns")
    middles = [first_ns + index * (high_ns + low_ns) for index in range(count)]
    timings = [bench.Timing(middle - full / 2, middle + high_ns - full / 2, middle + high_ns + low_ns - full / 2)
               for middle in middles]
    return middles, timings, timings[-1].settle


def enable_points(middles, e_transition, vdd, high_ns=HIGH_NS):
    half = ramp(e_transition) / 2
    points = [(0.0, 0.0)]
    for middle in middles:
        points += [(middle - half, 0.0), (middle + half, vdd), (middle + high_ns - half, vdd),
                   (middle + high_ns + half, 0.0)]
    return points


def data_points(cycles, middles, run, vdd):
    """Set-points of each data pin. A pin holds the cycle's vector until E's 50% rise plus its hold for the
    direction of its edge, where the 50% point of its edge to the next cycle's vector lies."""
    points = {}
    for pin in cycles[0].vector:
        full = ramp(run.data_transitions[pin])
        level = cycles[0].vector[pin]
        track = [(0.0, level * vdd)]
        for index, (middle, after) in enumerate(zip(middles, cycles[1:]), 1):
            new = after.vector[pin]
            if new == level:
                continue
            at = middle + run.holds[(pin, new)]
            start = at - full / 2
            if start <= track[-1][0]:
                raise bench.BenchError(f"{run.label}: the edge of {pin} at {at:.3f} ns in cycle {index} would "
                                       f"start at {start:.3f} ns, before its last edge ends at {track[-1][0]:.3f} ns")
            track += [(start, level * vdd), (start + full, new * vdd)]
            level = new
        points[pin] = track
    return points


def liberty(corner):
    """The path and the parsed Liberty file of the corner."""
    path = Path(str(memory.LIBERTY).format(corner=corner))
    return path, verilog.read_library(path)


def fastest_transition(library, path):
    """The least value of every rise_transition and fall_transition table of every cell, in ns: the fastest edge
    that the library's drivers give."""
    least = math.inf
    for group in library.get_groups("cell"):
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for kind in TRANSITIONS:
                    if timing.get_groups(kind):
                        _, _, values = verilog.table(timing, kind, f"{path}: {group.args[0]} pin {pin.args[0]}")
                        if not (numpy.isfinite(values).all() and (values > 0).all()):
                            raise bench.BenchError(f"{path}: a {kind} of {group.args[0]} pin {pin.args[0]} "
                                                   "is not a positive number")
                        least = min(least, float(values.min()))
    if least == math.inf:
        raise bench.BenchError(f"{path}: no rise_transition or fall_transition table")
    return least


def pin_groups(library, name, path):
    """The pin groups of a cell of the Liberty file, as {pin: group}."""
    try:
        group = verilog.library_cell(library, name)
    except ValueError as error:
        raise bench.BenchError(f"{path}: {error}") from None
    return {pin.args[0]: pin for pin in group.get_groups("pin")}


def pin_numbers(library, name, pins, attribute, path):
    """One attribute of each of the given pins of a cell, every one a positive number, as {pin: value}."""
    groups = pin_groups(library, name, path)
    found = {}
    for pin in pins:
        if pin not in groups:
            raise bench.BenchError(f"{path}: {name} has no pin {pin}")
        value = groups[pin][attribute]
        if value is None:
            raise bench.BenchError(f"{path}: {name} pin {pin} has no {attribute}")
        try:
            found[pin] = float(value)
        except (TypeError, ValueError):
            raise bench.BenchError(f"{path}: the {attribute} of {name} pin {pin} is {value!r}, not a number") from None
        if not (math.isfinite(found[pin]) and found[pin] > 0):
            raise bench.BenchError(f"{path}: the {attribute} of {name} pin {pin} is {found[pin]:g}")
    return found


def max_transitions(library, cell, path):
    """The max_transition of each data pin, in ns."""
    return pin_numbers(library, cell.name, cell.pins, "max_transition", path)


def holds(library, cell, path, e_transition, data_transitions):
    """Each data pin's hold for a rising (1) and a falling (0) edge at E's transition and the pin's, as
    {(pin, level): ns}, from the tables of the Liberty file."""
    try:
        found = verilog.holds_at(library, cell.name, cell.enable, e_transition, data_transitions)
    except ValueError as error:
        raise bench.BenchError(f"{path}: {error}") from None
    missing = [pin for pin in cell.pins if (pin, 1) not in found]
    if missing:
        raise bench.BenchError(f"{path}: {cell.name} has no hold of {', '.join(missing)}")
    return {(pin, level): found[(pin, level)] for pin in cell.pins for level in (1, 0)}


def runs(cell, corner):
    """The corner's Liberty file and its four runs: each E transition with the fastest data edge and with each
    pin's max_transition."""
    path, library = liberty(corner)
    fastest = fastest_transition(library, path)
    slowest = max_transitions(library, cell, path)
    found = []
    for e_transition in E_TRANSITIONS_NS:
        for speed, transitions in (("fast", dict.fromkeys(cell.pins, fastest)), ("slow", slowest)):
            found.append(Run(f"e{round(e_transition * 1000):03d}_{speed}", e_transition, transitions,
                             holds(library, cell, path, e_transition, transitions)))
    return path, found


def deck(setting, cell, cycles, run):
    """The deck of one run and the timings to judge its waves by."""
    middles, timings, stop = timeline(len(cycles), run.e_transition)
    points = {cell.enable: enable_points(middles, run.e_transition, setting.vdd)}
    points |= data_points(cycles, middles, run, setting.vdd)
    title = f"{cell.name} hold, E {run.e_transition:g} ns, {run.label}"
    return waves_deck(setting, title, points, LOAD_FF, stop, LIMIT_NS), timings


def waves_deck(setting, title, points, load_ff, stop, limit_ns):
    """A deck of the cell with each pin on its set-points and load_ff on Q and QB, which runs to stop ns and writes
    Q and QB to waves.txt."""
    nets = function.nets(setting)
    lines = [f"* {title}", setting.header, f".include {setting.netlist}", "vdd vdd 0 {vdd}"]
    lines += [f"v{nets[pin]} {nets[pin]} 0 {bench.pwl(track)}" for pin, track in points.items()]
    lines.append(setting.instance("x1", nets))
    lines += [f"cq q 0 {load_ff:g}f", f"cqb qb 0 {load_ff:g}f"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {function.STEP_NS}n {stop + function.OFF_GRID_NS:.6g}n 0 {limit_ns:g}n",
              "wrdata waves.txt v(q) v(qb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def verdict(cycles, timings, path, vdd):
    """The faults of each wrong cycle, as (index, [text]), from the waves that a run wrote."""
    return bench.judge(cycles, timings, bench.read_waves(path), vdd)


def simulate(setting, cell, cycles, run):
    text, timings = deck(setting, cell, cycles, run)
    folder = setting.folder / run.label
    (folder / "waves.txt").unlink(missing_ok=True)
    spice.run(folder, text, [], name="hold")
    return Result(run, cycles, verdict(cycles, timings, folder / "waves.txt", setting.vdd))


def simulate_all(setting, cell, cycles, planned):
    """Every run, at most function.JOBS at once. A run with wrong cycles does not stop the others, since the
    figures count the cycles of every run."""
    with ThreadPoolExecutor(function.JOBS) as pool:
        futures = [pool.submit(simulate, setting, cell, cycles, run) for run in planned]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def report(name, results):
    """The figures on standard output, and each wrong cycle on standard error. A wrong cycle counts once,
    whatever the number of its problems."""
    for result in results:
        for index, problems in result.faults:
            cycle = result.cycles[index]
            print(f"{name}: {result.run.label}, cycle {index + 1} ({worstcase.describe(cycle.vector)}, "
                  f"Q = {cycle.q}): {'; '.join(problems)}", file=sys.stderr)
    print(f"wrong_cycles = {sum(len(result.faults) for result in results)}")
    print(f"cycles = {sum(len(result.cycles) for result in results)}")
    for result in results:
        print(f"wrong_{result.run.label} = {len(result.faults)}")


def started(plan, description):
    """The corner, the cell and the Setting of a bench from its command line, standing alone or under signoff."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", help="corner when run outside signoff")
    arguments = parser.parse_args()
    return memory.corner_name(arguments.corner), Clocked.load(plan.cell), bench.Setting(plan.cell, plan.name,
                                                                                         arguments.corner)


def main(plan):
    try:
        corner, cell, setting = started(plan, f"{plan.cell} with its data moved at their Liberty hold after E, "
                                              "at two E transitions and two data transitions")
        path, planned = runs(cell, corner)
        cycles = sequence(cell, plan.sums)
        for run in planned:
            transitions = ", ".join(f"{value:.4g}" for value in sorted(set(run.data_transitions.values())))
            print(f"{plan.name}: {run.label} from {path}, E transition {run.e_transition:g} ns, data transitions "
                  f"{transitions} ns", file=sys.stderr)
        results = simulate_all(setting, cell, cycles, planned)
    except bench.FAILURES as error:
        print(f"{plan.name}: {error}", file=sys.stderr)
        return 1
    report(plan.name, results)
    return 0
