import sys
from dataclasses import dataclass

import numpy

from benches import crtl as bench
from benches import hold
from ovtl import char, char_crtl, datasheet, spice, verilog
from ovtl.char_crtl import ramp
from ovtl.study import worstcase

# E's transition, 20 to 80%: the first index of the E to Q tables
E_TRANSITION_NS = min(char_crtl.E_SLEWS_NS)

# The first E low, from the DC point with every input low to E's first 50% rise, is longer than the Liberty's, so
# that the cell starts its first cycle settled.
FIRST_LOW_NS = 2.0

# a figure misses where it lies off its table by more than both of these, as signoff's arcs check allows
WITHIN, WITHIN_NS = char_crtl.AGREEMENT, char_crtl.AGREEMENT_FLOOR_NS

# Every figure of CG4 at tt on the extracted cells of commit 231dfb2 agreed within 0.3 ps at step limits of 0.01 and
# 0.005 ns, so the coarser is taken. At ss the two rising slews of about 1.1 ns moved by 1.0 and 1.5 ps, far inside
# their miss. MAJ3 gave no figures to compare, as its data edges do not fit its E low.
LIMIT_NS = 0.01

TABLES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
          ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}


@dataclass(frozen=True)
class Plan:
    """A cell's short-pulse bench: the vectors of weighted sum T and T - 1, as bits in the cell's pin order."""

    cell: str
    name: str
    above: tuple
    below: tuple


@dataclass(frozen=True)
class Limits:
    """What the bench takes from the corner's Liberty file, in ns and fF: E's pulse widths, the load of Q and QB,
    the data pins' transition, and the E to Q and E to QB tables at E_TRANSITION_NS and that load, as
    {(output, kind, edge): ns}."""

    high_ns: float
    low_ns: float
    load_ff: float
    data_transitions: dict
    tables: dict


@dataclass(frozen=True)
class Figure:
    """One delay or 20 to 80% slew of an output in a timed cycle, in ns. The measured value is None where the output
    does not pass a level that the figure needs."""

    cycle: int
    output: str
    edge: str
    kind: str
    measured: float | None
    table: float

    @property
    def name(self):
        return f"{self.output.lower()}_{self.edge}_{self.kind}"

    @property
    def missed(self):
        return self.measured is None or off_table(self.measured, self.table)


def off_table(measured, table):
    return abs(measured - table) > WITHIN * table and abs(measured - table) > WITHIN_NS


def off_rail(value, bit, vdd):
    return abs(value - bit * vdd) > bench.RAIL * vdd


def sequence(cell, plan, high_ns, low_ns):
    """All inputs low, the vector of sum T, all inputs high and the vector of sum T - 1, so that each vector near
    t follows the extreme of the other result and Q rises in the second cycle and falls in the fourth."""
    found = {}
    wanted = (("above", plan.above, 1, cell.threshold), ("below", plan.below, 0, cell.threshold - 1))
    for label, bits, q, total in wanted:
        if len(bits) != len(cell.pins) or any(bit not in (0, 1) for bit in bits):
            raise bench.BenchError(f"{plan.name}: the vector {label} t, {bits}, is not a bit for each of "
                                   f"{' '.join(cell.pins)}")
        vector = dict(zip(cell.pins, bits))
        if cell.value(vector) != q:
            raise bench.BenchError(f"{plan.name}: {worstcase.describe(vector)} gives Q = {1 - q}, "
                                   f"not the Q = {q} of a vector {label} t")
        if hold.weighted_sum(cell, vector) != total:
            raise bench.BenchError(f"{plan.name}: {worstcase.describe(vector)} has a weighted sum of "
                                   f"{hold.weighted_sum(cell, vector)}, not {total}")
        found[label] = vector
    zeros, ones = dict.fromkeys(cell.pins, 0), dict.fromkeys(cell.pins, 1)
    vectors = (zeros, found["above"], ones, found["below"])
    return [bench.Cycle(vector, cell.value(vector), "pulse", low_ns, high_ns) for vector in vectors]


def timed(cycles):
    """The cycles whose Q differs from the cycle before."""
    return [index for index in range(1, len(cycles)) if cycles[index].q != cycles[index - 1].q]


