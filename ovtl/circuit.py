from ovtl import cells, rules


def size(nanometres):
    return f"{nanometres / 1000:g}u"


def devices(parameters, table):
    """Transistor lines of a cell, as (name, drain, gate, source, bulk, model, width, length, fingers)."""
    function = parameters["function"]
    if function == "inverter":
        fingers = parameters["fingers"]
        nmos = round(parameters["nmos_width"] * 1000) * fingers
        pmos = round(parameters["pmos_width"] * 1000) * fingers
        return [
            ("MN0", "Y", "A", "VSS", "VSS", "sg13_hv_nmos", nmos, table.kit["nmos_length"], fingers),
            ("MP0", "Y", "A", "VDD", "VDD", "sg13_hv_pmos", pmos, table.kit["pmos_length"], fingers),
        ]
    if function == "tap":
        return []
    raise ValueError(f"{parameters['name']}: no circuit for function '{function}'")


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
    for device, drain, gate, source, bulk, model, width, length, fingers in devices(parameters, table):
        lines.append(f"{device} {drain} {gate} {source} {bulk} {model} m=1 w={size(width)} l={size(length)} ng={fingers}")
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
