class SymmetryError(RuntimeError):
    pass


def signature(device):
    return (device.kind, device.group, device.w, device.l, device.ng, device.count, tuple(sorted(device.pins)))


def links(first, second, image):
    """The new net links that make second the mirror image of first, or None when it is not one. At least one pin
    must already be linked, so that two copies of a device on the same nets are not taken for a pair."""
    linked = False
    found = {}
    for pin, net in first.pins.items():
        other = second.pins[pin]
        if net in image or other in image:
            if image.get(net) != other:
                return None
            linked = True
        elif net != other:
            if found.get(net, other) != other or found.get(other, net) != net:
                return None
            found[net], found[other] = other, net
    return found if linked else None


def mirror_pairs(devices, pair):
    """The mirrored device pairs of a differential circuit, the first listed device of each pair first, the devices
    left for the centre, and the net image that maps each side onto the other. Links grow from the input pair:
    two devices of the same group and size whose pins differ only by linked nets, or by new nets where at least
    one pin is linked, are a pair."""
    first, second = pair
    if signature(first) != signature(second):
        raise SymmetryError(f"input pair {first.name} and {second.name} differ in kind, group, size or count")
    image = {}
    for pin, net in first.pins.items():
        if net != second.pins[pin]:
            image[net], image[second.pins[pin]] = second.pins[pin], net
    if not image:
        raise SymmetryError(f"input pair {first.name} and {second.name} share every net")

    rest = [device for device in devices if device is not first and device is not second]
    pairs = []
    growing = True
    while growing:
        growing = False
        for i, left in enumerate(rest):
            for right in rest[i + 1 :]:
                if signature(left) != signature(right):
                    continue
                found = links(left, right, image)
                if found is None:
                    continue
                image.update(found)
                pairs.append((left, right))
                rest = [device for device in rest if device is not left and device is not right]
                growing = True
                break
            if growing:
                break

    for left, right in [pair, *pairs]:
        for pin, net in left.pins.items():
            if image.get(net, net) != right.pins[pin]:
                raise SymmetryError(f"{left.name} and {right.name} are not mirror images on pin {pin} ({net} and {right.pins[pin]})")
    return pairs, rest, image


def self_mirrored(device, image):
    return all(image.get(net, net) == net for net in device.pins.values())


def matched_sets(devices, image, supplies):
    """Sets of devices drawn in common-centroid rows, each with the devices that join its row, and the devices left.
    A set holds devices of one group, kind, length and body with even counts on self-mirrored nets, each sharing
    its gate or source net with another of the set. Width and count may differ, as between a mirror's diode and its
    copies. A device of the same group, kind and body without a partner of its own length joins the set with which
    it shares most nets other than the supplies, and stays out when it shares none."""
    order = {id(device): index for index, device in enumerate(devices)}

    def key(device):
        return (device.group, device.kind, device.l, device.pins["b"])

    def linked(device, members):
        return any(device.pins["g"] == other.pins["g"] or device.pins["s"] == other.pins["s"] for other in members)

    sets = []
    for device in devices:
        if device.kind not in ("nmos", "pmos") or device.count % 2 or not self_mirrored(device, image):
            continue
        joined = [members for members in sets if key(members[0]) == key(device) and linked(device, members)]
        merged = sorted([device, *(other for members in joined for other in members)], key=lambda item: order[id(item)])
        sets = [members for members in sets if all(members is not other for other in joined)] + [merged]
    sets.sort(key=lambda members: order[id(members[0])])

    groups = [(members, []) for members in sets if len(members) > 1]
    for members in sets:
        if len(members) > 1:
            continue
        single = members[0]
        nets = set(single.pins.values()) - set(supplies)
        best, shared = None, 0
        for found, joining in groups:
            if (found[0].group, found[0].kind, found[0].pins["b"]) != (single.group, single.kind, single.pins["b"]):
                continue
            count = len(nets & {net for other in found for net in other.pins.values()})
            if count > shared:
                best, shared = joining, count
        if best is not None:
            best.append(single)
    placed = {id(device) for found, joining in groups for device in found + joining}
    return groups, [device for device in devices if id(device) not in placed]


def copies(devices):
    """Two transistors of the same group and size on the same nets, listed in pairs, and the devices left. Resistors
    stay out because the side-by-side row ends in transistor dummies."""
    found = {}
    for device in devices:
        if device.kind not in ("nmos", "pmos"):
            continue
        found.setdefault((signature(device), tuple(sorted(device.pins.items()))), []).append(device)
    twins = [tuple(members) for members in found.values() if len(members) == 2]
    taken = {id(device) for pair in twins for device in pair}
    return twins, [device for device in devices if id(device) not in taken]
