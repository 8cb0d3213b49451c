import dataclasses
import datetime
from dataclasses import dataclass

import gdstk

from ovtl import capacitors, cells, crtl, rules
from ovtl.row import Band, Block, Gate, Row, Terminal, Wiring, contact_row, route_all
from ovtl.layers import LAYERS


class Drawing:
    def __init__(self, name, width, table):
        self.name = name
        self.width = width
        self.table = table
        self.cell = gdstk.Cell(name)
        self.pins = {}

    def box(self, layer, x0, y0, x1, y1):
        grid = self.table.kit["grid"]
        for value in (x0, y0, x1, y1):
            if value % grid:
                raise ValueError(f"{self.name}: {layer} edge {value} nm is off the {grid} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} box {x0} {y0} {x1} {y1}")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))

    def pin(self, net, x0, y0, x1, y1):
        self.box("Metal1", x0, y0, x1, y1)
        self.box("Metal1.pin", x0, y0, x1, y1)
        if net not in self.pins:
            self.pins[net] = ((x0 + x1) // 2, (y0 + y1) // 2)
            number, texttype = LAYERS["Metal1.text"]
            x, y = self.pins[net]
            self.cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=number, texttype=texttype))

    def contact(self, x, y):
        half = self.table.kit["contact_size"] // 2
        self.box("Cont", x - half, y - half, x + half, y + half)


def finger_pitch(kit):
    """Contact column to contact column across one gate, as the longer of the two gates needs."""
    return kit["contact_size"] + 2 * kit["contact_to_gate"] + max(kit["nmos_length"], kit["pmos_length"])


