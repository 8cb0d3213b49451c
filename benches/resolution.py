import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor

from benches import crtl as bench
from benches import function_cg4, offset, static_cg
from ovtl import crtl, spice
from ovtl.cells import ROOT
from ovtl.char import ports
from ovtl.study import worstcase

NAME = "resolution"
SCHEMATICS = ROOT / "cdl"
VIEWS = ("extracted", "schematic")

# the sense-amplifier issue's target on extracted over schematic, at the worse sign
LIMIT = 1.35

# phi - t on the pair's gates in the measured cycle, in V. CG4 takes the sense-amplifier issue's 40 mV, and MAJ3 a
# round value between its two worst cases in the same way. The worst-case cycles of benches.crtl, run on the extracted
# cells of commit 87c0d76 and read as the sense enable rose, left phi 50.8 mV below and 32.1 mV above t in CG4 at tt
# (46.1 and 31.0 mV at ss), and 268.1 mV below and 314.5 mV above in MAJ3 (261.1 and 290.0 mV at ss).
DIFFERENCES = {"ovtl_crtl_cg4": 0.040, "ovtl_crtl_maj3": 0.280}

# each cell's cycle, as its function bench runs it
PHASES = {"ovtl_crtl_cg4": function_cg4.PLAN.phases, "ovtl_crtl_maj3": bench.PHASES}

# sign of phi - t in the measured cycle, after a first cycle of all inputs low before phi above t and all high
# before phi below it, as in benches.crtl.worst_case_cycles
SIGNS = {"above": 1, "below": -1}
FIRST = {"above": 0, "below": 1}

# phi - t read back at the sense enable must be the difference within this, in V
READBACK = 1e-4

# ngspice jobs at once, one for each view
JOBS = 2


def cycles_of(setting, phases):
    """The first and the measured cycle of each sign. The measured cycle takes the worst-case pattern on that
    side of t, so that phi stands where it would, and expects the result that the sign of the difference gives."""
    parameters = setting.parameters
    weights, threshold = crtl.weights(parameters), crtl.threshold(parameters)
    patterns = dict(zip(("below", "above"), bench.patterns(setting)))
    runs = {}
    for label, sign in SIGNS.items():
        first = dict.fromkeys(weights, FIRST[label])
        runs[label] = [bench.Cycle(first, bench.function(weights, threshold, first), "first", phases.low_ns,
                                   phases.high_ns),
                       bench.Cycle(patterns[label], int(sign > 0), "measured", phases.low_ns, phases.high_ns)]
    timings, _ = bench.timeline(runs["above"], phases.low_ns)
    return runs, timings


def deck(setting, netlist, view, runs, timings, phases, difference):
    """One instance of the cell for each sign on one E, with the input pair's gates cut from phi and t.

    t's gates stay on t through a 0 V source. phi's gates follow phi in the first cycle, and from the E low before
    the measured cycle they follow t plus the signed difference, so that phi - t on the pair is the same in every
    netlist whatever the wiring of phi does. Gives the deck and the names of its results."""
    parameters, cell = setting.parameters, setting.cell
    q, qb = parameters["outputs"]
    threshold_node = parameters["threshold_net"].lower()
    text, added = bench.probed(netlist.read_text(), cell, parameters["phi_net"], parameters["threshold_net"])
    folder = setting.folder / view
    folder.mkdir(parents=True, exist_ok=True)
    path = (folder / f"{cell}_probed.spice").resolve()
    path.write_text(text)
    order = ports(netlist, cell) + added

    switch = timings[0].fall + phases.switch_ns
    lines = [f"* {cell} resolution, {view}", setting.header, f".include {path}", "vdd vdd 0 {vdd}",
             f"vblend blend 0 {bench.pwl([(0.0, 0.0), (switch, 0.0), (switch + bench.EDGE_NS, 1.0)])}"]
    for number, (label, sign) in enumerate(SIGNS.items()):
        inputs = {pin: f"{pin.lower()}_{label}" for pin in crtl.weights(parameters)}
        sourced = bench.sources(runs[label], timings, setting.vdd, enable="e", nets=inputs,
                                switch_ns=phases.switch_ns)
        lines += sourced if number == 0 else sourced[1:]
        nets = inputs | {parameters["enable"]: "e", q: f"q_{label}", qb: f"qb_{label}", "VDD": "vdd", "VSS": "0"}
        nets |= {port: f"{port.lower()}_{label}" for port in added}
        lines.append(setting.instance(f"x{label}", nets, f"{cell}_probed", order))

        phi_gate, th_gate = f"phi_gate_{label}", f"th_gate_{label}"
        lines += [f"vth_{label} {threshold_node}_{label} {th_gate} 0",
                  f"bphi_{label} {phi_gate} 0 v=(1 - v(blend)) * v(phi_{label}) + "
                  f"v(blend) * (v({th_gate}) + {sign * difference:.6g})",
                  f"bdifference_{label} difference_{label} 0 v=v({phi_gate}) - v({th_gate})",
                  f"bapart_{label} apart_{label} 0 v=abs(v(s1_{label}) - v(s2_{label}))"]

    control, expected = measures(timings, setting.vdd)
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n", expected


