import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]

import draw
import symmetry
from frame_sizer import design as design_module
from frame_sizer import runs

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


def interleaved(first, second):
    """A pair that differs in its gates alone is one differential stage on shared drain and source nets. It is kept
    together in ABBA order on the axis, where its differential currents cancel before they reach the supply
    wiring. Split between the halves they would flow in the supply of each half, which the output sinks share."""
    items = []
    for k in range(0, len(first), 2):
        a, b = first[k : k + 2], second[k : k + 2]
        items += [a[0], b[0], *b[1:], *a[1:]]
    return items


def dummy_of(canvas, device):
    return draw.Mos(canvas, device.kind, device.w / device.ng, device.l, 1, dict.fromkeys("dgs", device.pins["b"]), "dummy")


def dispersed(canvas, devices):
    """The left items of a matched set from the outside in and their mirror partners. Each device has half of its
    instances on the left, spread evenly over the half in proportion to its count, ties in the order of the set,
    and the other half in the mirror places, so that each device has its centroid on the axis."""
    items = [list(instances(canvas, device)) for device in devices]
    size = sum(device.count // 2 for device in devices)
    places = sorted(((k + 0.5) * size / (device.count // 2), index, k) for index, device in enumerate(devices) for k in range(device.count // 2))
    left = [items[index][k] for _, index, k in places]
    right = [items[index][devices[index].count // 2 + k] for _, index, k in places]
    return left, right


def common_centroid(canvas, groups, beside, substrate, supplies):
    """The matched sets of each well in common-centroid order with a dummy at each end, and the pairs kept side by
    side on the axis. Such a pair joins the set of its well with which it shares most nets other than the
    supplies, and stands alone with its own dummies when every set of its well holds a pair already."""
    sets = {}
    for members, joining in groups:
        devices = members + joining
        left, right = dispersed(canvas, devices)
        outside = next(device for device in devices if left[0].tag in device.instance_names())
        names = [[device.name for device in members]] + [[device.name] for device in joining]
        nets = {net for device in devices for net in device.pins.values()} - supplies
        sets.setdefault(well_of(members[0], substrate), []).append(draw.Matched(dummy_of(canvas, outside), left, right, names, nets))

    for first, second in beside:
        ordered = interleaved(list(instances(canvas, first)), list(instances(canvas, second)))
        count = len(ordered) // 2
        nets = {net for device in (first, second) for net in device.pins.values()} - supplies
        well = well_of(first, substrate)
        free = [found for found in sets.get(well, []) if not found.together]
        if free:
            matched = max(free, key=lambda found: len(found.nets & nets))
        else:
            matched = draw.Matched(dummy_of(canvas, first), [], [], [], nets)
            sets.setdefault(well, []).append(matched)
        matched.centre_left += ordered[:count]
        matched.centre_right += ordered[count:][::-1]
        matched.together.append([first.name, second.name])
    return sets


def sides_of(halves):
    left = {net for pairs in halves.values() for item, _ in pairs for net in item.nets.values()}
    right = {net for pairs in halves.values() for _, item in pairs for net in item.nets.values()}
    sides = {net: -1 for net in left - right}
    sides.update({net: 1 for net in right - left})
    return sides


def build(design_path, out_path):
    point = design_module.load(design_path, required=PAIR)
    canvas = draw.Canvas(point.name)
    substrate = substrate_net(point)
    first, second = (point.device(name) for name in PAIR)
    try:
        pairs, centre, image = symmetry.mirror_pairs(point.devices, (first, second))
    except symmetry.SymmetryError as error:
        raise draw.LayoutError(str(error)) from None

    # The mirrored halves, the rows of matched sets and side-by-side pairs, and the centre items are gathered for
    # each well. Any other device with several instances on self-mirrored nets is split between the halves.
    supplies = {device.pins["b"] for device in point.devices if device.kind != "rppd"} | {substrate}
    halves, blocks, beside = {}, {}, []
    for left, right in pairs:
        well = well_of(left, substrate)
        if well != well_of(right, substrate):
            raise draw.LayoutError(f"{left.name} and {right.name} sit in different wells")
        if all(left.pins[pin] == right.pins[pin] for pin in left.pins if pin != "g"):
            beside.append((left, right))
        else:
            halves.setdefault(well, []).extend(zip(instances(canvas, left), instances(canvas, right)))
    twins, centre = symmetry.copies(centre)
    beside += twins
    groups, centre = symmetry.matched_sets(centre, image, supplies)
    for device in centre:
        items = list(instances(canvas, device))
        well = well_of(device, substrate)
        if symmetry.self_mirrored(device, image) and len(items) > 1:
            half = len(items) // 2
            halves.setdefault(well, []).extend(zip(items[:half], items[half : 2 * half]))
            items = items[2 * half :]
        blocks.setdefault(well, []).extend([item] for item in items)
    sets = common_centroid(canvas, groups, beside, substrate, supplies)
    ties = tuple(sorted({tie for _, tie in [*halves, *blocks, *sets]}))

    # input pair, its two devices mirrored about the axis, with a dummy at each end of its rows
    if len({(device.kind, device.w, device.l, device.ng, device.count, device.pins["b"]) for device in (first, second)}) != 1:
        raise draw.LayoutError(f"input pair {' and '.join(PAIR)} differ in kind, size, count or body")
    first_items, second_items = list(instances(canvas, first)), list(instances(canvas, second))
    dummy = dummy_of(canvas, first)
    pair_well = well_of(first, substrate)
    wells = sorted({*halves, *blocks, *sets, pair_well}, key=lambda key: (key[0] != "nmos", key[1]))
    mirrored = {net for found in halves.values() for pair in found for item in pair for net in item.nets.values()}
    mirrored |= {net for item in first_items + second_items + [dummy] for net in item.nets.values()}
    mirrored |= {net for found in sets.values() for matched in found for item in matched.items for net in item.nets.values()}
    plan = draw.Plan(image, sides_of(halves), ties, mirrored)

    # the NMOS halves lie next to the PMOS well and the input pair, which keeps the P nodes short
    def arrange(width):
        rows = {}
        for key in wells:
            pair_rows = draw.pair_rows(first_items, second_items, dummy, width) if key == pair_well else []
            set_rows = [matched.row() for matched in sets.get(key, [])]
            half_rows = draw.pack_halves(halves.get(key, []), (width - draw.AXIS_GAP) // 2, set_rows)
            centre_rows = [draw.Row(middle=row) for row in draw.pack(blocks.get(key, []), width)]
            if key[0] == "nmos":
                rows[key] = centre_rows + half_rows + pair_rows
            else:
                rows[key] = pair_rows + half_rows + centre_rows
        return rows

    widest = max((draw.block_width(block) for found in blocks.values() for block in found), default=0)
    widest_half = max((2 * item.width + draw.AXIS_GAP for found in halves.values() for item, _ in found), default=0)
    smallest_pair = 2 * draw.block_width([dummy, first_items[0]]) + draw.AXIS_GAP
    widest_set = max((matched.row().width for found in sets.values() for matched in found), default=0)
    low = max(widest, widest_half, smallest_pair, widest_set)
    total = sum(draw.block_width(block) + draw.SLOT_GAP for found in blocks.values() for block in found)
    total += sum(2 * (item.width + draw.SLOT_GAP) for found in halves.values() for item, _ in found)
    total += sum(item.width + draw.SLOT_GAP for item in first_items + second_items)
    total += sum(matched.row().width + draw.SLOT_GAP for found in sets.values() for matched in found)
    width = draw.choose_width(arrange, low, max(low, total), plan)
    rows = arrange(width)
    width = max(draw.content_width(found) for found in rows.values())
    width += width % 20
    plan.axis = draw.axis_of(0, width)

    drawn = []
    y = 0
    for kind, tie in wells:
        well = draw.draw_well(canvas, kind, tie, rows[(kind, tie)], 0, y, width, plan)
        drawn.append(well)
        y = well.frame.top + draw.WELL_GAP

    channels = [channel for well in drawn for channel in well.channels]
    tracks = draw.route(canvas, channels, 0, max(well.frame.right for well in drawn), plan)
    draw.label_ports(canvas, channels, tracks, point.ports, plan)
    draw.cover(canvas, drawn)

    with runs.replacing(out_path) as partial:
        canvas.write(partial)
    routes = dict(plan.routes, axis=plan.axis, devices=canvas.devices)
    runs.write_atomic(Path(out_path).with_suffix(".routes.json"), json.dumps(routes, indent=1))
    print(f"area_um2 = {canvas.top.dbbox().area():.3f}")


missing = [name for name in ("design", "out") if name not in globals()]
if missing:
    raise draw.LayoutError(f"give {' and '.join(missing)} with -rd NAME=VALUE")
build(globals()["design"], globals()["out"])
