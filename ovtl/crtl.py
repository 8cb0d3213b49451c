import math
from dataclasses import dataclass

from ovtl import cells

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    width: int
    fingers: int = 1

    @property
    def bulk(self):
        return "VSS" if self.model == NMOS else "VDD"


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str
    bottom: str
    side: int


def weights(parameters):
    """Input pin to integer weight, in the order of the cell's inputs."""
    value = parameters.get("weights")
    if not isinstance(value, dict) or not value:
        raise ValueError(f"{parameters['name']}: 'weights' is not a table of pins")
    for pin, weight in value.items():
        if pin not in parameters["inputs"]:
            raise ValueError(f"{parameters['name']}: weight of '{pin}', which is no input")
        if isinstance(weight, bool) or not isinstance(weight, int) or weight < 1:
            raise ValueError(f"{parameters['name']}: weight of '{pin}' = {weight!r} is not a positive whole number")
    return {pin: value[pin] for pin in parameters["inputs"] if pin in value}


def threshold(parameters):
    value = cells.count(parameters, "threshold")
    total = sum(weights(parameters).values())
    if value > total:
        raise ValueError(f"{parameters['name']}: threshold {value} above the weight sum {total}")
    return value


def width(parameters, key):
    """A device width in nm from the cell's [widths] table."""
    table = parameters.get("widths")
    if not isinstance(table, dict):
        raise ValueError(f"{parameters['name']}: no [widths] table")
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int | float) or not value > 0:
        raise ValueError(f"{parameters['name']}: width '{key}' = {value!r} is not a positive number")
    return round(value * 1000)


def enable_fingers(parameters):
    """Fingers of the inverter from E to EB, whose widths are per finger."""
    return cells.count(parameters, "enable_fingers") if "enable_fingers" in parameters else 1


def sense_fingers(parameters):
    """Fingers of each input of the sense enable's NOR, an even number, 2 unless the cell gives more."""
    value = cells.count(parameters, "sense_fingers") if "sense_fingers" in parameters else 2
    if value % 2:
        raise ValueError(f"{parameters['name']}: the sense enable's NOR needs an even number of fingers, not {value}")
    return value


def reset_fingers(parameters):
    return cells.count(parameters, "reset_fingers") if "reset_fingers" in parameters else 1


def sense_stages(parameters):
    value = cells.count(parameters, "sense_stages")
    if value % 2:
        raise ValueError(f"{parameters['name']}: {value} sense stages would invert the sense enable")
    return value


def nets(parameters):
    """Floating node, threshold node, threshold plate and the plate of each input."""
    plates = parameters.get("plates")
    inputs = weights(parameters)
    if not isinstance(plates, dict) or sorted(plates) != sorted(inputs):
        raise ValueError(f"{parameters['name']}: 'plates' does not name one plate for each weighted input")
    names = [parameters.get(key) for key in ("phi_net", "threshold_net", "threshold_plate")]
    if not all(isinstance(name, str) and name for name in names):
        raise ValueError(f"{parameters['name']}: phi_net, threshold_net and threshold_plate must be net names")
    return (*names, {pin: plates[pin] for pin in inputs})


def bias_units(parameters):
    """Units on phi driven from E, which the divider repeats, raising phi and t alike toward mid-rail."""
    value = parameters.get("bias_units", 0)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{parameters['name']}: 'bias_units' = {value!r} is not a whole number")
    return value


def bias_plate(parameters):
    """The plate net of the bias units, driven from E by a driver of its own, or None without bias units."""
    if not bias_units(parameters):
        return None
    name = parameters.get("bias_plate")
    if not isinstance(name, str) or not name:
        raise ValueError(f"{parameters['name']}: bias units need a 'bias_plate' net")
    return name


def levels(parameters):
    """Units that set delta: the weight sum and the bias units."""
    return sum(weights(parameters).values()) + bias_units(parameters)


