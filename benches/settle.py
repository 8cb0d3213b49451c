import argparse
import sys
from pathlib import Path

from benches import crtl as bench
from ovtl import cells, crtl, spice
from ovtl.char import CharacteriseError, instance, ports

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

# the two methods must agree within this share
AGREEMENT = 0.1

# stop off the step grid, as the le bench does
STOP_NS = 2 * PERIOD_NS + 0.0013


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
    lines = [f"* plate settling of {cell}", header, f".include {netlist}", f".include {held}", "vdd vdd 0 {vdd}",
             f"ve e 0 pulse(0 {{vdd}} {PERIOD_NS / 2}n {RISE_NS}n {RISE_NS}n {PERIOD_NS / 2 - RISE_NS}n {PERIOD_NS}n)"]
    for pin in crtl.weights(parameters):
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {{vdd}}")
    lines.append(instance("xcell", cell, order, nets))
    outputs = {port: f"{port.lower()}_held" for port in parameters["outputs"]}
    lines.append(instance("xheld", f"{cell}_held", [*order, HELD], nets | outputs | {HELD: "held"}))

    # the held copy fires in the first cycle as the drawn copy does, so that both start the second from one state
    fire, release = PERIOD_NS / 2 + FIRE_NS, PERIOD_NS + FIRE_NS
    lines.append(f"vheld held 0 pwl(0 {vdd:g} {fire:g}n {vdd:g} {fire + RISE_NS:g}n 0 {release:g}n 0 "
                 f"{release + RISE_NS:g}n {vdd:g})")

    # the second rising edge of E is the one measured
    start = 1.5 * PERIOD_NS - 1
    rise, end = 1.5 * PERIOD_NS, 1.5 * PERIOD_NS + FINAL_NS
    edge = f"trig v(e) val={vdd / 2} rise=2"
    control = [".control", f"tran 2p {STOP_NS}n", f"meas tran {SENSE} {edge} targ v(xcell.se) val={vdd / 2} rise=2"]
    plates = [SENSE]
    for plate, allowance in allowances(parameters, vdd).items():
        name = f"{plate.lower()}_ps"
        control.append(f"meas tran {name} {edge} targ v(xheld.{plate.lower()}) val={vdd - allowance:.6g} "
                       f"rise=1 td={start}n")
        plates.append(name)

    # Second method: the times at which phi and t themselves come within 5% of delta/2 of their final levels, read
    # as absolute times and set against the E edge that the source above draws, so that no trigger is shared.
    nodes = []
    for node, fraction in node_fractions(parameters).items():
        net, name = f"v(xheld.{node.lower()})", f"{NODE}{node.lower()}_at"
        control += [f"meas tran {node}_start find {net} at={rise:g}n", f"meas tran {node}_end find {net} at={end:g}n",
                    f"let {node}_level = {node}_end - {fraction:.6g} * ({node}_end - {node}_start)",
                    f"meas tran {name} when {net}=$&{node}_level rise=1 td={start}n"]
        nodes.append(name)
    control.append(f"meas tran {NODE}se_at when v(xcell.se)={vdd / 2} rise=2")
    nodes.append(f"{NODE}se_at")
    control += [f"echo result {name} $&{name}" for name in plates + nodes]
    lines += [*control, ".endc", ".end"]
    return "\n".join(lines) + "\n", plates, nodes


def node_fractions(parameters):
    """Share of the step of phi and of t that is 5% of delta/2, with every input high.

    phi steps by (n + b) levels and t by T + b - 1/2 levels of delta, before both are attenuated alike by their
    parasitics, so the shares hold for the simulated steps."""
    phi, threshold_node, _, _ = crtl.nets(parameters)
    driven, _ = crtl.threshold_units(parameters)
    return {phi: 0.05 / 2 / crtl.levels(parameters), threshold_node: 0.05 / driven}


def ports_of(parameters):
    return [*parameters["inputs"], *parameters["outputs"]]


def slowest(plates):
    """The plate that takes longest, as (name, ps)."""
    if not plates:
        raise SettleError("no plate was timed")
    name = max(plates, key=plates.get)
    return name, plates[name]


def agree(first, first_ps, second, second_ps):
    """Refuse two times of one event, by the two methods, that lie more than AGREEMENT apart."""
    if not (first_ps > 0 and second_ps > 0):
        raise SettleError(f"{first} took {first_ps:.1f} ps and {second} {second_ps:.1f} ps: both must be positive")
    if abs(second_ps - first_ps) > AGREEMENT * first_ps:
        raise SettleError(f"{first} comes at {first_ps:.1f} ps and {second} at {second_ps:.1f} ps, "
                          f"more than {AGREEMENT:.0%} apart")


def settle(cell, corner_name, folder):
    """Sense enable, plate and node times in ps."""
    corner = spice.corner(corner_name)
    parameters = cells.load(cell)
    netlist = spice.netlist(cell)
    held, _ = bench.rewired(netlist.read_text(), cell, [bench.Cut(HELD, channel="SE")], f"{cell}_held")
    folder = folder / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}_held.spice").write_text(held)
    text, plates, nodes = deck(spice.header(corner), netlist, (folder / f"{cell}_held.spice").resolve(),
                               ports(netlist, cell), corner.vdd, parameters)
    values = spice.run(folder, text, plates + nodes, "settle")
    sense = values[SENSE] * 1e12
    edge = (1.5 * PERIOD_NS + RISE_NS / 2) * 1e3
    timed = {name: values[name] * 1e12 for name in plates[1:]}
    reached = {name.removesuffix("_at") + "_ps": values[name] * 1e12 - edge for name in nodes}
    return sense, timed, reached


def main():
    parser = argparse.ArgumentParser(description="plate settling of a CRTL cell against its sense enable")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--runs", type=Path, help="run folder, build/benches/settle/CELL unless given")
    arguments = parser.parse_args()
    runs = arguments.runs or Path("build/benches/settle") / arguments.cell
    try:
        parameters = cells.load(arguments.cell)
        sense, plates, nodes = settle(arguments.cell, arguments.corner, runs.resolve())
        plate, time = slowest(plates)
        _, threshold_node, threshold_plate, _ = crtl.nets(parameters)
        agree("the threshold plate", plates[f"{threshold_plate.lower()}_ps"],
              "t", nodes[f"{NODE}{threshold_node.lower()}_ps"])
        agree("the sense enable", sense, "its crossing", nodes[f"{NODE}se_ps"])
    except (*bench.FAILURES, SettleError) as error:
        print(f"settle {arguments.cell}: {error}", file=sys.stderr)
        return 1
    for name, value in {SENSE: sense, **plates, **nodes}.items():
        print(f"{name} = {value:.1f}")
    print(f"slowest_ps = {time:.1f}")
    print(f"sense_after_plates_ps = {sense - time:.1f}")
    print(f"settle {arguments.cell}: the slowest plate is {plate.removesuffix('_ps').upper()}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