def measures(timings, vdd):
    """Control lines that run both cycles and read, in the measured cycle, the sense enable's and the split's
    crossings of VDD/2, the split when E rises, phi - t at the sense enable, and Q and QB after both cycles."""
    rise, first, decided = timings[1].rise, timings[0].fall, timings[1].fall
    half = f"{vdd / 2:g}"

    # A result named as a node hides that node from every later measure, so the deck's nodes take other names.
    lines, expected = [offset.transient(decided)], []
    for label in SIGNS:
        enable = f"when v(se_{label})={half} rise=1 td={rise:.6g}n"
        lines += [f"meas tran sense_{label} {enable}",
                  f"meas tran split_{label} when v(apart_{label})={half} rise=1 td={rise:.6g}n",
                  f"meas tran start_{label} find v(apart_{label}) at={rise:.6g}n",
                  f"meas tran seen_{label} find v(difference_{label}) {enable}"]
        expected += [f"sense_{label}", f"split_{label}", f"start_{label}", f"seen_{label}"]
        for output in ("q", "qb"):
            for when, at in (("first", first), ("measured", decided)):
                lines.append(f"meas tran {output}_{when}_{label} find v({output}_{label}) at={at:.6g}n")
                expected.append(f"{output}_{when}_{label}")
    lines += [f"echo result {name} $&{name}" for name in expected]
    return lines, expected


def resolved(values, view, label, difference, vdd):
    """Resolution time in ps and phi - t at the sense enable in V of one sign in one view, after checking both
    decisions, the sense nodes at E rise and the difference read back."""
    where = f"{view}, phi {label} t"
    band = bench.RAIL * vdd
    for when, q in (("first", FIRST[label]), ("measured", int(SIGNS[label] > 0))):
        got = values[f"q_{when}_{label}"], values[f"qb_{when}_{label}"]
        if abs(got[0] - q * vdd) > band or abs(got[1] - (1 - q) * vdd) > band:
            raise bench.BenchError(f"{where}: the {when} cycle left Q at {got[0]:.3f} V and QB at {got[1]:.3f} V "
                                   f"where Q = {q} is expected")

    start = values[f"start_{label}"]
    if not start < vdd / 2:
        raise bench.BenchError(f"{where}: S1 and S2 are already {start:.3f} V apart when E rises")
    seen = values[f"seen_{label}"]
    if abs(seen - SIGNS[label] * difference) > READBACK:
        raise bench.BenchError(f"{where}: phi - t is {seen * 1e3:.3f} mV at the sense enable, not "
                               f"{SIGNS[label] * difference * 1e3:+.3f} mV")
    ps = (values[f"split_{label}"] - values[f"sense_{label}"]) * 1e12
    if not (math.isfinite(ps) and ps > 0):
        raise bench.BenchError(f"{where}: S1 and S2 split {ps:.1f} ps after the sense enable")
    return ps, seen


