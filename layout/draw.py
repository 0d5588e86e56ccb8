import math
from contextlib import contextmanager
from dataclasses import dataclass, field, replace

import pya

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV", "rppd": "rppd"}
TAPS = {"nmos": "ptap1", "pmos": "ntap1"}
# GDS property of a device instance, holding its instance name or "dummy"
DEVICE_PROPERTY = 1

# dimensions in database units (1 nm), every one a multiple of the 5 nm grid
GRID = 10
WIRE = 400
VIA = 190
CONT = 160
STRAP_GAP = 300
STUB_PITCH = 800
STUB_MARGIN = 200
GATE_CONT_PITCH = 400
POLY_OVER_CONT = 70
TRACK_PITCH = 900
COLUMN_PITCH = 900
SLOT_GAP = 1000
AXIS_GAP = 1000
SUPPLY_SLOTS = 2
SPINE_WIRE = 1400
VIA_ARRAY_PITCH = 480
VIA_ARRAY_INSET = 100
TAP = 1000
TAP_METAL_INSET = 80
TAP_JOINT = 300
TAP_IMPLANT = 30
MARGIN_LEFT = 1600
MARGIN_RIGHT = 1000
CHANNEL_GAP = 500
TAP_GAP = 1000
WELL_GAP = 3000
NWELL_OVER_TAP = 700
TGO_OVER = 1000
LATCHUP = 20000

# strap rows of a MOS, relative to the bottom of its active area
GATE_STRAP = (-1400, -1000)
DRAIN_STRAP = (-700, -300)
BELOW = 1400


class LayoutError(RuntimeError):
    pass


def snap(value):
    return int(round(value / GRID)) * GRID


def um(value):
    return f"{value:g}u"


class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = TECHNOLOGY
        self.top = self.layout.create_cell(name)
        self.variants = {}
        self.axis = None
        self.devices = []

    def layer(self, pair):
        return self.layout.layer(*pair)

    # everything drawn inside is mirrored about the vertical line x = axis
    @contextmanager
    def mirrored(self, axis):
        self.axis = axis
        try:
            yield
        finally:
            self.axis = None

    def flip(self, x):
        return x if self.axis is None else 2 * self.axis - x

    def box(self, name, x0, y0, x1, y1):
        x0, x1 = self.flip(x0), self.flip(x1)
        box = pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layer(LAYERS[name])).insert(box)

    def text(self, metal, string, x, y):
        self.top.shapes(self.layer(TEXT[metal])).insert(pya.Text(string, pya.Trans(self.flip(x), y)))

    def via(self, level, x, y):
        half = WIRE // 2
        lower, upper = ("Metal1", "Metal2", "Metal3", "Metal4")[level - 1 : level + 1]
        self.box(lower, x - half, y - half, x + half, y + half)
        self.box(upper, x - half, y - half, x + half, y + half)
        self.box(f"Via{level}", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def via_array(self, level, x0, y0, x1, y1):
        """Vias on a pitch that keeps the spacing of large arrays, inside a crossing that both metals cover."""
        columns = (x1 - x0 - 2 * VIA_ARRAY_INSET - VIA) // VIA_ARRAY_PITCH + 1
        rows = (y1 - y0 - 2 * VIA_ARRAY_INSET - VIA) // VIA_ARRAY_PITCH + 1
        if columns < 1 or rows < 1:
            raise LayoutError(f"a crossing of {x1 - x0} by {y1 - y0} nm has no room for a Via{level}")
        left = x0 + (x1 - x0 - (columns - 1) * VIA_ARRAY_PITCH - VIA) // 2 // 5 * 5
        bottom = y0 + (y1 - y0 - (rows - 1) * VIA_ARRAY_PITCH - VIA) // 2 // 5 * 5
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * VIA_ARRAY_PITCH, bottom + j * VIA_ARRAY_PITCH
                self.box(f"Via{level}", x, y, x + VIA, y + VIA)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                raise LayoutError(f"library {LIBRARY} has no PCell {name}")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, trans, tag=None):
        if self.axis is not None:
            trans = pya.Trans(pya.Trans.M90, 2 * self.axis, 0) * trans
        instance = self.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        if tag is not None:
            instance.set_property(DEVICE_PROPERTY, tag)
            box = cell.bbox().transformed(trans)
            self.devices.append({"tag": tag, "mirrored": trans.is_mirror(), "box": [box.left, box.bottom, box.right, box.top]})
        return instance

    def boxes(self, cell, name):
        found = []
        shapes = cell.begin_shapes_rec(self.layer(LAYERS[name]))
        while not shapes.at_end():
            if shapes.shape().is_box() or shapes.shape().is_polygon():
                found.append(shapes.shape().bbox().transformed(shapes.trans()))
            shapes.next()
        return found

    def write(self, path):
        self.layout.write(str(path))