def threshold_units(parameters):
    """Squares of the divider, (T + b - 1/2) units on the threshold plate and (n - T + 1/2) on VSS."""
    driven = 2 * (threshold(parameters) + bias_units(parameters)) - 1
    return driven, 2 * levels(parameters) - driven


def inverter(name, output, gate, nmos, pmos, fingers=1):
    return [
        Transistor(f"MN{name}", output, gate, "VSS", NMOS, nmos * fingers, fingers),
        Transistor(f"MP{name}", output, gate, "VDD", PMOS, pmos * fingers, fingers),
    ]


def nand(name, output, first, second, nmos, pmos, fingers=1):
    """The series nMOS of first sits next to the output, that of second next to VSS.

    Each finger is a stack of its own, whose inner node joins no other finger's, so the row needs no wire between
    them."""
    devices = []
    for finger in range(fingers):
        label = f"{name}{finger}" if fingers > 1 else name
        devices += [
            Transistor(f"MN{label}A", output, first, f"{label}_X", NMOS, nmos),
            Transistor(f"MN{label}B", f"{label}_X", second, "VSS", NMOS, nmos),
            Transistor(f"MP{label}A", output, first, "VDD", PMOS, pmos),
            Transistor(f"MP{label}B", output, second, "VDD", PMOS, pmos),
        ]
    return devices


def nor(name, output, early, late, nmos, pmos, fingers):
    """Widths in total over the fingers of each device. The pMOS of the late input sits next to the output, so the
    inner node is charged before it turns on."""
    return [
        Transistor(f"MN{name}A", output, late, "VSS", NMOS, nmos, fingers),
        Transistor(f"MN{name}B", output, early, "VSS", NMOS, nmos, fingers),
        Transistor(f"MP{name}A", output, late, f"{name}_X", PMOS, pmos, fingers),
        Transistor(f"MP{name}B", f"{name}_X", early, "VDD", PMOS, pmos, fingers),
    ]


def plate_driver(parameters, name, data, plate, fingers, gate_fingers=1):
    """A NAND of E and the data pin, then an inverter sized by weight onto the plate.

    A data pin reaches the NAND through its sampler, which holds the level that the pin had as E rose until E
    falls again."""
    enable = parameters["enable"]
    gated = f"{plate}_N"
    gate = width(parameters, "gate_nmos"), width(parameters, "gate_pmos")
    devices = []
    if data in parameters["inputs"]:
        devices += pin_sampler(parameters, name, data, plate, gate_fingers)
        data = f"{plate}_D"
    return devices + [
        *nand(f"G{name}", gated, enable, data, *gate, gate_fingers),
        *inverter(f"D{name}", plate, gated, width(parameters, "driver_nmos"), width(parameters, "driver_pmos"), fingers),
    ]


def pin_sampler(parameters, name, pin, plate, gate_fingers):
    """The pin's input inverter, a pass gate open while E is low, and a buffer onto the NAND's data input.

    The pass gate lies between two driven inverters, so the pin sees the input inverter's gates alone and never a
    stored level."""
    fingers, widths = sampler_sizes(parameters, gate_fingers)
    inverted, held = f"{plate}_I", f"{plate}_S"
    return [
        *inverter(f"IN{name}", inverted, pin, widths["input_nmos"], widths["input_pmos"], fingers),
        Transistor(f"MNPASS{name}", inverted, "SAMPLE", held, NMOS, widths["pass_nmos"] * fingers, fingers),
        Transistor(f"MPPASS{name}", inverted, "SAMPLEB", held, PMOS, widths["pass_pmos"] * fingers, fingers),
        *inverter(f"BUF{name}", f"{plate}_D", held, widths["buffer_nmos"], widths["buffer_pmos"], fingers),
    ]


SAMPLER_WIDTHS = ("input_nmos", "input_pmos", "pass_nmos", "pass_pmos", "buffer_nmos", "buffer_pmos")


