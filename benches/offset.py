import argparse
import dataclasses
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from benches import crtl as bench
from ovtl import crtl, spice
from ovtl.study import worstcase

STEP_NS = 0.002
LIMIT_NS = 0.02
OFF_GRID_NS = 0.0013

# the run starts from its DC point with E low, where the resets have already settled, so the first E low is short
FIRST_LOW_NS = 0.5

# resistors that tie the pair's gates to their drivers, altered between the analyses of one run
OPEN = "1e12"
CLOSED = "1e-3"
LINKS = ("rphi", "rth", "rswept", "rcommon", "rs1", "rs2", "rtrim")
MODES = {
    "drawn": ("rphi", "rth"),
    # phi and t follow the gates in the sweep, where they load only ideal sources. Left on the off resets alone,
    # they stall the sweep's operating points in gmin and source stepping.
    "sweep": ("rphi", "rth", "rswept", "rcommon", "rs1", "rs2"),
    "trim": ("rth", "rtrim"),
}

# DC sweep of phi's gates against t's, in V; an offset outside it fails the run
SWEEP = 0.1
SWEEP_STEP = 0.002

# cross-check by a transient bisection of a trim on phi's gates, in V
TRIM = 0.15
KICK = 0.5
STEPS = 12
AGREEMENT = 0.4
SMALLEST = 0.005


def nets(setting, added):
    q, qb = setting.parameters["outputs"]
    table = {pin: pin.lower() for pin in setting.parameters["inputs"]}
    table |= {q: "q", qb: "qb", "VDD": "vdd", "VSS": "0"}
    return table | {port: port.lower() for port in added}


def circuit(setting, cycles, timings, phases=bench.PHASES, reference=None):
    """The deck up to its control block.

    The pair's gates are cut from phi and t in a copy of the netlist written to the run folder (benches.crtl.probed),
    and tied back through resistors. One run then measures the cell as drawn, and after alter the same mismatch
    sample with the gates driven by the sweep or by the trim. The trim drives phi's gates from t, or from the
    reference net given."""
    parameters = setting.parameters
    text, added = bench.probed(setting.netlist.read_text(), setting.cell, parameters["phi_net"], parameters["threshold_net"])
    path = setting.folder / f"{setting.cell}_probed.spice"
    setting.folder.mkdir(parents=True, exist_ok=True)
    path.write_text(text)

    table = nets(setting, added)
    phi, threshold_node = table[parameters["phi_net"]], table[parameters["threshold_net"]]
    enable = table[parameters["enable"]]
    inputs = {pin: table[pin] for pin in crtl.weights(parameters)}
    lines = [f"* {setting.cell} offset", setting.header, f".include {path.resolve()}", "vdd vdd 0 {vdd}"]

    # E follows the sequence, and vhold lifts it to VDD for the sweep
    lines += bench.sources(cycles, timings, setting.vdd, enable="held", nets=inputs, switch_ns=phases.switch_ns)
    lines += [f"vhold {enable} held 0"]
    lines.append(setting.instance("x1", table, f"{setting.cell}_probed", setting.order + added))

    # the pair's gates on phi and t, as drawn
    lines += [f"rphi {phi} phi_gate {drawn('rphi')}", f"rth {threshold_node} th_gate {drawn('rth')}"]

    # the sweep: phi's gates at common + difference, t's at common, sense nodes held at VDD
    lines += ["vcommon common 0 0", "vdifference swept common 0",
              f"rswept swept phi_gate {drawn('rswept')}", f"rcommon common th_gate {drawn('rcommon')}",
              "vs1 vdd s1_held 0", f"rs1 s1_held s1 {drawn('rs1')}", "vs2 vdd s2_held 0", f"rs2 s2_held s2 {drawn('rs2')}"]

    # the trim: phi's gates at t (or the reference) + kick + trim, the kick setting Q before the cycle that decides
    kick_end = timings[0].fall + phases.switch_ns
    base = table[reference] if reference else threshold_node
    lines += [f"vkick_shape kick_shape 0 pwl(0 1 {kick_end:.6g}n 1 {kick_end + bench.EDGE_NS:.6g}n 0)",
              "vkick_level kick_level 0 0", f"bkick kicked {base} v=v(kick_shape)*v(kick_level)",
              "vtrim trimmed kicked 0", f"rtrim trimmed phi_gate {drawn('rtrim')}"]
    return lines


