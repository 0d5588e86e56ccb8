import pya

LIBRARY = "SG13_dev"
GATPOLY = (5, 0)
ACTIV = (1, 0)
METAL1 = (8, 0)

# a 1 um by 100 um Metal1 wire on a 0.3 um by 0.45 um gate, about 740 times the gate area
WIRE_WIDTH = 1000
WIRE_LENGTH = 100000
CONTACT_ABOVE = 1000


def bbox(cell, layout, pair):
    box = pya.Box()
    for shape in cell.begin_shapes_rec(layout.layer(*pair)).each():
        box += shape.shape().bbox().transformed(shape.trans())
    if box.empty():
        raise RuntimeError(f"{cell.name} has no shapes on layer {pair[0]}/{pair[1]}")
    return box


def build(out):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("planted")

    mos = layout.create_cell("nmosHV", LIBRARY, {"w": "0.3u", "l": "0.45u", "ng": "1"})
    contact = layout.create_cell("via_stack", LIBRARY, {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1})
    if mos is None or contact is None:
        raise RuntimeError(f"library {LIBRARY} has no nmosHV or via_stack PCell")
    top.insert(pya.CellInstArray(mos.cell_index(), pya.Trans()))

    # gate contact above the active area, joined to the finger by a GatPoly bridge
    finger = bbox(mos, layout, GATPOLY)
    active = bbox(mos, layout, ACTIV)
    pad = bbox(contact, layout, GATPOLY)
    x = finger.center().x
    y = active.top + CONTACT_ABOVE
    top.insert(pya.CellInstArray(contact.cell_index(), pya.Trans(x - pad.center().x, y - pad.center().y)))
    top.shapes(layout.layer(*GATPOLY)).insert(pya.Box(finger.left, finger.top - 10, finger.right, y))

    # long wire upwards, with no diode on the net
    half = WIRE_WIDTH // 2
    top.shapes(layout.layer(*METAL1)).insert(pya.Box(x - half, y - pad.height() // 2, x + half, y + WIRE_LENGTH))

    layout.write(out)


if "out" not in globals():
    raise RuntimeError("give out with -rd out=PATH")
build(globals()["out"])
