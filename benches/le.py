import argparse
import os
import sys
from pathlib import Path

from ovtl import spice
from ovtl.char import ports
from ovtl.study import effort

CELL = "ovtl_invx1"
EFFORTS = (0, 1, 2, 3, 4, 5, 6, 8, 10, 12, 14, 16, 18, 20)
HALF_NS = 2.5
STEP_NS = 0.002
RAMP_NS = 0.1

# stop off the step grid: ngspice gave "timestep too small" at a stop time that the step divides
STOP_NS = 2 * HALF_NS + 0.1013


class Setting:
    """Models, netlist and run folder, from signoff's environment or, standing alone, from the project."""

    def __init__(self, corner_name=None):
        if "SIGNOFF_NETLIST" in os.environ:
            self.header = f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            corner = spice.corner(corner_name or "tt")
            self.header = spice.header(corner)
            self.netlist = spice.netlist(CELL)
            self.folder = Path("build/benches/le") / corner.name
            self.vdd = corner.vdd
        self.order = ports(self.netlist, CELL)

    def inverter(self, name, source, target):
        nets = {"A": source, "Y": target, "VDD": "vdd", "VSS": "0"}
        return f"{name} {' '.join(nets[port] for port in self.order)} {CELL}"

    def start(self, title, capacitance=None):
        """A ramp, and with a capacitance two INVX1 stages that give the DUT input a of a fanout-of-four stage."""
        lines = [f"* {title}", self.header, f".include {self.netlist}", "vdd vdd 0 {vdd}",
                 f"vin in 0 pulse(0 {{vdd}} 0.1n {RAMP_NS}n {RAMP_NS}n {HALF_NS - RAMP_NS}n {4 * HALF_NS}n)"]
        if capacitance is None:
            return lines + ["vramp in a 0"]

        # the other three gates of each stage stand as capacitors
        side = (effort.FANOUT - 1) * capacitance
        lines += [self.inverter("xshape", "in", "shaped"), f"cshape shaped 0 {side:.6g}",
                  self.inverter("xdrive", "shaped", "a"), f"cdrive a 0 {side:.6g}"]
        return lines

    def fanout(self, net, prefix):
        """Four INVX1 on a net, each loaded by four more, as in a chain of fanout-of-four stages."""
        lines = []
        for load in range(effort.FANOUT):
            lines.append(self.inverter(f"x{prefix}{load}", net, f"{prefix}{load}"))
            lines += [self.inverter(f"x{prefix}{load}_{far}", f"{prefix}{load}", f"{prefix}{load}_{far}")
                      for far in range(effort.FANOUT)]
        return lines

    def delays(self):
        """Measures of the DUT's two delays, from its input a to its output y, at 50% of the supply."""
        middle = self.vdd / 2
        return {
            "rise": f"tran {{name}} trig v(a) val={middle:g} fall=1 targ v(y) val={middle:g} rise=1",
            "fall": f"tran {{name}} trig v(a) val={middle:g} rise=1 targ v(y) val={middle:g} fall=1",
        }


def input_capacitance(setting):
    """Charge over swing at the input of INVX1 under a ramp, loaded as a fanout-of-four stage."""
    lines = setting.start(f"{CELL} input capacitance")
    lines += [setting.inverter("xdut", "a", "y"), *setting.fanout("y", "load")]
    measures = {
        "charge_up": f"tran {{name}} integ i(vramp) from=0.1n to={HALF_NS + 0.1:g}n",
        "charge_down": f"tran {{name}} integ i(vramp) from={HALF_NS + 0.1:g}n to={2 * HALF_NS + 0.1:g}n",
    }
    lines += [spice.control(f"tran {STEP_NS}n {STOP_NS:g}n", measures), ".end"]
    values = spice.run(setting.folder / "capacitance", "\n".join(lines) + "\n", list(measures), name="capacitance")
    return (abs(values["charge_up"]) + abs(values["charge_down"])) / 2 / setting.vdd


def fanout_of_four(setting, capacitance):
    """Mean delay of INVX1 in a fanout-of-four stage: driven as one, loaded by four INVX1 that are loaded by four."""
    lines = setting.start(f"{CELL} fanout of four", capacitance)
    lines += [setting.inverter("xdut", "a", "y"), *setting.fanout("y", "load")]
    measures = setting.delays()
    lines += [spice.control(f"tran {STEP_NS}n {STOP_NS:g}n", measures), ".end"]
    values = spice.run(setting.folder / "fo4", "\n".join(lines) + "\n", list(measures), name="fo4")
    return (values["rise"] + values["fall"]) / 2


def sweep(setting, capacitance):
    """Mean of the rise and fall delays in ps of INVX1, driven as in a fanout-of-four stage, at each effort."""
    lines = setting.start(f"{CELL} effort sweep", capacitance)
    lines += [setting.inverter("xdut", "a", "y"), f"cload y 0 {capacitance:.6g}"]
    runs = [(f"alter cload = {max(h, 1e-6) * capacitance:.6g}", f"tran {STEP_NS}n {STOP_NS:g}n") for h in EFFORTS]
    control, expected = spice.repeated(runs, setting.delays())
    lines += [control, ".end"]
    values = spice.run(setting.folder / "sweep", "\n".join(lines) + "\n", expected, name="sweep")
    return [(h, (values[f"rise_{index}"] + values[f"fall_{index}"]) / 2 * 1e12) for index, h in enumerate(EFFORTS)]


def main():
    parser = argparse.ArgumentParser(description="logical-effort calibration of INVX1")
    parser.add_argument("--corner", help="corner when run outside signoff")
    arguments = parser.parse_args()
    setting = Setting(arguments.corner)
    try:
        capacitance = input_capacitance(setting)
        fo4 = fanout_of_four(setting, capacitance)
        figures = effort.calibrate(sweep(setting, capacitance), fo4 * 1e12)
    except (spice.SpiceError, effort.FitError) as error:
        print(f"le: {error}", file=sys.stderr)
        return 1
    print(f"cin_ff = {capacitance * 1e15:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