def drawn(link):
    return CLOSED if link in MODES["drawn"] else OPEN


def mode(name):
    """alter lines that close the links of one mode and open the rest."""
    return [f"alter {link} = {CLOSED if link in MODES[name] else OPEN}" for link in LINKS]


def transient(stop, limit_ns=LIMIT_NS):
    return f"tran {STEP_NS}n {stop + OFF_GRID_NS:.6g}n 0 {limit_ns:g}n"


def decisions(setting, timings, judged, limit_ns=LIMIT_NS):
    """Control lines that run the sequence and read Q and QB at the end of E high of each judged cycle, and t when
    the sense enable rises in it."""
    threshold_node = setting.parameters["threshold_net"].lower()
    lines = [transient(timings[max(judged.values())].fall, limit_ns)]
    expected = []
    for label, index in judged.items():
        timing = timings[index]
        lines += [f"meas tran q_{label} find v(q) at={timing.fall:.6g}n",
                  f"meas tran qb_{label} find v(qb) at={timing.fall:.6g}n",
                  f"meas tran t_{label} find v({threshold_node}) when v(se)={setting.vdd / 2:g} rise=1 td={timing.rise:.6g}n"]
        expected += [f"q_{label}", f"qb_{label}", f"t_{label}"]
    lines += [f"echo result {name} $&{name}" for name in expected]
    lines.append(f"let common = ({' + '.join(f't_{label}' for label in judged)}) / {len(judged)}")
    return lines, expected


def sweep(setting):
    """Control lines of the DC sweep at the mean level of t. The offset is the difference at which the two sides
    of the pair draw equal currents from their sense nodes held at VDD, as at the start of a decision."""
    lines = ["echo result common $&common", "alter vcommon dc = $&common", f"alter vhold dc = {setting.vdd:g}"]
    lines += mode("sweep")
    # one step below the range, as ngspice's meas when finds no crossing in the first step of a DC sweep
    lines += [f"dc vdifference {-SWEEP - SWEEP_STEP:g} {SWEEP:g} {SWEEP_STEP:g}",
              "meas dc common_swept find v(common) at=0",
              "let unbalance = i(vs1) - i(vs2)",
              f"meas dc unbalance_low find unbalance at={-SWEEP:g}",
              f"meas dc unbalance_high find unbalance at={SWEEP:g}",
              "meas dc offset when unbalance=0"]
    names = ["common", "common_swept", "unbalance_low", "unbalance_high", "offset"]
    lines += [f"echo result {name} $&{name}" for name in names[1:]]
    lines.append("destroy all")
    return lines, names


def bracketed(values):
    """The offset, after checking that the currents change sign across the sweep and the crossing lies inside it."""
    low, high, found = values["unbalance_low"], values["unbalance_high"], values["offset"]
    if not low * high < 0 or not -SWEEP < found < SWEEP:
        raise bench.BenchError(f"the sweep of {-SWEEP * 1e3:g} to +{SWEEP * 1e3:g} mV does not bracket the offset: "
                               f"the current difference is {low:.3e} A at its low end and {high:.3e} A at its high "
                               f"end, with a crossing at {found * 1e3:.3f} mV")
    return found


