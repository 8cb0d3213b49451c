import argparse
import random
import re
import resource
import sys
from pathlib import Path

from ovtl import cells, rules
from ovtl import openroad as tool

NAME = "probe_route"
SCRIPT = Path(__file__).resolve().parent / "probe_route.tcl"
COUNTS = {
    "ovtl_crtl_cg4": 4,
    "ovtl_crtl_maj3": 8,
    "ovtl_invx1": 10,
    "ovtl_invx4": 8,
    "ovtl_bufx2": 10,
    "ovtl_tiehi": 5,
    "ovtl_tielo": 5,
}
CLOCK = "ovtl_bufx2"
SEED = 15
ROWS = 9
SITES = 420
DENSITY = 0.7
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")
TOOK = re.compile(r"^detailed route took ([\d.]+) s$", re.M)


def netlist(seed=SEED, counts=COUNTS):
    """A random netlist in which every input is driven by an output of another instance and E by one buffer."""
    generator = random.Random(seed)
    instances = []
    for name, count in counts.items():
        for index in range(count):
            instances.append((f"{name.removeprefix('ovtl_')}_{index}", name, cells.load(name)))
    drivers = [(instance, pin) for instance, _, parameters in instances for pin in parameters["outputs"]]
    clock = f"{CLOCK.removeprefix('ovtl_')}_0"
    drivers = [(instance, pin) for instance, pin in drivers if instance != clock]

    connections = {instance: {} for instance, _, _ in instances}
    for instance, name, parameters in instances:
        for pin in parameters["inputs"]:
            if pin == "E":
                connections[instance][pin] = f"{clock}_{cells.load(CLOCK)['outputs'][0]}"
                continue
            source = generator.choice([driver for driver in drivers if driver[0] != instance])
            connections[instance][pin] = f"{source[0]}_{source[1]}"
    used = {net for pins in connections.values() for net in pins.values()}
    for instance, name, parameters in instances:
        for pin in parameters["outputs"]:
            if f"{instance}_{pin}" in used:
                connections[instance][pin] = f"{instance}_{pin}"

    lines = ["module probe ();"]
    lines += [f"  wire {net};" for net in sorted(used)]
    for instance, name, _ in instances:
        ports = ", ".join(f".{pin}({net})" for pin, net in connections[instance].items())
        lines.append(f"  {name} {instance} ({ports});")
    lines += ["endmodule", ""]
    return "\n".join(lines), len(used)


def figures(text):
    """Detailed routing time and the violations left, from the probe's log."""
    took = TOOK.search(text)
    counts = VIOLATIONS.findall(text)
    if not took or not counts or "probe route done" not in text:
        raise tool.RouteError("the probe's log has no detailed routing result")
    return float(took.group(1)), int(counts[-1])


def run(lef, folder, seed=SEED):
    table = rules.load()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text, nets = netlist(seed)
    (folder / "probe.v").write_text(text)
    (folder / "tracks.tcl").write_text(tool.tracks(table))
    width = SITES * table.design["site_width"] / 1000
    height = ROWS * table.design["row_height"] / 1000
    environment = {
        "OVTL_TECH_LEF": str(tool.tech_lef()),
        "OVTL_LEF": str(Path(lef).resolve()),
        "OVTL_CELLS": " ".join(cells.names()),
        "OVTL_NETLIST": str(folder / "probe.v"),
        "OVTL_TRACKS": str(folder / "tracks.tcl"),
        "OVTL_DIE": f"0 0 {width:.2f} {height:.2f}",
        "OVTL_DENSITY": str(DENSITY),
    }
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    status, log = tool.openroad(SCRIPT, folder, environment, folder / "probe_route.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        raise tool.RouteError(f"openroad exited with {status}, see {folder / 'probe_route.log'}")
    seconds, violations = figures(log)
    total = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return {"nets": nets, "detailed_route_s": seconds, "violations": violations, "openroad_cpu_s": total}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="place and route a random netlist of 4 CG4, 8 MAJ3 and 38 static "
                                                 "cells on Metal2 to Metal5 with OpenROAD on one thread")
    parser.add_argument("--lef", type=Path, default=Path("build/lef"))
    parser.add_argument("--runs", type=Path, default=Path("build/benches/probe_route"))
    parser.add_argument("--seed", type=int, default=SEED)
    options = parser.parse_args(arguments)
    try:
        found = run(options.lef, options.runs, options.seed)
    except (tool.RouteError, ValueError) as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