def snap(value, grid):
    return -(-value // grid) * grid


def draw_row(drawing, pmos_band=True):
    table = drawing.table
    kit, design = table.kit, table.design
    width = drawing.width
    height = design["row_height"]
    rail = design["rail_width"] // 2
    tie = design["tie_width"] // 2
    site = design["site_width"]

    # rails and tie strips
    for edge, net in ((0, "VSS"), (height, "VDD")):
        drawing.pin(net, 0, edge - rail, width, edge + rail)
        drawing.box("Activ", 0, edge - tie, width, edge + tie)
        for x in range(site // 2, width, site):
            drawing.contact(x, edge)

    # implants and wells
    psd = design["psd_overhang"]
    drawing.box("pSD", -psd, -design["tie_psd_height"] // 2, width + psd, design["tie_psd_height"] // 2)
    if pmos_band:
        drawing.box("pSD", -psd, design["psd_bottom"], width + psd, design["psd_top"])
    nwell = design["nwell_overhang"]
    drawing.box("NWell", -nwell, design["nwell_bottom"], width + nwell, height + tie + kit["nwell_over_hv_ntap"])
    oxide = design["thick_oxide_overhang"]
    reach = tie + kit["thick_oxide_over_activ"]
    drawing.box("ThickGateOx", -oxide, -reach, width + oxide, height + reach)
    drawing.box("prBoundary", 0, 0, width, height)


@dataclass
class Stage:
    columns: list
    gates: list
    strap_bottom: int
    strap_top: int

    @property
    def drains(self):
        return self.columns[1::2]


def device_widths(drawing, parameters):
    """nMOS and pMOS finger widths in nm, each checked against its band of the row."""
    design = drawing.table.design
    nmos_width = round(cells.number(parameters, "nmos_width") * 1000)
    pmos_width = round(cells.number(parameters, "pmos_width") * 1000)
    if nmos_width > design["nmos_top"] - design["nmos_bottom"]:
        raise ValueError(f"{drawing.name}: nMOS finger of {nmos_width} nm does not fit the row")
    if pmos_width > design["pmos_top"] - design["pmos_bottom"]:
        raise ValueError(f"{drawing.name}: pMOS finger of {pmos_width} nm does not fit the row")
    return nmos_width, pmos_width


def stage_width(table, fingers):
    kit, design = table.kit, table.design
    needed = 2 * design["activ_margin"] + 2 * kit["activ_over_contact"] + kit["contact_size"]
    return snap(needed + fingers * finger_pitch(kit), design["site_width"])


def tracks(drawing):
    site = drawing.table.design["site_width"]
    return list(range(site // 2, drawing.width, site))


def reaches_track(drawing, left, right):
    kit = drawing.table.kit
    via_reach = kit["via1_size"] // 2 + kit["metal1_endcap_over_via1"]
    return any(left + via_reach <= x <= right - via_reach for x in tracks(drawing))


def widen_to_track(drawing, left, right, near):
    """Widen a pin bar to take a Via1 on the vertical track nearest to near, unless it takes one already."""
    kit, design = drawing.table.kit, drawing.table.design
    if not reaches_track(drawing, left, right):
        via_reach = kit["via1_size"] // 2 + kit["metal1_endcap_over_via1"]
        nearest = min(tracks(drawing), key=lambda x: abs(x - near))
        left = min(left, nearest - via_reach)
        right = max(right, nearest + via_reach)
    if right > drawing.width - design["metal1_margin"] or left < design["metal1_margin"]:
        raise ValueError(f"{drawing.name}: output bar reaches the cell edge")
    return left, right


def pad_rows(table):
    """The two Metal1 rows of the gap: the gate pads below and the output bars above."""
    kit, design = table.kit, table.design
    pin_half = design["pin_height"] // 2
    contact_y = design["gate_contact_y"]
    bar_y = contact_y + 2 * pin_half + kit["metal1_space"]
    return (contact_y - pin_half, contact_y + pin_half), (bar_y - pin_half, bar_y + pin_half)


def draw_stage(drawing, left, right, fingers, nmos_width, pmos_width):
    """Fingers of a shared-gate hv nMOS and pMOS pair centred between left and right.

    Sources sit on the even columns and are strapped to the rails. The drains on the odd
    columns and the gate contact on the first gate are left for the caller to wire.
    """
    table = drawing.table
    kit, design = table.kit, table.design
    size = kit["contact_size"]
    half = size // 2
    nmos_length = kit["nmos_length"]
    pmos_length = kit["pmos_length"]
    pitch = finger_pitch(kit)
    activ_length = 2 * kit["activ_over_contact"] + size + fingers * pitch
    start = left + (right - left - activ_length) // 2
    start -= start % kit["grid"]
    if start - left < design["activ_margin"]:
        raise ValueError(f"{drawing.name}: {fingers} fingers do not fit {right - left} nm")
    first = start + kit["activ_over_contact"] + half
    columns = [first + index * pitch for index in range(fingers + 1)]
    gates = [column + pitch // 2 for column in columns[:-1]]

    # diffusions
    nmos = (design["nmos_top"] - nmos_width, design["nmos_top"])
    pmos = (design["pmos_bottom"], design["pmos_bottom"] + pmos_width)
    for bottom, top in (nmos, pmos):
        drawing.box("Activ", start, bottom, start + activ_length, top)

    # gates, wider on the nMOS side
    step = (nmos[1] + pmos[0]) // 2
    endcap = kit["poly_endcap"]
    for gate in gates:
        drawing.box("GatPoly", gate - nmos_length // 2, nmos[0] - endcap, gate + nmos_length // 2, step)
        drawing.box("GatPoly", gate - pmos_length // 2, step, gate + pmos_length // 2, pmos[1] + endcap)
    contact_y = design["gate_contact_y"]
    pad = half + kit["poly_over_contact"]
    if fingers > 1:
        drawing.box("GatPoly", gates[0] - nmos_length // 2, contact_y - pad, gates[-1] + nmos_length // 2, contact_y + pad)
    drawing.contact(gates[0], contact_y)

    # source and drain contacts
    endcap = kit["metal1_endcap_over_contact"]
    height = design["row_height"]
    rows = {device: contact_row(table, *device) for device in (nmos, pmos)}
    for index, column in enumerate(columns):
        for device, rail in ((nmos, 0), (pmos, height)):
            ys = rows[device]
            for y in ys:
                drawing.contact(column, y)
            if index % 2 == 0:
                bottom = min(rail, ys[0] - half - endcap)
                top = max(rail, ys[-1] + half + endcap)
                drawing.box("Metal1", column - half, bottom, column + half, top)
    return Stage(columns, gates, rows[nmos][0] - half - endcap, rows[pmos][-1] + half + endcap)


def draw_output(drawing, stage, net):
    """Drain straps joined by a bar in the gap that takes a Via1 on a vertical track."""
    half = drawing.table.kit["contact_size"] // 2
    for column in stage.drains:
        drawing.pin(net, column - half, stage.strap_bottom, column + half, stage.strap_top)
    _, (bar_bottom, bar_top) = pad_rows(drawing.table)
    drains = stage.drains
    bar_left, bar_right = widen_to_track(drawing, drains[0] - half, drains[-1] + half, drains[-1])
    drawing.pin(net, bar_left, bar_bottom, bar_right, bar_top)


def draw_input(drawing, stage, net, left):
    """Gate pad from left to the first gate, labelled as a pin unless net is None."""
    kit = drawing.table.kit
    half = kit["contact_size"] // 2
    right = stage.gates[0] + half + kit["metal1_endcap_over_contact"]
    if right + kit["metal1_space"] > stage.drains[0] - half:
        raise ValueError(f"{drawing.name}: input pad too close to the output")
    (bottom, top), _ = pad_rows(drawing.table)
    if net is None:
        drawing.box("Metal1", left, bottom, right, top)
        return
    if not reaches_track(drawing, left, right):
        raise ValueError(f"{drawing.name}: input pad reaches no vertical track")
    drawing.pin(net, left, bottom, right, top)


def draw_inverter(drawing, parameters):
    stage = draw_stage(drawing, 0, drawing.width, cells.count(parameters, "fingers"), *device_widths(drawing, parameters))
    draw_output(drawing, stage, "Y")
    draw_input(drawing, stage, "A", drawing.table.design["metal1_margin"])


def draw_buffer(drawing, parameters):
    """Two inverter stages, each on whole sites, the first stage's drain joined to the second's gate pad."""
    table = drawing.table
    half = table.kit["contact_size"] // 2
    widths = device_widths(drawing, parameters)
    first_fingers, second_fingers = cells.stages(parameters)
    middle = stage_width(table, first_fingers)
    first = draw_stage(drawing, 0, middle, first_fingers, *widths)
    second = draw_stage(drawing, middle, drawing.width, second_fingers, *widths)

    draw_input(drawing, first, parameters["inputs"][0], table.design["metal1_margin"])
    for column in first.drains:
        drawing.box("Metal1", column - half, first.strap_bottom, column + half, first.strap_top)
    draw_input(drawing, second, None, first.drains[0] - half)
    draw_output(drawing, second, parameters["outputs"][0])


def draw_tie(drawing, parameters):
    """A diode-connected device whose gate and drain hold the gate of the output device.

    In TIEHI the diode is the nMOS and its drain joins the gate pad directly. In TIELO it is
    the pMOS, whose drain comes down to the bar row and steps down to the gate pad beside the
    output's drain, since the nMOS output bar takes the gate pad's row there.
    """
    kit = drawing.table.kit
    half = kit["contact_size"] // 2
    stage = draw_stage(drawing, 0, drawing.width, 1, *device_widths(drawing, parameters))
    (drain,) = stage.drains
    gate = stage.gates[0]
    pad_left = gate - half - kit["metal1_endcap_over_contact"]
    pad_right = gate + half + kit["metal1_endcap_over_contact"]
    (low_bottom, low_top), (high_bottom, high_top) = pad_rows(drawing.table)
    output = parameters["outputs"][0]

    if parameters["function"] == "tie_high":
        # diode nMOS to the gate pad
        drawing.box("Metal1", drain - half, stage.strap_bottom, drain + half, low_top)
        drawing.box("Metal1", pad_left, low_bottom, drain + half, low_top)

        # output pMOS to the upper bar
        drawing.pin(output, drain - half, high_bottom, drain + half, stage.strap_top)
        bar_left, bar_right = widen_to_track(drawing, drain - half, drain + half, drain)
        drawing.pin(output, bar_left, high_bottom, bar_right, high_top)
        return

    # output nMOS to the lower bar
    drawing.pin(output, drain - half, stage.strap_bottom, drain + half, low_top)
    bar_left, bar_right = widen_to_track(drawing, drain - half, drain + half, drain)
    if bar_left < pad_right + kit["metal1_space"]:
        raise ValueError(f"{drawing.name}: output bar too close to the gate pad")
    drawing.pin(output, bar_left, low_bottom, bar_right, low_top)

    # diode pMOS down to the gate pad
    drawing.box("Metal1", pad_left, low_bottom, pad_right, high_top)
    drawing.box("Metal1", pad_left, high_bottom, drain + half, high_top)
    drawing.box("Metal1", drain - half, high_bottom, drain + half, stage.strap_top)


def draw_tap(drawing, parameters):
    """Wide ptap1 and ntap1 blocks joined to the tie strips and rails."""
    table = drawing.table
    kit, design = table.kit, table.design
    width = drawing.width
    height = design["row_height"]
    half = kit["contact_size"] // 2
    pitch = kit["contact_size"] + kit["contact_array_space"]
    enclosure = kit["activ_over_contact"]
    endcap = kit["metal1_endcap_over_contact"]

    # keep clear of a neighbour's nMOS and of another tap's pSD
    psd_inset = max(kit["psd_to_nactiv"] - design["activ_margin"], snap(kit["psd_space"] // 2, kit["grid"]))
    inset = psd_inset + kit["psd_over_pactiv"]
    count = (width - 2 * inset - 2 * enclosure - 2 * half) // pitch + 1
    first = (width - (count - 1) * pitch) // 2
    columns = [first + index * pitch for index in range(count)]

    # substrate tie
    ptap_top = design["nwell_bottom"] - kit["nwell_to_hv_ptap"]
    drawing.box("Activ", inset, 0, width - inset, ptap_top)
    psd = kit["psd_over_pactiv"]
    drawing.box("pSD", psd_inset, 0, width - psd_inset, ptap_top + psd)
    ys = list(range(pitch, ptap_top - enclosure - half + 1, pitch))
    for x in columns:
        for y in ys:
            drawing.contact(x, y)
    drawing.pin("VSS", columns[0] - half - endcap, 0, columns[-1] + half + endcap, ys[-1] + half + endcap)

    # well tie
    ntap_bottom = design["nwell_bottom"] + kit["nwell_over_hv_ntap"]
    drawing.box("Activ", inset, ntap_bottom, width - inset, height)
    ys = list(range(height - pitch, ntap_bottom + enclosure + half - 1, -pitch))
    for x in columns:
        for y in ys:
            drawing.contact(x, y)
    drawing.pin("VDD", columns[0] - half - endcap, ys[-1] - half - endcap, columns[-1] + half + endcap, height)


def chain(output, rail, fingers):
    """Diffusion nets of an inverter of several fingers that ends on its rail."""
    nets = [output if fingers % 2 else rail]
    for _ in range(fingers):
        nets.append(rail if nets[-1] == output else output)
    return nets


def driver_block(parameters, table, name, data, plate, fingers, gate_fingers):
    """The plate driver: inverter of its fingers onto the plate, then the NAND of E and the data pin."""
    enable = parameters["enable"]
    gated = f"{plate}_N"
    driver = crtl.width(parameters, "driver_nmos"), crtl.width(parameters, "driver_pmos")
    gate = crtl.width(parameters, "gate_nmos"), crtl.width(parameters, "gate_pmos")
    nmos_nets, pmos_nets = chain(plate, "VSS", fingers), chain(plate, "VDD", fingers)
    nmos_gates = [Gate(gated, driver[0])] * fingers
    pmos_gates = [Gate(gated, driver[1])] * fingers
    for finger in range(gate_fingers):
        # each NAND finger is a stack of its own, as ovtl.crtl.nand gives it
        inner = f"G{name}{finger}_X" if gate_fingers > 1 else f"G{name}_X"
        order = (data, enable) if finger % 2 == 0 else (enable, data)
        nmos_nets += [inner, gated] if finger % 2 == 0 else [inner, "VSS"]
        pmos_nets += [gated, "VDD"]
        nmos_gates += [Gate(net, gate[0]) for net in order]
        pmos_gates += [Gate(net, gate[1]) for net in order]
    pin = data if data in parameters["inputs"] else None
    return Block(f"driver {plate}", Band(nmos_nets, nmos_gates), Band(pmos_nets, pmos_gates), pin)


def sampler_blocks(parameters, pin, plate, gate_fingers):
    """The pin's input inverter sharing its output column with the pass gate, then the buffer onto the NAND, as
    ovtl.crtl.pin_sampler gives them."""
    fingers, widths = crtl.sampler_sizes(parameters, gate_fingers)
    inverted, held = f"{plate}_I", f"{plate}_S"

    def ending_on_output(rail):
        return [inverted if (fingers - index) % 2 == 0 else rail for index in range(fingers + 1)]

    passing = [held if finger % 2 == 0 else inverted for finger in range(fingers)]
    front = Block(f"sampler {pin}",
                  Band(ending_on_output("VSS") + passing,
                       [Gate(pin, widths["input_nmos"])] * fingers + [Gate("SAMPLE", widths["pass_nmos"])] * fingers),
                  Band(ending_on_output("VDD") + passing,
                       [Gate(pin, widths["input_pmos"])] * fingers + [Gate("SAMPLEB", widths["pass_pmos"])] * fingers),
                  pin)
    return [front, fingered_inverter(f"buffer {pin}", f"{plate}_D", held, widths["buffer_nmos"],
                                     widths["buffer_pmos"], fingers)]


def empty_band(gates):
    return Band([None] * (gates + 1), [None] * gates)


def fingered_inverter(name, output, gate, nmos, pmos, fingers, pin=None):
    """An inverter of the given fingers, widths per finger, that ends on its rails."""
    return Block(name, Band(chain(output, "VSS", fingers), [Gate(gate, nmos)] * fingers),
                 Band(chain(output, "VDD", fingers), [Gate(gate, pmos)] * fingers), pin)


def nor_block(output, early, late, nmos, pmos, fingers):
    """The NOR of ovtl.crtl.nor, its fingers mirrored in pairs about the output, the series pMOS of the late input
    next to it."""
    repeats = fingers // 2
    gates = [early, late, late, early] * repeats
    return Block(f"nor {output}",
                 Band([output, "VSS"] * 2 * repeats + [output], [Gate(net, nmos // fingers) for net in gates]),
                 Band(["VDD", f"{output}_X", output, f"{output}_X"] * repeats + ["VDD"],
                      [Gate(net, pmos // fingers) for net in gates]))


def inverter_pairs(stages):
    """Inverters given as (input, output, nMOS, pMOS) in pairs that share their rail column."""
    blocks = []
    for index in range(0, len(stages), 2):
        pair = stages[index:index + 2]
        nmos_nets, pmos_nets, nmos_gates, pmos_gates = [pair[0][1], "VSS"], [pair[0][1], "VDD"], [], []
        nmos_gates.append(Gate(pair[0][0], pair[0][2]))
        pmos_gates.append(Gate(pair[0][0], pair[0][3]))
        if len(pair) == 2:
            nmos_nets.append(pair[1][1])
            pmos_nets.append(pair[1][1])
            nmos_gates.append(Gate(pair[1][0], pair[1][2]))
            pmos_gates.append(Gate(pair[1][0], pair[1][3]))
        blocks.append(Block(f"inverters {pair[0][1]}", Band(nmos_nets, nmos_gates), Band(pmos_nets, pmos_gates)))
    return blocks


def even_fingers(parameters, device, room):
    """An even finger count from the cell's DEVICE_fingers and the finger width that it gives in nm."""
    fingers = cells.count(parameters, f"{device}_fingers")
    if fingers % 2:
        raise ValueError(f"{parameters['name']}: the {device} needs an even number of fingers, not {fingers}")
    finger = crtl.width(parameters, device) // fingers
    if finger > room:
        raise ValueError(f"{parameters['name']}: a {device} finger of {finger} nm does not fit the row")
    return fingers, finger


def cross_block(parameters):
    """The cross-coupled pair, each side mirrored about the equaliser, in cross_fingers fingers a side.

    Each side runs from its outer edge to the middle, the nMOS from its X node and the pMOS so that
    the sense node meets the equaliser."""
    fingers = cells.count(parameters, "cross_fingers") if "cross_fingers" in parameters else 1
    nmos, pmos = (crtl.width(parameters, key) // fingers for key in ("cross_nmos", "cross_pmos"))

    def side(first, second, length):
        return [first if index % 2 == 0 else second for index in range(length)]

    nmos_nets, pmos_nets = [], []
    for x_node, node in (("X1", "S1"), ("X2", "S2")):
        nmos_nets.append(side(x_node, node, fingers + 1))
        pmos_nets.append(side(node, "VDD", fingers + 1)[::-1])
    nmos_gates = [Gate("S2", nmos)] * fingers + [None] + [Gate("S1", nmos)] * fingers
    pmos_gates = [Gate("S2", pmos)] * fingers + [Gate("SE", crtl.width(parameters, "equaliser"))] + [Gate("S1", pmos)] * fingers
    return Block("cross", Band(nmos_nets[0] + nmos_nets[1][::-1], nmos_gates),
                 Band(pmos_nets[0] + pmos_nets[1][::-1], pmos_gates))


def crtl_blocks(parameters, table):
    design = table.design
    nmos_room = design["nmos_top"] - design["nmos_bottom"]
    phi, threshold_node, threshold_plate, plates = crtl.nets(parameters)
    width = lambda key: crtl.width(parameters, key)
    blocks = []

    # bias and input plate drivers under the phi array
    bias = crtl.bias_units(parameters)
    if bias:
        blocks.append(driver_block(parameters, table, "U", "VDD", crtl.bias_plate(parameters), bias,
                                   crtl.gate_fingers(parameters, bias, True)))
    for pin, weight in crtl.weights(parameters).items():
        fingers = crtl.gate_fingers(parameters, weight, False)
        blocks += sampler_blocks(parameters, pin, plates[pin], fingers)
        blocks.append(driver_block(parameters, table, pin, f"{plates[pin]}_D", plates[pin], weight, fingers))

    # enable chain, with E on the first stage and the sense enable's NOR last
    enable = parameters["enable"]
    blocks.append(fingered_inverter("inverter EB", "EB", enable, width("enable_nmos"), width("enable_pmos"),
                                    crtl.enable_fingers(parameters), enable))
    stages, previous = [], "EB"
    for stage in range(1, crtl.sense_stages(parameters) - 1):
        stages.append((previous, f"ED{stage}", width("delay_nmos"), width("delay_pmos")))
        previous = f"ED{stage}"
    blocks += inverter_pairs(stages)
    fingers = cells.count(parameters, "sample_fingers")
    blocks.append(fingered_inverter("inverter SAMPLE", "SAMPLE", enable, width("sample_nmos"), width("sample_pmos"),
                                    fingers))
    blocks.append(fingered_inverter("inverter SAMPLEB", "SAMPLEB", "SAMPLE", width("sample_nmos"),
                                    width("sample_pmos"), fingers))
    nmos, pmos, fingers = width("sense_nmos"), width("sense_pmos"), crtl.sense_fingers(parameters)
    if previous == "EB":
        nmos, pmos = crtl.sense_inverter(nmos, pmos, fingers)
        blocks.append(fingered_inverter("inverter SE", "SE", previous, nmos, pmos, fingers))
    else:
        blocks.append(nor_block("SE", "EB", previous, nmos, pmos, fingers))

    # resets of phi and t beside the input pair
    fingers = crtl.reset_fingers(parameters)
    reset = Gate("EB", width("reset") // fingers)
    side = chain(phi, "VSS", fingers)
    blocks.append(Block("resets", Band(side + chain(threshold_node, "VSS", fingers)[::-1][1:], [reset] * 2 * fingers),
                        empty_band(2 * fingers)))

    # the pair repeats the common centroid TH PHI PHI TH, and the tail takes an even number of fingers
    pair_fingers, finger = even_fingers(parameters, "pair", nmos_room)
    centroid = [Gate(threshold_node, finger), Gate(phi, finger), Gate(phi, finger), Gate(threshold_node, finger)]
    repeats = pair_fingers // 2
    blocks.append(Block("pair", Band(["X2", "TAIL", "X1", "TAIL"] * repeats + ["X2"], centroid * repeats),
                        empty_band(4 * repeats)))

    # the inner nodes' precharge shares the pair's last X2 column
    inner = Gate("SE", width("inner_precharge"))
    blocks.append(Block("inner precharge", empty_band(2), Band(["X2", "VDD", "X1"], [inner, inner])))

    tail_fingers, finger = even_fingers(parameters, "tail", nmos_room)
    nmos_nets = ["VSS", "TAIL"] * (tail_fingers // 2) + ["VSS"]
    blocks.append(Block("tail", Band(nmos_nets, [Gate("SE", finger)] * tail_fingers), empty_band(tail_fingers)))

    # the sense nodes' precharge shares its S1 column with the cross-coupled pair
    precharge = Gate("SE", width("precharge"))
    blocks.append(Block("precharge", empty_band(2), Band(["S2", "VDD", "S1"], [precharge, precharge])))
    blocks.append(cross_block(parameters))

    # output latch
    q, qb = parameters["outputs"]
    small = width("sense_inverter_nmos"), width("sense_inverter_pmos")
    blocks += inverter_pairs([("S1", "S1B", *small), ("S2", "S2B", *small)])
    out = width("output_nmos"), width("output_pmos")
    keep = width("keeper_nmos"), width("keeper_pmos")
    blocks.append(Block("output Q", Band([q, "VSS", q], [Gate("S2B", out[0]), Gate(qb, keep[0])]),
                        Band([q, "VDD", q], [Gate("S1", out[1]), Gate(qb, keep[1])]), q))
    blocks.append(Block("output QB", Band([qb, "VSS", qb], [Gate(q, keep[0]), Gate("S1B", out[0])]),
                        Band([qb, "VDD", qb], [Gate(q, keep[1]), Gate("S2", out[1])]), qb))

    # threshold plate driver under the t array
    fingers = crtl.plate_fingers(parameters)
    blocks.append(driver_block(parameters, table, "T", "VDD", threshold_plate, fingers,
                               crtl.gate_fingers(parameters, fingers, True)))
    return blocks


def crtl_arrays(parameters):
    phi, threshold_node, threshold_plate, plates = crtl.nets(parameters)
    driven, grounded = crtl.threshold_units(parameters)
    weights = crtl.weights(parameters)
    islands = [capacitors.Island(plates[pin], 2 * weight) for pin, weight in weights.items()]
    bias = crtl.bias_units(parameters)
    if bias:
        islands.insert(0, capacitors.Island(crtl.bias_plate(parameters), 2 * bias))
    return (
        capacitors.Array(phi, tuple(islands)),
        capacitors.Array(threshold_node, (capacitors.Island(threshold_plate, driven), capacitors.Island("VSS", grounded))),
    )


def crtl_width(parameters, table):
    probe = Drawing(parameters["name"], 0, table)
    row = Row(probe, crtl_blocks(parameters, table))
    site = table.design["site_width"]
    side = crtl.square_side(parameters, table)
    return max(snap(row.right, site), capacitors.sites(crtl_arrays(parameters), table, side) * site)


def track(parameters, table, net, place):
    """A [layer, number] of the cell's file as layer and height in nm."""
    if not (isinstance(place, list) and len(place) == 2 and place[0] in ("Metal3", "Metal4")
            and isinstance(place[1], int) and not isinstance(place[1], bool) and place[1] >= 0):
        raise ValueError(f"{parameters['name']}: track of {net} = {place!r} is not [Metal3 or Metal4, number]")
    design = table.design
    return place[0], design["first_track_y"] + place[1] * design["track_pitch"]


def planned_tracks(parameters, table):
    """The cell's [tracks] table, net to layer and track number from the lowest, as layer and height in nm."""
    plan = parameters.get("tracks", {})
    if not isinstance(plan, dict):
        raise ValueError(f"{parameters['name']}: 'tracks' is not a table of nets")
    return {net: track(parameters, table, net, place) for net, place in plan.items()}


@dataclass(frozen=True)
class Shield:
    """A supply run on a track beside the nets that it guards, as long as they run."""
    net: str
    track: tuple
    beside: tuple


def shields(parameters, table):
    """The cell's [[shields]], each a supply, a track and the nets that it lies beside."""
    entries = parameters.get("shields", [])
    if not isinstance(entries, list):
        raise ValueError(f"{parameters['name']}: 'shields' is not a list of tables")
    found = []
    for entry in entries:
        if not isinstance(entry, dict) or set(entry) != {"net", "track", "beside"}:
            raise ValueError(f"{parameters['name']}: a shield needs net, track and beside, not {entry!r}")
        if entry["net"] not in ("VDD", "VSS"):
            raise ValueError(f"{parameters['name']}: a shield on {entry['net']!r} is on no supply")
        beside = entry["beside"]
        if not isinstance(beside, list) or not beside or not all(isinstance(net, str) for net in beside):
            raise ValueError(f"{parameters['name']}: shield beside {beside!r} names no nets")
        found.append(Shield(entry["net"], track(parameters, table, entry["net"], entry["track"]), tuple(beside)))
    return found


def shield_terminals(row, wiring, shields, terminals, planned, spans):
    """The terminal of each shield, on the rail strap of its supply nearest the middle of the nets it guards, each
    strap used once by a shield or a tied island. Each shield is named apart from its supply, so that it keeps its
    own track, is added to planned, and spans the runs of the nets it guards, as spans gives them or else as their
    terminals do."""
    added, taken = [], {terminal.x for terminal in terminals if terminal.net in ("VDD", "VSS")}
    for number, shield in enumerate(shields):
        guarded = []
        for net in shield.beside:
            xs = [terminal.x for terminal in terminals if terminal.net == net]
            if not xs:
                raise ValueError(f"{row.drawing.name}: shield beside {net}, which has no terminals")
            guarded.append(spans.get(net, wiring.segment(xs)))
        name = f"{shield.net} shield {number}"
        planned[name] = shield.track
        spans[name] = min(left for left, _ in guarded), max(right for _, right in guarded)
        terminal = row.rail_terminal(shield.net, sum(spans[name]) // 2, taken)
        taken.add(terminal.x)
        added.append(dataclasses.replace(terminal, net=name))
    return added


def draw_crtl(drawing, parameters):
    """The device row centred under the capacitor arrays, wired over the cell on Metal2 to Metal4."""
    table = drawing.table
    phi, threshold_node, threshold_plate, plates = crtl.nets(parameters)
    blocks = crtl_blocks(parameters, table)
    probe = Row(Drawing(drawing.name, 0, table), crtl_blocks(parameters, table))
    site = table.design["site_width"]
    left = probe.edge + (drawing.width - probe.right) // 2 // site * site
    row = Row(drawing, blocks, left=left)
    row.draw_devices()
    row.draw_gates()
    terminals = row.draw_metal1()

    array = capacitors.draw_array(drawing, crtl_arrays(parameters), table, side=crtl.square_side(parameters, table))
    for net, x, y in array.pads:
        terminals.append(Terminal(net, x, y, "Metal4"))
        if net in ("VDD", "VSS"):
            terminals.append(row.rail_terminal(net, x))

    # The floating nodes run beside no switching net, and no pair of the sense amplifier runs beside a net that
    # moves as E rises, whose kick on one side would act as an offset. S1 and S2 never run side by side.
    enables = ["EB", "SE", "SE_X", "SAMPLE", "SAMPLEB",
               *(f"ED{stage}" for stage in range(1, crtl.sense_stages(parameters) - 1))]
    driven = [threshold_plate, *plates.values()]
    if crtl.bias_units(parameters):
        driven.append(crtl.bias_plate(parameters))
    moving = [parameters["enable"], *enables, *driven]
    pairs = (("S1", "S2"), ("X1", "X2"), (phi, threshold_node))
    apart = [("S1", "S2")] + [(node, net) for pair in pairs for node in pair for net in moving]

    # the enable chain's kick on a plate as E rises would delay the plate's settling, which the sense enable awaits
    apart += [(plate, net) for plate in driven for net in enables]
    width, length = table.design["landing_width"] // 2, table.design["landing_length"] // 2
    landings = [(net, x, y - length, y + length, width) for net, x, y in array.pads]

    # both nets of a pair run over the same span, so that each carries the same wiring
    planned, spans, probe = planned_tracks(parameters, table), {}, Wiring(table)
    for pair in pairs:
        span = probe.segment([terminal.x for terminal in terminals if terminal.net in pair])
        spans.update(dict.fromkeys(pair, span))
    terminals += shield_terminals(row, probe, shields(parameters, table), terminals, planned, spans)
    wiring = route_all(table, terminals, quiet=[phi, threshold_node], apart=apart, landings=landings,
                       planned=planned, spans=spans)
    wiring.draw(drawing)
    return wiring


GENERATORS = {
    "inverter": draw_inverter,
    "buffer": draw_buffer,
    "tie_high": draw_tie,
    "tie_low": draw_tie,
    "tap": draw_tap,
    "fill": None,
    "crtl": draw_crtl,
}


def cell_width(parameters, table):
    function = parameters["function"]
    if function not in GENERATORS:
        raise ValueError(f"{parameters['name']}: no generator for function '{function}'")
    if function == "inverter":
        return stage_width(table, cells.count(parameters, "fingers"))
    if function == "buffer":
        return sum(stage_width(table, fingers) for fingers in cells.stages(parameters))
    if function in ("tie_high", "tie_low"):
        return stage_width(table, 1)
    if function == "crtl":
        return crtl_width(parameters, table)
    return cells.count(parameters, "sites") * table.design["site_width"]


def build(name, table=None, parameters=None):
    table = table or rules.load()
    parameters = parameters or cells.load(name)
    drawing = Drawing(name, cell_width(parameters, table), table)

    # the tap's ntap1 block takes the pMOS band
    draw_row(drawing, pmos_band=parameters["function"] != "tap")
    generator = GENERATORS[parameters["function"]]
    if generator:
        generator(drawing, parameters)
    return drawing


def write(name, folder, table=None):
    drawing = build(name, table)
    library = gdstk.Library("ovtl", unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    path = folder / f"{name}.gds"
    library.write_gds(path, timestamp=datetime.datetime(2000, 1, 1))
    return path


def main():
    table = rules.load()
    cells.command("write the GDS of OVTL cells", "build/gds", lambda name, folder: write(name, folder, table))


if __name__ == "__main__":
    main()
