from dataclasses import dataclass, field

RAILS = ("VDD", "VSS")

# track trials of one dogleg search
TRIALS = 20000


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


@dataclass(frozen=True)
class Gate:
    net: str
    width: int


@dataclass
class Band:
    """Diffusion nets at the contact columns and the gates between them, left to right."""
    nets: list
    gates: list

    def __post_init__(self):
        if len(self.nets) != len(self.gates) + 1:
            raise ValueError(f"a band of {len(self.gates)} gates needs {len(self.gates) + 1} diffusion nets")


@dataclass
class Block:
    """nMOS and pMOS bands under one set of gate columns; pin names the net whose column sits on a site."""
    name: str
    nmos: Band
    pmos: Band
    pin: str | None = None

    def __post_init__(self):
        if len(self.nmos.gates) != len(self.pmos.gates):
            raise ValueError(f"block {self.name}: the nMOS and pMOS bands have different gate counts")


@dataclass
class Column:
    kind: str
    x: int
    nmos: object
    pmos: object
    pin: str | None = None


@dataclass(frozen=True)
class Terminal:
    """A point that the wiring reaches from Metal1 by Via1, from a stack's Metal4 landing by Via3, or on
    Metal2 from another track of the same net."""
    net: str
    x: int
    y: int
    layer: str = "Metal1"
    direction: int = 0


@dataclass
class Route:
    net: str
    track: tuple
    left: int
    right: int
    stubs: list = field(default_factory=list)