def centred(cell, limits):
    """The data edges as a hold run, which puts the 50% point of each edge its hold after E's 50% rise: here E high
    and half of E low, the middle of the E low. An edge that does not fit between E's ramps is refused."""
    full_e = ramp(E_TRANSITION_NS)
    for pin, transition in limits.data_transitions.items():
        if ramp(transition) + full_e > limits.low_ns:
            raise bench.BenchError(f"the edge of {pin}, {ramp(transition):.3f} ns in full, does not fit an E low of "
                                   f"{limits.low_ns:g} ns between E's ramps of {full_e:.3f} ns")
    middle = limits.high_ns + limits.low_ns / 2
    holds = {(pin, level): middle for pin in cell.pins for level in (0, 1)}
    return hold.Run("pulse", E_TRANSITION_NS, limits.data_transitions, holds)


def arc_tables(groups, cell, output, path, units, load_ff):
    """The E to Q tables of one output at E_TRANSITION_NS and the load, in ns, as {(output, kind, edge): ns}."""
    where = f"{path}: {cell.name} pin {output}"
    timings = [timing for timing in groups[output].get_groups("timing")
               if verilog.text(timing["related_pin"]) == cell.enable]
    if len(timings) != 1:
        raise bench.BenchError(f"{where} has {len(timings)} timing groups related to {cell.enable}, not one")
    found = {}
    for (kind, edge), name in TABLES.items():
        slews, loads, values = verilog.table(timings[0], name, where)
        values = values * units.time
        if not (numpy.isfinite(values).all() and (values > 0).all()):
            raise bench.BenchError(f"{where}: a {name} is not a positive number")
        found[(output, kind, edge)] = verilog.between(
            [value * units.time for value in slews], [value * units.capacitance for value in loads], values,
            (E_TRANSITION_NS, load_ff), where, name, (("related pin transition", "ns"), ("load", "fF")))
    return found


def limits(cell, corner):
    """The path of the corner's Liberty file and what the bench takes from it."""
    path, library = hold.liberty(corner)
    units = datasheet.units(library, path)
    high, low = (hold.pin_numbers(library, cell.name, [cell.enable], attribute, path)[cell.enable]
                 for attribute in ("min_pulse_width_high", "min_pulse_width_low"))
    loads = hold.pin_numbers(library, cell.name, [cell.q, cell.qb], "max_capacitance", path)
    if loads[cell.q] != loads[cell.qb]:
        raise bench.BenchError(f"{path}: the max_capacitance of {cell.name} is {loads[cell.q]:g} on {cell.q} and "
                               f"{loads[cell.qb]:g} on {cell.qb}, not one load")
    load_ff = loads[cell.q] * units.capacitance
    # the data move with the fastest edge of the library's drivers, since a max_transition edge of 0.4 ns does not
    # fit MAJ3's E low of 0.475 ns at tt between E's ramps
    fastest = hold.fastest_transition(library, path) * units.time
    transitions = dict.fromkeys(cell.pins, fastest)
    groups = hold.pin_groups(library, cell.name, path)
    tables = {}
    for output in (cell.q, cell.qb):
        tables |= arc_tables(groups, cell, output, path, units, load_ff)
    return path, Limits(high * units.time, low * units.time, load_ff, transitions, tables)


def outputs(cell, waves, q):
    """Each output's name, wave and expected bit, for a cycle whose Q is q."""
    return ((cell.q, waves.q, q), (cell.qb, waves.qb, 1 - q))


def measure(cell, cycles, middles, timings, waves, vdd, tables):
    """The delay from E's 50% rise to the output's 50% point, and the 20 to 80% slew, of each output in each timed
    cycle, found between E's rise and the end of the E low after it."""
    figures = []
    for index in timed(cycles):
        start, end = middles[index] * 1e-9, timings[index].settle * 1e-9
        for output, values, bit in outputs(cell, waves, cycles[index].q):
            rising = bit == 1
            edge = "rise" if rising else "fall"
            half, lower, upper = (bench.crossing(waves.time, values, share * vdd, start, end, rising)
                                  for share in (0.5, char.LOWER, char.UPPER))
            delay = None if half is None else half * 1e9 - middles[index]
            slew = None if lower is None or upper is None else abs(upper - lower) * 1e9
            figures += [Figure(index, output, edge, kind, value, tables[(output, kind, edge)])
                        for kind, value in (("delay", delay), ("slew", slew))]
    return figures


