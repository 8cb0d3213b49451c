import argparse
import collections
import os
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from ovtl.deck import DECK, EXTRA_RULES, RUNSET

KIT = "ihp-sg13g2"

# the three runs of sign-off, each with its own report and options
RUNS = {
    "front": (RUNSET, {"run_mode": "deep", "no_beol": "true"}),
    "back": (RUNSET, {"run_mode": "flat", "no_feol": "true"}),
    "extra": (EXTRA_RULES, {"run_mode": "flat"}),
}
COMMON = {"thr": "1", "threads": "1", "log": "/dev/null", "no_recommended": "false"}
MAIN_ONLY = {"no_offgrid": "true", "no_angle": "true", "no_pin": "true", "no_forbidden": "true"}


class DrcError(Exception):
    pass


def deck_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrcError("PDK_ROOT is not set")
    folder = Path(root) / KIT / DECK
    if not (folder / RUNSET).is_file():
        raise DrcError(f"{folder}: no KLayout DRC deck of {KIT}")
    return folder


def items(report):
    """Markers of a report, counted by rule."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise DrcError(f"cannot read report {report}: {error}") from None
    counts = collections.Counter()
    for item in root.iterfind("items/item"):
        counts[item.findtext("category", "").strip("'")] += 1
    return counts


def run(gds, cell, folder, minutes=20):
    """Run the kit's deck on one cell as sign-off runs it, and give the markers of each run."""
    deck = deck_folder()
    gds = Path(gds).resolve()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = {}
    for name, (script, options) in RUNS.items():
        # the deck reads a relative report path from the folder of the layout
        report = folder / f"{name}.lyrdb"
        values = {"input": str(gds), "report": str(report), "top_cell": cell, "topcell": cell, **COMMON, **options}
        if script == RUNSET:
            values.update(MAIN_ONLY)
        command = ["klayout", "-b", "-r", str(deck / script)]
        for key, value in values.items():
            command += ["-rd", f"{key}={value}"]
        try:
            finished = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
        except FileNotFoundError:
            raise DrcError("klayout is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise DrcError(f"{gds}: the {name} run took over {minutes} minutes") from None
        (folder / f"{name}.log").write_text(finished.stdout + finished.stderr)
        if finished.returncode:
            raise DrcError(f"{gds}: the {name} run exited with {finished.returncode}, see {folder / name}.log")
        results[name] = items(report)
    return results


def main():
    parser = argparse.ArgumentParser(description="run the kit's DRC deck on one cell as sign-off runs it")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--runs", type=Path, default=Path("build/drc"))
    arguments = parser.parse_args()
    results = run(arguments.gds, arguments.cell, arguments.runs / arguments.cell)
    for name, counts in results.items():
        found = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items())) or "clean"
        print(f"{arguments.cell} {name}: {found}")
    raise SystemExit(1 if any(results.values()) else 0)


if __name__ == "__main__":
    main()