@dataclass
class Terminal:
    net: str
    x: int
    y: int
    device: str = ""
    pin: str = ""


class Mos:
    def __init__(self, canvas, kind, w, l, ng, nets, tag):
        self.kind = kind
        self.nets = nets
        self.tag = tag
        self.cell = canvas.pcell(PCELLS[kind], {"w": um(w), "l": um(l), "ng": str(ng)})
        active = pya.Box()
        for box in canvas.boxes(self.cell, "Activ"):
            active += box
        self.active = active
        self.fingers = sorted(canvas.boxes(self.cell, "GatPoly"), key=lambda box: box.left)
        self.stripes = sorted(canvas.boxes(self.cell, "Metal1"), key=lambda box: box.left)
        if len(self.fingers) != ng or len(self.stripes) != ng + 1:
            raise LayoutError(f"{tag}: {PCELLS[kind]} drew {len(self.fingers)} gates and {len(self.stripes)} stripes for ng={ng}")
        contacts = pya.Region(canvas.boxes(self.cell, "Cont"))
        if any(contacts.interacting(pya.Region(stripe)).is_empty() for stripe in self.stripes):
            raise LayoutError(f"{tag}: {PCELLS[kind]} drew a stripe without contacts (finger width {w / ng:g} um)")

        # the tap strip above a row is the nearest tie to its active areas
        if active.height() + STRAP_GAP + WIRE + TAP_GAP > LATCHUP:
            raise LayoutError(f"{tag}: a finger width of {w / ng:g} um leaves the active area too far from its tie, use more fingers")
        self.width = snap(max(active.width(), 2 * STUB_PITCH + WIRE + 2 * STUB_MARGIN))
        self.height = active.height() + STRAP_GAP + WIRE

    def draw(self, canvas, x, y):
        left = x + snap((self.width - self.active.width()) / 2)
        dx, dy = left - self.active.left, y - self.active.bottom
        canvas.place(self.cell, pya.Trans(dx, dy), self.tag)
        right = x + self.width
        top = y + self.active.height()

        for index, stripe in enumerate(self.stripes):
            stripe = stripe.moved(dx, dy)
            if index % 2 == 0:
                canvas.box("Metal1", stripe.left, top - 100, stripe.right, top + STRAP_GAP + 100)
            else:
                canvas.box("Metal1", stripe.left, y + DRAIN_STRAP[0] + 100, stripe.right, y + 100)
        canvas.box("Metal1", x, top + STRAP_GAP, right, top + STRAP_GAP + WIRE)
        canvas.box("Metal1", x, y + DRAIN_STRAP[0], right, y + DRAIN_STRAP[1])

        # gate strap below the drain strap
        fingers = [finger.moved(dx, dy) for finger in self.fingers]
        for finger in fingers:
            canvas.box("GatPoly", finger.left, y + GATE_STRAP[0], finger.right, finger.bottom + 50)
        poly_left, poly_right = fingers[0].left, fingers[-1].right
        canvas.box("GatPoly", poly_left, y + GATE_STRAP[0], poly_right, y + GATE_STRAP[1])
        canvas.box("Metal1", x, y + GATE_STRAP[0], right, y + GATE_STRAP[1])
        centre = y + (GATE_STRAP[0] + GATE_STRAP[1]) // 2
        count = (poly_right - poly_left - 2 * POLY_OVER_CONT - CONT) // GATE_CONT_PITCH + 1
        start = poly_left + (poly_right - poly_left - (count - 1) * GATE_CONT_PITCH - CONT) // 2
        start = start // 5 * 5
        for k in range(count):
            x0 = start + k * GATE_CONT_PITCH
            canvas.box("Cont", x0, centre - CONT // 2, x0 + CONT, centre + CONT // 2)

        middle = x + snap(self.width / 2)
        return [
            Terminal(self.nets["s"], canvas.flip(middle - STUB_PITCH), top + STRAP_GAP + WIRE // 2, self.tag, "s"),
            Terminal(self.nets["d"], canvas.flip(middle), y + (DRAIN_STRAP[0] + DRAIN_STRAP[1]) // 2, self.tag, "d"),
            Terminal(self.nets["g"], canvas.flip(middle + STUB_PITCH), centre, self.tag, "g"),
        ]


class Resistor:
    def __init__(self, canvas, w, l, nets, tag):
        self.kind = "rppd"
        self.nets = nets
        self.tag = tag
        self.cell = canvas.pcell("rppd", {"w": um(w), "l": um(l), "b": "0"})
        self.rotation = pya.Trans(pya.Trans.R90, 0, 0)
        box = self.cell.bbox().transformed(self.rotation)
        self.frame = box
        self.pads = sorted(
            (pad.transformed(self.rotation) for pad in canvas.boxes(self.cell, "Metal1")),
            key=lambda pad: pad.left,
        )
        if len(self.pads) != 2:
            raise LayoutError(f"{tag}: rppd drew {len(self.pads)} contact pads")
        body = pya.Box()
        for shape in canvas.boxes(self.cell, "GatPoly"):
            body += shape.transformed(self.rotation)
        self.body_bottom = body.bottom
        self.width = snap(box.width())
        self.height = box.top - body.bottom

    def draw(self, canvas, x, y):
        dx, dy = x - self.frame.left, y - self.body_bottom
        canvas.place(self.cell, pya.Trans(pya.Trans.R90, dx, dy), self.tag)
        terminals = []
        for pin, pad in zip(("a", "b"), self.pads):
            pad = pad.moved(dx, dy)
            terminals.append(Terminal(self.nets[pin], canvas.flip(snap(pad.center().x)), snap(pad.center().y), self.tag, pin))
        return terminals


def block_width(items):
    return sum(item.width for item in items) + SLOT_GAP * (len(items) - 1)


def pack(blocks, width, rows=()):
    rows = [list(row) for row in rows]
    for block in sorted(blocks, key=lambda block: -max(item.height for item in block)):
        # a row with room that is already as tall as the block comes first, so that short rows stay short
        height = max(item.height for item in block)
        room = [row for row in rows if block_width(row) + SLOT_GAP + block_width(block) <= width]
        level = [row for row in room if max(item.height for item in row) >= height]
        if level or room:
            (level or room)[0].extend(block)
        else:
            rows.append(list(block))
    return rows


def row_nets(items, extra=()):
    nets = list(extra)
    for item in items:
        for net in item.nets.values():
            if net not in nets:
                nets.append(net)
    return nets


@dataclass
class Plan:
    image: dict
    sides: dict
    ties: tuple
    mirrored: set = field(default_factory=set)
    axis: int = 0
    routes: dict = field(default_factory=lambda: {"pairs": [], "centre": [], "rows": [], "stubs": [], "tracks": [], "columns": [], "ports": []})


@dataclass
class Row:
    middle: list = field(default_factory=list)
    left: list = field(default_factory=list)
    right: list = field(default_factory=list)
    # matched sets and side-by-side pairs by device name, the tags of the pairs' items, and the number of
    # innermost left places that the set takes
    groups: list = field(default_factory=list)
    together: list = field(default_factory=list)
    centre: set = field(default_factory=set)
    inner: int = 0

    @property
    def items(self):
        return self.middle + self.left + self.right

    @property
    def width(self):
        if self.left:
            return max(2 * block_width(self.left) + AXIS_GAP, block_width(self.middle) if self.middle else 0)
        return block_width(self.middle)

    @property
    def height(self):
        return max(item.height for item in self.items)


def pack_halves(pairs, width, rows=()):
    """Rows of mirrored pairs, first in the room left at the outer ends of the given rows, then in rows of their own."""
    partner = {id(left): right for left, right in pairs}
    packed = pack([[left] for left, _ in pairs], width, [row.left for row in rows])
    filled = []
    for row, items in zip(rows, packed):
        outer = items[len(row.left) :]
        filled.append(replace(row, left=outer + row.left, right=[partner[id(item)] for item in outer] + row.right))
    return filled + [Row(left=items, right=[partner[id(item)] for item in items]) for items in packed[len(rows) :]]


def channel_slots(row, plan, extra=()):
    """Track slots of the channel below a row. A net that only left items touch shares its track with its mirror
    image when only right items touch that, so that both lie at the same height. Supply tracks take more slots."""
    left, right, middle = (set(row_nets(items)) for items in (row.left, row.right, row.middle))

    def only(net, here, there):
        return net in here and net not in there and net not in middle

    slots, used = {}, 0
    for net in row_nets(row.items, extra):
        if net in slots:
            continue
        size = SUPPLY_SLOTS if net in plan.ties else 1
        slots[net] = (used, size)
        partner = plan.image.get(net, net)
        if partner != net and net in plan.sides and partner in plan.sides:
            if (only(net, left, right) and only(partner, right, left)) or (only(net, right, left) and only(partner, left, right)):
                slots[partner] = (used, size)
        used += size
    return slots


@dataclass
class Channel:
    bottom: int
    slots: dict
    stubs: list = field(default_factory=list)

    @property
    def nets(self):
        return list(self.slots)

    def track(self, net):
        first, size = self.slots[net]
        return self.bottom + first * TRACK_PITCH + size * TRACK_PITCH // 2

    def wire(self, net):
        return self.slots[net][1] * TRACK_PITCH - (TRACK_PITCH - WIRE)

    @property
    def height(self):
        return max(first + size for first, size in self.slots.values()) * TRACK_PITCH


@dataclass
class Well:
    kind: str
    tie: str
    frame: pya.Box
    channels: list


def draw_taps(canvas, kind, frame, strips):
    tap = TAPS[kind]
    inset = TAP_METAL_INSET

    def strip(x, y, w, h):
        cell = canvas.pcell(tap, {"w": um(w / 1000), "l": um(h / 1000)})
        canvas.place(cell, pya.Trans(x, y))

    # tap strips stop short of each other, so that their contact arrays keep their spacing across the joint
    def joint(x0, y0, x1, y1):
        canvas.box("Activ", x0, y0, x1, y1)
        if kind == "nmos":
            canvas.box("pSD", x0 - TAP_IMPLANT, y0 - TAP_IMPLANT, x1 + TAP_IMPLANT, y1 + TAP_IMPLANT)

    left, right, bottom, top = frame.left, frame.right, frame.bottom, frame.top
    side = top - bottom - 2 * TAP - 2 * TAP_JOINT
    inner = right - left - 2 * TAP - 2 * TAP_JOINT
    strip(left, bottom, right - left, TAP)
    strip(left, top - TAP, right - left, TAP)
    for x in (left, right - TAP):
        strip(x, bottom + TAP + TAP_JOINT, TAP, side)
        joint(x, bottom + TAP, x + TAP, bottom + TAP + TAP_JOINT)
        joint(x, top - TAP - TAP_JOINT, x + TAP, top - TAP)
        canvas.box("Metal1", x + inset, bottom + inset, x + TAP - inset, top - inset)
    for y in [bottom, top - TAP] + strips:
        canvas.box("Metal1", left + inset, y + inset, right - inset, y + TAP - inset)
    for y in strips:
        strip(left + TAP + TAP_JOINT, y, inner, TAP)
        joint(left + TAP, y, left + TAP + TAP_JOINT, y + TAP)
        joint(right - TAP - TAP_JOINT, y, right - TAP, y + TAP)


def stack(rows, tie, y0, plan):
    placed = []
    cursor = y0 + TAP + CHANNEL_GAP
    for index, row in enumerate(rows):
        channel = Channel(cursor, channel_slots(row, plan, [tie] if index == 0 else []))
        base = channel.bottom + channel.height + CHANNEL_GAP + BELOW
        strip = base + row.height + TAP_GAP
        placed.append((channel, base, strip))
        cursor = strip + TAP + CHANNEL_GAP
    return placed


def content_width(rows):
    return max(row.width for row in rows)


def well_size(rows, tie, width, plan):
    placed = stack(rows, tie, 0, plan)
    return width + 2 * TAP + MARGIN_LEFT + MARGIN_RIGHT, placed[-1][2] + TAP


def axis_of(x0, width):
    return x0 + TAP + MARGIN_LEFT + snap(width / 2)


def draw_well(canvas, kind, tie, rows, x0, y0, width, plan):
    channels = []
    placed = stack(rows, tie, y0, plan)
    for row, (channel, base, strip) in zip(rows, placed):
        channels.append(channel)
        if row.middle and row.left:
            raise LayoutError("a row holds either centre items or mirrored halves, not both")
        x = plan.axis - block_width(row.middle) // 20 * 10
        for item in row.middle:
            channel.stubs += item.draw(canvas, x, base)
            plan.routes["centre"].append(item.tag)
            x += item.width + SLOT_GAP

        # each right item is its left partner drawn in the mirror of the axis
        first = len(canvas.devices)
        x = plan.axis - AXIS_GAP // 2 - block_width(row.left)
        for item, partner in zip(row.left, row.right):
            channel.stubs += item.draw(canvas, x, base)
            with canvas.mirrored(plan.axis):
                channel.stubs += partner.draw(canvas, x, base)
            if item.tag in row.centre:
                plan.routes["centre"] += [item.tag, partner.tag]
            else:
                plan.routes["pairs"].append([item.tag, partner.tag])
            x += item.width + SLOT_GAP
        if row.inner:
            boxes = [placed["box"] for placed in canvas.devices[first + 2 * (len(row.left) - row.inner) :]]
            extent = [min(box[0] for box in boxes), min(box[1] for box in boxes), max(box[2] for box in boxes), max(box[3] for box in boxes)]
            plan.routes["rows"].append({"groups": row.groups, "together": row.together, "box": extent})
    strips = [strip for _, _, strip in placed]
    frame_width, frame_height = well_size(rows, tie, width, plan)
    frame = pya.Box(x0, y0, x0 + frame_width, y0 + frame_height)
    draw_taps(canvas, kind, frame, strips[:-1])

    # the ring joins the tie net in the lowest channel
    channels[0].stubs.append(Terminal(tie, x0 + TAP + MARGIN_LEFT // 2, y0 + TAP // 2, "ring", "tie"))
    return Well(kind, tie, frame, channels)


def pair_rows(first, second, dummy, width):
    """Rows of the input pair, each half an ABBA sequence of both devices and its mirror image the other half with
    the devices swapped, so that the two devices see the same wiring. The rows go in twos of opposite sequences,
    which cancel at each distance from the axis. A last row without a partner, or the outer places of a row beyond
    its shorter partner, cancel four at a time. Two places left over hold each device on both sides of the axis,
    and the devices then share their centroid in every row length. A dummy ends each row."""
    count = len(first)
    unit = max(item.width for item in first + second) + SLOT_GAP
    per_row = max(1, ((width - AXIS_GAP) // 2 - dummy.width) // unit)
    lines = math.ceil(count / per_row)
    per_row = math.ceil(count / lines)
    sizes = [min(per_row, count - line * per_row) for line in range(lines)]
    letters = [list((("ABBA" if line % 2 == 0 else "BAAB") * size)[:size]) for line, size in enumerate(sizes)]
    swapped = {"A": "B", "B": "A"}

    # places without a partner at the same distance from the axis, from the outside in
    if lines % 2:
        line, spare = lines - 1, sizes[-1]
    else:
        line, spare = lines - 2, sizes[-2] - sizes[-1]
        letters[-1] = [swapped[letter] for letter in letters[-2][spare:]]
    pairs = [[(letter, swapped[letter]) for letter in text] for text in letters]
    if spare % 4 == 2:
        for place in (spare - 2, spare - 1):
            letter = letters[line][place]
            pairs[line][place] = (letter, letter)

    pools = {"A": iter(first), "B": iter(second)}
    left = [[dummy, *(next(pools[letter]) for letter, _ in row)] for row in pairs]
    right = [[dummy, *(next(pools[letter]) for _, letter in row)] for row in pairs]
    return [Row(left=items, right=partners) for items, partners in zip(left, right)]


@dataclass
class Matched:
    """A set of devices in common-centroid order, its left items from the outside in and their mirror partners on
    the right, with the pairs kept side by side at its centre."""
    dummy: object
    left: list
    right: list
    groups: list
    nets: set
    centre_left: list = field(default_factory=list)
    centre_right: list = field(default_factory=list)
    together: list = field(default_factory=list)

    @property
    def items(self):
        return [self.dummy, *self.left, *self.right, *self.centre_left, *self.centre_right]

    # one row, the mirror image of itself about the axis, with a dummy at each end
    def row(self):
        left = [self.dummy, *self.left, *self.centre_left]
        right = [self.dummy, *self.right, *self.centre_right]
        centre = {item.tag for item in self.centre_left + self.centre_right}
        return Row(left=left, right=right, groups=self.groups, together=self.together, centre=centre, inner=len(left))


def choose_width(arrange, low, high, plan, step=2000, aspect=2.0):
    best = None
    for width in range(snap(low), snap(high) + step, step):
        wells = arrange(width)
        used = max(content_width(rows) for rows in wells.values())
        sizes = [well_size(rows, tie, used, plan) for (kind, tie), rows in wells.items()]
        block_w = sizes[0][0]
        block_h = sum(height for _, height in sizes) + WELL_GAP * (len(sizes) - 1)
        if max(block_w, block_h) > aspect * min(block_w, block_h):
            continue
        if best is None or block_w * block_h < best[0]:
            best = (block_w * block_h, width)
    if best is None:
        raise LayoutError(f"no content width from {low} nm to {high} nm keeps the block within an aspect ratio of {aspect}")
    return best[1]


def place_columns(tracks, channels, left, right, plan):
    """Metal4 columns on slots placed symmetrically about the axis. The supply spines take the axis, the two nets
    of a mirrored pair take mirrored slots, and a slot holds several nets whose columns do not overlap."""
    reach = (min(plan.axis - left, right - plan.axis) - COLUMN_PITCH) // COLUMN_PITCH
    taken = {plan.axis + k * COLUMN_PITCH: [] for k in range(-reach, reach + 1)}
    shared = [net for net in tracks if len(tracks[net]) > 1]

    def span(net):
        ys = [channels[index].track(net) for index in tracks[net]]
        return min(ys) - TRACK_PITCH, max(ys) + TRACK_PITCH

    def free(slot, net):
        low, high = span(net)
        return slot in taken and all(high < start or end < low for start, end in taken[slot])

    def median(net):
        xs = sorted(x for found in tracks[net].values() for x in found)
        return xs[len(xs) // 2]

    columns = {}
    for net in shared:
        if net in plan.ties:
            slots = [plan.axis + k * COLUMN_PITCH for k in (-1, 0, 1)]
            if not all(free(slot, net) for slot in slots):
                raise LayoutError(f"the {net} spine has no room on the axis")
            for slot in slots:
                taken[slot].append(span(net))
            columns[net] = [plan.axis]

    for net in sorted(shared, key=lambda net: -sum(len(xs) for xs in tracks[net].values())):
        if net in columns:
            continue
        partner = plan.image.get(net, net)
        if partner == net and net in plan.mirrored and free(plan.axis, net):
            taken[plan.axis].append(span(net))
            columns[net] = [plan.axis]
            continue
        if partner == net and net in plan.mirrored:
            options = [slot for slot in taken if slot < plan.axis and free(slot, net) and free(2 * plan.axis - slot, net)]
            if not options:
                raise LayoutError(f"{len(shared)} nets need Metal4 columns, and {net} finds no free pair of slots")
            best = max(options)
            taken[best].append(span(net))
            taken[2 * plan.axis - best].append(span(net))
            columns[net] = [best, 2 * plan.axis - best]
            continue
        if partner != net and partner in shared:
            on_right = plan.sides[net] > 0 if net in plan.sides else median(net) > median(partner)
            if on_right:
                net, partner = partner, net
            wanted = min(median(net), plan.axis - COLUMN_PITCH)
            options = [slot for slot in taken if slot < plan.axis and free(slot, net) and free(2 * plan.axis - slot, partner)]
        else:
            wanted = median(net)
            options = [slot for slot in taken if free(slot, net)]
        if not options:
            raise LayoutError(f"{len(shared)} nets need Metal4 columns, and {net} finds no free slot")
        best = min(options, key=lambda slot: (abs(slot - wanted), slot))
        taken[best].append(span(net))
        columns[net] = [best]
        if partner != net and partner in shared:
            taken[2 * plan.axis - best].append(span(partner))
            columns[partner] = [2 * plan.axis - best]
    return columns


def route(canvas, channels, left, right, plan):
    tracks = {}
    for index, channel in enumerate(channels):
        for stub in channel.stubs:
            y = channel.track(stub.net)
            canvas.via(1, stub.x, stub.y)
            canvas.via(2, stub.x, y)
            low, high = sorted((stub.y, y))
            canvas.box("Metal2", stub.x - WIRE // 2, low - WIRE // 2, stub.x + WIRE // 2, high + WIRE // 2)
            tracks.setdefault(stub.net, {}).setdefault(index, []).append(stub.x)
            plan.routes["stubs"].append({"net": stub.net, "device": stub.device, "pin": stub.pin, "x": stub.x, "y": stub.y, "track": y})

    columns = place_columns(tracks, channels, left, right, plan)
    for net, found in tracks.items():
        spine = net in plan.ties and net in columns
        for index, xs in found.items():
            channel = channels[index]
            y, wire = channel.track(net), channel.wire(net)
            ends = xs + columns.get(net, [])
            if net in plan.ties:
                ends += [plan.axis - SPINE_WIRE // 2 + WIRE // 2, plan.axis + SPINE_WIRE // 2 - WIRE // 2]
            low, high = min(ends), max(ends)
            if high - low < 2 * WIRE:
                if high < plan.axis:
                    low = high - 2 * WIRE
                else:
                    high = low + 2 * WIRE
            canvas.box("Metal3", low - WIRE // 2, y - wire // 2, high + WIRE // 2, y + wire // 2)
            plan.routes["tracks"].append({"net": net, "y": y, "x0": low - WIRE // 2, "x1": high + WIRE // 2, "wire": wire})
            for x in columns.get(net, []):
                if spine:
                    canvas.via_array(3, x - SPINE_WIRE // 2, y - wire // 2, x + SPINE_WIRE // 2, y + wire // 2)
                else:
                    canvas.via(3, x, y)
        ys = [channels[index].track(net) for index in found]
        ends = max(channels[index].wire(net) for index in found) // 2
        half = (SPINE_WIRE if spine else WIRE) // 2
        for x in columns.get(net, []):
            canvas.box("Metal4", x - half, min(ys) - ends, x + half, max(ys) + ends)
            plan.routes["columns"].append({"net": net, "x": x, "y0": min(ys), "y1": max(ys), "wire": 2 * half})
    return tracks


def label_ports(canvas, channels, tracks, ports, plan):
    for port in ports:
        if port not in tracks:
            raise LayoutError(f"port {port} has no wire to be labelled on")
        index = min(tracks[port])
        x = plan.axis if port in plan.ties else min(tracks[port][index])
        y = channels[index].track(port)
        canvas.text("Metal3", port, x, y)
        plan.routes["ports"].append({"net": port, "x": x, "y": y})


def cover(canvas, wells):
    for well in wells:
        if well.kind == "pmos":
            nwell = well.frame.enlarged(NWELL_OVER_TAP, NWELL_OVER_TAP)
            canvas.box("NWell", nwell.left, nwell.bottom, nwell.right, nwell.top)
    extent = pya.Box()
    for well in wells:
        extent += well.frame
    extent = extent.enlarged(TGO_OVER, TGO_OVER)
    canvas.box("ThickGateOx", extent.left, extent.bottom, extent.right, extent.top)
