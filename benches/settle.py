import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from benches import crtl as bench
from ovtl import crtl, spice
from ovtl.char import instance
from ovtl.study import worstcase

PERIOD_NS = 8
RISE_NS = 0.05
SENSE = "sense_ps"
HELD = "sense_held"

# in the first cycle the held copy's sense enable rises and falls this long after E, later than the drawn copy's
FIRE_NS = 0.5

# Final levels of phi and t are read this long after E rises. While the sense enable is held low they go on
# drifting by a few mV for nanoseconds after the plates have settled, as the pair charges its floating tail.
FINAL_NS = 1.5
NODE = "node_"
PATTERN = "pattern_"

# the two readings within one run must agree within this share
AGREEMENT = 0.1

# Phi on the Q-rising worst case, timed in a run of its own, must come within this share of the slowest plate's
# time. MAJ3's phi adds the remaining steps of three plates of equal weight and comes 17 to 20% after its slowest
# plate, so the share is wider than AGREEMENT. It still refuses a factor of 2 either way.
SECOND_METHOD = 0.25

# the measured E edge, and the end of both runs, off the step grid as in the le bench
EDGE_NS = 1.5 * PERIOD_NS
STOP_NS = EDGE_NS + FINAL_NS + 0.1013


class SettleError(RuntimeError):
    pass


def allowances(parameters, vdd):
    """Plate error in volts that moves phi or t by 5% of delta/2, from the nominal capacitances.

    With n levels, the weight sum and the bias units, an input plate of weight w moves phi by w/n of
    its step, the bias plate by b/n, and the threshold plate moves t by (T + b - 1/2)/n of its step,
    so the allowance is 5% of delta/2 scaled back by that share.
    """
    weights = crtl.weights(parameters)
    total = crtl.levels(parameters)
    margin = 0.05 * vdd / total / 2
    _, _, threshold_plate, plates = crtl.nets(parameters)
    driven, _ = crtl.threshold_units(parameters)
    found = {plates[pin]: margin * total / weight for pin, weight in weights.items()}

    found[threshold_plate] = margin * total / (driven / 2)
    if crtl.bias_units(parameters):
        found[crtl.bias_plate(parameters)] = margin * total / crtl.bias_units(parameters)
    return found


def enable_lines(vdd):
    """E, high from the middle of each period, and the source of the held copy's sense enable driver.

    The held copy fires in the first cycle as the drawn copy does, so that both start the second from one state."""
    fire, release = PERIOD_NS / 2 + FIRE_NS, PERIOD_NS + FIRE_NS
    return [f"ve e 0 pulse(0 {{vdd}} {PERIOD_NS / 2}n {RISE_NS}n {RISE_NS}n {PERIOD_NS / 2 - RISE_NS}n {PERIOD_NS}n)",
            f"vheld held 0 pwl(0 {vdd:g} {fire:g}n {vdd:g} {fire + RISE_NS:g}n 0 {release:g}n 0 "
            f"{release + RISE_NS:g}n {vdd:g})"]


def held_instance(parameters, order):
    cell = parameters["name"]
    nets = {pin: pin.lower() for pin in ports_of(parameters)}
    nets.update({port: f"{port.lower()}_held" for port in parameters["outputs"]}, VDD="vdd", VSS="0", **{HELD: "held"})
    return instance("xheld", f"{cell}_held", [*order, HELD], nets)


def settled(node, fraction, name):
    """Measures of the absolute time at which a node of the held copy comes within the given share of its step of
    its level FINAL_NS after the measured E edge."""
    net = f"v(xheld.{node.lower()})"
    return [f"meas tran {name}_start find {net} at={EDGE_NS:g}n",
            f"meas tran {name}_end find {net} at={EDGE_NS + FINAL_NS:g}n",
            f"let {name}_level = {name}_end - {fraction:.6g} * ({name}_end - {name}_start)",
            f"meas tran {name} when {net}=$&{name}_level rise=1 td={EDGE_NS - 1:g}n"]


