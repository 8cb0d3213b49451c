import argparse
from pathlib import Path

import klayout.db as db

from ovtl import cells, rules
from ovtl.layers import LAYERS

CLASSES = {
    "tap": "CORE WELLTAP",
    "fill": "CORE SPACER",
    "tie_high": "CORE TIEHIGH",
    "tie_low": "CORE TIELOW",
}
SITE = "ovtl_hv_site"
UPPER = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def rectangles(region):
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            if db.Polygon(box) != part:
                raise ValueError(f"shape {part} is not rectangular")
            boxes.append(box)
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


class Abstract:
    def __init__(self, gds, name):
        layout = db.Layout()
        layout.read(str(gds))
        if not layout.has_cell(name):
            raise ValueError(f"{gds}: no cell {name}")
        self.cell = layout.cell(name)
        self.layout = layout
        if layout.dbu != 0.001:
            raise ValueError(f"{gds}: database unit {layout.dbu} um, expected 0.001")
        boundary = self.region("prBoundary")
        if boundary.count() != 1 or not boundary.is_box():
            raise ValueError(f"{gds}: {name} needs one prBoundary box")
        self.size = boundary.bbox()
        self.nets = self.metal_nets()

    def region(self, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def metal_nets(self):
        """Merged Metal1 pieces, each named by the label on it or left as None."""
        index = self.layout.find_layer(*LAYERS["Metal1.text"])
        labels = []
        if index is not None:
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    labels.append((shape.text_string, shape.text.trans.disp))
        nets = []
        for polygon in self.region("Metal1").merged().each():
            names = {text for text, point in labels if polygon.inside(point)}
            if len(names) > 1:
                raise ValueError(f"{self.cell.name}: labels {sorted(names)} on one Metal1 piece")
            nets.append((names.pop() if names else None, polygon))
        missing = {text for text, _ in labels} - {net for net, _ in nets}
        if missing:
            raise ValueError(f"{self.cell.name}: labels {sorted(missing)} on no Metal1")
        return nets

    def net_region(self, net):
        return db.Region([polygon for name, polygon in self.nets if name == net])

    def wired(self, net):
        """The Metal1 of a pin and all Metal1 that vias and Metal2 to Metal4 join to it."""
        stack = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]
        shapes = {layer: self.region(layer).merged() for layer in stack}
        found = {layer: db.Region() for layer in stack}
        found["Metal1"] = self.net_region(net)
        count = -1
        while count != sum(region.count() for region in found.values()):
            count = sum(region.count() for region in found.values())
            for lower, upper in zip(stack, stack[1:]):
                found[upper] = shapes[upper].interacting(found[lower]) + found[upper]
                found[lower] = shapes[lower].interacting(found[upper]) + found[lower]
            found = {layer: region.merged() for layer, region in found.items()}
        return found["Metal1"]

    def stub(self, net):
        """The Metal2 that a Via1 joins to the labelled Metal1 of a pin."""
        vias = self.region("Via1").interacting(self.net_region(net))
        return self.region("Metal2").merged().interacting(vias)

    def gate_area(self, net):
        """Gate area under the poly that a contact below this net's wired Metal1 reaches."""
        contacts = self.region("Cont") & self.wired(net)
        poly = self.region("GatPoly").merged().interacting(contacts)
        return (poly & self.region("Activ")).area()

    def diffusion_area(self, net):
        contacts = self.region("Cont") & self.wired(net)
        diffusion = (self.region("Activ") - self.region("GatPoly")).merged()
        return diffusion.interacting(contacts).area()


def clearance(table):
    """Half the width of a strip that holds a Metal2 wire clear of the wires beside it.

    Metal2 to Metal4 share the kit's width and spacing, so the strip serves all three layers.
    """
    kit = table.kit
    return kit["metal2_width"] // 2 + kit["metal2_space"]


