import math
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from benches import crtl as bench
from benches import function, hold
from ovtl import char, datasheet, spice, sta
from ovtl.char import ports
from ovtl.char_crtl import ramp

SCRIPT = Path(__file__).resolve().parent / "driven_hold.tcl"
TOP = "driven_hold"
INSTANCE = "crtl"
DRIVER = "ovtl_invx1"
BUFFER = "ovtl_invx4"
CLOCK = "clock"
CLOCK_INVERTED = "clock_b"
RUN = "zero_slack"

# every source, the clock's and each data pin's, 20 to 80%
TRANSITION_NS = 0.06

# on the net between each data driver and its cell pin
DATA_LOAD_FF = 35.2

SLACK = re.compile(r"^slack (\S+) (rise|fall) (\S+)$")
ENABLE = re.compile(r"^enable (arrival|slew) (\S+)$")
LEVELS = {"half": 0.5, "lower": char.LOWER, "upper": char.UPPER}


@dataclass(frozen=True)
class Analysis:
    """OpenSTA's timing of the circuit, in ns: each data pin's hold slack for a rising and a falling edge at the
    cell pin, as {(pin, 'rise' or 'fall'): ns}, and E's arrival and 20 to 80% slew at the cell pin as it rises."""

    slacks: dict
    arrival: float
    slew: float


def source(pin):
    return f"{pin.lower()}_source"


def verilog_netlist(cell):
    """The circuit for OpenSTA: the clock port through INVX1 and INVX4 into E, and each data port through INVX1
    into its pin. Nets take the names of the ngspice deck."""
    sources = [source(pin) for pin in cell.pins]
    outputs = [cell.q.lower(), cell.qb.lower()]
    enable = cell.enable.lower()
    lines = [f"module {TOP} ({', '.join([CLOCK, *sources, *outputs])});",
             f"  input {', '.join([CLOCK, *sources])};",
             f"  output {', '.join(outputs)};",
             f"  wire {', '.join([CLOCK_INVERTED, enable, *(pin.lower() for pin in cell.pins)])};",
             "",
             f"  {DRIVER} clock_driver (.A({CLOCK}), .Y({CLOCK_INVERTED}));",
             f"  {BUFFER} clock_buffer (.A({CLOCK_INVERTED}), .Y({enable}));"]
    lines += [f"  {DRIVER} {pin.lower()}_driver (.A({source(pin)}), .Y({pin.lower()}));" for pin in cell.pins]
    connections = ", ".join(f".{pin}({pin.lower()})" for pin in [*cell.pins, cell.enable, cell.q, cell.qb])
    lines += [f"  {cell.name} {INSTANCE} ({connections});", "endmodule"]
    return "\n".join(lines) + "\n"


def constraints(cell, units):
    """The SDC of the circuit, with its times and loads in the units of the Liberty file."""

    def time(ns):
        return f"{ns / units.time:.6g}"

    def load(ff):
        return f"{ff / units.capacitance:.6g}"

    sources = " ".join(source(pin) for pin in cell.pins)
    data = " ".join(pin.lower() for pin in cell.pins)
    lines = [f"create_clock -name {CLOCK} -period {time(hold.HIGH_NS + hold.LOW_NS)} "
             f"-waveform {{0 {time(hold.HIGH_NS)}}} [get_ports {CLOCK}]",
             f"set_propagated_clock [get_clocks {CLOCK}]",
             f"set_input_delay 0 -clock {CLOCK} [get_ports {{{sources}}}]",
             f"set_input_transition {time(TRANSITION_NS)} [get_ports {{{CLOCK} {sources}}}]",
             f"set_load {load(DATA_LOAD_FF)} [get_nets {{{data}}}]",
             f"set_load {load(hold.LOAD_FF)} [get_ports {{{cell.q.lower()} {cell.qb.lower()}}}]"]
    return "\n".join(lines) + "\n"


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise bench.BenchError(f"OpenSTA: '{line}' does not end in a number")
    return value


def read_report(text, pins, time_unit=1.0):
    """The Analysis from the output of driven_hold.tcl, in which every line must parse, every pin and edge must come
    once, and a warning or error anywhere fails. Times are converted from the Liberty's unit to ns."""
    slacks, enable, done = {}, {}, False
    for line in text.splitlines():
        if sta.WARNING.match(line):
            raise bench.BenchError(f"OpenSTA: {line.strip()}")
        line = line.strip()
        if not line:
            continue
        if done:
            raise bench.BenchError(f"OpenSTA: '{line}' after the end of the report")
        if line == "done":
            done = True
            continue
        if match := SLACK.match(line):
            table, key = slacks, (match[1], match[2])
            if match[1] not in pins:
                raise bench.BenchError(f"OpenSTA: '{line}' names no data pin of the cell")
        elif match := ENABLE.match(line):
            table, key = enable, match[1]
        else:
            raise bench.BenchError(f"OpenSTA: unparsed line '{line}'")
        if key in table:
            raise bench.BenchError(f"OpenSTA: a second line '{line}'")
        table[key] = number(match.group(match.lastindex), line) * time_unit

    missing = [f"{pin} {edge}" for pin in pins for edge in ("rise", "fall") if (pin, edge) not in slacks]
    missing += [f"E {name}" for name in ("arrival", "slew") if name not in enable]
    if missing:
        raise bench.BenchError(f"OpenSTA gives no {', '.join(missing)}")
    if not done:
        raise bench.BenchError("OpenSTA's report does not end with 'done'")
    if enable["slew"] <= 0:
        raise bench.BenchError(f"OpenSTA gives E a slew of {enable['slew']:g} ns")
    return Analysis(slacks, enable["arrival"], enable["slew"])