def sampler_sizes(parameters, gate_fingers):
    """Fingers of each device of a data pin's sampler, one for each two NAND fingers of its driver, and the width in
    nm of each finger, from the cell's widths per NAND finger."""
    fingers = math.ceil(gate_fingers / 2)
    return fingers, {key: width(parameters, key) * gate_fingers // fingers for key in SAMPLER_WIDTHS}


def sampler(parameters):
    """SAMPLE, high while E is low, and SAMPLEB, which open the data pins' pass gates."""
    fingers = cells.count(parameters, "sample_fingers")
    nmos, pmos = width(parameters, "sample_nmos"), width(parameters, "sample_pmos")
    return [*inverter("SAMPLE", "SAMPLE", parameters["enable"], nmos, pmos, fingers),
            *inverter("SAMPLEB", "SAMPLEB", "SAMPLE", nmos, pmos, fingers)]


def enable_chain(parameters):
    """E to EB, then on through the delay stages to the sense enable SE.

    The last stage is a NOR with EB, so that SE rises as many stages after E as the chain is long but falls two
    stages after E, which starts the precharge early in E low."""
    enable = parameters["enable"]
    devices = inverter("EB", "EB", enable, width(parameters, "enable_nmos"), width(parameters, "enable_pmos"),
                       enable_fingers(parameters))
    previous = "EB"
    stages = sense_stages(parameters)
    for stage in range(1, stages - 1):
        devices += inverter(f"ED{stage}", f"ED{stage}", previous, width(parameters, "delay_nmos"),
                            width(parameters, "delay_pmos"))
        previous = f"ED{stage}"
    nmos, pmos, fingers = width(parameters, "sense_nmos"), width(parameters, "sense_pmos"), sense_fingers(parameters)
    if previous == "EB":
        return devices + inverter("SE", "SE", previous, *sense_inverter(nmos, pmos, fingers), fingers)
    return devices + nor("SE", "SE", "EB", previous, nmos, pmos, fingers)


def sense_inverter(nmos, pmos, fingers):
    """Widths per finger of an inverter as strong as the NOR of the sense enable, whose series pMOS of twice the
    width act as one, for a chain of two stages."""
    return nmos // fingers, pmos // 2 // fingers


def sense_amplifier(parameters, phi, threshold_node):
    """Cross-coupled pair over the input pair, tail and precharge on the sense enable.

    The inner nodes X1 and X2 are precharged with the sense nodes, so that no decision starts from the last one.

    The cross-coupled nMOS stand in series with the input pair, so the side that falls cuts
    its own branch once the pair has resolved, which is the role of M10 and M11 in the paper's gate.
    """
    cross_nmos, cross_pmos = width(parameters, "cross_nmos"), width(parameters, "cross_pmos")
    precharge = width(parameters, "precharge")
    pair = width(parameters, "pair")
    return [
        Transistor("MPS1", "S1", "S2", "VDD", PMOS, cross_pmos),
        Transistor("MPS2", "S2", "S1", "VDD", PMOS, cross_pmos),
        Transistor("MNS1", "S1", "S2", "X1", NMOS, cross_nmos),
        Transistor("MNS2", "S2", "S1", "X2", NMOS, cross_nmos),
        Transistor("MNPHI", "X1", phi, "TAIL", NMOS, pair),
        Transistor("MNTH", "X2", threshold_node, "TAIL", NMOS, pair),
        Transistor("MNTAIL", "TAIL", "SE", "VSS", NMOS, width(parameters, "tail")),
        Transistor("MPPS1", "S1", "SE", "VDD", PMOS, precharge),
        Transistor("MPPS2", "S2", "SE", "VDD", PMOS, precharge),
        Transistor("MPPX1", "X1", "SE", "VDD", PMOS, width(parameters, "inner_precharge")),
        Transistor("MPPX2", "X2", "SE", "VDD", PMOS, width(parameters, "inner_precharge")),
        Transistor("MPEQ", "S1", "SE", "S2", PMOS, width(parameters, "equaliser")),
    ]


def output_latch(parameters):
    """Q is pulled up by S1 and down through S2B, QB the other way, with a weak keeper."""
    outputs = parameters["outputs"]
    if len(outputs) != 2:
        raise ValueError(f"{parameters['name']}: a CRTL cell has the outputs Q and QB")
    q, qb = outputs
    small = width(parameters, "sense_inverter_nmos"), width(parameters, "sense_inverter_pmos")
    keeper = width(parameters, "keeper_nmos"), width(parameters, "keeper_pmos")
    nmos, pmos = width(parameters, "output_nmos"), width(parameters, "output_pmos")
    return [
        *inverter("S1B", "S1B", "S1", *small),
        *inverter("S2B", "S2B", "S2", *small),
        Transistor(f"MP{q}", q, "S1", "VDD", PMOS, pmos),
        Transistor(f"MN{q}", q, "S2B", "VSS", NMOS, nmos),
        Transistor(f"MP{qb}", qb, "S2", "VDD", PMOS, pmos),
        Transistor(f"MN{qb}", qb, "S1B", "VSS", NMOS, nmos),
        *inverter(f"K{q}", q, qb, *keeper),
        *inverter(f"K{qb}", qb, q, *keeper),
    ]


def transistors(parameters):
    phi, threshold_node, threshold_plate, plates = nets(parameters)
    driven, _ = threshold_units(parameters)
    devices = []
    for pin, weight in weights(parameters).items():
        devices += plate_driver(parameters, pin, pin, plates[pin], weight, gate_fingers(parameters, weight, False))

    # the threshold plate's driver is the input drivers' gate with its data tied high
    fingers = plate_fingers(parameters)
    devices += plate_driver(parameters, "T", "VDD", threshold_plate, fingers, gate_fingers(parameters, fingers, True))
    if bias_units(parameters):
        fingers = bias_units(parameters)
        devices += plate_driver(parameters, "U", "VDD", bias_plate(parameters), fingers,
                                gate_fingers(parameters, fingers, True))
    devices += enable_chain(parameters)
    devices += sampler(parameters)
    reset, fingers = width(parameters, "reset"), reset_fingers(parameters)
    devices += [
        Transistor("MNRPHI", phi, "EB", "VSS", NMOS, reset, fingers),
        Transistor("MNRTH", threshold_node, "EB", "VSS", NMOS, reset, fingers),
    ]
    devices += sense_amplifier(parameters, phi, threshold_node)
    devices += output_latch(parameters)
    return devices


def square_side(parameters, table):
    """Side of one MIM square in nm, on the drawing grid."""
    side = round(cells.number(parameters, "unit_capacitor") * 1000)
    if side % table.kit["grid"]:
        raise ValueError(f"{parameters['name']}: unit capacitor side {side} nm is off the {table.kit['grid']} nm grid")
    return side


def gate_fingers(parameters, fingers, tied):
    """NAND fingers of a plate driver of the given driver fingers.

    With driver_fanout set, every NAND drives that many driver fingers or fewer, so the input and
    threshold plates move alike. Without it, an input's NAND has one finger and a NAND whose data
    is tied high has one finger per driver finger.
    """
    if "driver_fanout" not in parameters:
        return fingers if tied else 1
    return math.ceil(fingers / cells.count(parameters, "driver_fanout"))


def plate_fingers(parameters):
    """Driver fingers of the threshold plate, in proportion to its squares."""
    driven, _ = threshold_units(parameters)
    return math.ceil(driven / 2)


def capacitors(parameters):
    """Two MIM squares per unit of weight onto phi, and the divider's half units onto t."""
    side = round(cells.number(parameters, "unit_capacitor") * 1000)
    phi, threshold_node, threshold_plate, plates = nets(parameters)
    driven, grounded = threshold_units(parameters)
    bottoms = [(phi, plates[pin]) for pin, weight in weights(parameters).items() for _ in range(2 * weight)]
    bottoms += [(phi, bias_plate(parameters))] * (2 * bias_units(parameters))
    bottoms += [(threshold_node, threshold_plate)] * driven + [(threshold_node, "VSS")] * grounded
    return [Capacitor(f"C{index}", top, bottom, side) for index, (top, bottom) in enumerate(bottoms)]