def columns(bound, table):
    """x of the vertical tracks inside bound, on the centres of the sites."""
    pitch = table.design["site_width"]
    first = pitch // 2 + -(-(bound.left - pitch // 2) // pitch) * pitch
    return range(first, bound.right + 1, pitch)


def pin_channels(abstract, pin, shapes, table):
    """Metal2 strips from a signal pin's Via1 landing to the top or bottom of the cell that no other Metal2 crosses."""
    half = clearance(table)
    stub = abstract.stub(pin)
    landing = (stub if not stub.is_empty() else abstract.net_region(pin)).bbox()
    centre = (landing.left + landing.right) // 2
    x = min(columns(abstract.size, table), key=lambda track: abs(track - centre))
    others = shapes - stub
    found = db.Region()
    for low, high in ((landing.bottom, abstract.size.top), (abstract.size.bottom, landing.top)):
        channel = db.Region(db.Box(x - half, low, x + half, high))
        if (others & channel).is_empty():
            found += channel
    if found.is_empty():
        raise ValueError(f"{abstract.cell.name}: pin {pin} has no free Metal2 column to an edge of the cell")
    return found


# how each layer of a CRTL cell is obstructed, chosen with benches/probe_route.py (doc/crtl.rst, Obstructions)
DRAWING = {"Metal1": "pins", "Metal2": "closed", "Metal3": "closed", "Metal4": "block", "Metal5": "block",
           "TopMetal1": "block"}


