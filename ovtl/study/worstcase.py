import argparse
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ovtl import spice
from ovtl.cells import CELLS

MOST_INPUTS = 16
TIE = 1e-12
SUPPLIES = (3.3, 3.0)
TRANSISTORS = ("sg13_hv_nmos", "sg13_hv_pmos")
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt]?)", re.I)
SETTING = re.compile(r"(\w+)=(\S+)")


class WorstCaseError(ValueError):
    pass


def number(text):
    """A SPICE number with an optional scale letter, such as 1.145u or 2.1e-16. Anything else fails."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise WorstCaseError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


@dataclass(frozen=True)
class MimLaw:
    """The kit's cap_cmim law C = area w l + perimeter 2 (w + l), with w and l counted in the model's length unit."""

    area: float
    perimeter: float
    unit: float

    def capacitance(self, width, length):
        """Capacitance in F of one MIM square of width and length in metres."""
        width, length = width / self.unit, length / self.unit
        return self.area * width * length + self.perimeter * 2 * (width + length)


def _product(text):
    value = 1.0
    for factor in text.split("*"):
        value *= number(factor)
    return value


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise WorstCaseError(f"{path}: {error.strerror or error}") from None


def mim_law(corner="typ"):
    """The cap_cmim law of the installed kit at one capacitor corner, read from cornerCAP.lib and capacitors_mod.lib."""
    try:
        models = spice.kit() / "models"
    except spice.SpiceError as error:
        raise WorstCaseError(str(error)) from None

    # cap_carea of the corner's section
    corners = _read(models / "cornerCAP.lib")
    section = re.search(rf"^\.lib\s+cap_{corner}\s*$(.*?)^\.endl\b", corners, re.I | re.M | re.S)
    if not section:
        raise WorstCaseError(f"{models / 'cornerCAP.lib'}: no section cap_{corner}")
    area = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)\s*$", section.group(1), re.I | re.M)
    if not area:
        raise WorstCaseError(f"{models / 'cornerCAP.lib'}: section cap_{corner} sets no cap_carea")

    # The subckt hands the model w/sf and l/sf with sf = 1e-6, so cap_carea is per square um and CJSW per um,
    # not per metre. Read sf as well and refuse any other form, so that a changed kit cannot give wrong farads.
    library = _read(models / "capacitors_mod.lib")
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\(([^)]*)\)", library, re.I | re.M)
    subckt = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends\b", library, re.I | re.M | re.S)
    if not model or not subckt:
        raise WorstCaseError(f"{models / 'capacitors_mod.lib'}: no cmim_core model or cap_cmim subckt")
    settings = {key.lower(): value for key, value in SETTING.findall(model.group(1))}
    unit = re.search(r"^\.param\s+sf\s*=\s*(\S+)\s*$", subckt.group(1), re.I | re.M)
    scaled = re.search(r"cmim_core\s+l=l/sf\s+w=w/sf\b", subckt.group(1), re.I)
    if settings.get("cj", "").lower() != "cap_carea" or "cjsw" not in settings or not unit or not scaled:
        raise WorstCaseError(f"{models / 'capacitors_mod.lib'}: cap_cmim is not the area and perimeter law read here")
    return MimLaw(_product(area.group(1)), number(settings["cjsw"]), number(unit.group(1)))


def unit_capacitance(side, law=None):
    """One unit capacitor, two MIM squares of the side in um, in F."""
    law = law or mim_law()
    return 2 * law.capacitance(side * 1e-6, side * 1e-6)


class Network:
    """Capacitances between the nets of a CRTL cell, with the floating nodes and the plates named.

    Net names are compared in lower case, because Magic lowers the names of inner nets."""

    def __init__(self, phi, t, plates, threshold_plate, capacitors, bias_plates=()):
        self.phi, self.t = phi.lower(), t.lower()
        self.plates = {pin: net.lower() for pin, net in plates.items()}
        self.threshold_plate = threshold_plate.lower()
        self.bias_plates = [net.lower() for net in bias_plates]
        named = [self.phi, self.t, self.threshold_plate, *self.plates.values(), *self.bias_plates]
        if len(set(named)) != len(named):
            raise WorstCaseError(f"phi, t and the plates must be different nets, not {', '.join(named)}")

        self.pairs = {}
        for first, second, value in capacitors:
            pair = frozenset((first.lower(), second.lower()))
            if len(pair) != 2:
                raise WorstCaseError(f"a capacitor of {value:g} F joins {first} to itself")
            if not (math.isfinite(value) and value > 0):
                raise WorstCaseError(f"capacitor {first} to {second} is {value!r} F, not a positive value")
            self.pairs[pair] = self.pairs.get(pair, 0.0) + value

        # every node and plate must couple where the cell needs it
        for net in (self.phi, self.t):
            if not self.total(net):
                raise WorstCaseError(f"floating net {net} has no capacitance")
        for pin, net in self.plates.items():
            if not self.between(self.phi, net):
                raise WorstCaseError(f"plate {net} of input {pin} has no capacitance to {self.phi}")
        if not self.between(self.t, self.threshold_plate):
            raise WorstCaseError(f"threshold plate {self.threshold_plate} has no capacitance to {self.t}")
        for net in self.bias_plates:
            if not self.between(self.phi, net):
                raise WorstCaseError(f"bias plate {net} has no capacitance to {self.phi}")
        if self.total(self.phi) * self.total(self.t) <= self.between(self.phi, self.t) ** 2:
            raise WorstCaseError(f"{self.phi} and {self.t} couple only to each other")

    def between(self, first, second):
        return self.pairs.get(frozenset((first.lower(), second.lower())), 0.0)

    def total(self, net):
        net = net.lower()
        return sum(value for pair, value in self.pairs.items() if net in pair)

    def solve(self, high):
        """phi and t per volt of VDD after the plates of the high pins, the threshold plate and the bias plates
        step from 0 to VDD.

        Both nodes start at 0 with no charge and every net that is not a stepping plate stays where it is."""
        driven = [self.plates[pin] for pin in high] + [self.threshold_plate, *self.bias_plates]
        phi_charge = sum(self.between(self.phi, net) for net in driven)
        t_charge = sum(self.between(self.t, net) for net in driven)
        phi_total, t_total, coupling = self.total(self.phi), self.total(self.t), self.between(self.phi, self.t)
        determinant = phi_total * t_total - coupling ** 2
        phi = (phi_charge * t_total + coupling * t_charge) / determinant
        t = (t_charge * phi_total + coupling * phi_charge) / determinant
        return phi, t


def _checked(weights, threshold):
    if not isinstance(weights, dict) or not weights:
        raise WorstCaseError(f"weights {weights!r} are not a table of pins")
    for pin, weight in weights.items():
        if isinstance(weight, bool) or not isinstance(weight, int) or weight < 1:
            raise WorstCaseError(f"weight {weight!r} of {pin} is not a positive whole number")
    if len(weights) > MOST_INPUTS:
        raise WorstCaseError(f"{len(weights)} inputs is more than the {MOST_INPUTS} an exhaustive search takes")
    if isinstance(threshold, bool) or not isinstance(threshold, int):
        raise WorstCaseError(f"threshold {threshold!r} is not a whole number")


def nominal(weights, threshold, side, law=None, bias=0):
    """The drawn capacitors alone, with w units from each plate to phi, T - 1/2 units from t to the threshold plate
    and n - T + 1/2 from t to VSS. A unit is two MIM squares of the side in um.

    Each bias unit adds a unit from phi to a bias plate driven from E and moves one unit of the
    divider from VSS to the threshold plate."""
    _checked(weights, threshold)
    if isinstance(bias, bool) or not isinstance(bias, int) or bias < 0:
        raise WorstCaseError(f"bias units {bias!r} are not a whole number")
    total = sum(weights.values())
    if not 1 <= threshold <= total:
        raise WorstCaseError(f"threshold {threshold} lies outside 1 to {total}, so t has no nominal divider")
    unit = unit_capacitance(side, law)
    plates = {pin: f"plate_{pin}" for pin in weights}
    capacitors = [("phi", plates[pin], weight * unit) for pin, weight in weights.items()]
    if bias:
        capacitors.append(("phi", "bias_plate", bias * unit))
    capacitors += [("t", "threshold_plate", (threshold + bias - 0.5) * unit),
                   ("t", "vss", (total - threshold + 0.5) * unit)]
    return Network("phi", "t", plates, "threshold_plate", capacitors, ["bias_plate"] if bias else [])


def joined(text):
    """Lines of a netlist with their continuations joined, each with the number of its first line."""
    lines = []
    for place, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise WorstCaseError(f"line {place} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((place, line))
    return lines


def _capacitors(path, cell):
    lines = joined(_read(path))
    starts = [index for index, (_, line) in enumerate(lines)
              if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise WorstCaseError(f"{path}: {'no' if not starts else 'more than one'} subckt {cell}")

    capacitors, law = [], None
    for place, line in lines[starts[0] + 1:]:
        words = line.split()
        where = f"{path}:{place}"
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if words[0].lower() == ".ends":
            return capacitors

        # parasitic capacitors
        if kind == "c":
            if len(words) != 4:
                raise WorstCaseError(f"{where}: unparsed capacitor '{line.strip()}'")
            try:
                capacitors.append((words[1], words[2], number(words[3])))
            except WorstCaseError as error:
                raise WorstCaseError(f"{where}: {error} in '{line.strip()}'") from None
            continue

        # transistors and MIM capacitors
        if kind == "x":
            settings = {key.lower(): value for key, value in SETTING.findall(" ".join(words[1:]))}
            *nets, model = [word for word in words[1:] if "=" not in word] or [""]
            if model.lower() in TRANSISTORS and len(nets) == 4:
                continue
            if model.lower() == "cap_cmim" and len(nets) == 2:
                try:
                    width, length = number(settings["w"]), number(settings["l"])
                    count = number(settings.get("m", "1"))
                except (KeyError, WorstCaseError):
                    raise WorstCaseError(f"{where}: unparsed MIM capacitor '{line.strip()}'") from None
                law = law or mim_law()
                capacitors.append((nets[0], nets[1], count * law.capacitance(width, length)))
                continue
        raise WorstCaseError(f"{where}: unparsed line '{line.strip()}'")
    raise WorstCaseError(f"{path}: subckt {cell} has no .ends")


def extracted(path, cell, phi, t, plates, threshold_plate, bias_plates=()):
    """The capacitances of a flat netlist that Magic wrote through signoff extract, MIM squares at typical cap_carea.

    MOS gate capacitance is not in the netlist and is left out, so the margins read here hold for the wiring and
    the capacitors alone."""
    return Network(phi, t, plates, threshold_plate, _capacitors(path, cell), bias_plates)


@dataclass(frozen=True)
class Nearest:
    vector: dict
    margin: float


def vectors(pins):
    """Every input vector as a table of pin to 0 or 1, all inputs low first."""
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def truth(weights, threshold):
    """Q of every vector, in the order of vectors."""
    return [int(sum(weights[pin] * bit for pin, bit in vector.items()) >= threshold)
            for vector in vectors(list(weights))]


def differences(weights, threshold, network, vdd):
    """phi - t in V at the supply vdd for every input vector, each checked against the cell's function."""
    _checked(weights, threshold)
    if isinstance(vdd, bool) or not isinstance(vdd, int | float) or not (math.isfinite(vdd) and vdd > 0):
        raise WorstCaseError(f"vdd {vdd!r} is not a positive number of volts")
    if set(weights) != set(network.plates):
        raise WorstCaseError(f"the weights name {sorted(weights)} but the plates name {sorted(network.plates)}")
    rows = []
    for vector, wanted in zip(vectors(list(weights)), truth(weights, threshold)):
        phi, t = network.solve([pin for pin, bit in vector.items() if bit])
        difference = phi - t
        if abs(difference) <= TIE:
            raise WorstCaseError(f"{describe(vector)} leaves phi on t")
        if (difference > 0) != bool(wanted):
            raise WorstCaseError(f"{describe(vector)} has Q = {wanted} but phi lies "
                                 f"{abs(difference) * vdd * 1e3:.1f} mV {'above' if difference > 0 else 'below'} t")
        rows.append((vector, difference * vdd))
    return rows