def bisection(setting, timings, label, kick, span=(-TRIM, TRIM), steps=STEPS, limit_ns=LIMIT_NS):
    """Control lines that bisect the trim at which the second cycle's decision flips, after a first cycle that the
    kick decides, over the span of trims in V. Both ends of the span are simulated first."""
    prior, decided = timings[1].rise, timings[1].fall
    middle = setting.vdd / 2

    def run(trim_text):
        return [f"alter vtrim dc = {trim_text}", transient(decided, limit_ns),
                f"meas tran prior find v(q) at={prior:.6g}n", f"meas tran decided find v(q) at={decided:.6g}n"]

    lines = ["alter vhold dc = 0", *mode("trim"), f"alter vkick_level dc = {kick:g}"]
    for end, level in zip(("low", "high"), span):
        lines += run(f"{level:g}")
        lines += [f"echo result {label}_{end}_prior $&prior", f"echo result {label}_{end}_end $&decided", "destroy all"]
    lines += ["setplot const", f"let low = {span[0]:g}", f"let high = {span[1]:g}", f"repeat {steps}",
              "setplot const", "let middle = (low + high) / 2", *run("$&middle"), "set decision = $&decided",
              "setplot const", f"if $decision > {middle:g}", "let high = middle", "else", "let low = middle", "end",
              "destroy all", "end",
              "setplot const", "let found = (low + high) / 2", f"echo result {label} $&found"]
    expected = [f"{label}_{end}_{what}" for end in ("low", "high") for what in ("prior", "end")] + [label]
    return lines, expected


def cycles_of(setting, phases=bench.PHASES):
    """The worst-case cycles of benches.crtl with a short first E low, their timings, and the cycles judged in them."""
    cycles, _ = bench.worst_case_cycles(setting, "offset", phases)
    cycles = [dataclasses.replace(cycles[0], low_ns=FIRST_LOW_NS), *cycles[1:]]
    timings, _ = bench.timeline(cycles, phases.low_ns)
    return cycles, timings, {"below": 1, "above": 3}


def simulate(setting, check=False, phases=bench.PHASES, limit_ns=LIMIT_NS):
    cycles, timings, judged = cycles_of(setting, phases)
    control, expected = decisions(setting, timings, judged, limit_ns)
    swept, names = sweep(setting)
    control += swept
    expected += names
    if check:
        for label, kick in (("after_high", KICK), ("after_low", -KICK)):
            lines, names = bisection(setting, timings, label, kick, limit_ns=limit_ns)
            control += lines
            expected += names
    lines = circuit(setting, cycles, timings, phases) + [".control", *control, ".endc", ".end"]
    values = spice.run(setting.folder / "run", "\n".join(lines) + "\n", expected, name="offset")

    band = bench.RAIL * setting.vdd
    correct = all(abs(values[f"q_{label}"] - cycles[index].q * setting.vdd) <= band and
                  abs(values[f"qb_{label}"] - (1 - cycles[index].q) * setting.vdd) <= band
                  for label, index in judged.items())
    if abs(values["common_swept"] - values["common"]) > 1e-6:
        raise bench.BenchError(f"the sweep ran at a common level of {values['common_swept']:.4f} V, "
                               f"not at t = {values['common']:.4f} V")
    bracketed(values)
    return int(correct), values


def mismatch_on(setting):
    """In a sampled run the header must load the kit's mismatch sections."""
    if setting.seed is None or setting.header_path is None:
        return
    text = setting.header_path.read_text()
    if not re.search(r"(?im)^\.lib\s+\S+cornerMOShv\.lib\s+mos_\w+_mismatch\s*$", text):
        raise bench.BenchError(f"{setting.header_path}: sample {setting.seed}, but no hv MOS mismatch section is loaded")