def blocks(abstract, signals, table):
    """Obstructions of a CRTL cell, drawn per layer as DRAWING says.

    A pins layer is blocked over its shapes but for each signal pin and its spacing. A drawn layer keeps its
    shapes, a closed layer fills every gap between them that cannot take a wire, and a block layer is the
    box of its shapes. The column from each signal pin to a cell edge stays open on Metal2.
    """
    design, kit = table.design, table.kit
    unlabelled = db.Region([polygon for net, polygon in abstract.nets if net is None]).merged()
    layers = [("Metal1", unlabelled, design["pin_height"])]
    layers += [(layer, abstract.region(layer).merged(), design["landing_width"]) for layer in UPPER]
    half = clearance(table)
    drawn = []
    for layer, shapes, widest in layers:
        if shapes.is_empty():
            continue
        if DRAWING.get(layer) not in ("pins", "drawn", "closed", "block"):
            raise ValueError(f"{layer}: no obstruction drawing {DRAWING.get(layer)!r}")
        if DRAWING[layer] == "drawn":
            block = shapes.dup()
        elif DRAWING[layer] == "closed":
            # one nm short of the clearance, so that a gap of exactly a wire and its spacings stays open
            block = shapes.sized(half - 1).sized(-(half - 1))
        else:
            block = db.Region(shapes.bbox())
        if layer in ("Metal5", "TopMetal1"):
            drawn.append((layer, block, None))
            continue

        # a block carries the width of the widest wire under it, so the router spaces its wires as these need
        if not shapes.sized(-(widest // 2 + 1)).is_empty():
            raise ValueError(f"{abstract.cell.name}: {layer} is wider than {um(widest)} um under its block")
        if DRAWING[layer] == "pins":
            for pin in signals:
                block -= abstract.net_region(pin).sized(kit["metal1_space"])
        if layer == "Metal2":
            for pin in signals:
                block -= pin_channels(abstract, pin, shapes, table)
        drawn.append((layer, block, widest))
    return drawn


def macro(name, gds, table, exact=False):
    parameters = cells.load(name)
    abstract = Abstract(gds, name)
    size = abstract.size
    if size.left != 0 or size.bottom != 0:
        raise ValueError(f"{name}: prBoundary does not start at the origin")
    if size.height() != table.design["row_height"] or size.width() % table.design["site_width"]:
        raise ValueError(f"{name}: {size.width()} by {size.height()} nm is not a whole number of sites")

    lines = [
        f"MACRO {name}",
        f"  CLASS {CLASSES.get(parameters['function'], 'CORE')} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(size.width())} BY {um(size.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]
    pins = [*parameters["inputs"], *parameters["outputs"], "VDD", "VSS"]
    named = {net for net, _ in abstract.nets}
    for pin in pins:
        if pin not in named:
            raise ValueError(f"{name}: pin {pin} has no labelled Metal1")

    # the Metal2 over a pin pad takes its Via1, so it joins the pin and the router lands on it
    signals = [*parameters["inputs"], *parameters["outputs"]]
    stubs = {pin: abstract.stub(pin) for pin in signals}
    for pin in pins:
        lines.append(f"  PIN {pin}")
        if pin in parameters["inputs"]:
            lines += ["    DIRECTION INPUT ;", "    USE SIGNAL ;"]
            lines.append(f"    ANTENNAGATEAREA {abstract.gate_area(pin) / 1e6:.4f} LAYER Metal1 ;")
        elif pin in parameters["outputs"]:
            lines += ["    DIRECTION OUTPUT ;", "    USE SIGNAL ;"]
            lines.append(f"    ANTENNADIFFAREA {abstract.diffusion_area(pin) / 1e6:.4f} LAYER Metal1 ;")
        else:
            use = "POWER" if pin == "VDD" else "GROUND"
            lines += ["    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;"]
        shapes = [("Metal1", abstract.net_region(pin))]
        if pin in signals:
            shapes.append(("Metal2", stubs[pin]))
        lines.append("    PORT")
        for layer, region in shapes:
            if region.is_empty():
                continue
            lines.append(f"      LAYER {layer} ;")
            for box in rectangles(region):
                lines.append(f"        RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        lines += ["    END", f"  END {pin}"]

    unknown = sorted(net for net in named if net is not None and net not in pins)
    if unknown:
        raise ValueError(f"{name}: labels {unknown} are not pins of the cell")
    if parameters["function"] == "crtl" and not exact:
        obstructions = blocks(abstract, signals, table)
    else:
        obstructions = [("Metal1", db.Region([polygon for net, polygon in abstract.nets if net is None]), None)]
        pinned = db.Region()
        for region in stubs.values():
            pinned += region
        obstructions.append(("Metal2", abstract.region("Metal2") - pinned, None))
        obstructions += [(layer, abstract.region(layer), None) for layer in UPPER[1:]]
    obstructions = [entry for entry in obstructions if not entry[1].is_empty()]
    if obstructions:
        lines.append("  OBS")
        for layer, region, width in obstructions:
            rule = f" DESIGNRULEWIDTH {um(width)}" if width else ""
            lines.append(f"    LAYER {layer}{rule} ;")
            for box in rectangles(region):
                lines.append(f"      RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        lines.append("  END")
    lines.append(f"END {name}")
    return lines


def header(command):
    return [f"# written by {command}", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]


def site(table):
    design = table.design
    return "\n".join(header("python -m ovtl.lef --site") + [
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {um(design['site_width'])} BY {um(design['row_height'])} ;",
        f"END {SITE}",
        "",
    ])


def cell_lef(name, gds, table, exact=False):
    command = f"python -m ovtl.lef{' --exact' if exact else ''} from build/gds/{name}.gds"
    return "\n".join(header(command) + macro(name, gds, table, exact) + ["", "END LIBRARY", ""])


def main():
    parser = argparse.ArgumentParser(description="write the LEF abstracts of OVTL cells from their GDS")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--out", type=Path, default=Path("build/lef"))
    parser.add_argument("--exact", action="store_true",
                        help="draw every shape of a CRTL cell as an obstruction, as the static cells are drawn")
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args()
    table = rules.load()
    arguments.out.mkdir(parents=True, exist_ok=True)
    path = arguments.out / f"{SITE}.lef"
    path.write_text(site(table))
    print(path)
    for name in arguments.cells or cells.names():
        path = arguments.out / f"{name}.lef"
        path.write_text(cell_lef(name, arguments.gds / f"{name}.gds", table, arguments.exact))
        print(path)


if __name__ == "__main__":
    main()