def deck(header, netlist, held, order, vdd, parameters):
    """Two copies of the cell on one E, with every input high in the second cycle so that every plate steps. The
    first cycle starts from DC.

    The copy as drawn times the sense enable, and the held copy times the plates. In the held copy the gates of the
    sense enable's driver are driven from a source of their own, which lets the sense amplifier fire in the first
    cycle only. Where the sense enable comes before a plate has settled, the kick of the firing pair on phi and t
    would otherwise reach the plates through the capacitors and be timed as the plate's own settling.

    Gives the deck, the names of the sense enable's and the plates' measures, and the names of the node measures."""
    cell = parameters["name"]
    nets = {pin: pin.lower() for pin in ports_of(parameters)}
    nets.update(VDD="vdd", VSS="0")
    lines = [f"* plate settling of {cell}", header, f".include {netlist}", f".include {held}", "vdd vdd 0 {vdd}"]
    ve, vheld = enable_lines(vdd)
    lines.append(ve)
    for pin in crtl.weights(parameters):
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {{vdd}}")
    lines += [instance("xcell", cell, order, nets), held_instance(parameters, order), vheld]

    # the second rising edge of E is the one measured
    edge = f"trig v(e) val={vdd / 2} rise=2"
    control = [".control", f"tran 2p {STOP_NS:g}n", f"meas tran {SENSE} {edge} targ v(xcell.se) val={vdd / 2} rise=2"]
    plates = [SENSE]
    for plate, allowance in allowances(parameters, vdd).items():
        name = f"{plate.lower()}_ps"
        control.append(f"meas tran {name} {edge} targ v(xheld.{plate.lower()}) val={vdd - allowance:.6g} "
                       f"rise=1 td={EDGE_NS - 1:g}n")
        plates.append(name)

    # Second reading: the times at which phi and t themselves come within 5% of delta/2 of their final levels, read
    # as absolute times and set against the E edge that the source above draws, so that no trigger is shared.
    nodes = []
    for node, fraction in node_fractions(parameters).items():
        name = f"{NODE}{node.lower()}_at"
        control += settled(node, fraction, name)
        nodes.append(name)
    control.append(f"meas tran {NODE}se_at when v(xcell.se)={vdd / 2} rise=2")
    nodes.append(f"{NODE}se_at")
    control += [f"echo result {name} $&{name}" for name in plates + nodes]
    lines += [*control, ".endc", ".end"]
    return "\n".join(lines) + "\n", plates, nodes