def search(weights, threshold, network, vdd):
    """The vector nearest t on each side, as {"below": Nearest, "above": Nearest}, the margin being phi - t in V.

    Below means phi < t and above phi > t, and each vector must land on the side its Q = (sum w x >= T) asks for.
    A vector that leaves phi on t or on the wrong side fails. A side that no vector reaches, as above t when
    T > n, is None. With T = 0 every vector must lie above t, and a divider that keeps the vector of all inputs
    low under t fails as a vector on the wrong side.

    Vectors whose abs(phi - t) agree to 1e-12 relative are a tie. The one with the fewest inputs high wins, then
    the one whose high inputs come first in the order of the weights table.
    """
    pins = list(weights)
    sides = {"below": [], "above": []}
    for vector, margin in differences(weights, threshold, network, vdd):
        sides["above" if margin > 0 else "below"].append((vector, margin))

    found = {}
    for side, rows in sides.items():
        if not rows:
            found[side] = None
            continue
        nearest = min(abs(margin) for _, margin in rows)
        ties = [(vector, margin) for vector, margin in rows if abs(margin) - nearest <= TIE * nearest]
        vector, margin = min(ties, key=lambda row: (sum(row[0].values()),
                                                    [index for index, pin in enumerate(pins) if row[0][pin]]))
        found[side] = Nearest(vector, margin)
    return found


