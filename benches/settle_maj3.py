import argparse
from pathlib import Path

from ovtl import cells, crtl, spice
from ovtl.char import ports

CELL = "ovtl_crtl_maj3"
PERIOD_NS = 8
RISE_NS = 0.05

# stop off the step grid, as the le bench does
STOP_NS = 2 * PERIOD_NS + 0.0013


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


def deck(header, netlist, order, vdd, parameters):
    """Every input high in the second cycle, so that every plate steps; the first cycle starts from DC."""
    nets = {pin: pin.lower() for pin in ports_of(parameters)}
    nets.update(VDD="vdd", VSS="0")
    lines = [f"* plate settling of {CELL}", header, f".include {netlist}", "vdd vdd 0 {vdd}",
             f"ve e 0 pulse(0 {{vdd}} {PERIOD_NS / 2}n {RISE_NS}n {RISE_NS}n {PERIOD_NS / 2 - RISE_NS}n {PERIOD_NS}n)"]
    for pin in crtl.weights(parameters):
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {{vdd}}")
    lines.append(f"xcell {' '.join(nets[port] for port in order)} {CELL}")

    # the second rising edge of E is the one measured
    start = 1.5 * PERIOD_NS - 1
    measures = {"sense_ps": f"tran {{name}} trig v(e) val={vdd / 2} rise=2 targ v(xcell.se) val={vdd / 2} rise=2"}
    for plate, allowance in allowances(parameters, vdd).items():
        measures[f"{plate.lower()}_ps"] = (f"tran {{name}} trig v(e) val={vdd / 2} rise=2 "
                                            f"targ v(xcell.{plate.lower()}) val={vdd - allowance:.6g} rise=1 td={start}n")
    analysis = f"tran 2p {STOP_NS}n"
    lines += [spice.control(analysis, measures), ".end"]
    return "\n".join(lines) + "\n", list(measures)


def ports_of(parameters):
    return [*parameters["inputs"], *parameters["outputs"]]


def settle(corner_name, folder):
    corner = spice.corner(corner_name)
    parameters = cells.load(CELL)
    netlist = spice.netlist(CELL)
    text, expected = deck(spice.header(corner), netlist, ports(netlist, CELL), corner.vdd, parameters)
    values = spice.run(folder / corner.name, text, expected, "settle")
    return {name: value * 1e12 for name, value in values.items()}


def main():
    parser = argparse.ArgumentParser(description=f"plate settling against the sense enable of {CELL}")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--runs", type=Path, default=Path("build/benches/settle_maj3"))
    arguments = parser.parse_args()
    figures = settle(arguments.corner, arguments.runs.resolve())
    for name, value in figures.items():
        print(f"{name} = {value:.1f}")
    slowest = max(value for name, value in figures.items() if name != "sense_ps")
    print(f"sense_after_plates_ps = {figures['sense_ps'] - slowest:.1f}")


if __name__ == "__main__":
    main()
