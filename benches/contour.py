import argparse
import os
import sys
from pathlib import Path

from benches import crtl as bench
from ovtl import char_crtl, verilog
from ovtl.char_crtl import Search

LIBERTY = "lib/ovtl_hv_{corner}.lib"

# E low or E high this far short of its Liberty pulse width must fail on the toggling sequence (row R3)
SHORT = 0.7

# Constraint kinds that signoff/ovtl_hv.toml names in [models] differs, because the adverse offset and the slow
# data edge that they carry keep the nominal cell working 30% short of them (row F5). For each, the bench shows the
# nominal cell failing at its own contour and the cell with the offset working at the published value, on the
# kind's largest constraint.
CARRY_OFFSET = ("setup",)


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


def offset_cell(searcher, wanted):
    """The offset in sigma that the search of a constraint used: the largest of the characteriser's steps at which
    the cell with the offset against the search's result works with relaxed timing."""
    direction = char_crtl.adverse(wanted)
    for sigmas in char_crtl.OFFSET_STEPS:
        if searcher.works(wanted, direction, sigmas, relaxed_value(wanted)):
            return direction, sigmas
    raise bench.BenchError(f"{wanted.label}: the cell fails with relaxed timing even without an offset")


def short_pulse(runs, widths, kind):
    """1 when the cell with the offset of the search works with E high or E low at its Liberty pulse width and
    fails 30% short of it, each against the search's relaxed run. signoff does not simulate pulse widths, so this
    stands in for it."""
    wanted = Search(kind)
    searcher = char_crtl.Searcher(runs, f"short_{kind}")
    try:
        direction, sigmas = offset_cell(searcher, wanted)
        works = searcher.works(wanted, direction, sigmas, widths[wanted])
        fails = not searcher.works(wanted, direction, sigmas, SHORT * widths[wanted])
        # the nominal cell as well, the first form of row R3's case
        nominal_fails = not searcher.works(wanted, 1, 0, SHORT * widths[wanted])
    finally:
        searcher.close()
    print(f"{kind}_published_ns = {widths[wanted]:.4f}")
    print(f"{kind}_offset_sigmas = {sigmas:g}")
    print(f"nominal_short_{kind}_fails = {int(nominal_fails)}")
    if not works:
        print(f"{runs.cell.name}: the cell fails with E {kind} at its Liberty pulse width", file=sys.stderr)
    if not fails:
        print(f"{runs.cell.name}: the cell still works with E {kind} at 70% of it", file=sys.stderr)
    return int(works and fails)


def largest(widths, kind):
    """The search of a kind whose published constraint is the largest, the first of equals in pin order."""
    found = [(value, wanted) for wanted, value in widths.items() if wanted.kind == kind]
    if not found:
        raise bench.BenchError(f"no constraint of kind {kind}")
    return max(found, key=lambda pair: pair[0])[1]


def offset_margin(runs, widths, kind):
    """The nominal contour and the published value of the kind's largest constraint, and whether the nominal cell
    fails at its contour and the cell with an adverse offset works at the published value.

    The offset is the largest of the characteriser's steps at which the relaxed run works, as in the search."""
    wanted = largest(widths, kind)
    published_value = widths[wanted]
    relaxed, tight = char_crtl.RANGES[wanted.kind]
    searcher = char_crtl.Searcher(runs, f"margin_{wanted.label}")
    try:
        nominal = searcher.bisect(wanted, 1, 0, relaxed, tight, char_crtl.STEPS)
        # one step of the bisection past the contour, toward a shorter constraint
        step = abs(tight - relaxed) / 2 ** char_crtl.STEPS
        fails = not searcher.works(wanted, 1, 0, nominal - step)
        direction, sigmas = offset_cell(searcher, wanted)
        offset_works = int(searcher.works(wanted, direction, sigmas, published_value))
    finally:
        searcher.close()
    return wanted, nominal, published_value, sigmas, int(fails), offset_works


def relaxed_value(wanted):
    """The relaxed end of a search's range as a constraint."""
    relaxed, _ = char_crtl.RANGES[wanted.kind]
    return -relaxed if wanted.kind == "setup" else relaxed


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
        failing = {kind: short_pulse(runs, widths, kind) for kind in ("low", "high")}
        margins = [offset_margin(runs, widths, kind) for kind in CARRY_OFFSET]
    except (*bench.FAILURES, char_crtl.CharacteriseError) as error:
        print(f"contour_{name}: {error}", file=sys.stderr)
        return 1
    for kind, value in failing.items():
        print(f"short_{kind}_fails = {value}")
    for wanted, nominal, published_value, sigmas, fails, works in margins:
        print(f"contour_{name}: the largest {wanted.kind} is {wanted.label}", file=sys.stderr)
        print(f"{wanted.kind}_nominal_ns = {nominal:.4f}")
        print(f"{wanted.kind}_published_ns = {published_value:.4f}")
        print(f"{wanted.kind}_offset_sigmas = {sigmas:g}")
        print(f"{wanted.kind}_nominal_fails_past_contour = {fails}")
        print(f"{wanted.kind}_offset_works_at_published = {works}")
    return 0