def trimmed(setting, values, span=(-TRIM, TRIM)):
    """The trim at which the decision flips, the mean of the two earlier results, after checking the brackets."""
    high, low = (1 - bench.RAIL) * setting.vdd, bench.RAIL * setting.vdd
    for label, was_high in (("after_high", True), ("after_low", False)):
        for end in ("low", "high"):
            before = values[f"{label}_{end}_prior"]
            if not (before > high if was_high else before < low):
                raise bench.BenchError(f"{label}: the first cycle left Q at {before:.3f} V before the trimmed cycle")
        if not (values[f"{label}_low_end"] < low and values[f"{label}_high_end"] > high):
            raise bench.BenchError(f"{label}: a trim of {span[0] * 1e3:+g} to {span[1] * 1e3:+g} mV does not bracket "
                                   "the decision")
    return (values["after_high"] + values["after_low"]) / 2


def cross_check(cell, name, corner, seed, phases=bench.PHASES, limit_ns=LIMIT_NS):
    """The DC-sweep offset of one sample against the transient trim, less the trim of the cell without mismatch.

    The transient sees a systematic offset of the drawn cell that a DC sweep cannot (coupling into the sense nodes
    while they are released), so both methods are compared on what mismatch adds."""
    settings = [bench.Setting(cell, name, corner, seed), bench.Setting(cell, name, corner)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        (_, sample), (_, nominal) = pool.map(lambda setting: simulate(setting, True, phases, limit_ns), settings)
    by_sweep = sample["offset"] - nominal["offset"]
    by_trim = trimmed(settings[0], sample) - trimmed(settings[1], nominal)
    figures = {
        "sweep_offset_mv": sample["offset"],
        "sweep_nominal_mv": nominal["offset"],
        "trim_offset_mv": trimmed(settings[0], sample),
        "trim_nominal_mv": trimmed(settings[1], nominal),
        "trim_after_high_mv": sample["after_high"],
        "trim_after_low_mv": sample["after_low"],
    }
    for figure, value in figures.items():
        print(f"{figure} = {value * 1e3:.3f}")
    print(f"sweep_mismatch_mv = {by_sweep * 1e3:.3f}")
    print(f"trim_mismatch_mv = {by_trim * 1e3:.3f}")
    if abs(by_trim) < SMALLEST:
        raise bench.BenchError(f"sample {seed} moves the trim by only {by_trim * 1e3:.2f} mV, too little to tell a "
                               f"factor of two: choose a sample with a larger offset")
    if abs(by_sweep - by_trim) > AGREEMENT * abs(by_trim):
        raise bench.BenchError(f"the sweep gives {by_sweep * 1e3:.2f} mV and the trim {by_trim * 1e3:.2f} mV, "
                               f"more than {AGREEMENT:.0%} apart")
    print(f"{name}: the two methods agree within {AGREEMENT:.0%}", file=sys.stderr)


def main(cell, name, phases=bench.PHASES, limit_ns=LIMIT_NS):
    parser = argparse.ArgumentParser(description=f"worst-case decisions and offset of {cell} in one mismatch sample")
    parser.add_argument("--corner", help="corner when run outside signoff")
    parser.add_argument("--seed", type=int, help="mismatch sample when run outside signoff")
    parser.add_argument("--cross-check", action="store_true",
                        help="check the sweep against a transient bisection of a trim, at the corner and seed given")
    arguments = parser.parse_args()
    try:
        if arguments.cross_check:
            if arguments.seed is None or "SIGNOFF_NETLIST" in os.environ:
                raise bench.BenchError("--cross-check runs outside signoff, with a --seed")
            cross_check(cell, name, arguments.corner, arguments.seed, phases, limit_ns)
            return 0
        setting = bench.Setting(cell, name, arguments.corner, arguments.seed)
        mismatch_on(setting)
        correct, values = simulate(setting, phases=phases, limit_ns=limit_ns)
    except bench.FAILURES as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(f"correct = {correct}")
    print(f"offset_mv = {values['offset'] * 1e3:.3f}")
    print(f"{name}: t at {values['common']:.4f} V when the sense enable rises, Q at {values['q_below']:.3f} V below t "
          f"and {values['q_above']:.3f} V above it", file=sys.stderr)
    return 0
