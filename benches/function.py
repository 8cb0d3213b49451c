import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from benches import crtl as bench
from ovtl import crtl, spice
from ovtl.study import worstcase

LOAD = 10
HOT = 125.0
STEP_NS = 0.002

# ngspice jobs at once
JOBS = 2

# The delays come from a short run of the first cycles with a fine step limit. A run that holds a 1 us phase takes
# a coarse limit and is judged on levels only.
FINE_NS = 0.01
COARSE_NS = 0.5

# stop off the step grid: ngspice gave "timestep too small" at a stop time that the step divides
OFF_GRID_NS = 0.0013


@dataclass(frozen=True)
class Plan:
    """A cell's function bench: its cycle, the number of main runs that share out its vectors and their step limit."""

    cell: str
    name: str
    phases: bench.Phases
    runs: int
    limit_ns: float


def nets(setting):
    q, qb = setting.parameters["outputs"]
    table = {pin: pin.lower() for pin in setting.parameters["inputs"]}
    return table | {q: "q", qb: "qb", "VDD": "vdd", "VSS": "0"}


def input_capacitance(setting, pin):
    """Charge from the source that drives one input, over the supply, as the mean of a rise and a fall with E high."""
    table = nets(setting)
    enable = table[setting.parameters["enable"]]
    lines = [f"* {setting.cell} input capacitance of {pin}", setting.header, f".include {setting.netlist}",
             "vdd vdd 0 {vdd}", f"v{enable} {enable} 0 {{vdd}}"]
    for other in crtl.weights(setting.parameters):
        net = table[other]
        if other == pin:
            lines.append(f"v{net} {net} 0 pulse(0 {{vdd}} 1n {bench.EDGE_NS}n {bench.EDGE_NS}n 4.9n 10n)")
        else:
            lines.append(f"v{net} {net} 0 0")
    lines.append(setting.instance("x1", table))
    source = f"v{table[pin]}"
    measures = {
        "charge_up": f"tran {{name}} integ i({source}) from=0.5n to=5.5n",
        "charge_down": f"tran {{name}} integ i({source}) from=5.5n to=10.5n",
    }
    lines += [spice.control(f"tran {STEP_NS}n {10.6 + OFF_GRID_NS:g}n 0 {FINE_NS}n", measures), ".end"]
    values = spice.run(setting.folder / "capacitance", "\n".join(lines) + "\n", list(measures), name="capacitance")
    return (abs(values["charge_up"]) + abs(values["charge_down"])) / 2 / setting.vdd


def timed_cycles(cycles, below, above):
    """The first main cycle that takes the worst case above t after all inputs low, and below t after all high."""
    pins = list(below)
    zeros, ones = dict.fromkeys(pins, 0), dict.fromkeys(pins, 1)
    found = {}
    for index in range(1, len(cycles)):
        before, cycle = cycles[index - 1], cycles[index]
        if cycle.part != "main":
            continue
        if cycle.vector == above and before.vector == zeros:
            found.setdefault("rise", index)
        if cycle.vector == below and before.vector == ones:
            found.setdefault("fall", index)
    if set(found) != {"rise", "fall"}:
        raise bench.BenchError("the first run has no cycle to time Q rising or falling")
    return found


def simulate(setting, plan, number, cycles, load, temperature, timed=None):
    """One ngspice run of one part of the sequence at one temperature: the timed cycles with a fine step limit if
    asked, then the whole part. Gives the faults of the part and the delay of each timed edge, None where Q does
    not pass half the supply within the timed cycle's E high."""
    weights = crtl.weights(setting.parameters)
    timings, stop = bench.timeline(cycles, plan.phases.low_ns)
    lines = [f"* {setting.cell} function at {temperature:g} C, run {number}", setting.header]
    if temperature != setting.temp:
        lines.append(f".temp {temperature:g}")
    lines += [f".include {setting.netlist}", "vdd vdd 0 {vdd}"]
    lines += bench.sources(cycles, timings, setting.vdd, nets={pin: pin.lower() for pin in weights},
                           switch_ns=plan.phases.switch_ns)
    lines.append(setting.instance("x1", nets(setting)))
    lines += [f"cq q 0 {load:.6g}", f"cqb qb 0 {load:.6g}"]

    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    if timed:
        last = max(timed.values())
        control += [f"tran {STEP_NS}n {timings[last].fall + OFF_GRID_NS:.6g}n 0 {FINE_NS}n",
                    "wrdata timed.txt v(q) v(qb)", "destroy all"]
    long = any(max(cycle.low_ns, cycle.high_ns) >= bench.LONG_NS for cycle in cycles)
    limit = COARSE_NS if long else plan.limit_ns
    control += [f"tran {STEP_NS}n {stop + OFF_GRID_NS:.6g}n 0 {limit:g}n", "wrdata waves.txt v(q) v(qb)", ".endc"]
    lines += [*control, ".end"]

    folder = setting.folder / f"function_{temperature:g}C_{number}"
    for name in ("timed.txt", "waves.txt"):
        (folder / name).unlink(missing_ok=True)
    spice.run(folder, "\n".join(lines) + "\n", [], name="function")
    ran = bench.temperatures(folder / "function.log")
    if ran != {temperature}:
        raise bench.BenchError(f"{folder}: ngspice ran at {', '.join(f'{value:g}' for value in sorted(ran)) or 'no'} C, "
                               f"not {temperature:g} C")
    faults = bench.judge(cycles, timings, bench.read_waves(folder / "waves.txt"), setting.vdd)

    # E crosses half the supply halfway up its ramp
    delays = {}
    if timed:
        waves = bench.read_waves(folder / "timed.txt")
        for edge, index in timed.items():
            timing = timings[index]
            passed = bench.crossing(waves.time, waves.q, setting.vdd / 2, timing.rise * 1e-9, timing.fall * 1e-9,
                                    edge == "rise")
            delays[edge] = None if passed is None else passed - (timing.rise + bench.EDGE_NS / 2) * 1e-9
    return faults, delays


