from dataclasses import dataclass, field

BOTTOM, TOP = 0, 1

COVERED = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


@dataclass(frozen=True)
class Island:
    net: str
    squares: int


@dataclass(frozen=True)
class Array:
    """Squares whose top plates are joined as node, on islands listed from the cell edge inward."""

    node: str
    islands: tuple


# three unit inputs against a threshold plate of one and a half units
MAJ3 = (
    Array("PHI", (Island("PA", 2), Island("PB", 2), Island("PC", 2))),
    Array("TH", (Island("PT", 3), Island("VSS", 3))),
)


@dataclass
class Capacitors:
    """Net and Metal4 landing centre of each stack, x extent of every shape, boxes on Metal2 to
    TopMetal1 by layer, and each square as its top net, bottom net and box."""

    pads: list
    extent: tuple
    covered: dict
    devices: list


@dataclass(frozen=True)
class Slot:
    left: int
    squares: tuple


@dataclass
class Half:
    """One array drawn left of the axis, before it is placed in a cell."""

    shapes: list = field(default_factory=list)
    pads: list = field(default_factory=list)
    devices: list = field(default_factory=list)

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, (x0, y0, x1, y1)))


def check(table, side=None):
    """Fail on a rule-table value or square side that would draw the array against a kit rule."""
    kit, design = table.kit, table.design
    side = design["mim_side"] if side is None else side
    if side < kit["mim_width"]:
        raise ValueError(
            f"MIM square of {side} nm is narrower than {table.rule('mim_width')} ({kit['mim_width']} nm)"
        )

    # area entries hold um2 times 1000
    if side * side < kit["mim_area"] * 1000:
        raise ValueError(
            f"MIM square of {side} nm is smaller than {table.rule('mim_area')} ({kit['mim_area'] / 1000:g} um2)"
        )
    if design["island_space"] < kit["metal5_wide_space"]:
        raise ValueError(
            f"island space of {design['island_space']} nm is below"
            f" {table.rule('metal5_wide_space')} ({kit['metal5_wide_space']} nm)"
        )

    # abutted cells meet at twice each keepout
    for keepout, space in (
        ("metal5_keepout", "island_space"),
        ("mim_keepout", "mim_space"),
        ("topmetal1_keepout", "topmetal1_space"),
    ):
        value = design[keepout]
        needed = design[space] if space in design else kit[space]
        if 2 * value < needed:
            raise ValueError(f"{keepout} of {value} nm leaves abutted cells closer than {needed} nm")


@dataclass(frozen=True)
class Frame:
    side: int
    offset: int
    rows: tuple
    margin: int
    pad: int


