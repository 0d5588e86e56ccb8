import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]

import draw
from frame_sizer import design as design_module

PAIR = ("M1", "M2")


def instances(canvas, device):
    for name in device.instance_names():
        if device.kind == "rppd":
            yield draw.Resistor(canvas, device.w, device.l, device.pins, name)
        else:
            yield draw.Mos(canvas, device.kind, device.w, device.l, device.ng, device.pins, name)


def substrate_net(point):
    nets = {device.pins["b"] for device in point.devices if device.kind == "nmos"}
    nets |= {device.pins["bn"] for device in point.devices if device.kind == "rppd"}
    if len(nets) > 1:
        raise draw.LayoutError(f"nmos bodies and resistor substrates on more than one net: {', '.join(sorted(nets))}")
    return nets.pop() if nets else None


def well_of(device, substrate):
    if device.kind == "pmos":
        return ("pmos", device.pins["b"])
    return ("nmos", substrate)


def build(design_path, out_path):
    point = design_module.load(design_path, required=PAIR)
    canvas = draw.Canvas(point.name)
    substrate = substrate_net(point)

    blocks = {}
    for device in point.devices:
        if device.name not in PAIR:
            blocks.setdefault(well_of(device, substrate), []).extend([item] for item in instances(canvas, device))

    # input pair, common centroid with a dummy at each end of its rows
    first, second = (point.device(name) for name in PAIR)
    if len({(device.kind, device.w, device.l, device.ng, device.count, device.pins["b"]) for device in (first, second)}) != 1:
        raise draw.LayoutError(f"input pair {' and '.join(PAIR)} differ in kind, size, count or body")
    units = draw.common_centroid(list(instances(canvas, first)), list(instances(canvas, second)))
    body = first.pins["b"]
    dummy = draw.Mos(canvas, first.kind, first.w / first.ng, first.l, 1, dict.fromkeys("dgs", body), "dummy")
    pair_well = well_of(first, substrate)
    blocks.setdefault(pair_well, [])

    def arrange(width):
        rows = {}
        for key, found in blocks.items():
            extra = draw.centroid_rows(units, dummy, width) if key == pair_well else []
            rows[key] = draw.pack(extra + found, width)
        return rows

    widest = max((draw.block_width(block) for found in blocks.values() for block in found), default=0)
    smallest_pair = draw.block_width([dummy, *units[0], dummy])
    total = sum(draw.block_width(block) + draw.SLOT_GAP for found in blocks.values() for block in found)
    total += sum(draw.block_width(unit) + draw.SLOT_GAP for unit in units)
    width = draw.choose_width(arrange, max(widest, smallest_pair), max(widest, smallest_pair, total))
    wells = arrange(width)
    width = max(draw.content_width(rows) for rows in wells.values())

    drawn = []
    y = 0
    for kind, tie in sorted(wells, key=lambda key: (key[0] != "nmos", key[1])):
        well = draw.draw_well(canvas, kind, tie, wells[(kind, tie)], 0, y, width)
        drawn.append(well)
        y = well.frame.top + draw.WELL_GAP

    channels = [channel for well in drawn for channel in well.channels]
    tracks = draw.route(canvas, channels, 0, max(well.frame.right for well in drawn))
    draw.label_ports(canvas, channels, tracks, point.ports)
    draw.cover(canvas, drawn)

    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    canvas.write(out_path)
    print(f"area_um2 = {canvas.top.dbbox().area():.3f}")


missing = [name for name in ("design", "out") if name not in globals()]
if missing:
    raise draw.LayoutError(f"give {' and '.join(missing)} with -rd NAME=VALUE")
build(globals()["design"], globals()["out"])
