import argparse
import os
import sys
from pathlib import Path

from benches import crtl as bench
from ovtl import char_crtl, verilog
from ovtl.char_crtl import Search

LIBERTY = "lib/ovtl_hv_{corner}.lib"

# E low this far short of its Liberty pulse width must fail on the toggling sequence (row R3)
SHORT = 0.7


def published(cell, corner_name, root=Path(".")):
    """Setup and hold of every data pin and E's pulse widths from the corner's Liberty file, as {Search: ns}."""
    path = root / LIBERTY.format(corner=corner_name)
    checks, (high, low) = verilog.constraints(verilog.read_library(path), cell.name, cell.enable)
    found = {Search("high"): high, Search("low"): low}
    for pin, setup_rise, setup_fall, hold_rise, hold_fall in checks:
        found |= {Search("setup", pin, 1): setup_rise, Search("setup", pin, 0): setup_fall,
                  Search("hold", pin, 1): hold_rise, Search("hold", pin, 0): hold_fall}
    missing = [pin for pin in cell.pins if Search("setup", pin, 1) not in found]
    if missing:
        raise bench.BenchError(f"{path}: no setup or hold of {', '.join(missing)}")
    return found


def judged(runs, wanted, point, offset_mv, label, reference=None):
    """Whether the cell works at one point of a search, and the run's delays."""
    chosen = char_crtl.stimulus(runs.cell, runs.network, wanted, point, runs.high_ns)
    found = runs.run(chosen, offset_mv, char_crtl.CONSTRAINT_LOAD_FF, char_crtl.CONSTRAINT_E_SLEW_NS, label,
                     char_crtl.SEARCH_LIMIT_NS)
    if found.faults:
        return False, found
    if reference is not None:
        for key, delay in found.delays.items():
            if delay is None or delay > (1 + char_crtl.PUSH_OUT) * reference.delays[key]:
                return False, found
    return True, found


def short_low(runs, widths):
    """1 when the nominal cell works at E low's Liberty pulse width and fails 30% short of it."""
    wanted = Search("low")
    works, reference = judged(runs, wanted, widths[wanted], 0.0, "low_published")
    if not works:
        print(f"{runs.cell.name}: the nominal cell fails at E low of {widths[wanted]:.3f} ns: "
              f"{'; '.join(reference.faults)}", file=sys.stderr)
        return 0
    short = SHORT * widths[wanted]
    fails = not judged(runs, wanted, short, 0.0, "low_short", reference)[0]
    print(f"low_published_ns = {widths[wanted]:.4f}")
    print(f"low_short_ns = {short:.4f}")
    if not fails:
        print(f"{runs.cell.name}: the nominal cell still works with E low for {short:.3f} ns", file=sys.stderr)
    return int(fails)


def main(name):
    parser = argparse.ArgumentParser(description=f"E low of {name} against its Liberty pulse width, and the "
                                                 "constraints that carry an offset margin against the nominal cell")
    parser.add_argument("--corner", default="tt", help="corner when run outside signoff")
    arguments = parser.parse_args()
    corner_name = os.environ.get("SIGNOFF_CORNER") or arguments.corner
    try:
        setting = bench.Setting(name, f"contour_{name}", arguments.corner)
        cell = char_crtl.Clocked.load(name)
        runs = char_crtl.Bench.under(cell, setting, corner_name)
        widths = published(cell, corner_name)
        failing = short_low(runs, widths)
    except (*bench.FAILURES, char_crtl.CharacteriseError) as error:
        print(f"contour_{name}: {error}", file=sys.stderr)
        return 1
    print(f"short_low_fails = {failing}")
    return 0
