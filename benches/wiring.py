import argparse
import sys

from benches import crtl as bench
from benches import memory
from ovtl import spice

# nets of the sense amplifier whose wiring doc/crtl.rst gives
NETS = ("S1", "S2", "X1", "X2", "PHI", "TH", "TAIL", "SE")


def rows(cell, nets=NETS):
    """The list-table rows of doc/crtl.rst: each net, its wiring capacitance and its couplings above 0.2 fF."""
    table = memory.wiring(spice.netlist(cell).read_text(), cell, nets)
    lines = []
    for net, (total, above) in zip(nets, table.values()):
        couplings = ", ".join(f"{other.upper()} {value * 1e15:.2f}" for other, value in above)
        lines += [f"   * - {net}", f"     - {total * 1e15:.2f}", f"     - {couplings}"]
    return lines


def main():
    parser = argparse.ArgumentParser(description="wiring capacitance and couplings of the sense amplifier's nets, "
                                                 "from the extracted netlist, as rows of an RST list-table")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args()
    try:
        for cell in arguments.cells:
            print(f"{cell}:")
            print("\n".join(rows(cell)))
    except (*bench.FAILURES,) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
