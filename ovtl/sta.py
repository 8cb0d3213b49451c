import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ovtl.cells import ROOT

SCRIPT = Path(__file__).resolve().parent / "sta.tcl"
CASES = ROOT / "tests" / "cases" / "sta"
NETLIST = CASES / "cg4_to_maj3.v"
CONSTRAINTS = CASES / "cg4_to_maj3.sdc"
TOP = "cg4_to_maj3"
START = "carry_generate"
END = "majority"
LIBERTY = ROOT / "lib" / "ovtl_hv_{corner}.lib"
CORNERS = ("tt", "ss")
KINDS = {"max": "setup", "min": "hold"}

# a run of a two-cell design takes well under a second; one that reaches this has hung
HANG_SECONDS = 120

# slack against required less arrival, in ns, as report_checks rounds them to four digits
ROUNDING_NS = 2e-4

WARNING = re.compile(r"^\s*(Warning|Error)\b")
MARKER = re.compile(r"^(reading \S+|reading netlist|report \S+ (?:max|min)|reports done)$")
STARTPOINT = re.compile(r"^Startpoint: (\S+) \((.+)\)$")
ENDPOINT = re.compile(r"^Endpoint: (\S+) \((.+)\)$")
GROUP = re.compile(r"^Path Group: (\S+)$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)$")
CORNER = re.compile(r"^Corner: (\S+)$")
HEADER = re.compile(r"^\s*Delay\s+Time\s+Description$")
RULE = re.compile(r"^-+$")
ROW = re.compile(r"^\s*(?:(-?\d+\.\d+)\s+)?(-?\d+\.\d+)\s+(?:[\^v] )?(\S.*)$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")


class TimingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Check:
    """One setup or hold check of the path, in ns."""

    corner: str
    kind: str
    start: str
    end: str
    arrival: float
    required: float
    slack: float

    @property
    def met(self):
        return self.slack >= 0


def report(lines, corner, kind, start, end):
    """The check of one report_checks section, every line of which must parse."""
    where = f"report {corner} {kind}"
    if any(line.strip() == "No paths found." for line in lines):
        raise TimingError(f"{where}: no path from {start} to {end}")
    found, rows, slacks = {}, [], []
    for line in lines:
        if not line.strip() or RULE.match(line) or HEADER.match(line):
            continue
        for name, pattern in (("start", STARTPOINT), ("end", ENDPOINT), ("group", GROUP), ("type", PATH_TYPE),
                              ("corner", CORNER)):
            if match := pattern.match(line):
                if name in found:
                    raise TimingError(f"{where}: a second line '{line.strip()}'")
                found[name] = match.group(1)
                break
        else:
            if match := SLACK.match(line):
                slacks.append((float(match.group(1)), match.group(2)))
            elif match := ROW.match(line):
                rows.append((match.group(3), float(match.group(2))))
            else:
                raise TimingError(f"{where}: unparsed line '{line.strip()}'")

    missing = [name for name in ("start", "end", "type", "corner") if name not in found]
    if missing:
        raise TimingError(f"{where}: the report gives no {', '.join(missing)}")
    if len(slacks) != 1:
        raise TimingError(f"{where}: the report has {len(slacks)} slack lines")
    wanted = {"start": start, "end": end, "type": kind, "corner": corner}
    for name, value in wanted.items():
        if found[name] != value:
            raise TimingError(f"{where}: the {name} is {found[name]}, not {value}")
    times = {}
    for description, value in rows:
        if description in ("data arrival time", "data required time"):
            times.setdefault(description, value)
    if set(times) != {"data arrival time", "data required time"}:
        raise TimingError(f"{where}: no data arrival or required time")

    arrival, required = times["data arrival time"], times["data required time"]
    slack, verdict = slacks[0]
    expected = required - arrival if kind == "max" else arrival - required
    if abs(slack - expected) > ROUNDING_NS or (verdict == "MET") != (slack >= 0):
        raise TimingError(f"{where}: slack {slack:g} ({verdict}) against required {required:g} and arrival "
                          f"{arrival:g}")
    return Check(corner, KINDS[kind], start, end, arrival, required, slack)


def read_log(text, corners, start=START, end=END):
    """The setup and hold checks of every corner, as {(corner, 'setup' or 'hold'): Check}, from a log of sta.tcl.

    Every line belongs to a section that the script opens, and a warning or error anywhere fails."""
    sections, current = [], None
    for line in text.splitlines():
        if WARNING.match(line):
            raise TimingError(line.strip())
        if MARKER.match(line):
            current = (line, [])
            sections.append(current)
        elif current is None:
            if line.strip():
                raise TimingError(f"unparsed line before the script's first section: '{line.strip()}'")
        else:
            current[1].append(line)

    expected = [f"reading {corner}" for corner in corners] + ["reading netlist"]
    expected += [f"report {corner} {kind}" for corner in corners for kind in KINDS] + ["reports done"]
    names = [name for name, _ in sections]
    if names != expected:
        raise TimingError(f"the log's sections are {names}, not {expected}")

    checks = {}
    for name, lines in sections:
        words = name.split()
        if words[0] == "report":
            check = report(lines, words[1], words[2], start, end)
            checks[(check.corner, check.kind)] = check
        elif any(line.strip() for line in lines):
            first = next(line for line in lines if line.strip())
            raise TimingError(f"{name}: unexpected output '{first.strip()}'")
    return checks


def run(libraries, folder, netlist=NETLIST, constraints=CONSTRAINTS, top=TOP, start=START, end=END):
    """Run sta.tcl on the Liberty files of each corner, {corner: path}, and give its checks and its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in [*libraries.values(), netlist, constraints]:
        if not Path(path).is_file():
            raise TimingError(f"{path}: no such file")
    environment = {**os.environ, "OVTL_CORNERS": " ".join(libraries), "OVTL_NETLIST": str(Path(netlist).resolve()),
                   "OVTL_SDC": str(Path(constraints).resolve()), "OVTL_TOP": top, "OVTL_FROM": start, "OVTL_TO": end}
    environment |= {f"OVTL_LIBERTY_{corner}": str(Path(path).resolve()) for corner, path in libraries.items()}
    text = invoke(SCRIPT, folder, environment)
    return read_log(text, list(libraries), start, end), text


def invoke(script, folder, environment):
    """The output of an OpenSTA script run in folder, also written to sta.log there. A missing sta, a hang or a
    non-zero exit fails."""
    log = Path(folder) / "sta.log"
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=HANG_SECONDS)
    except FileNotFoundError:
        raise TimingError("sta is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise TimingError(f"sta ran past {HANG_SECONDS} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode:
        said = [line.strip() for line in text.splitlines() if WARNING.match(line)]
        raise TimingError(f"sta exited with {done.returncode}{': ' + said[0] if said else ''}, see {log}")
    return text


def main():
    parser = argparse.ArgumentParser(description="setup and hold slack of the CG4-to-MAJ3 path in OpenSTA")
    parser.add_argument("--runs", type=Path, default=Path("build/sta"))
    arguments = parser.parse_args()
    libraries = {corner: Path(str(LIBERTY).format(corner=corner)) for corner in CORNERS}
    try:
        checks, _ = run(libraries, arguments.runs)
    except TimingError as error:
        print(f"sta: {error}", file=sys.stderr)
        return 1
    for (corner, kind), check in checks.items():
        print(f"{corner} {kind}: arrival {check.arrival:.4f} ns, required {check.required:.4f} ns, "
              f"slack {check.slack:.4f} ns")
    return 0 if all(check.met for check in checks.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
