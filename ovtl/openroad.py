import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from ovtl import cells, rules
from ovtl.cells import ROOT

PIN_ACCESS = Path(__file__).resolve().parent / "pin_access.tcl"
ORIENTATIONS = {"R0": "N", "MY": "FN"}
ACCESS = re.compile(r"^access (\S+) (\S+) (\d+)$")
NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.")
DONE = re.compile(r"^pin access done (\d+)$")

# openroad hangs rather than fails on some broken inputs; a run that reaches this is a failure
HANG_SECONDS = 900


class RouteError(RuntimeError):
    pass


def tech_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RouteError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    if not path.is_file():
        raise RouteError(f"{path}: no ihp-sg13g2 tech LEF")
    return path


def tracks(table=None):
    """make_tracks lines of the project's track plan, vertical on the site centres and horizontal from the row origin."""
    design = (table or rules.load()).design
    vertical = design["site_width"] / 1000
    horizontal = design["track_pitch"] / 1000
    lines = []
    for layer in ("Metal1", "Metal3", "Metal5"):
        lines.append(f"make_tracks {layer} -x_offset 0 -x_pitch {horizontal} -y_offset 0 -y_pitch {horizontal}")
    for layer in ("Metal2", "Metal4"):
        lines.append(f"make_tracks {layer} -x_offset {vertical / 2} -x_pitch {vertical} "
                     f"-y_offset {vertical / 2} -y_pitch {vertical}")
    return "\n".join(sorted(lines)) + "\n"


def openroad(script, folder, environment, log):
    """Run one openroad script on one thread in folder with its output in log; a failed start raises."""
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
    with Path(log).open("w") as output:
        try:
            done = subprocess.run(command, cwd=folder, env={**os.environ, **environment}, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=HANG_SECONDS)
        except FileNotFoundError:
            raise RouteError("openroad is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise RouteError(f"openroad ran past {HANG_SECONDS} s on {script}, see {log}") from None
    return done.returncode, Path(log).read_text(errors="replace")


def expected_pins(names):
    pins = set()
    for name in names:
        parameters = cells.load(name)
        for orientation in ORIENTATIONS.values():
            for pin in [*parameters["inputs"], *parameters["outputs"]]:
                pins.add((name, orientation, pin))
    return pins


def read_access(text, names):
    """Access points per (cell, orientation, pin) and the pins without one, from a pin_access.tcl log."""
    counts, misses = {}, set()
    done = None
    for line in text.splitlines():
        if match := ACCESS.match(line):
            instance, pin, count = match.groups()
            name, _, orientation = instance.rpartition("_")
            if orientation not in ORIENTATIONS.values():
                raise RouteError(f"unparsed access line: {line}")
            counts[(name, orientation, pin)] = int(count)
        elif match := NO_ACCESS.search(line):
            instance, pin, master = match.groups()
            name, _, orientation = instance.rpartition("_")
            if name != master or orientation not in ORIENTATIONS.values():
                raise RouteError(f"unparsed pin access error: {line}")
            misses.add((name, orientation, pin))
        elif match := DONE.match(line):
            done = int(match.group(1))
    wanted = expected_pins(names)
    if misses:
        return counts, misses
    if done is None:
        raise RouteError("the pin access log has no closing line")
    if done != len(counts) or set(counts) != wanted:
        missing = sorted(wanted - set(counts))
        extra = sorted(set(counts) - wanted)
        raise RouteError(f"the pin access log lists {len(counts)} pins of {done}, missing {missing[:5]}, "
                         f"unknown {extra[:5]}")
    return counts, {pin for pin, count in counts.items() if count == 0}


def pin_access(lef, folder, names=None):
    """Run OpenROAD's pin access on one row of every cell in N and FN from the LEF in folder lef."""
    names = list(names or cells.names())
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tracks.tcl").write_text(tracks())
    environment = {
        "OVTL_TECH_LEF": str(tech_lef()),
        "OVTL_LEF": str(Path(lef).resolve()),
        "OVTL_CELLS": " ".join(names),
        "OVTL_TRACKS": str(folder / "tracks.tcl"),
    }
    status, text = openroad(PIN_ACCESS, folder, environment, folder / "pin_access.log")
    if status != 0 and not NO_ACCESS.search(text):
        raise RouteError(f"openroad exited with {status}, see {folder / 'pin_access.log'}")
    return read_access(text, names)


def main():
    parser = argparse.ArgumentParser(description="OpenROAD pin access on one row of every cell, in N and FN")
    parser.add_argument("--lef", type=Path, default=Path("build/lef"))
    parser.add_argument("--runs", type=Path, default=Path("build/pin_access"))
    arguments = parser.parse_args()
    try:
        counts, misses = pin_access(arguments.lef, arguments.runs)
    except (RouteError, ValueError) as error:
        print(f"pin access: {error}", file=sys.stderr)
        return 1
    for cell, orientation, pin in sorted(misses):
        print(f"no access point: {cell} {orientation} {pin}")
    print(f"{len(counts) - len(misses)} pins with an access point, {len(misses)} without")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
