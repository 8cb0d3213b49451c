import argparse
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ovtl import spice
from ovtl.char import CharacteriseError, ports
from ovtl.cells import ROOT

PAIRS = (("ovtl_invx1", "sg13g2_inv_1"), ("ovtl_invx4", "sg13g2_inv_4"))
KIT_VDD = 1.2
EXTRACTED = spice.EXTRACTED
FOLDER = ROOT / "build" / "benches" / "compare_kit"
COMMAND = "signoff extract signoff/ovtl_hv.toml " + " ".join(cell for pair in PAIRS for cell in pair)
FANOUT = 4
START_NS = 0.1
RAMP_NS = 0.1
HALF_NS = 2.0
STEP_NS = 0.002
STOP_OFFSET_NS = 0.0013
LEAK_WINDOW_NS = 0.5
SETTLED = 0.01
COLUMNS = (("area", "area (um2)", 3), ("capacitance", "input capacitance (fF)", 2),
           ("fo4", "FO4 delay (ps)", 1), ("energy", "energy per transition (fJ)", 1))


class CompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    cell: str
    corner: spice.Corner
    netlist: Path
    order: tuple
    area: float


def kit_lef():
    return spice.kit().parents[1] / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def area(path, cell):
    """Area in um2 from the SIZE statement of the cell's MACRO."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CompareError(f"{path}: {error.strerror}") from None
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise CompareError(f"{path}: no MACRO {cell}")
    sizes = re.findall(r"^\s*SIZE\b(.*)$", macro.group(1), re.M)
    if len(sizes) != 1:
        raise CompareError(f"{path}: MACRO {cell} has {len(sizes)} SIZE statements, not one")
    match = re.fullmatch(r"\s+(\S+)\s+BY\s+(\S+)\s*;\s*", sizes[0])
    try:
        width, height = float(match[1]), float(match[2])
    except (TypeError, ValueError):
        raise CompareError(f"{path}: MACRO {cell} has a garbled SIZE '{sizes[0].strip()}'") from None
    if not all(math.isfinite(side) and side > 0 for side in (width, height)):
        raise CompareError(f"{path}: MACRO {cell} has a garbled SIZE '{sizes[0].strip()}'")
    return width * height


def prepare(cell):
    """Corner, netlist, port order and area of one cell, failing before any simulation."""
    try:
        netlist = spice.netlist(cell, EXTRACTED)
    except spice.SpiceError:
        raise CompareError(f"{EXTRACTED / (cell + '.spice')}: no extracted netlist; run {COMMAND}") from None
    if cell.startswith("ovtl_"):
        corner = spice.corner("tt")
        lef = ROOT / "lef" / f"{cell}.lef"
    else:
        corner = spice.Corner("tt", "tt", KIT_VDD, 25)
        lef = kit_lef()
    try:
        order = tuple(ports(netlist, cell))
    except CharacteriseError as error:
        raise CompareError(str(error)) from None
    if sorted(order) != ["A", "VDD", "VSS", "Y"]:
        raise CompareError(f"{netlist}: {cell} has ports {' '.join(order)}, not A, Y, VDD and VSS")
    return Bench(cell, corner, netlist, order, area(lef, cell))


def inverter(bench, name, source, target, supply="vdd"):
    nets = {"A": source, "Y": target, "VDD": supply, "VSS": "0"}
    return f"{name} {' '.join(nets[port] for port in bench.order)} {bench.cell}"


def deck(bench, side=None):
    """Fanout-of-four deck: the cell on its own supply, four loads each loaded by four more.

    With side, the capacitance of three more gates, two copies drive the cell as in a chain of fanout-of-four
    stages, as the logical-effort bench does; without it a ramp drives the cell, for its input capacitance."""
    middle = bench.corner.vdd / 2
    title = f"* {bench.cell} fanout of four at {bench.corner.name}, {bench.corner.vdd:g} V"
    lines = [title, spice.header(bench.corner), f".include {bench.netlist}", "vdd vdd 0 {vdd}", "vcell cell 0 {vdd}",
             f"vin in 0 pulse(0 {{vdd}} {START_NS}n {RAMP_NS}n {RAMP_NS}n {HALF_NS - RAMP_NS}n {4 * HALF_NS}n)"]
    if side is None:
        lines.append("vramp in a 0")
    else:
        lines += [inverter(bench, "xshape", "in", "shaped"), f"cshape shaped 0 {side:.6g}",
                  inverter(bench, "xdrive", "shaped", "a"), f"cdrive a 0 {side:.6g}"]
    lines += ["vmeter a dut 0", inverter(bench, "xdut", "dut", "y", "cell")]
    for load in range(FANOUT):
        lines.append(inverter(bench, f"xload{load}", "y", f"load{load}"))
        lines += [inverter(bench, f"xfar{load}_{far}", f"load{load}", f"far{load}_{far}") for far in range(FANOUT)]

    # y rises after START_NS and falls after START_NS + HALF_NS; it is low at both ends of the supply window
    edge = START_NS + HALF_NS
    window = 2 * HALF_NS
    measures = {
        "rise": f"tran {{name}} trig v(a) val={middle:g} fall=1 targ v(y) val={middle:g} rise=1",
        "fall": f"tran {{name}} trig v(a) val={middle:g} rise=1 targ v(y) val={middle:g} fall=1",
        "charge_fall": f"tran {{name}} integ i(vmeter) from={START_NS:g}n to={edge:g}n",
        "charge_rise": f"tran {{name}} integ i(vmeter) from={edge:g}n to={START_NS + 2 * HALF_NS:g}n",
        "supply": f"tran {{name}} integ i(vcell) from=0 to={window:g}n",
        "leak_high": f"tran {{name}} avg i(vcell) from={edge - LEAK_WINDOW_NS:g}n to={edge:g}n",
        "leak_low": f"tran {{name}} avg i(vcell) from={window - LEAK_WINDOW_NS:g}n to={window:g}n",
    }
    stop = START_NS + 2 * HALF_NS + STOP_OFFSET_NS
    lines += [spice.control(f"tran {STEP_NS}n {stop:g}n", measures), ".end"]
    return "\n".join(lines) + "\n", list(measures)


def figures(bench, values):
    """Area in um2, input capacitance in fF, FO4 delay in ps and switching energy per output transition in fJ."""
    vdd = bench.corner.vdd
    capacitance = (abs(values["charge_fall"]) + abs(values["charge_rise"])) / 2 / vdd
    fo4 = (values["rise"] + values["fall"]) / 2

    # a source delivering power carries negative current in ngspice; y is high for half the window and low for the rest
    drawn = -vdd * values["supply"]
    leakage = -vdd * HALF_NS * 1e-9 * (values["leak_high"] + values["leak_low"])
    energy = (drawn - leakage) / 2

    # an edge still settling in a leakage window would be subtracted as leakage; hv outputs take close to 1 ns
    if abs(leakage) > SETTLED * drawn:
        raise CompareError(f"{bench.cell}: the supply current in the leakage windows is {leakage / drawn:.1%} of the "
                           f"energy drawn, so the edges have not settled; lengthen HALF_NS")
    if not (capacitance > 0 and fo4 > 0 and energy > 0):
        raise CompareError(f"{bench.cell}: capacitance {capacitance:g} F, FO4 {fo4:g} s, energy {energy:g} J")
    return {"area": bench.area, "capacitance": capacitance * 1e15, "fo4": fo4 * 1e12, "energy": energy * 1e15,
            "leakage": leakage * 1e15}


def measure(bench, folder=None):
    """The cell's figures in a fanout-of-four stage, driven through copies loaded as its input capacitance says."""
    folder = Path(folder or FOLDER / bench.cell)
    text, expected = deck(bench)
    capacitance = figures(bench, spice.run(folder / "ramp", text, expected, name="fo4"))["capacitance"]
    text, expected = deck(bench, (FANOUT - 1) * capacitance * 1e-15)
    return figures(bench, spice.run(folder / "stage", text, expected, name="fo4"))


