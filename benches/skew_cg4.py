import argparse
import sys

from benches import crtl as bench
from ovtl import crtl, spice
from ovtl.study import worstcase

CELL = "ovtl_crtl_cg4"
NAME = "skew_cg4"
STEP_NS = 0.002
LIMIT_NS = 0.02
OFF_GRID_NS = 0.0013

# edges of the threshold plate's enable against E, in ns; aligned is run for comparison and judges nothing
SKEWS = {"early": -0.05, "late": 0.05, "aligned": 0.0}
JUDGED = ("early", "late")
PORT = "threshold_enable"

# each copy's threshold plate must cross half swing this close to its skew after the aligned copy's
SHIFT_TOLERANCE = 0.2


def gated_net(parameters):
    """The net between the threshold plate's NAND and its driver, from the cell's circuit."""
    _, _, plate, _ = crtl.nets(parameters)
    gates = {device.gate for device in crtl.transistors(parameters) if plate in (device.drain, device.source)}
    if len(gates) != 1:
        raise bench.BenchError(f"{parameters['name']}: the threshold plate {plate} has no single driver")
    return gates.pop()


def enable_fingers(parameters):
    """Transistor fingers of the threshold plate's NAND with the gate on E, as the circuit draws them."""
    enable, gated = parameters["enable"], gated_net(parameters)
    return sum(device.fingers for device in crtl.transistors(parameters)
               if device.gate == enable and gated in (device.drain, device.source))


def skewed(text, parameters):
    """The cell as CELL_skewed, with the gates on E of the threshold plate's NAND cut onto the port PORT.

    Extraction renumbers the devices, so the NAND is found by its nets: the gate on E and the channel on the net
    that drives the threshold plate's driver. Every finger that the circuit draws must be found."""
    cell = parameters["name"]
    cut = bench.Cut(PORT, gate=parameters["enable"], channel=gated_net(parameters))
    written, added = bench.rewired(text, cell, [cut], f"{cell}_skewed")
    found = sum(devices(line) for _, line in worstcase.joined(written) if line.split()[2:3] == [PORT])
    expected = enable_fingers(parameters)
    if found != expected:
        raise bench.BenchError(f"{cell}: {found} transistors of the threshold plate's NAND have the gate on "
                               f"{parameters['enable']}, where the circuit draws {expected}")
    return written, added


def devices(line):
    """Devices that one instance line stands for, counting its m= factor."""
    for word in line.split():
        if word.lower().startswith("m="):
            return round(worstcase.number(word[2:]))
    return 1


def nets(setting, label):
    q, qb = setting.parameters["outputs"]
    table = {pin: pin.lower() for pin in setting.parameters["inputs"]}
    return table | {q: f"q_{label}", qb: f"qb_{label}", "VDD": "vdd", "VSS": "0", PORT: f"e_{label}"}


def deck(setting, cycles, timings, path, added):
    """One copy of the cell for each skew, on the same E and inputs, each with its own threshold plate enable."""
    parameters = setting.parameters
    enable = parameters["enable"].lower()
    inputs = {pin: pin.lower() for pin in crtl.weights(parameters)}
    lines = [f"* {setting.cell} threshold plate skew", setting.header, f".include {path}", "vdd vdd 0 {vdd}"]
    lines += bench.sources(cycles, timings, setting.vdd, enable=enable, nets=inputs)
    for label, shift in SKEWS.items():
        lines.append(bench.enable_source(timings, setting.vdd, f"e_{label}", shift))
        lines.append(setting.instance(f"x{label}", nets(setting, label), f"{setting.cell}_skewed", setting.order + added))

    control, expected = [f"tran {STEP_NS}n {timings[-1].fall + OFF_GRID_NS:.6g}n 0 {LIMIT_NS}n"], []
    for label in SKEWS:
        for index, timing in enumerate(timings):
            for output in ("q", "qb"):
                name = f"{output}_{label}_{index}"
                control.append(f"meas tran {name} find v({output}_{label}) at={timing.fall:.6g}n")
                expected.append(name)

    # the threshold plate's rise in the last cycle, to show that each copy's plate moves by its skew
    plate = crtl.nets(parameters)[2].lower()
    for label in SKEWS:
        name = f"plate_{label}"
        control.append(f"meas tran {name} when v(x{label}.{plate})={setting.vdd / 2:g} rise=1 td={timings[-1].rise:.6g}n")
        expected.append(name)
    control += [f"echo result {name} $&{name}" for name in expected]
    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n", expected


def decided(cycles, values, label, vdd):
    """1 when Q and QB lie within RAIL of their rails at the end of every cycle's E high, else 0."""
    band = bench.RAIL * vdd
    return int(all(abs(values[f"q_{label}_{index}"] - cycle.q * vdd) <= band and
                   abs(values[f"qb_{label}_{index}"] - (1 - cycle.q) * vdd) <= band
                   for index, cycle in enumerate(cycles)))


def shifts(values):
    """How far each copy's threshold plate rises after the aligned copy's, in ns, checked against its skew."""
    found = {}
    for label, skew in SKEWS.items():
        found[label] = (values[f"plate_{label}"] - values["plate_aligned"]) * 1e9
        if abs(found[label] - skew) > SHIFT_TOLERANCE * max(abs(value) for value in SKEWS.values()):
            raise bench.BenchError(f"the threshold plate of the {label} copy rises {found[label] * 1e3:+.1f} ps "
                                   f"after the aligned copy's, not {skew * 1e3:+.0f} ps")
    return found


def simulate(setting):
    text, added = skewed(setting.netlist.read_text(), setting.parameters)
    setting.folder.mkdir(parents=True, exist_ok=True)
    path = setting.folder / f"{setting.cell}_skewed.spice"
    path.write_text(text)
    cycles, timings = bench.worst_case_cycles(setting, "skew")
    lines, expected = deck(setting, cycles, timings, path.resolve(), added)
    values = spice.run(setting.folder / "run", lines, expected, name="skew")
    moved = shifts(values)
    return cycles, {label: decided(cycles, values, label, setting.vdd) for label in SKEWS}, values, moved


def main():
    parser = argparse.ArgumentParser(description=f"worst-case decisions of {CELL} with its threshold plate skewed")
    parser.add_argument("--corner", help="corner when run outside signoff")
    arguments = parser.parse_args()
    try:
        setting = bench.Setting(CELL, NAME, arguments.corner)
        cycles, results, values, moved = simulate(setting)
    except bench.FAILURES as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 1
    for label in JUDGED:
        print(f"correct_{label} = {results[label]}")
    print(f"correct = {int(all(results[label] for label in JUDGED))}")
    print(f"correct_aligned = {results['aligned']}")
    for label, shift in SKEWS.items():
        levels = ", ".join(f"{values[f'q_{label}_{index}']:.2f} V" for index in range(len(cycles)))
        print(f"{NAME}: threshold plate {shift * 1e3:+.0f} ps (its rise {moved[label] * 1e3:+.1f} ps), Q at {levels} "
              f"where {', '.join(str(cycle.q) for cycle in cycles)} is expected", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