def run_jobs(setting, plan, runs, jobs, load, timed):
    """Results of the jobs, in order, as (faults, delays), and the number of jobs dropped.

    Once a run has errors the jobs not yet started are dropped, since a count above zero already fails the
    row. The pool starts jobs in order, so the runs simulated are the first ones of jobs."""
    with ThreadPoolExecutor(JOBS) as pool:
        started = [pool.submit(simulate, setting, plan, number, runs[number - 1], load, temperature,
                               timed if index == 0 else None)
                   for index, (temperature, number) in enumerate(jobs)]
        results = []
        for job in started:
            if job.cancelled():
                break
            results.append(job.result())
            if results[-1][0]:
                for later in started:
                    later.cancel()
    return results, len(started) - len(results)


def main(plan):
    parser = argparse.ArgumentParser(description=f"function of {plan.cell} over every input vector, "
                                                 "and its E to Q delays")
    parser.add_argument("--corner", help="corner when run outside signoff")
    arguments = parser.parse_args()
    try:
        setting = bench.Setting(plan.cell, plan.name, arguments.corner)
        weights, threshold = crtl.weights(setting.parameters), crtl.threshold(setting.parameters)
        below, above = bench.patterns(setting)
        runs = bench.sequence(weights, threshold, below, above, plan.phases, plan.runs)
        timed = timed_cycles(runs[0], below, above)

        # a load of ten weight-1 inputs on each output
        unit = [pin for pin, weight in weights.items() if weight == 1]
        if not unit:
            raise bench.BenchError(f"{plan.cell} has no input of weight 1 to load its outputs with")
        capacitance = input_capacitance(setting, unit[0])
        load = LOAD * capacitance

        # The last run, with the repeats and the two long phases, runs again at 125 C where the corner is cooler.
        # The delays come from the corner's own temperature.
        jobs = [(setting.temp, number) for number in range(1, len(runs) + 1)]
        if HOT != setting.temp:
            jobs.append((HOT, len(runs)))
        results, skipped = run_jobs(setting, plan, runs, jobs, load, timed)
        if skipped:
            print(f"{plan.name}: {skipped} of {len(jobs)} runs were not simulated, since an earlier run had "
                  f"errors, so errors counts only the runs simulated", file=sys.stderr)
            jobs = jobs[:len(results)]
        # a Q that fails to change in a timed cycle is counted among the errors, and has no delay
        delays = results[0][1]
        for edge, index in timed.items():
            if delays[edge] is None:
                print(f"{plan.name}: Q does not {edge} within the E high of run 1, cycle {index + 1}, "
                      f"so q_{edge}_ps is not given", file=sys.stderr)

        errors = judged = 0
        for (temperature, number), (faults, _) in zip(jobs, results):
            cycles = runs[number - 1]
            errors += len(faults)
            judged += len(cycles)
            for index, problems in faults:
                cycle = cycles[index]
                for problem in problems:
                    print(f"{plan.name}: {temperature:g} C, run {number}, cycle {index + 1} ({cycle.part}, "
                          f"{worstcase.describe(cycle.vector)}, Q = {cycle.q}): {problem}", file=sys.stderr)
    except bench.FAILURES as error:
        print(f"{plan.name}: {error}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    print(f"cycles = {judged}")
    for edge in ("rise", "fall"):
        if delays[edge] is not None:
            print(f"q_{edge}_ps = {delays[edge] * 1e12:.1f}")
    print(f"input_ff = {capacitance * 1e15:.4f}")
    return 0
