import math
from dataclasses import dataclass, field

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

    def layer(self, pair):
        return self.layout.layer(*pair)

    def box(self, name, x0, y0, x1, y1):
        box = pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layer(LAYERS[name])).insert(box)

    def text(self, metal, string, x, y):
        self.top.shapes(self.layer(TEXT[metal])).insert(pya.Text(string, pya.Trans(x, y)))

    def via(self, level, x, y):
        half = WIRE // 2
        lower, upper = ("Metal1", "Metal2", "Metal3", "Metal4")[level - 1 : level + 1]
        self.box(lower, x - half, y - half, x + half, y + half)
        self.box(upper, x - half, y - half, x + half, y + half)
        self.box(f"Via{level}", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                raise LayoutError(f"library {LIBRARY} has no PCell {name}")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, trans, tag=None):
        instance = self.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        if tag is not None:
            instance.set_property(DEVICE_PROPERTY, tag)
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
            Terminal(self.nets["s"], middle - STUB_PITCH, top + STRAP_GAP + WIRE // 2),
            Terminal(self.nets["d"], middle, y + (DRAIN_STRAP[0] + DRAIN_STRAP[1]) // 2),
            Terminal(self.nets["g"], middle + STUB_PITCH, centre),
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
            terminals.append(Terminal(self.nets[pin], snap(pad.center().x), snap(pad.center().y)))
        return terminals


def common_centroid(first, second):
    units = []
    for k in range(0, max(len(first), len(second)), 2):
        a, b = first[k : k + 2], second[k : k + 2]
        if len(a) == 2 and len(b) == 2:
            units.append([a[0], b[0], b[1], a[1]])
        else:
            units.append(a + b)
    return units


def block_width(items):
    return sum(item.width for item in items) + SLOT_GAP * (len(items) - 1)


def pack(blocks, width):
    rows = []
    for block in sorted(blocks, key=lambda block: -max(item.height for item in block)):
        for row in rows:
            if block_width(row) + SLOT_GAP + block_width(block) <= width:
                row.extend(block)
                break
        else:
            rows.append(list(block))
    return rows


def row_nets(row, extra=()):
    nets = list(extra)
    for item in row:
        for net in item.nets.values():
            if net not in nets:
                nets.append(net)
    return nets


@dataclass
class Channel:
    bottom: int
    nets: list
    stubs: list = field(default_factory=list)

    def track(self, net):
        return self.bottom + TRACK_PITCH // 2 + self.nets.index(net) * TRACK_PITCH

    @property
    def height(self):
        return len(self.nets) * TRACK_PITCH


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


def stack(rows, tie, y0):
    placed = []
    cursor = y0 + TAP + CHANNEL_GAP
    for index, row in enumerate(rows):
        channel = Channel(cursor, row_nets(row, [tie] if index == 0 else []))
        base = channel.bottom + channel.height + CHANNEL_GAP + BELOW
        strip = base + max(item.height for item in row) + TAP_GAP
        placed.append((channel, base, strip))
        cursor = strip + TAP + CHANNEL_GAP
    return placed


def content_width(rows):
    return max(block_width(row) for row in rows)


def well_size(rows, tie, width):
    placed = stack(rows, tie, 0)
    return width + 2 * TAP + MARGIN_LEFT + MARGIN_RIGHT, placed[-1][2] + TAP


def draw_well(canvas, kind, tie, rows, x0, y0, width):
    content_left = x0 + TAP + MARGIN_LEFT
    channels = []
    placed = stack(rows, tie, y0)
    for row, (channel, base, strip) in zip(rows, placed):
        channels.append(channel)
        x = content_left
        for item in row:
            channel.stubs += item.draw(canvas, x, base)
            x += item.width + SLOT_GAP
    strips = [strip for _, _, strip in placed]
    frame_width, frame_height = well_size(rows, tie, width)
    frame = pya.Box(x0, y0, x0 + frame_width, y0 + frame_height)
    draw_taps(canvas, kind, frame, strips[:-1])

    # the ring joins the tie net in the lowest channel
    channels[0].stubs.append(Terminal(tie, x0 + TAP + MARGIN_LEFT // 2, y0 + TAP // 2))
    return Well(kind, tie, frame, channels)


def centroid_rows(units, dummy, width):
    unit = max(block_width(items) + SLOT_GAP for items in units)
    ends = 2 * (dummy.width + SLOT_GAP)
    per_row = min(len(units), max(1, (width - ends + SLOT_GAP) // unit))
    count = math.ceil(len(units) / per_row)
    per_row = math.ceil(len(units) / count)
    rows = []
    for start in range(0, len(units), per_row):
        rows.append([dummy] + [item for items in units[start : start + per_row] for item in items] + [dummy])
    return rows


def choose_width(arrange, low, high, step=2000, aspect=2.0):
    best = None
    for width in range(snap(low), snap(high) + step, step):
        wells = arrange(width)
        used = max(content_width(rows) for rows in wells.values())
        sizes = [well_size(rows, tie, used) for (kind, tie), rows in wells.items()]
        block_w = sizes[0][0]
        block_h = sum(height for _, height in sizes) + WELL_GAP * (len(sizes) - 1)
        if max(block_w, block_h) > aspect * min(block_w, block_h):
            continue
        if best is None or block_w * block_h < best[0]:
            best = (block_w * block_h, width)
    if best is None:
        raise LayoutError(f"no content width from {low} nm to {high} nm keeps the block within an aspect ratio of {aspect}")
    return best[1]


def route(canvas, channels, left, right):
    tracks = {}
    for index, channel in enumerate(channels):
        for stub in channel.stubs:
            y = channel.track(stub.net)
            canvas.via(1, stub.x, stub.y)
            canvas.via(2, stub.x, y)
            low, high = sorted((stub.y, y))
            canvas.box("Metal2", stub.x - WIRE // 2, low - WIRE // 2, stub.x + WIRE // 2, high + WIRE // 2)
            tracks.setdefault(stub.net, {}).setdefault(index, []).append(stub.x)

    # one Metal4 column for every net whose tracks lie in more than one channel
    slots = list(range(snap(left + COLUMN_PITCH), right - COLUMN_PITCH, COLUMN_PITCH))
    columns = {}
    shared = [net for net in tracks if len(tracks[net]) > 1]
    if len(shared) > len(slots):
        raise LayoutError(f"{len(shared)} nets need Metal4 columns, the block has room for {len(slots)}")
    for net in sorted(shared, key=lambda net: -sum(len(xs) for xs in tracks[net].values())):
        xs = sorted(x for found in tracks[net].values() for x in found)
        wanted = xs[len(xs) // 2]
        best = min(slots, key=lambda slot: abs(slot - wanted))
        slots.remove(best)
        columns[net] = best

    for net, found in tracks.items():
        for index, xs in found.items():
            y = channels[index].track(net)
            ends = xs + ([columns[net]] if net in columns else [])
            low, high = min(ends), max(ends)
            if high - low < 2 * WIRE:
                high = low + 2 * WIRE
            canvas.box("Metal3", low - WIRE // 2, y - WIRE // 2, high + WIRE // 2, y + WIRE // 2)
            if net in columns:
                canvas.via(3, columns[net], y)
        if net in columns:
            ys = [channels[index].track(net) for index in found]
            x = columns[net]
            canvas.box("Metal4", x - WIRE // 2, min(ys) - WIRE // 2, x + WIRE // 2, max(ys) + WIRE // 2)
    return tracks


def label_ports(canvas, channels, tracks, ports):
    for port in ports:
        if port not in tracks:
            raise LayoutError(f"port {port} has no wire to be labelled on")
        index = min(tracks[port])
        x = min(tracks[port][index])
        canvas.text("Metal3", port, x, channels[index].track(port))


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
