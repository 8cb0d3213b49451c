import datetime

import gdstk

from ovtl import cells, rules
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


def contact_row(table, bottom, top):
    """Centres of the contacts that fit in a diffusion from bottom to top."""
    kit = table.kit
    size = kit["contact_size"]
    pitch = size + kit["contact_space"]
    room = top - bottom - 2 * kit["activ_over_contact"] - size
    if room < 0:
        raise ValueError(f"diffusion of {top - bottom} nm holds no contact")
    count = room // pitch + 1
    first = bottom + (top - bottom - (count - 1) * pitch) // 2
    first -= first % kit["grid"]
    return [first + index * pitch for index in range(count)]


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


def draw_inverter(drawing, parameters):
    """Fingers of a shared-gate hv nMOS and pMOS pair: sources on even columns, drains on odd ones."""
    table = drawing.table
    kit, design = table.kit, table.design
    fingers = parameters["fingers"]
    nmos_width = round(parameters["nmos_width"] * 1000)
    pmos_width = round(parameters["pmos_width"] * 1000)
    if nmos_width > design["nmos_top"] - design["nmos_bottom"]:
        raise ValueError(f"{drawing.name}: nMOS finger of {nmos_width} nm does not fit the row")
    if pmos_width > design["pmos_top"] - design["pmos_bottom"]:
        raise ValueError(f"{drawing.name}: pMOS finger of {pmos_width} nm does not fit the row")

    size = kit["contact_size"]
    half = size // 2
    nmos_length = kit["nmos_length"]
    pmos_length = kit["pmos_length"]
    pitch = finger_pitch(kit)
    activ_length = 2 * kit["activ_over_contact"] + size + fingers * pitch
    left = (drawing.width - activ_length) // 2
    left -= left % kit["grid"]
    if left < design["activ_margin"]:
        raise ValueError(f"{drawing.name}: {fingers} fingers do not fit {drawing.width} nm")
    first = left + kit["activ_over_contact"] + half
    columns = [first + index * pitch for index in range(fingers + 1)]
    gates = [column + pitch // 2 for column in columns[:-1]]

    # diffusions
    nmos = (design["nmos_top"] - nmos_width, design["nmos_top"])
    pmos = (design["pmos_bottom"], design["pmos_bottom"] + pmos_width)
    for bottom, top in (nmos, pmos):
        drawing.box("Activ", left, bottom, left + activ_length, top)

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

    # output straps joined by a bar in the gap
    pin_half = design["pin_height"] // 2
    bar_y = contact_y + 2 * pin_half + kit["metal1_space"]
    drains = columns[1::2]
    for column in drains:
        bottom = rows[nmos][0] - half - endcap
        top = rows[pmos][-1] + half + endcap
        drawing.pin("Y", column - half, bottom, column + half, top)
    bar_left, bar_right = drains[0] - half, drains[-1] + half
    via_reach = kit["via1_size"] // 2 + kit["metal1_endcap_over_via1"]
    site = design["site_width"]
    tracks = [x for x in range(site // 2, drawing.width, site)]
    if not any(bar_left + via_reach <= x <= bar_right - via_reach for x in tracks):
        nearest = min(tracks, key=lambda x: abs(x - drains[-1]))
        bar_left = min(bar_left, nearest - via_reach)
        bar_right = max(bar_right, nearest + via_reach)
    if bar_right > drawing.width - design["metal1_margin"] or bar_left < design["metal1_margin"]:
        raise ValueError(f"{drawing.name}: output bar reaches the cell edge")
    drawing.pin("Y", bar_left, bar_y - pin_half, bar_right, bar_y + pin_half)

    # input pad from the first gate towards the left edge
    drawing.contact(gates[0], contact_y)
    pad_left = design["metal1_margin"]
    pad_right = gates[0] + half + endcap
    if pad_right + kit["metal1_space"] > drains[0] - half:
        raise ValueError(f"{drawing.name}: input pad too close to the output")
    if not any(pad_left + via_reach <= x <= pad_right - via_reach for x in tracks):
        raise ValueError(f"{drawing.name}: input pad reaches no vertical track")
    drawing.pin("A", pad_left, contact_y - pin_half, pad_right, contact_y + pin_half)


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


def cell_width(parameters, table):
    kit, design = table.kit, table.design
    site = design["site_width"]
    if parameters["function"] == "inverter":
        needed = 2 * design["activ_margin"] + 2 * kit["activ_over_contact"] + kit["contact_size"]
        return snap(needed + parameters["fingers"] * finger_pitch(kit), site)
    if parameters["function"] == "tap":
        return parameters["sites"] * site
    raise ValueError(f"{parameters['name']}: no generator for function '{parameters['function']}'")


def build(name, table=None, parameters=None):
    table = table or rules.load()
    parameters = parameters or cells.load(name)
    drawing = Drawing(name, cell_width(parameters, table), table)
    if parameters["function"] == "inverter":
        draw_row(drawing)
        draw_inverter(drawing, parameters)
    else:
        draw_row(drawing, pmos_band=False)
        draw_tap(drawing, parameters)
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