def make_frame(table, pad=None, side=None):
    check(table, side)
    kit, design = table.kit, table.design
    grid = kit["grid"]
    side = design["mim_side"] if side is None else side
    via = kit["topvia1_size"]

    # the Vmim sits half a grid step off centre when the square is an odd number of steps wider
    offset = (side - via) // 2 // grid * grid
    if min(offset, side - via - offset) < kit["mim_over_topvia1"]:
        raise ValueError(f"MIM square of {side} nm does not enclose its Vmim by {kit['mim_over_topvia1']} nm")

    # Outer square edge, held by Metal5 around the square or by TopMetal1 around its Vmim. The
    # deck checks MIM.d and TV1.d on TopVia1 only, so the Vmim takes them as the kit's cmim does.
    margin = max(
        design["metal5_keepout"] + kit["metal5_over_mim"],
        design["mim_keepout"],
        design["topmetal1_keepout"] + kit["topmetal1_over_topvia1"] - offset,
    )
    height = design["row_height"]
    rows = ((margin, margin + side), (height - margin - side, height - margin))
    if rows[TOP][0] - rows[BOTTOM][1] < kit["mim_space"]:
        raise ValueError(f"two rows of {side} nm squares do not fit a row of {height} nm")
    return Frame(side, offset, rows, margin, height // 2 if pad is None else pad)


def slots(arrays, table, frame):
    """Square positions shared by both arrays, from the outer edge toward the axis.

    A slot holds two squares, one above the other, when both belong to one island in every
    array. Rows of one slot are too close for two islands, since each island encloses its
    squares by MIM.c and islands keep M5.e apart, so an island that ends halfway through a
    slot gets a slot of one square instead, alternately in the top and the bottom row.
    """
    kit, design = table.kit, table.design
    totals = {sum(island.squares for island in array.islands) for array in arrays}
    if len(totals) != 1:
        raise ValueError(f"arrays of {', '.join(str(total) for total in sorted(totals))} squares are not alike")
    (total,) = totals

    ends = set()
    for array in arrays:
        end = 0
        for island in array.islands:
            end += island.squares
            ends.add(end)

    island_gap = 2 * kit["metal5_over_mim"] + design["island_space"]
    positions = []
    left = frame.margin
    index = 0
    single = TOP
    while index < total:
        if positions:
            left += frame.side + (island_gap if index in ends else kit["mim_space"])
        if index + 1 < total and index + 1 not in ends:
            squares = ((index, BOTTOM), (index + 1, TOP))
        else:
            squares = ((index, single),)
            single = 1 - single
        positions.append(Slot(left, squares))
        index += len(squares)
    return positions


def validate(arrays):
    if len(arrays) != 2:
        raise ValueError(f"a CRTL cell has two capacitor arrays, not {len(arrays)}")
    # a plate net may own one island in each array, as the threshold plate does with bias units
    nodes = [array.node for array in arrays]
    for array in arrays:
        if not array.islands:
            raise ValueError(f"array of {array.node} has no islands")
        nets = [*nodes]
        for island in array.islands:
            if not isinstance(island.squares, int) or isinstance(island.squares, bool) or island.squares < 1:
                raise ValueError(f"island {island.net} has {island.squares!r} squares")
            nets.append(island.net)
        repeated = sorted({net for net in nets if nets.count(net) > 1})
        if repeated:
            raise ValueError(f"nets {', '.join(repeated)} own more than one island or node")


def stack(half, table, x, y, top):
    """Via4 and, for a node, TopVia1 at one point, ending on a Metal4 landing along its track.

    The wiring of the device row comes up to the landing on Metal4 and Via3 wherever its
    Metal3 track for the net runs.
    """
    kit, design = table.kit, table.design
    width = design["landing_width"] // 2
    length = design["landing_length"] // 2
    half.box("Metal4", x - width, y - length, x + width, y + length)
    size = kit["via4_size"] // 2
    half.box("Via4", x - size, y - size, x + size, y + size)
    if top == "TopMetal1":
        via = kit["topvia1_size"] // 2
        landing = via + kit["metal5_over_topvia1"]
        half.box("Metal5", x - landing, y - landing, x + landing, y + landing)
        half.box("TopVia1", x - via, y - via, x + via, y + via)


def island_stack(half, table, frame, net, parts):
    """Stack under one of the island's slots at the pad height.

    Via4 is kept from under the squares, which the kit's withdrawn rule MIM.i forbade. Magic's
    deck still checks MIM.i as 0.81 um from a square, which no stack between the two rows can
    meet, and the KLayout deck does not check it.
    """
    kit, design = table.kit, table.design
    via = kit["via4_size"] // 2
    reach = via + kit["metal5_endcap_over_via4"]
    length = design["landing_length"] // 2

    wanted = frame.pad

    # slots of two squares first, from the middle of the island outward, each on its nearest track
    site = design["site_width"]
    middle = len(parts) - 1
    order = sorted(range(len(parts)), key=lambda index: (len(parts[index][1]) != 2, abs(2 * index - middle)))
    for index in order:
        left, rows, (x0, bottom, x1, top) = parts[index]
        x = site // 2 + round((left + frame.side / 2 - site // 2) / site) * site
        y = min(max(wanted, bottom + reach), top - reach)
        if x - reach < x0 or x + reach > x1 or y - reach < bottom or y + reach > top:
            continue
        if any(low < y + via and y - via < high for low, high in (frame.rows[row] for row in rows)):
            continue
        stack(half, table, x, y, "Metal5")
        return x, y
    raise ValueError(f"island {net} has no room for its stack off its squares")


def draw_half(array, table, frame, positions):
    """One array in the frame of the left half, its islands, squares, Vmim, plate and stacks."""
    kit, design = table.kit, table.design
    side = frame.side
    enclosure = kit["metal5_over_mim"]
    via = kit["topvia1_size"]
    half = Half()

    owners = []
    for island in array.islands:
        owners += [island.net] * island.squares

    # squares and their Vmim, offset from the outer edges
    vias = []
    for slot in positions:
        for index, row in slot.squares:
            bottom, top = frame.rows[row]
            square = (slot.left, bottom, slot.left + side, top)
            half.box("MIM", *square)
            half.devices.append((array.node, owners[index], square))
            x = slot.left + frame.offset
            y = bottom + frame.offset if row == BOTTOM else top - frame.offset - via
            half.box("Vmim", x, y, x + via, y + via)
            vias.append((x, y, x + via, y + via))

    # islands, bridged across a slot gap that another array needs
    for island in array.islands:
        parts = []
        for slot in positions:
            rows = [row for index, row in slot.squares if owners[index] == island.net]
            if rows:
                bottom = min(frame.rows[row][0] for row in rows)
                top = max(frame.rows[row][1] for row in rows)
                part = (slot.left - enclosure, bottom - enclosure, slot.left + side + enclosure, top + enclosure)
                parts.append((slot.left, rows, part))
                half.box("Metal5", *part)
        for (_, _, left), (_, _, right) in zip(parts, parts[1:]):
            if right[0] <= left[2]:
                continue
            bottom, top = max(left[1], right[1]), min(left[3], right[3])
            if top - bottom < kit["metal5_width"]:
                raise ValueError(f"island {island.net} cannot be bridged between its squares")
            half.box("Metal5", left[2], bottom, right[0], top)
        half.pads.append((island.net, island_stack(half, table, frame, island.net, parts)))

    # node stack beside the last slot, on a Metal5 landing that is not an island
    last = positions[-1].left + side
    landing = via // 2 + kit["metal5_over_topvia1"]
    node_x = last + enclosure + design["island_space"] + landing
    node_y = frame.pad
    stack(half, table, node_x, node_y, "TopMetal1")
    half.pads.append((array.node, (node_x, node_y)))

    # plate over every Vmim and the node via
    cover = kit["topmetal1_over_topvia1"]
    plate = (
        min(box[0] for box in vias) - cover,
        min(min(box[1] for box in vias), node_y - via // 2) - cover,
        node_x + via // 2 + cover,
        max(max(box[3] for box in vias), node_y + via // 2) + cover,
    )
    if min(plate[2] - plate[0], plate[3] - plate[1]) < kit["topmetal1_width"]:
        raise ValueError(f"TopMetal1 plate of {array.node} is narrower than {table.rule('topmetal1_width')}")
    half.box("TopMetal1", *plate)
    return half


def plan(arrays, table, pad=None, side=None):
    """Both halves in the frame of the left one, and the half width of the smallest cell."""
    validate(arrays)
    kit, design = table.kit, table.design
    frame = make_frame(table, pad, side)
    positions = slots(arrays, table, frame)
    halves = [draw_half(array, table, frame, positions) for array in arrays]

    # the axis keeps the two plates TM1.b apart and each plate MIM.e from the other array's squares
    plate = max(box[2] for layer, box in halves[0].shapes if layer == "TopMetal1")
    axis = max(
        plate + -(-kit["topmetal1_space"] // 2),
        (plate + kit["topmetal1_to_mim"] + positions[-1].left + frame.side + 1) // 2,
    )
    step = design["site_width"] // 2
    axis = -(-axis // step) * step
    return halves, axis


def sites(arrays, table, side=None):
    """Smallest cell width, in sites, that holds the two arrays."""
    _, axis = plan(arrays, table, side=side)
    return 2 * axis // table.design["site_width"]


def draw_array(drawing, arrays, table=None, pad=None, side=None):
    """Draw the two arrays mirrored about the middle of the cell, the first on the left.

    The stacks of the nodes and of the islands end on Metal4 at the height pad, the middle of
    the row unless given.
    """
    table = table or drawing.table
    site = table.design["site_width"]
    halves, axis = plan(arrays, table, pad, side)
    width = drawing.width
    if width < 2 * axis:
        raise ValueError(f"{drawing.name}: arrays need {2 * axis} nm, the cell is {width} nm wide")

    # whole sites of shift keep the island stacks on tracks
    shift = (width - 2 * axis) // 2 // site * site
    middle = shift + axis

    def place(box, mirrored):
        x0, y0, x1, y1 = box
        if mirrored:
            return 2 * middle - x1 - shift, y0, 2 * middle - x0 - shift, y1
        return x0 + shift, y0, x1 + shift, y1

    shapes = []
    pads = []
    devices = []
    for mirrored, half in zip((False, True), halves):
        for layer, box in half.shapes:
            shapes.append((layer, place(box, mirrored)))
        for net, (x, y) in half.pads:
            pads.append((net, *place((x, y, x, y), mirrored)[:2]))
        for top, bottom, box in half.devices:
            devices.append((top, bottom, place(box, mirrored)))

    keep_clear(drawing, table, shapes)
    for layer, box in shapes:
        drawing.box(layer, *box)
    covered = {layer: [box for name, box in shapes if name == layer] for layer in COVERED}
    extent = (min(box[0] for _, box in shapes), max(box[2] for _, box in shapes))
    return Capacitors(pads, extent, covered, devices)


def keep_clear(drawing, table, shapes):
    """Fail on a shape inside its keepout from the cell edges or, below Metal5, inside a rail band."""
    kit, design = table.kit, table.design
    width, height = drawing.width, design["row_height"]
    keepouts = {
        "Metal5": design["metal5_keepout"],
        "MIM": design["mim_keepout"],
        "TopMetal1": design["topmetal1_keepout"],
    }
    band = design["rail_width"] // 2 + kit["metal2_space"]
    for layer, (x0, y0, x1, y1) in shapes:
        if layer in keepouts:
            keepout = keepouts[layer]
            if min(x0, y0, width - x1, height - y1) < keepout:
                raise ValueError(f"{drawing.name}: {layer} closer than {keepout} nm to the cell edge")
        elif layer in ("Metal2", "Metal3", "Metal4"):
            if x0 < 0 or x1 > width or y0 < band or y1 > height - band:
                raise ValueError(f"{drawing.name}: {layer} landing in a rail band or off the cell")
