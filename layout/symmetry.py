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