def rails(cell, cycles, timings, waves, vdd):
    """The problems of each cycle whose Q or QB lies off its rail at the end of the E low after it, as
    (index, [text])."""
    faults = []
    for index, (cycle, timing) in enumerate(zip(cycles, timings)):
        problems = []
        for output, values, bit in outputs(cell, waves, cycle.q):
            value = float(numpy.interp(timing.settle * 1e-9, waves.time, values))
            if off_rail(value, bit, vdd):
                problems.append(f"{output} = {value:.3f} V at {timing.settle:.3f} ns, expected within "
                                f"{bench.RAIL * vdd:.2f} V of {bit * vdd:g} V")
        if problems:
            faults.append((index, problems))
    return faults


def set_points(cell, cycles, limits, vdd):
    """The set-points of E and each data pin, E's 50% rises, the timings to judge by and the end of the run."""
    middles, timings, stop = hold.timeline(len(cycles), E_TRANSITION_NS, limits.high_ns, limits.low_ns,
                                           FIRST_LOW_NS)
    points = {cell.enable: hold.enable_points(middles, E_TRANSITION_NS, vdd, limits.high_ns)}
    points |= hold.data_points(cycles, middles, centred(cell, limits), vdd)
    return points, middles, timings, stop


def simulate(setting, cell, cycles, limits):
    """One ngspice run of the sequence, and its edge figures and the cycles off their rails."""
    points, middles, timings, stop = set_points(cell, cycles, limits, setting.vdd)
    title = (f"{cell.name} with E {limits.high_ns:g} ns high and {limits.low_ns:g} ns low, "
             f"{limits.load_ff:g} fF on Q and QB")
    folder = setting.folder / "pulse"
    (folder / "waves.txt").unlink(missing_ok=True)
    spice.run(folder, hold.waves_deck(setting, title, points, limits.load_ff, stop, LIMIT_NS), [], name="pulse")

    waves = bench.read_waves(folder / "waves.txt")
    if waves.time[-1] * 1e9 < stop * (1 - 1e-9):
        raise bench.BenchError(f"{folder}: the waveforms end at {waves.time[-1] * 1e9:.3f} ns, before the end of the "
                               f"last E low at {stop:.3f} ns")
    return (measure(cell, cycles, middles, timings, waves, setting.vdd, limits.tables),
            rails(cell, cycles, timings, waves, setting.vdd))


def report(name, limits, figures, faults):
    """The figures on standard output, and each miss on standard error with what was expected."""
    for figure in figures:
        if figure.missed:
            found = "does not pass its levels" if figure.measured is None else f"{figure.measured * 1e3:.1f} ps"
            print(f"{name}: cycle {figure.cycle + 1}, {figure.output} {figure.edge} {figure.kind} {found}, expected "
                  f"within {WITHIN:.0%} or {WITHIN_NS * 1e3:g} ps of the table's {figure.table * 1e3:.1f} ps",
                  file=sys.stderr)
    for index, problems in faults:
        print(f"{name}: cycle {index + 1}, at the end of the E low after it: {'; '.join(problems)}", file=sys.stderr)
    print(f"misses = {sum(figure.missed for figure in figures) + len(faults)}")
    for figure in figures:
        if figure.measured is not None:
            print(f"{figure.name}_ps = {figure.measured * 1e3:.1f}")
        print(f"{figure.name}_table_ps = {figure.table * 1e3:.1f}")
    print(f"e_high_ns = {limits.high_ns:.4g}")
    print(f"e_low_ns = {limits.low_ns:.4g}")
    print(f"load_ff = {limits.load_ff:.4g}")


def main(plan):
    try:
        corner, cell, setting = hold.started(plan, f"E to Q and E to QB of {plan.cell} against its Liberty tables, "
                                                   "with E high and E low at their Liberty pulse widths and the "
                                                   "max_capacitance on Q and QB")
        path, found = limits(cell, corner)
        cycles = sequence(cell, plan, found.high_ns, found.low_ns)
        print(f"{plan.name}: from {path}, E {E_TRANSITION_NS:g} ns, {found.high_ns:g} ns high and "
              f"{found.low_ns:g} ns low, {found.load_ff:g} fF on Q and QB", file=sys.stderr)
        figures, faults = simulate(setting, cell, cycles, found)
    except bench.FAILURES as error:
        print(f"{plan.name}: {error}", file=sys.stderr)
        return 1
    report(plan.name, found, figures, faults)
    return 0