def pattern_deck(header, held, order, vdd, parameters, pattern):
    """The held copy alone, with all inputs low in the first cycle and the given pattern in the second, timing phi.

    Gives the deck and the name of its measure."""
    cell = parameters["name"]
    weights, threshold = crtl.weights(parameters), crtl.threshold(parameters)
    zeros = dict.fromkeys(weights, 0)
    cycles = [bench.Cycle(vector, bench.function(weights, threshold, vector), "settle", PERIOD_NS / 2, PERIOD_NS / 2)
              for vector in (zeros, pattern)]
    timings, _ = bench.timeline(cycles, PERIOD_NS / 2)
    if timings[-1].rise != EDGE_NS:
        raise SettleError(f"the pattern's E edge at {timings[-1].rise:g} ns is not the measured edge at {EDGE_NS:g} ns")

    # inputs from the shared sequence, E from the pulse of the plate deck so that both time the same edge
    ve, vheld = enable_lines(vdd)
    lines = [f"* phi of {cell} on {worstcase.describe(pattern)}", header, f".include {held}",
             "vdd vdd 0 {vdd}", ve, *bench.sources(cycles, timings, vdd)[1:], held_instance(parameters, order), vheld]

    phi = crtl.nets(parameters)[0]
    name = f"{PATTERN}{phi.lower()}_at"
    control = [".control", f"tran 2p {STOP_NS:g}n", *settled(phi, pattern_share(parameters, pattern), name),
               f"echo result {name} $&{name}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", name


def pattern_share(parameters, vector):
    """Share of the step of phi that is 5% of delta/2, when the inputs of the vector and the bias plate step.

    phi steps by one level of delta for each unit of weight that moves, before the parasitics attenuate it."""
    weights = crtl.weights(parameters)
    if set(vector) != set(weights):
        raise SettleError(f"{worstcase.describe(vector)} is not a vector on {' '.join(weights)}")
    steps = sum(weight * vector[pin] for pin, weight in weights.items()) + crtl.bias_units(parameters)
    if not steps:
        raise SettleError(f"phi does not step for {worstcase.describe(vector)}")
    return 0.05 / 2 / steps


def node_fractions(parameters):
    """Share of the step of phi and of t that is 5% of delta/2, with every input high.

    phi steps by (n + b) levels and t by T + b - 1/2 levels of delta, before both are attenuated alike by their
    parasitics, so the shares hold for the simulated steps."""
    phi, threshold_node, _, _ = crtl.nets(parameters)
    driven, _ = crtl.threshold_units(parameters)
    ones = dict.fromkeys(crtl.weights(parameters), 1)
    return {phi: pattern_share(parameters, ones), threshold_node: 0.05 / driven}


def ports_of(parameters):
    return [*parameters["inputs"], *parameters["outputs"]]


def slowest(plates):
    """The plate that takes longest, as (name, ps)."""
    if not plates:
        raise SettleError("no plate was timed")
    name = max(plates, key=plates.get)
    return name, plates[name]


def agree(first, first_ps, second, second_ps, tolerance=AGREEMENT):
    """Refuse two times of one event, by two methods, that lie more than the tolerance apart."""
    if not (first_ps > 0 and second_ps > 0):
        raise SettleError(f"{first} took {first_ps:.1f} ps and {second} {second_ps:.1f} ps: both must be positive")
    if abs(second_ps - first_ps) > tolerance * first_ps:
        raise SettleError(f"{first} comes at {first_ps:.1f} ps and {second} at {second_ps:.1f} ps, "
                          f"more than {tolerance:.0%} apart")


def settle(setting):
    """Sense enable, plate and node times in ps, and the time of phi on the Q-rising worst case."""
    parameters, cell = setting.parameters, setting.cell
    _, above = bench.patterns(setting)
    held, _ = bench.rewired(setting.netlist.read_text(), cell, [bench.Cut(HELD, channel="SE")], f"{cell}_held")
    setting.folder.mkdir(parents=True, exist_ok=True)
    path = (setting.folder / f"{cell}_held.spice").resolve()
    path.write_text(held)
    text, plates, nodes = deck(setting.header, setting.netlist, path, setting.order, setting.vdd, parameters)
    pattern, reading = pattern_deck(setting.header, path, setting.order, setting.vdd, parameters, above)

    # one folder for each run, both at once
    runs = [(setting.folder / "plates", text, plates + nodes, "settle"),
            (setting.folder / "pattern", pattern, [reading], "pattern")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        values, second = pool.map(lambda run: spice.run(*run), runs)

    edge = (EDGE_NS + RISE_NS / 2) * 1e3
    sense = values[SENSE] * 1e12
    timed = {name: values[name] * 1e12 for name in plates[1:]}
    reached = {name.removesuffix("_at") + "_ps": values[name] * 1e12 - edge for name in nodes}
    reached[reading.removesuffix("_at") + "_ps"] = second[reading] * 1e12 - edge
    return sense, timed, reached, above


def main(cell, name):
    parser = argparse.ArgumentParser(description=f"plate settling of {cell} against its sense enable")
    parser.add_argument("--corner", default="ss", help="corner when run outside signoff")
    arguments = parser.parse_args()
    try:
        setting = bench.Setting(cell, name, arguments.corner)
        sense, plates, nodes, above = settle(setting)
        plate, time = slowest(plates)
        phi, threshold_node, threshold_plate, _ = crtl.nets(setting.parameters)
        agree("the threshold plate", plates[f"{threshold_plate.lower()}_ps"],
              "t", nodes[f"{NODE}{threshold_node.lower()}_ps"])
        agree("the sense enable", sense, "its crossing", nodes[f"{NODE}se_ps"])
        agree(f"the slowest plate, {plate.removesuffix('_ps').upper()},", time,
              f"phi on {worstcase.describe(above)}", nodes[f"{PATTERN}{phi.lower()}_ps"], SECOND_METHOD)
    except (*bench.FAILURES, SettleError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for label, value in {SENSE: sense, **plates, **nodes}.items():
        print(f"{label} = {value:.1f}")
    print(f"slowest_ps = {time:.1f}")
    print(f"sense_after_plates_ps = {sense - time:.1f}")
    print(f"{name}: the slowest plate is {plate.removesuffix('_ps').upper()}, and phi is timed again on "
          f"{worstcase.describe(above)}", file=sys.stderr)
    return 0