class Row:
    """Chains of hv devices in the nMOS and pMOS bands, wired on Metal1 here and over the cell by Wiring.

    Each block is a diffusion chain. Neighbouring blocks share a contact column where both bands
    carry the same nets, and break their diffusions elsewhere.
    """

    def __init__(self, drawing, blocks, left=None):
        self.drawing = drawing
        self.table = drawing.table
        kit, design = self.table.kit, self.table.design
        self.half = kit["contact_size"] // 2
        self.step = self.half + kit["contact_to_gate"] + max(kit["nmos_length"], kit["pmos_length"]) // 2
        self.split = kit["contact_size"] + 2 * kit["activ_over_contact"] + kit["activ_space"]
        self.edge = design["activ_margin"] + kit["activ_over_contact"] + self.half
        self.columns = self.place(blocks, self.edge if left is None else left)
        self.right = self.columns[-1].x + self.edge

    def place(self, blocks, start):
        site = self.table.design["site_width"]
        columns = []
        for block in blocks:
            first = block.nmos.nets[0], block.pmos.nets[0]
            last = (columns[-1].nmos, columns[-1].pmos) if columns else None
            shared = None
            if last and not block.pin and all(a == b or a is None or b is None for a, b in zip(first, last)):
                # a band that one side leaves empty takes the other side's net
                shared = tuple(a if a is not None else b for a, b in zip(first, last))
                x = columns[-1].x
                columns.pop()
            else:
                x = start if not columns else columns[-1].x + self.split
            if block.pin:
                offset = self.pin_offset(block)
                x += (site // 2 - (x + offset) % site) % site
            for index in range(len(block.nmos.gates) + 1):
                nets = shared if index == 0 and shared else (block.nmos.nets[index], block.pmos.nets[index])
                pin = block.pin if block.pin in nets else None
                columns.append(Column("contact", x, *nets, pin=pin))
                if index < len(block.nmos.gates):
                    gates = block.nmos.gates[index], block.pmos.gates[index]
                    pin = block.pin if any(gate and gate.net == block.pin for gate in gates) else None
                    columns.append(Column("gate", x + self.step, *gates, pin=pin))
                    x += 2 * self.step
        return columns

    def pin_offset(self, block):
        """Distance from the block's first contact column to the column that carries its pin."""
        for index in range(len(block.nmos.gates) + 1):
            if block.pin in (block.nmos.nets[index], block.pmos.nets[index]):
                return 2 * index * self.step
            if index < len(block.nmos.gates):
                gates = block.nmos.gates[index], block.pmos.gates[index]
                if any(gate and gate.net == block.pin for gate in gates):
                    return (2 * index + 1) * self.step
        raise ValueError(f"block {block.name}: pin {block.pin} is on none of its columns")

    def band_geometry(self, band):
        design = self.table.design
        if band == "nmos":
            return design["nmos_top"], -1
        return design["pmos_bottom"], 1

    def devices(self, band):
        """(left contact, gate column, right contact) of every device in a band."""
        found = []
        for index, column in enumerate(self.columns):
            gate = getattr(column, band)
            if column.kind != "gate" or gate is None:
                continue
            left, right = self.columns[index - 1], self.columns[index + 1]
            if getattr(left, band) is None or getattr(right, band) is None:
                raise ValueError(f"{self.drawing.name}: {band} gate {gate.net} at {column.x} has no diffusion beside it")
            found.append((left, column, right))
        return found

    def span(self, band, width):
        edge, direction = self.band_geometry(band)
        design = self.table.design
        room = design["nmos_top"] - design["nmos_bottom"] if band == "nmos" else design["pmos_top"] - design["pmos_bottom"]
        if width > room:
            raise ValueError(f"{self.drawing.name}: {band} finger of {width} nm does not fit the row")
        return (edge - width, edge) if direction < 0 else (edge, edge + width)

    def contact_spans(self, band):
        """Contact column x to the diffusion span that its contacts fill, as wide as its narrowest device."""
        spans = {}
        for left, gate, right in self.devices(band):
            width = getattr(gate, band).width
            for column in (left, right):
                bottom, top = self.span(band, width)
                if column.x in spans:
                    bottom, top = max(bottom, spans[column.x][0]), min(top, spans[column.x][1])
                spans[column.x] = (bottom, top)
        return spans

    def draw_devices(self):
        kit = self.table.kit
        enclosure = self.half + kit["activ_over_contact"]
        lengths = {"nmos": kit["nmos_length"], "pmos": kit["pmos_length"]}
        for band in ("nmos", "pmos"):
            widths = {column.x: getattr(column, band).width for _, column, _ in self.devices(band)}
            for left, gate, right in self.devices(band):
                width = getattr(gate, band).width
                bottom, top = self.span(band, width)

                # a wider device stops short of a narrower neighbour's gate, whose poly runs on past
                # the narrow diffusion, and leaves the contacts of the shared column to the narrow one
                ends = []
                for column, side in ((left, -1), (right, 1)):
                    neighbour = widths.get(column.x + side * self.step)
                    end = column.x + side * enclosure
                    if neighbour is not None and neighbour < width:
                        end = column.x + side * (self.step - lengths[band] // 2 - kit["poly_to_activ"])
                    ends.append(end)
                self.drawing.box("Activ", ends[0], bottom, ends[1], top)
            for x, (bottom, top) in self.contact_spans(band).items():
                for y in contact_row(self.table, bottom, top):
                    self.drawing.contact(x, y)

    def gate_contacts(self, column):
        """Poly contact height of the nMOS and pMOS gates of a gate column, one height when they are one net."""
        design = self.table.design
        nmos, pmos = column.nmos, column.pmos
        if nmos and pmos and nmos.net == pmos.net:
            return design["gate_contact_y"], design["gate_contact_y"]
        return design["split_gate_nmos_y"], design["split_gate_pmos_y"]

    def draw_gates(self):
        kit, design = self.table.kit, self.table.design
        endcap = kit["poly_endcap"]
        pad = self.half + kit["poly_over_contact"]
        middle = (design["nmos_top"] + design["pmos_bottom"]) // 2
        lengths = {"nmos": kit["nmos_length"], "pmos": kit["pmos_length"]}
        for column in self.columns:
            if column.kind != "gate":
                continue
            nmos_y, pmos_y = self.gate_contacts(column)
            joined = nmos_y == pmos_y
            for band, y in (("nmos", nmos_y), ("pmos", pmos_y)):
                gate = getattr(column, band)
                if gate is None:
                    continue
                half = lengths[band] // 2
                bottom, top = self.span(band, gate.width)
                if band == "nmos":
                    reach = (bottom - endcap, middle if joined else y + pad)
                else:
                    reach = (middle if joined else y - pad, top + endcap)
                self.drawing.box("GatPoly", column.x - half, reach[0], column.x + half, reach[1])
                if joined and band == "pmos":
                    continue
                pad_half = max(half, pad)
                self.drawing.box("GatPoly", column.x - pad_half, y - pad, column.x + pad_half, y + pad)
                self.drawing.contact(column.x, y)

    def gate_pad(self, column, band):
        """The Metal1 pad over a gate contact, as (x0, y0, x1, y1)."""
        kit, design = self.table.kit, self.table.design
        y = self.gate_contacts(column)[0 if band == "nmos" else 1]
        half_width = self.half + kit["metal1_endcap_over_contact"]
        half_height = design["gate_pad_height"] // 2
        return column.x - half_width, y - half_height, column.x + half_width, y + half_height

    def strap(self, column, band, spans):
        """The Metal1 over one band's contacts of a contact column, reaching the rail for VDD and VSS."""
        endcap = self.table.kit["metal1_endcap_over_contact"]
        bottom, top = spans[column.x]
        ys = contact_row(self.table, bottom, top)
        low, high = ys[0] - self.half - endcap, ys[-1] + self.half + endcap

        # a short strap grows away from the gap to the least Metal1 area
        grid = self.table.kit["grid"]
        least = -(-self.table.kit["metal1_area"] * 1000 // self.table.kit["contact_size"] // grid) * grid
        if high - low < least:
            if band == "nmos":
                low = high - least
            else:
                high = low + least
        net = getattr(column, band)
        if net == "VSS" and band == "nmos":
            low = 0
        if net == "VDD" and band == "pmos":
            high = self.table.design["row_height"]
        if net in RAILS and (band, net) not in (("nmos", "VSS"), ("pmos", "VDD")):
            raise ValueError(f"{self.drawing.name}: {band} diffusion on {net} at {column.x} cannot reach its rail")
        return low, high

    def draw_metal1(self):
        """Straps, gate pads and rail ties, and the terminals that the wiring above must reach."""
        design = self.table.design
        spans = {band: self.contact_spans(band) for band in ("nmos", "pmos")}
        terminals = []
        for column in self.columns:
            if column.kind == "contact":
                terminals += self.draw_contact_column(column, spans)
                continue
            for band in ("nmos", "pmos"):
                gate = getattr(column, band)
                if gate is None or (band == "pmos" and self.gate_contacts(column)[0] == self.gate_contacts(column)[1]):
                    continue
                x0, y0, x1, y1 = self.gate_pad(column, band)
                if gate.net in RAILS:
                    # a gate held at a rail runs on Metal1 over its own poly to that rail
                    low, high = (0, y1) if gate.net == "VSS" else (y0, design["row_height"])
                    self.drawing.box("Metal1", column.x - self.half, low, column.x + self.half, high)
                    self.drawing.box("Metal1", x0, y0, x1, y1)
                    continue
                self.metal1(column, gate.net, x0, y0, x1, y1)

                # the two pads of a split gate leave their column in opposite directions
                split = column.nmos and column.pmos and column.nmos.net != column.pmos.net
                direction = (-1 if band == "nmos" else 1) if split else 0
                terminals.append(Terminal(gate.net, column.x, (y0 + y1) // 2, direction=direction))
        return terminals

    def draw_contact_column(self, column, spans):
        pieces = {}
        for band in ("nmos", "pmos"):
            net = getattr(column, band)
            if net is None:
                continue
            if column.x not in spans[band]:
                raise ValueError(f"{self.drawing.name}: {band} contact column {net} at {column.x} is beside no device")
            pieces[band] = (net, *self.strap(column, band, spans[band]))

        # one net on both bands joins through the gap
        if len(pieces) == 2 and pieces["nmos"][0] == pieces["pmos"][0]:
            net = pieces["nmos"][0]
            low, high = pieces["nmos"][1], pieces["pmos"][2]
            self.metal1(column, net, column.x - self.half, low, column.x + self.half, high)

            # an output pin offers the router a Via1 landing in each band, clear of the wiring in the gap
            if net == column.pin:
                kit = self.table.kit
                half_width = kit["via1_size"] // 2 + kit["metal1_over_via1"]
                half_height = kit["via1_size"] // 2 + kit["metal1_endcap_over_via1"]
                for bottom, top in (pieces["nmos"][1:], pieces["pmos"][1:]):
                    y = self.on_grid((bottom + top) // 2)
                    self.metal1(column, net, column.x - half_width, y - half_height, column.x + half_width, y + half_height)
            return [] if net in RAILS else [Terminal(net, column.x, (self.table.design["nmos_top"] + self.table.design["pmos_bottom"]) // 2)]
        terminals = []
        for band, (net, low, high) in pieces.items():
            self.metal1(column, net, column.x - self.half, low, column.x + self.half, high)
            if net not in RAILS:
                terminals.append(Terminal(net, column.x, self.on_grid((low + high) // 2)))
        return terminals

    def metal1(self, column, net, x0, y0, x1, y1):
        if net == column.pin:
            self.drawing.pin(net, x0, y0, x1, y1)
        else:
            self.drawing.box("Metal1", x0, y0, x1, y1)

    def on_grid(self, value):
        return value - value % self.table.kit["grid"]

    def rail_terminal(self, net, near, taken=()):
        """A terminal on the rail strap of the contact column of net nearest to near, other than those at the x
        positions in taken, in a column whose other band carries no net that needs a stub of its own."""
        band, other = ("nmos", "pmos") if net == "VSS" else ("pmos", "nmos")
        spans = self.contact_spans(band)
        found = [column for column in self.columns if column.kind == "contact" and getattr(column, band) == net
                 and column.x not in taken and getattr(column, other) in (None, *RAILS)]
        if not found:
            raise ValueError(f"{self.drawing.name}: no {net} strap to tie a stack to")
        column = min(found, key=lambda column: abs(column.x - near))
        low, high = self.strap(column, band, spans)
        return Terminal(net, column.x, self.on_grid((low + high) // 2))


class Wiring:
    """Metal2 stubs from each terminal to horizontal tracks of its net on Metal3, or on Metal4 where Metal3
    is full, found net by net.

    A net on a Metal4 track reaches it through Via2, a Metal3 landing and Via3 over each stub, and a
    stack's Metal4 landing reaches any track by a Metal4 stub.
    """

    def __init__(self, table, quiet=(), apart=(), landings=()):
        kit, design = table.kit, table.design
        self.table = table
        self.quiet = set(quiet)
        self.apart = {frozenset(pair) for pair in apart}
        self.pitch = design["track_pitch"]
        self.via_half = kit["via1_size"] // 2
        self.wide = kit["via1_size"] + 2 * kit["metal2_over_via"]
        self.reach = self.via_half + kit["metal2_endcap_over_via"]
        self.space = kit["metal2_space"]
        self.least = -(-kit["metal2_area"] * 1000 // self.wide)
        height = design["row_height"]
        self.low = design["rail_width"] // 2 + self.space
        self.high = height - self.low
        ys = range(design["first_track_y"], height - design["first_track_y"] + 1, design["track_pitch"])
        self.tracks = [(layer, y) for layer in ("Metal3", "Metal4") for y in ys]
        self.runs = {layer: {y: [] for y in ys} for layer in ("Metal3", "Metal4")}
        self.stubs = []
        self.risers = [(net, x, low, high, half) for net, x, low, high, half in landings]
        self.routes = []

    def stub(self, x, via, track):
        low, high = min(via, track) - self.reach, max(via, track) + self.reach
        if high - low < self.least:
            if high + (self.least - (high - low)) <= self.high:
                high = low + self.least
            else:
                low = high - self.least
        return x, low, high

    def segment(self, xs, span=None):
        """The run over the terminals at xs, and over span (left, right) where one is given."""
        left, right = min(xs) - self.reach, max(xs) + self.reach
        if span:
            left, right = min(left, span[0]), max(right, span[1])
        if right - left < self.least:
            right = left + self.least
        return left, right

    def landing(self, x):
        """The Metal3 piece under a Via3 where a Metal4 track meets a stub, as long as Metal3's least area needs."""
        return x - self.least // 2, x + self.least // 2

    def crosses(self, net, layer, y, left, right):
        for other, start, end in self.runs[layer].get(y, []):
            if other != net and start < right + self.space and left < end + self.space:
                return True
        return False

    def fits(self, net, track, terminals, strict=True, separate=True, span=None):
        layer, y = track
        left, right = self.segment([terminal.x for terminal in terminals], span)
        if self.crosses(net, layer, y, left, right):
            return False

        # a quiet net has only quiet nets on the tracks beside it and over or under it, and a pair kept
        # apart never runs so
        other_layer = "Metal4" if layer == "Metal3" else "Metal3"
        near = [(layer, y - self.pitch), (layer, y + self.pitch)]
        near += [(other_layer, y + step) for step in (-self.pitch, 0, self.pitch)]
        for near_layer, neighbour in near:
            for other, start, end in self.runs[near_layer].get(neighbour, []):
                if other == net or not (start < right and left < end):
                    continue
                if separate and frozenset((net, other)) in self.apart:
                    return False
                if strict and (net in self.quiet) != (other in self.quiet):
                    return False

        # a Metal4 track passes no riser of another net
        if layer == "Metal4":
            for other, x, low, high, half in self.risers:
                if other != net and left < x + half + self.space and x - half - self.space < right \
                        and low < y + self.wide // 2 + self.space and y - self.wide // 2 - self.space < high:
                    return False

        for terminal in terminals:
            if terminal.direction * (y - terminal.y) < 0:
                return False
            x, low, high = self.stub(terminal.x, terminal.y, y)
            if low < self.low or high > self.high:
                return False
            if terminal.layer == "Metal4":
                if self.blocks_riser(net, x, low, high):
                    return False
                continue
            if layer == "Metal4" and self.crosses(net, "Metal3", y, *self.landing(x)):
                return False
            for other, other_x, other_low, other_high in self.stubs:
                if other == net or abs(other_x - x) >= self.wide + self.space:
                    continue
                if other_low < high + self.space and low < other_high + self.space:
                    return False
        return True

    def blocks_riser(self, net, x, low, high):
        """True where a Metal4 riser from a stack would cross another net's Metal4 track."""
        half = self.wide // 2
        for y, pieces in self.runs["Metal4"].items():
            if not (low < y + half + self.space and y - half - self.space < high):
                continue
            for other, start, end in pieces:
                if other != net and start < x + half + self.space and x - half - self.space < end:
                    return True
        return False

    def place(self, net, track, terminals, span=None):
        layer, y = track
        left, right = self.segment([terminal.x for terminal in terminals], span)
        self.runs[layer][y].append((net, left, right))
        stubs = [self.stub(terminal.x, terminal.y, y) for terminal in terminals]
        for terminal, (x, low, high) in zip(terminals, stubs):
            if terminal.layer == "Metal4":
                self.risers.append((net, x, low, high, self.wide // 2))
                continue
            self.stubs.append((net, x, low, high))
            if layer == "Metal4":
                self.runs["Metal3"][y].append((net, *self.landing(x)))
        self.routes.append(Route(net, track, left, right, list(zip(terminals, stubs))))

    def cost(self, terminals):
        return lambda track: (track[0] != "Metal3", sum(abs(terminal.y - track[1]) for terminal in terminals), track)

    def dogleg(self, net, terminals, strict, separate, turns=3, previous=None):
        """Tracks for the terminals in x order, the first part on one track and the rest found the same way,
        each part joined on Metal2 to the track of the part before; None when no such route fits.

        The search stops after a fixed number of trials, kept in self.trials, so that a net with many
        terminals cannot hold the generator."""
        if turns == 0 or self.trials <= 0:
            return None
        ordered = sorted(terminals, key=lambda terminal: terminal.x)
        for split in range(1, len(ordered)):
            for near, far in ((ordered[:split], ordered[split:]), (ordered[split:], ordered[:split])):
                # a part of nothing but the join would be a detour
                if all(terminal.layer == "Metal2" for terminal in near):
                    continue
                for first in sorted(self.tracks, key=self.cost(near)):
                    self.trials -= 1
                    if self.trials <= 0:
                        return None
                    if first == previous or not self.fits(net, first, near, strict, separate):
                        continue
                    # the join leaves from the terminal nearest the rest that may run either way, and
                    # never from a stack's landing, whose riser has no via down to the join
                    free = [terminal for terminal in near if terminal.direction == 0 and terminal.layer != "Metal4"]
                    if not free:
                        break
                    edge = free[-1] if near[0].x < far[0].x else free[0]
                    rest = [*far, Terminal(net, edge.x, first[1], "Metal2")]
                    for second in sorted(self.tracks, key=self.cost(rest)):
                        self.trials -= 1
                        if second != first and self.fits(net, second, rest, strict, separate):
                            return [(first, near), (second, rest)]

                    # the rest takes turns of its own, on any track but this part's
                    found = self.dogleg(net, rest, strict, separate, turns - 1, first)
                    if found:
                        return [(first, near), *found]
        return None

    def route(self, net, terminals):
        """One track if one fits, else a dogleg; a net that finds neither away from the quiet nets may run
        beside one, and last beside its pair."""
        for strict, separate in ((True, True), (False, True), (False, False)):
            for track in sorted(self.tracks, key=self.cost(terminals)):
                if self.fits(net, track, terminals, strict, separate):
                    self.place(net, track, terminals)
                    return
            self.trials = TRIALS
            found = self.dogleg(net, terminals, strict, separate)
            if found:
                for track, part in found:
                    self.place(net, track, part)
                return
        raise ValueError(f"net {net} finds no free track on Metal3 or Metal4")

    def route_on(self, net, terminals, track, span=None):
        """A planned track, which only needs room; the plan answers for what runs beside it."""
        if track not in self.tracks:
            raise ValueError(f"net {net} is planned on {track[0]} at {track[1]} nm, which is no track")
        if not self.fits(net, track, terminals, strict=False, separate=False, span=span):
            raise ValueError(f"net {net} does not fit its planned track on {track[0]} at {track[1]} nm")
        self.place(net, track, terminals, span)

    def draw(self, drawing):
        kit = self.table.kit
        half1, half2, half3 = self.via_half, kit["via2_size"] // 2, kit["via3_size"] // 2
        land_x = half1 + kit["metal1_over_via1"]
        land_y = half1 + kit["metal1_endcap_over_via1"]
        wide = self.wide // 2
        for route in self.routes:
            layer, y = route.track
            drawing.box(layer, route.left, y - wide, route.right, y + wide)

            # Metal3 landings of one Metal4 track closer than Metal3's spacing are drawn as one
            landings = []
            for terminal, (x, low, high) in sorted(route.stubs, key=lambda stub: stub[1][0]):
                if layer == "Metal4" and terminal.layer != "Metal4":
                    start, end = self.landing(x)
                    if landings and start < landings[-1][1] + self.space:
                        landings[-1][1] = max(landings[-1][1], end)
                    else:
                        landings.append([start, end])
            for start, end in landings:
                drawing.box("Metal3", start, y - wide, end, y + wide)

            for terminal, (x, low, high) in route.stubs:
                if terminal.layer == "Metal4":
                    drawing.box("Metal4", x - wide, low, x + wide, high)
                    if layer == "Metal3":
                        drawing.box("Via3", x - half3, y - half3, x + half3, y + half3)
                    continue
                drawing.box("Metal2", x - wide, low, x + wide, high)
                drawing.box("Via2", x - half2, y - half2, x + half2, y + half2)
                if layer == "Metal4":
                    drawing.box("Via3", x - half3, y - half3, x + half3, y + half3)

                # the join of a dogleg starts on the first track's vias
                if terminal.layer == "Metal2":
                    continue
                drawing.box("Via1", x - half1, terminal.y - half1, x + half1, terminal.y + half1)
                drawing.box("Metal1", x - land_x, terminal.y - land_y, x + land_x, terminal.y + land_y)


def route_all(table, terminals, quiet=(), apart=(), landings=(), planned=None, spans=None):
    """Tracks for each net of two or more terminals; the nets of planned go first on their tracks, then the
    quiet nets, then those with terminals that may leave in one direction only, then the longest. A planned net
    with a span (left, right) runs over it at least, and may have a single terminal."""
    planned, spans = planned or {}, spans or {}
    nets = {}
    for terminal in terminals:
        nets.setdefault(terminal.net, []).append(terminal)
    unknown = sorted(net for net in planned if net not in nets)
    if unknown:
        raise ValueError(f"planned nets {', '.join(unknown)} have no terminals")
    wiring = Wiring(table, quiet, apart, landings)
    order = sorted((net for net, found in nets.items() if len({(t.x, t.y) for t in found}) > 1 or net in spans),
                   key=lambda net: (net not in planned, net not in wiring.quiet, -sum(t.direction != 0 for t in nets[net]),
                                    min(t.x for t in nets[net]) - max(t.x for t in nets[net]), -len(nets[net]), net))
    for net in order:
        if net in planned:
            wiring.route_on(net, nets[net], planned[net], spans.get(net))
        else:
            wiring.route(net, nets[net])
    return wiring