def describe(vector):
    return " ".join(f"{pin}={bit}" for pin, bit in vector.items())


def _parameters(path):
    try:
        with Path(path).open("rb") as file:
            parameters = tomllib.load(file)
    except OSError as error:
        raise WorstCaseError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise WorstCaseError(f"{path}: {error}") from None
    keys = ("weights", "threshold", "unit_capacitor", "phi_net", "threshold_net", "threshold_plate", "plates")
    missing = [key for key in keys if key not in parameters]
    if missing:
        raise WorstCaseError(f"{path}: no {', '.join(missing)}")
    side = parameters["unit_capacitor"]
    if isinstance(side, bool) or not isinstance(side, int | float) or not side > 0:
        raise WorstCaseError(f"{path}: unit_capacitor = {side!r} is not a positive number of um")
    if not isinstance(parameters["plates"], dict) or set(parameters["plates"]) != set(parameters["weights"]):
        raise WorstCaseError(f"{path}: plates must name one net for each pin of weights")
    names = [parameters[key] for key in ("phi_net", "threshold_net", "threshold_plate")]
    if not all(isinstance(name, str) and name for name in names + list(parameters["plates"].values())):
        raise WorstCaseError(f"{path}: every net must be a name")
    return parameters


def bias_plates(parameters):
    """The bias plate of a cell with bias units, as a list."""
    if not parameters.get("bias_units", 0):
        return []
    if not isinstance(parameters.get("bias_plate"), str):
        raise WorstCaseError("bias units need a bias_plate net")
    return [parameters["bias_plate"]]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="the input vectors nearest t on each side of a CRTL cell")
    parser.add_argument("cell")
    parser.add_argument("--parameters", type=Path, help="parameter file, cells/CELL.toml by default")
    parser.add_argument("--netlist", type=Path, help="extracted netlist, the drawn capacitors alone if none")
    options = parser.parse_args(arguments)
    try:
        parameters = _parameters(options.parameters or CELLS / f"{options.cell}.toml")
        weights, threshold = parameters["weights"], parameters["threshold"]
        if options.netlist:
            network = extracted(options.netlist, options.cell, parameters["phi_net"], parameters["threshold_net"],
                                parameters["plates"], parameters["threshold_plate"], bias_plates(parameters))
        else:
            network = nominal(weights, threshold, parameters["unit_capacitor"], bias=parameters.get("bias_units", 0))
        found = {vdd: search(weights, threshold, network, vdd) for vdd in SUPPLIES}
        empty = [side for side, nearest in found[SUPPLIES[0]].items() if nearest is None]
        if empty:
            raise WorstCaseError(f"no input vector lands {' or '.join(empty)} t")
    except WorstCaseError as error:
        print(f"worstcase: {error}", file=sys.stderr)
        return 1

    print(f"{options.cell}, {'from ' + str(options.netlist) if options.netlist else 'drawn capacitors alone'}")
    for side in ("below", "above"):
        margins = ", ".join(f"{found[vdd][side].margin * 1e3:+.1f} mV at {vdd:.1f} V" for vdd in SUPPLIES)
        print(f"{side}  {describe(found[SUPPLIES[0]][side].vector)}  phi - t {margins}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