def analyse(cell, corner, folder):
    """The path of the corner's Liberty file and OpenSTA's Analysis of the circuit with it, run in folder."""
    path, library = hold.liberty(corner)
    units = datasheet.units(library, path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist, sdc = folder / f"{TOP}.v", folder / f"{TOP}.sdc"
    netlist.write_text(verilog_netlist(cell))
    sdc.write_text(constraints(cell, units))
    environment = {**os.environ, "OVTL_LIBERTY": str(path.resolve()), "OVTL_NETLIST": str(netlist.resolve()),
                   "OVTL_SDC": str(sdc.resolve()), "OVTL_TOP": TOP, "OVTL_INSTANCE": INSTANCE,
                   "OVTL_PINS": " ".join(cell.pins), "OVTL_ENABLE": cell.enable}
    try:
        text = sta.invoke(SCRIPT, folder, environment)
    except sta.TimingError as error:
        raise bench.BenchError(str(error)) from None
    return path, read_report(text, cell.pins, units.time)


def placed(slacks):
    """The run whose data sources each move their slack earlier than the clock source's edge, so that OpenSTA gives
    zero hold slack. INVX1 inverts, so a source that falls gives the cell pin's rising edge, and the holds of the
    run are kept by the source's new level."""
    pins = list(dict.fromkeys(pin for pin, _ in slacks))
    holds = {}
    for pin in pins:
        holds[(pin, 0)] = -slacks[(pin, "rise")]
        holds[(pin, 1)] = -slacks[(pin, "fall")]
    return hold.Run(RUN, TRANSITION_NS, dict.fromkeys(pins, TRANSITION_NS), holds)


def source_points(cycles, middles, run, vdd):
    """The set-points of each data source, as {source net: points}, around the clock source's 50% rises. Each
    source holds the complement of its pin's level in the cycle's vector."""
    inverted = [replace(cycle, vector={pin: 1 - bit for pin, bit in cycle.vector.items()}) for cycle in cycles]
    return {source(pin): track for pin, track in hold.data_points(inverted, middles, run, vdd).items()}


def drivers(setting):
    """The netlist and port order of INVX1 and INVX4. Under signoff the bench's own netlist holds them, since the
    bench names them among its cells. Standing alone they come from build/extracted."""
    found = {}
    for name in (DRIVER, BUFFER):
        path = setting.netlist if "SIGNOFF_NETLIST" in os.environ else spice.netlist(name)
        found[name] = (path, ports(path, name))
    return found


def enable_measures(net, count, vdd):
    """Measures of E at the cell pin at half the supply and at the slew levels, on its rise and fall of each cycle."""
    return {f"e_{edge}_{level}_{index}": f"tran {{name}} when v({net})={share * vdd:.6g} {edge}={index}"
            for index in range(1, count + 1) for edge in ("rise", "fall") for level, share in LEVELS.items()}


def deck(setting, cell, cycles, run, middles, stop, measures):
    """The deck of the driven circuit, which runs to stop ns, writes Q and QB to waves.txt and echoes the
    measures."""
    nets = function.nets(setting)
    found = drivers(setting)
    points = {CLOCK: hold.enable_points(middles, TRANSITION_NS, setting.vdd)}
    points |= source_points(cycles, middles, run, setting.vdd)

    def inverter(name, kind, input_net, output_net):
        return setting.instance(name, {"A": input_net, "Y": output_net, "VDD": "vdd", "VSS": "0"}, kind,
                                found[kind][1])

    includes = dict.fromkeys([setting.netlist, *(path for path, _ in found.values())])
    lines = [f"* {cell.name} driven through {DRIVER} and {BUFFER}, data at OpenSTA's zero hold slack",
             setting.header, *(f".include {path}" for path in includes), "vdd vdd 0 {vdd}"]
    lines += [f"v{net} {net} 0 {bench.pwl(track)}" for net, track in points.items()]
    lines += [inverter("xclock_driver", DRIVER, CLOCK, CLOCK_INVERTED),
              inverter("xclock_buffer", BUFFER, CLOCK_INVERTED, nets[cell.enable])]
    for pin in cell.pins:
        lines += [inverter(f"x{nets[pin]}_driver", DRIVER, source(pin), nets[pin]),
                  f"c{nets[pin]} {nets[pin]} 0 {DATA_LOAD_FF:g}f"]
    lines.append(setting.instance("x1", nets))
    lines += [f"cq q 0 {hold.LOAD_FF:g}f", f"cqb qb 0 {hold.LOAD_FF:g}f"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {function.STEP_NS}n {stop + function.OFF_GRID_NS:.6g}n 0 {hold.LIMIT_NS:g}n",
              "wrdata waves.txt v(q) v(qb)"]
    lines += [f"meas {statement.format(name=name)}" for name, statement in measures.items()]
    lines += [f"echo result {name} $&{name}" for name in measures]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pin_timings(values, middles):
    """The timings to judge each cycle by, from E at the cell pin, and E's delay from the clock source's 50% rise and
    its 20 to 80% slew as it rises in each cycle, in ns. Each edge of E is taken as the straight ramp of its
    measured 50% point and slew, which starts where hold.timeline starts E's ramp."""

    def edge(kind, index):
        half, lower, upper = (values[f"e_{kind}_{level}_{index}"] * 1e9 for level in LEVELS)
        slew = upper - lower if kind == "rise" else lower - upper
        if slew <= 0:
            raise bench.BenchError(f"E at the cell pin does not pass 20% and 80% in order as it {kind}s "
                                   f"in cycle {index}")
        return half - ramp(slew) / 2, half, slew

    rises = [edge("rise", index) for index, _ in enumerate(middles, 1)]
    falls = [edge("fall", index) for index, _ in enumerate(middles, 1)]
    arrivals = [half - middle for (_, half, _), middle in zip(rises, middles)]
    for index, arrival in enumerate(arrivals, 1):
        if not 0 < arrival < hold.HIGH_NS:
            raise bench.BenchError(f"E at the cell pin rises {arrival:.3f} ns after the clock source in cycle {index}")
    starts = [start for start, _, _ in rises]
    settles = starts[1:] + [starts[-1] + hold.HIGH_NS + hold.LOW_NS]
    timings = [bench.Timing(start, fall, settle) for start, (fall, _, _), settle in zip(starts, falls, settles)]
    return timings, arrivals, [slew for _, _, slew in rises]


def simulate(setting, cell, cycles, analysis):
    """One ngspice run of the sequence: its Result, and E's delay and slew at the cell pin as it rises in each
    cycle, in ns."""
    run = placed(analysis.slacks)
    middles, _, stop = hold.timeline(len(cycles), TRANSITION_NS)

    # E reaches the cell pin well within an E low after the source, so the run goes on one E low longer
    stop += hold.LOW_NS

    measures = enable_measures(function.nets(setting)[cell.enable], len(cycles), setting.vdd)
    folder = setting.folder / RUN
    (folder / "waves.txt").unlink(missing_ok=True)
    values = spice.run(folder, deck(setting, cell, cycles, run, middles, stop, measures), list(measures),
                       name="driven_hold")
    timings, arrivals, slews = pin_timings(values, middles)
    return hold.Result(run, cycles, hold.verdict(cycles, timings, folder / "waves.txt", setting.vdd)), arrivals, slews


def report(name, result, analysis, arrivals, slews):
    hold.report(name, [result])
    print(f"e_arrival_sta_ps = {analysis.arrival * 1e3:.1f}")
    print(f"e_slew_sta_ps = {analysis.slew * 1e3:.1f}")
    print(f"e_arrival_least_ps = {min(arrivals) * 1e3:.1f}")
    print(f"e_arrival_most_ps = {max(arrivals) * 1e3:.1f}")
    print(f"e_slew_least_ps = {min(slews) * 1e3:.1f}")
    print(f"e_slew_most_ps = {max(slews) * 1e3:.1f}")


def main(plan):
    try:
        corner, cell, setting = hold.started(plan, f"{plan.cell} with E through {DRIVER} and {BUFFER} and each data "
                                                   f"pin through {DRIVER}, the data moved at OpenSTA's zero hold slack")
        path, analysis = analyse(cell, corner, setting.folder / "sta")
        slacks = ", ".join(f"{pin} {analysis.slacks[(pin, 'rise')] * 1e3:.1f} and "
                           f"{analysis.slacks[(pin, 'fall')] * 1e3:.1f}" for pin in cell.pins)
        print(f"{plan.name}: from {path}, hold slacks of each pin rising and falling in ps: {slacks}", file=sys.stderr)
        cycles = hold.sequence(cell, plan.sums)
        result, arrivals, slews = simulate(setting, cell, cycles, analysis)
    except bench.FAILURES as error:
        print(f"{plan.name}: {error}", file=sys.stderr)
        return 1
    report(plan.name, result, analysis, arrivals, slews)
    return 0