def ratios(times):
    """Extracted over schematic resolution time for each sign, from (view, sign) to ps."""
    found = {}
    for label in SIGNS:
        extracted, schematic = times[("extracted", label)], times[("schematic", label)]
        if not (schematic > 0 and extracted > 0):
            raise bench.BenchError(f"phi {label} t resolves in {extracted:g} ps extracted and {schematic:g} ps "
                                   "on the schematic: both must be positive")
        found[label] = extracted / schematic
    return found


def worse(found):
    """The sign of the greater ratio, with its ratio. Equal ratios go to the sign given first."""
    if not found:
        raise bench.BenchError("no ratio to compare")
    label = max(found, key=found.get)
    return label, found[label]


def within(ratio, limit=LIMIT):
    return ratio <= limit


def measure(cell, corner_name, difference):
    """Resolution times and phi - t of both views, as {(view, sign): (ps, V)}, and the cycles of each sign. Both
    runs go at once, each in its own folder."""
    if not (math.isfinite(difference) and difference > 0):
        raise bench.BenchError(f"a difference of {difference * 1e3:g} mV: it must be a positive number")
    # a folder of its own for each cell, so that both cells can run at once
    setting = bench.Setting(cell, f"{NAME}/{cell}", corner_name)
    phases = PHASES[cell]
    runs, timings = cycles_of(setting, phases)
    schematic = static_cg.written_schematic(SCHEMATICS / f"{cell}.cdl", cell, setting.folder / "schematic")
    netlists = {"extracted": setting.netlist, "schematic": schematic}
    decks = {view: deck(setting, netlist, view, runs, timings, phases, difference)
             for view, netlist in netlists.items()}

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {view: pool.submit(spice.run, setting.folder / view / "run", text, expected, NAME)
                   for view, (text, expected) in decks.items()}
        try:
            values = {view: future.result() for view, future in futures.items()}
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise

    return {(view, label): resolved(values[view], view, label, difference, setting.vdd)
            for view in VIEWS for label in SIGNS}, runs


def main(arguments=None):
    parser = argparse.ArgumentParser(description="resolution time of a CRTL cell's sense amplifier, from the sense "
                                                 "enable to a VDD/2 split of S1 and S2, extracted against schematic "
                                                 "at an equal phi - t on the input pair's gates")
    parser.add_argument("--cell", required=True, choices=sorted(DIFFERENCES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--difference-mv", type=float,
                        help="phi - t on the pair's gates, the cell's own value when not given")
    options = parser.parse_args(arguments)
    difference = DIFFERENCES[options.cell] if options.difference_mv is None else options.difference_mv / 1e3
    try:
        figures, runs = measure(options.cell, options.corner, difference)
        found = ratios({key: ps for key, (ps, _) in figures.items()})
        label, ratio = worse(found)
    except bench.FAILURES as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 1

    print(f"difference_mv = {difference * 1e3:.3f}")
    for (view, sign), (ps, _) in figures.items():
        print(f"{view}_{sign}_ps = {ps:.1f}")
    for sign, value in found.items():
        print(f"ratio_{sign} = {value:.3f}")
    print(f"ratio = {ratio:.3f}")
    for (view, sign), (_, seen) in figures.items():
        print(f"seen_{view}_{sign}_mv = {seen * 1e3:.3f}")
    print(f"within_target = {int(within(ratio))}")
    for sign, cycles in runs.items():
        print(f"{NAME}: phi {sign} t on {worstcase.describe(cycles[1].vector)}, after all inputs "
              f"{'high' if FIRST[sign] else 'low'}", file=sys.stderr)
    print(f"{NAME}: the worse sign is phi {label} t, {ratio:.3f} against the target of {LIMIT:g}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