def revision():
    """Short commit of HEAD, and whether the tree held uncommitted work."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--short"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CompareError(f"git: {error}") from None
    return commit, bool(status)


def table(results, benches):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - cell", "     - supply (V)"]
    lines += [f"     - {title}" for _, title, _ in COLUMNS]
    for bench in benches:
        lines += [f"   * - ``{bench.cell}``", f"     - {bench.corner.vdd:g}"]
        lines += [f"     - {results[bench.cell][key]:.{digits}f}" for key, _, digits in COLUMNS]
    return "\n".join(lines)


def ratios(results):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - ratio"]
    lines += [f"     - {title.split(' (')[0]}" for _, title, _ in COLUMNS]
    for ours, kit in PAIRS:
        lines.append(f"   * - ``{ours}`` over ``{kit}``")
        lines += [f"     - {results[ours][key] / results[kit][key]:.2f}" for key, _, _ in COLUMNS]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="OVTL inverters against the kit's inverters at tt")
    parser.parse_args(arguments)
    began = time.monotonic()
    try:
        commit, changed = revision()
        benches = [prepare(cell) for pair in PAIRS for cell in pair]

        # one ngspice job per worker, each in its own folder
        with ThreadPoolExecutor(max_workers=len(benches)) as pool:
            results = dict(zip((bench.cell for bench in benches), pool.map(measure, benches)))
    except (CompareError, spice.SpiceError) as error:
        print(f"compare_kit: {error}", file=sys.stderr)
        return 1
    print(table(results, benches))
    print()
    print(ratios(results))
    print()
    leakage = ", ".join(f"{bench.cell} {results[bench.cell]['leakage']:.2g}" for bench in benches)
    print(f"leakage subtracted (fJ): {leakage}")
    state = ", with uncommitted work in the tree" if changed else ""
    print(f"run on commit {commit}{state}, in {time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
