from ovtl import cells, crtl, rules


def size(nanometres):
    return f"{nanometres / 1000:g}u"


def transistor_line(name, drain, gate, source, bulk, model, width, length, fingers):
    """A CDL transistor line, widths and lengths in nm."""
    return f"{name} {drain} {gate} {source} {bulk} {model} m=1 w={size(width)} l={size(length)} ng={fingers}"


def pair(number, drain, gate, fingers, nmos, pmos, table):
    """One inverter stage: an nMOS to VSS and a pMOS to VDD, widths per finger in nm."""
    return [
        (f"MN{number}", drain, gate, "VSS", "VSS", "sg13_hv_nmos", nmos * fingers, table.kit["nmos_length"], fingers),
        (f"MP{number}", drain, gate, "VDD", "VDD", "sg13_hv_pmos", pmos * fingers, table.kit["pmos_length"], fingers),
    ]


def devices(parameters, table):
    """Transistor lines of a cell, as (name, drain, gate, source, bulk, model, width, length, fingers)."""
    function = parameters["function"]
    if function in ("tap", "fill"):
        return []
    if function == "crtl":
        lengths = {crtl.NMOS: table.kit["nmos_length"], crtl.PMOS: table.kit["pmos_length"]}
        return [(device.name, device.drain, device.gate, device.source, device.bulk, device.model, device.width,
                 lengths[device.model], device.fingers) for device in crtl.transistors(parameters)]
    if function not in ("inverter", "buffer", "tie_high", "tie_low"):
        raise ValueError(f"{parameters['name']}: no circuit for function '{function}'")
    nmos = round(cells.number(parameters, "nmos_width") * 1000)
    pmos = round(cells.number(parameters, "pmos_width") * 1000)

    if function == "inverter":
        return pair(0, "Y", "A", cells.count(parameters, "fingers"), nmos, pmos, table)
    if function == "buffer":
        first, second = cells.stages(parameters)
        return [
            *pair(0, "AN", parameters["inputs"][0], first, nmos, pmos, table),
            *pair(1, parameters["outputs"][0], "AN", second, nmos, pmos, table),
        ]

    # the diode-connected device holds the output device's gate on G
    output = parameters["outputs"][0]
    nmos_drain, pmos_drain = ("G", output) if function == "tie_high" else (output, "G")
    return [
        ("MN0", nmos_drain, "G", "VSS", "VSS", "sg13_hv_nmos", nmos, table.kit["nmos_length"], 1),
        ("MP0", pmos_drain, "G", "VDD", "VDD", "sg13_hv_pmos", pmos, table.kit["pmos_length"], 1),
    ]


def ports(parameters):
    return [*parameters["inputs"], *parameters["outputs"], "VDD", "VSS"]


def cdl(name, table=None):
    table = table or rules.load()
    parameters = cells.load(name)
    directions = {**{pin: "I" for pin in parameters["inputs"]}, **{pin: "O" for pin in parameters["outputs"]}}
    pininfo = " ".join(f"{pin}:{directions.get(pin, 'B')}" for pin in ports(parameters))
    lines = [
        f"* written by python -m ovtl.circuit from cells/{name}.toml",
        f".SUBCKT {name} {' '.join(ports(parameters))}",
        f"*.PININFO {pininfo}",
    ]
    lines += [transistor_line(*device) for device in devices(parameters, table)]
    if parameters["function"] == "crtl":
        for capacitor in crtl.capacitors(parameters):
            side = size(capacitor.side)
            lines.append(f"X{capacitor.name} {capacitor.top} {capacitor.bottom} cap_cmim w={side} l={side} m=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def write(name, folder, table):
    path = folder / f"{name}.cdl"
    path.write_text(cdl(name, table))
    return path


def main():
    table = rules.load()
    cells.command("write the CDL schematics of OVTL cells", "build/cdl", lambda name, folder: write(name, folder, table))


if __name__ == "__main__":
    main()
