import math
import os
import queue
import re
import subprocess
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ovtl.cells import ROOT

LIMITS = ROOT / "signoff" / "ovtl_hv.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
RESULT = re.compile(r"^result (\S+)(?: (\S+))?$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|could not find a valid modelname|"
                   r"is not a valid .* line", re.I)
PROMPT = re.compile(r"^ngspice \d+ -> ")
FAILED_MEASURE = re.compile(r"\bmeas(ure)?\b.*\bfailed|^\s*error: measure", re.I)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = "typ"
    res: str = "typ"


def corners(path=LIMITS):
    """The corners of the specification, which the characteriser and the benches share with signoff."""
    try:
        with Path(path).open("rb") as file:
            entries = tomllib.load(file)["corner"]
        return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                       entry.get("cap", "typ"), entry.get("res", "typ")) for entry in entries]
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: no corners ({error})") from None


def corner(name, path=LIMITS):
    for each in corners(path):
        if each.name == name:
            return each
    raise SpiceError(f"{path}: no corner {name}")


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOShv.lib").is_file():
        raise SpiceError(f"{folder}: no ihp-sg13g2 ngspice models")
    return folder


def header(corner, seed=None):
    """Model sections, temperature and supply, loaded as signoff loads them.

    A seed of 1 or more draws one mismatch sample, from the kit's mismatch sections as signoff takes them."""
    models = kit() / "models"
    dio = corner.process if corner.process in ("ss", "ff") else "tt"
    end = "_mismatch" if seed is not None else ""
    sections = {"MOSlv": f"mos_{corner.process}{end}", "MOShv": f"mos_{corner.process}{end}", "RES": f"res_{corner.res}{end}",
                "CAP": f"cap_{corner.cap}{end}", "HBT": f"hbt_typ{end}", "DIO": f"dio_{dio}"}
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines.append(f".include {models}/sg13g2_bondpad.lib")
    if seed is not None:
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
            raise SpiceError(f"seed {seed!r} is not a whole number of 1 or more")
        lines.append(f".option seed={seed}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def start_file(folder):
    """The .spiceinit of a run folder: one thread and the kit's compiled models."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in sorted((kit() / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def netlist(cell, folder=EXTRACTED):
    path = (Path(folder) / f"{cell}.spice").resolve()
    if not path.is_file():
        raise SpiceError(f"{path}: no extracted netlist; run signoff extract signoff/ovtl_hv.toml first")
    return path


def parse(log, expected):
    """Values printed as 'result NAME VALUE', each expected one present and numeric."""
    values = {}
    for line in log.splitlines():
        if ERROR.search(line) or FAILED_MEASURE.search(line):
            raise SpiceError(f"ngspice: {line.strip()}")
        if not line.startswith("result"):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise SpiceError(f"unparsed result line '{line.strip()}'")
        name, text = match.groups()
        if text is None:
            raise SpiceError(f"measurement {name} failed")
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"result {name} is '{text}', not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"result {name} is not a finite number")
        values[name] = value
    missing = [name for name in expected if name not in values]
    if missing:
        raise SpiceError(f"missing results: {', '.join(missing[:5])}{' and more' if len(missing) > 5 else ''}")
    return values


def control(analysis, measures):
    """A control block that runs the analysis, then each measure (name to statement), and echoes the results."""
    lines = [".control", analysis]
    lines += [f"meas {statement.format(name=name)}" for name, statement in measures.items()]
    lines += [f"echo result {name} $&{name}" for name in measures]
    lines += [".endc"]
    return "\n".join(lines)


def repeated(runs, measures):
    """A control block that runs each (change, analysis) in turn with the same measures.

    The results are echoed as NAME_INDEX, and the block gives the names it prints."""
    lines, expected = [".control"], []
    for index, (change, analysis) in enumerate(runs):
        lines += [change, analysis]
        for name, statement in measures.items():
            lines += [f"meas {statement.format(name=name)}", f"echo result {name}_{index} $&{name}"]
            expected.append(f"{name}_{index}")
        lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines), expected


def run(folder, deck, expected, name="deck", minutes=20):
    """Run one deck in batch mode in its own folder, and give its results."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start_file(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    try:
        finished = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice ran over {minutes} minutes") from None
    log = finished.stdout + finished.stderr
    (folder / f"{name}.log").write_text(log)
    if finished.returncode:
        raise SpiceError(f"{path}: ngspice exited with {finished.returncode}")
    try:
        return parse(log, expected)
    except SpiceError as error:
        raise SpiceError(f"{path}: {error}") from None


class Session:
    """One ngspice process in pipe mode that keeps its parsed circuit for a series of analyses.

    Each call of send runs a list of commands and gives their results as run would. Parsing a large extracted
    netlist takes about a third of a short transient, which a bisection would otherwise pay at every step."""

    def __init__(self, folder, deck, name="session", minutes=20):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        start_file(self.folder)
        self.path = self.folder / f"{name}.sp"
        self.path.write_text(deck)
        self.log = (self.folder / f"{name}.log").open("w")
        self.seconds = minutes * 60
        self.count = 0
        environment = {**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(self.folder)}
        try:
            self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=self.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            raise SpiceError("ngspice is not on PATH") from None
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def send(self, commands, expected):
        """Run the commands and give the results that they echo as 'result NAME VALUE'."""
        self.count += 1
        marker = f"finished {self.count}"
        text = "".join(f"{command}\n" for command in [*commands, f"echo {marker}"])
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SpiceError(f"{self.path}: ngspice has stopped") from None
        output, deadline = [], time.monotonic() + self.seconds
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.monotonic(), 0.001))
            except queue.Empty:
                self.close(kill=True)
                raise SpiceError(f"{self.path}: ngspice ran over {self.seconds / 60:g} minutes") from None
            if line is None:
                raise SpiceError(f"{self.path}: ngspice exited before '{marker}'")
            self.log.write(line)
            if line.strip() == marker:
                break
            # the pipe mode echoes each command after its prompt, which is no output of the command
            if not PROMPT.match(line):
                output.append(line)
        self.log.flush()
        try:
            return parse("".join(output), expected)
        except SpiceError as error:
            raise SpiceError(f"{self.path}, call {self.count}: {error}") from None

    def close(self, kill=False):
        if self.process.poll() is None:
            if kill:
                self.process.kill()
            else:
                try:
                    self.process.stdin.write("quit\n")
                    self.process.stdin.flush()
                except (BrokenPipeError, OSError):
                    pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()
        if not kill and self.process.returncode:
            raise SpiceError(f"{self.path}: ngspice exited with {self.process.returncode}")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.close(kill=kind is not None)
