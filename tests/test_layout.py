import heapq
import json
import re
import subprocess
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from frame_sizer import design as design_module
from frame_sizer import layout

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "designs" / "opamp.toml"
PCELLS = {"nmosHV": "nmos", "pmosHV": "pmos", "rppd": "rppd"}
CASES = ROOT / "tests" / "cases"
DETECTOR = [CASES / "opamp_detector_counts.toml", CASES / "opamp_detector_large.toml"]
SOURCES = [SOURCE, CASES / "opamp_layout_narrow.toml", CASES / "opamp_layout_large.toml", *DETECTOR]
GRID = 10
# largest distance in pitches between the mean place of a device in the left half of a matched row and that of its set
SPREAD = 0.75
# reach of a pin's stub beyond the box of its instance, sideways and above, and below the box
STUB_REACH = 1000
STUB_BELOW = 1500

sys.path.insert(0, str(ROOT / "layout"))
import symmetry  # noqa: E402

# mirrored device pairs of the op-amp, first the left one, the pair kept together in a centre row because only
# its gates differ, and the devices split between the halves
MIRRORED = [
    ("M3", "M4"), ("M3B", "M4B"), ("M5_1", "M5_2"), ("M6_1", "M6_2"), ("M6C_1", "M6C_2"), ("M7_1", "M7_2"),
    ("M8_1", "M8_2"), ("M8C_1", "M8C_2"), ("M9_1", "M9_2"), ("M10_1", "M10_2"),
]
TOGETHER = ("MC3", "MC4")
SPLIT = ["M0", "MB2"]
# common-centroid sets of the detector in the order of their rows, and the pairs kept side by side on the axis
GROUPS = [["MC2", "MC6"], ["MC12", "MC13"], ["MC10"], ["MC1", "MC5", "MC9", "MC11"]]
BESIDE = [["MC3", "MC4"], ["MC7", "MC8"]]

# read back by KLayout itself, so the tests need no KLayout Python module
READER = """
import json
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cells()[0]
found = {"top": [cell.name for cell in layout.top_cells()], "devices": [], "labels": []}
found["placed"] = []
for instance in top.each_inst():
    found["devices"].append([instance.cell.basic_name(), instance.property(1)])
    box = instance.bbox()
    found["placed"].append([instance.property(1), box.left, box.bottom, box.right, box.top, instance.trans.is_mirror()])
for metal in (8, 10, 30, 50):
    wires = pya.Region(top.begin_shapes_rec(layout.layer(metal, 0)))
    for shape in top.shapes(layout.layer(metal, 25)).each():
        if shape.is_text():
            spot = pya.Region(pya.Box(shape.text_pos, shape.text_pos).enlarged(1, 1))
            found["labels"].append([shape.text_string, metal, not wires.interacting(spot).is_empty()])
            found.setdefault("label_at", {})[shape.text_string] = [shape.text_pos.x, shape.text_pos.y]
with open(report, "w") as handle:
    json.dump(found, handle)
"""


def read_back(gds, folder):
    script, report = folder / "reader.py", folder / "found.json"
    script.write_text(READER)
    subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"gds={gds}", "-rd", f"report={report}"], check=True)
    return json.loads(report.read_text())


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return read_back(layout.build("opamp", SOURCE, folder / "opamp.gds")[0], folder)


def without_device(text, name):
    entries = re.split(r"(?=^\[\[device\]\])", text, flags=re.M)
    kept = [entry for entry in entries if not re.search(rf'^name = "{name}"$', entry, flags=re.M)]
    assert len(kept) == len(entries) - 1
    return "".join(kept)


def test_top_cell(built):
    assert built["top"] == ["opamp"]


def test_every_port_labelled_on_metal(built):
    point = design_module.load(SOURCE)
    assert sorted(name for name, _, _ in built["labels"]) == sorted(point.ports)
    assert all(on_metal for _, _, on_metal in built["labels"])


def device_counts(found, point):
    expected = Counter()
    for device in point.devices:
        expected[device.kind] += device.count
    drawn = Counter()
    names = []
    for cell, tag in found["devices"]:
        kind = PCELLS.get(cell)
        if kind and tag != "dummy":
            drawn[kind] += 1
            names.append(tag)
    assert sorted(names) == sorted(name for device in point.devices for name in device.instance_names())
    return drawn, expected


def test_device_count_per_kind(built):
    drawn, expected = device_counts(built, design_module.load(SOURCE))
    assert drawn == expected


def test_changed_design_point_redraws(tmp_path):
    text = re.sub(r'(name = "M[12]"\n(?:.*\n)*?w = )([0-9.]+)', lambda match: f"{match.group(1)}{float(match.group(2)) / 2}", SOURCE.read_text())
    text += """
[[device]]
name = "MEXTRA"
kind = "nmos"
group = "extra"
w = 3.0
l = 0.5
ng = 1
count = 3
pins = { d = "P1", g = "NB", s = "VSS", b = "VSS" }
"""
    source = tmp_path / "opamp.toml"
    source.write_text(text)
    point = design_module.load(source)
    assert point.device("M1").w == design_module.load(SOURCE).device("M1").w / 2
    found = read_back(layout.build("opamp", source, tmp_path / "opamp.gds")[0], tmp_path)
    drawn, expected = device_counts(found, point)
    assert drawn == expected


def test_parallel_resistors_are_drawn_in_the_centre(tmp_path):
    entry = re.search(r'^\[\[device\]\]\nname = "RB"\n(?:.+\n)+', SOURCE.read_text(), flags=re.M).group(0)
    longer = re.sub(r"^l = ([0-9.]+)$", lambda match: f"l = {2 * float(match.group(1))}", entry, flags=re.M)
    source = tmp_path / "opamp.toml"
    source.write_text(SOURCE.read_text().replace(entry, longer + "\n" + longer.replace('"RB"', '"RB2"')))
    point = design_module.load(source)
    assert [point.device(name).pins for name in ("RB", "RB2")] == [point.device("RB").pins] * 2
    gds, _ = layout.build("opamp", source, tmp_path / "opamp.gds")
    drawn, expected = device_counts(read_back(gds, tmp_path), point)
    assert drawn == expected
    routes = json.loads(gds.with_suffix(".routes.json").read_text())
    assert {"XRB", "XRB2"} <= set(routes["centre"])
    assert not [pair for row in routes["rows"] for pair in row["together"] if "RB" in pair]


def test_missing_device_fails(tmp_path):
    source = tmp_path / "opamp.toml"
    source.write_text(without_device(SOURCE.read_text(), "M2"))
    with pytest.raises(RuntimeError, match="M2"):
        layout.build("opamp", source, tmp_path / "opamp.gds")
    assert not (tmp_path / "opamp.gds").exists()


def test_garbled_toml_fails(tmp_path):
    source = tmp_path / "opamp.toml"
    source.write_text(SOURCE.read_text().replace("[[device]]", "[[device]", 1))
    with pytest.raises(tomllib.TOMLDecodeError):
        tomllib.loads(source.read_text())
    with pytest.raises(RuntimeError, match="TOML"):
        layout.build("opamp", source, tmp_path / "opamp.gds")


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="klayout"):
        layout.build("opamp", SOURCE, tmp_path / "opamp.gds")


@dataclass
class Device:
    name: str
    pins: dict
    kind: str = "nmos"
    group: str = "g"
    w: float = 1.0
    l: float = 1.0
    ng: int = 1
    count: int = 1


def names(pairs):
    return [(left.name, right.name) for left, right in pairs]


def test_mirror_pairs_of_the_design_point():
    point = design_module.load(SOURCE)
    pairs, centre, image = symmetry.mirror_pairs(point.devices, (point.device("M1"), point.device("M2")))
    assert names(pairs) == [*MIRRORED, TOGETHER]
    assert {"M0", "MB5", "MB3", "MC7", "MC8", "RB"} <= {device.name for device in centre}
    assert image["P1"] == "P2" and image["G7_2"] == "G7_1" and image["OUTN"] == "OUTP"
    assert not {"VSS", "VDD", "NB", "PB", "TAIL"} & set(image)


def test_first_listed_device_is_the_left_one():
    pair = (Device("A", {"d": "P1", "g": "INP"}), Device("B", {"d": "P2", "g": "INN"}))
    first = Device("X1", {"d": "P1", "s": "VSS"})
    second = Device("X2", {"d": "P2", "s": "VSS"})
    assert names(symmetry.mirror_pairs([*pair, first, second], pair)[0]) == [("X1", "X2")]
    assert names(symmetry.mirror_pairs([*pair, second, first], pair)[0]) == [("X2", "X1")]


def test_copies_on_the_same_nets_stay_in_the_centre():
    pair = (Device("A", {"d": "P1", "g": "INP"}), Device("B", {"d": "P2", "g": "INN"}))
    copies = [Device("C1", {"d": "X", "g": "VCM"}), Device("C2", {"d": "X", "g": "VCM"})]
    pairs, centre, _ = symmetry.mirror_pairs([*pair, *copies], pair)
    assert pairs == [] and [device.name for device in centre] == ["C1", "C2"]


def test_equal_resistors_on_the_same_nets_are_no_twins():
    resistors = [Device(name, {"a": "RW", "b": "VSS", "bn": "VSS"}, kind="rppd") for name in ("R1", "R2")]
    transistors = [Device(name, {"d": "X", "g": "G", "s": "VSS", "b": "VSS"}) for name in ("T1", "T2")]
    twins, rest = symmetry.copies([*resistors, *transistors])
    assert names(twins) == [("T1", "T2")]
    assert [device.name for device in rest] == ["R1", "R2"]


def test_different_sizes_are_no_pair():
    pair = (Device("A", {"d": "P1", "g": "INP"}), Device("B", {"d": "P2", "g": "INN"}))
    first, second = Device("X1", {"d": "P1"}, w=2.0), Device("X2", {"d": "P2"}, w=2.5)
    pairs, centre, _ = symmetry.mirror_pairs([*pair, first, second], pair)
    assert pairs == [] and len(centre) == 2


def test_net_taken_as_shared_then_linked_fails():
    pair = (Device("A", {"d": "P1", "g": "INP"}), Device("B", {"d": "P2", "g": "INN"}))
    shared = [Device("X1", {"d": "N", "g": "P1"}, group="x"), Device("X2", {"d": "N", "g": "P2"}, group="x")]
    linking = [Device("Y1", {"d": "N", "g": "INP"}, group="y"), Device("Y2", {"d": "M", "g": "INN"}, group="y")]
    with pytest.raises(symmetry.SymmetryError, match="X1 and X2"):
        symmetry.mirror_pairs([*pair, *shared, *linking], pair)


def test_unequal_input_pair_fails():
    pair = (Device("A", {"d": "P1", "g": "INP"}), Device("B", {"d": "P2", "g": "INN"}, count=2))
    with pytest.raises(symmetry.SymmetryError, match="input pair"):
        symmetry.mirror_pairs(list(pair), pair)


@pytest.fixture(scope="module", params=SOURCES, ids=lambda path: path.stem)
def drawn(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    gds, _ = layout.build("opamp", request.param, folder / "opamp.gds")
    routes = json.loads(gds.with_suffix(".routes.json").read_text())
    return design_module.load(request.param), read_back(gds, folder), routes


def device_of(point):
    return {tag: device.name for device in point.devices for tag in device.instance_names()}


def test_every_device_of_a_mirrored_pair_is_placed_once(drawn):
    point, _, routes = drawn
    owner = device_of(point)
    pairs = [(owner[left], owner[right]) for left, right in routes["pairs"] if left != "dummy"]
    found = Counter(pairs)
    for left, right in MIRRORED:
        assert found[(left, right)] == point.device(left).count
    for name in SPLIT:
        assert found[(name, name)] == point.device(name).count // 2
    count = point.device("M1").count
    assert found[("M1", "M2")] + found[("M1", "M1")] + found[("M2", "M2")] + found[("M2", "M1")] == count
    tags = [tag for pair in routes["pairs"] for tag in pair if tag != "dummy"] + routes["centre"]
    assert sorted(tags) == sorted(owner)


def test_pair_differing_in_its_gates_sits_together_in_the_centre(drawn):
    point, found, routes = drawn
    owner = device_of(point)
    assert not {owner[tag] for pair in routes["pairs"] for tag in pair if tag != "dummy"} & set(TOGETHER)
    boxes = {tag: (left, bottom, right) for tag, left, bottom, right, _, _ in found["placed"] if tag}
    first, second = (boxes[f"X{name}"] for name in TOGETHER)
    assert first[1] == second[1]
    between = [tag for tag, (left, bottom, _) in boxes.items() if bottom == first[1] and first[2] < left < second[0]]
    assert second[0] > first[2] and between == []


def test_pairs_are_mirror_images_about_one_axis(drawn):
    _, found, routes = drawn
    axis = routes["axis"]
    placed = {tag: (left, bottom, right, top, mirror) for tag, left, bottom, right, top, mirror in found["placed"] if tag}
    checked = 0
    for left, right in routes["pairs"]:
        if left == "dummy":
            continue
        a, b = placed[left], placed[right]
        assert a[0] + b[2] == 2 * axis and a[2] + b[0] == 2 * axis
        assert (a[1], a[3]) == (b[1], b[3])
        assert not a[4] and b[4]
        checked += 1
    assert checked > 30


def test_input_pair_shares_its_centroid_on_the_axis(drawn):
    point, found, routes = drawn
    owner = device_of(point)
    centres = {"M1": [], "M2": []}
    for tag, left, bottom, right, top, _ in found["placed"]:
        if tag in owner and owner[tag] in centres:
            centres[owner[tag]].append(((left + right) / 2, (bottom + top) / 2))
    for side in centres.values():
        assert len(side) == point.device("M1").count
    mean = {name: [sum(axis) / len(side) for axis in zip(*side)] for name, side in centres.items()}
    assert mean["M1"] == pytest.approx(mean["M2"], abs=1)
    assert mean["M1"][0] == pytest.approx(routes["axis"], abs=1)


def test_supply_ports_on_the_axis(drawn):
    _, found, routes = drawn
    for port in ("VSS", "VDD"):
        assert found["label_at"][port][0] == routes["axis"]


# rows of the input pair from the generator's pair_rows, with each left item and its mirror partner placed as the
# generator draws them about the axis x = 0
PAIR_ROWS = """
import json
import sys

sys.path.insert(0, layout)
import draw


class Item:
    def __init__(self, tag, width):
        self.tag = tag
        self.width = width


found = []
for count, per_row in json.loads(cases):
    first = [Item(f"A{k}", 2000) for k in range(count)]
    second = [Item(f"B{k}", 2000) for k in range(count)]
    dummy = Item("dummy", 1000)
    width = draw.AXIS_GAP + 2 * (dummy.width + per_row * (2000 + draw.SLOT_GAP))
    placed = []
    rows = draw.pair_rows(first, second, dummy, width)
    for index, row in enumerate(rows):
        x = -draw.AXIS_GAP // 2 - draw.block_width(row.left)
        for item, partner in zip(row.left, row.right):
            middle = x + item.width / 2
            placed += [[item.tag, index, middle], [partner.tag, index, -middle]]
            x += item.width + draw.SLOT_GAP
    found.append({"lengths": [len(row.left) - 1 for row in rows], "placed": placed})
with open(report, "w") as handle:
    json.dump(found, handle)
"""
# instances of each input device, the row length asked for, and the row lengths that pair_rows makes of them
PAIR_CASES = [
    (10, 2, [2, 2, 2, 2, 2]), (10, 3, [3, 3, 3, 1]), (10, 4, [4, 4, 2]), (10, 5, [5, 5]), (10, 10, [10]),
    (12, 4, [4, 4, 4]), (12, 5, [4, 4, 4]), (12, 12, [12]), (14, 4, [4, 4, 4, 2]), (8, 3, [3, 3, 2]), (6, 6, [6]),
]


@pytest.fixture(scope="module")
def pair_layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair_rows")
    script, report = folder / "pair_rows.py", folder / "found.json"
    script.write_text(PAIR_ROWS)
    cases = json.dumps([[count, per_row] for count, per_row, _ in PAIR_CASES])
    command = ["klayout", "-zz", "-r", str(script), "-rd", f"layout={ROOT / 'layout'}", "-rd", f"cases={cases}", "-rd", f"report={report}"]
    subprocess.run(command, check=True)
    return dict(zip([case[:2] for case in PAIR_CASES], json.loads(report.read_text())))


@pytest.mark.parametrize("count, per_row, lengths", PAIR_CASES, ids=lambda value: str(value))
def test_input_pair_rows_share_their_centroid(pair_layouts, count, per_row, lengths):
    found = pair_layouts[(count, per_row)]
    assert found["lengths"] == lengths
    placed = found["placed"]
    assert sorted(tag for tag, _, _ in placed if tag != "dummy") == sorted(f"{letter}{k}" for letter in "AB" for k in range(count))
    for index in range(len(lengths)):
        counted = Counter(tag[0] for tag, row, _ in placed if row == index and tag != "dummy")
        assert counted["A"] == counted["B"], f"row {index} holds {counted['A']} instances of the first device and {counted['B']} of the second"
    pitch = 2000 + 1000
    for letter in "AB":
        xs = [x for tag, _, x in placed if tag[0] == letter and tag != "dummy"]
        offset = sum(xs) / len(xs)
        assert abs(offset) <= 1, f"device {letter} has its centroid {offset:g} nm ({offset / pitch:.2f} pitch) off the axis"


def squares_to_port(routes, net):
    """Squares of wire from the port of a net to every device pin on it, along the shortest path through the
    stubs, tracks and columns of the generator's route description."""
    port = next(item for item in routes["ports"] if item["net"] == net)
    tracks = [track for track in routes["tracks"] if track["net"] == net]
    columns = [column for column in routes["columns"] if column["net"] == net]
    stubs = [stub for stub in routes["stubs"] if stub["net"] == net]
    edges = {}

    def join(a, b, squares):
        edges.setdefault(a, []).append((b, squares))
        edges.setdefault(b, []).append((a, squares))

    for track in tracks:
        xs = {stub["x"] for stub in stubs if stub["track"] == track["y"]}
        xs |= {column["x"] for column in columns if column["y0"] <= track["y"] <= column["y1"]}
        xs |= {port["x"]} if port["y"] == track["y"] else set()
        xs = sorted(x for x in xs if track["x0"] <= x <= track["x1"])
        for a, b in zip(xs, xs[1:]):
            join((a, track["y"]), (b, track["y"]), (b - a) / track["wire"])
    for column in columns:
        ys = sorted(track["y"] for track in tracks if column["y0"] <= track["y"] <= column["y1"])
        for a, b in zip(ys, ys[1:]):
            join((column["x"], a), (column["x"], b), (b - a) / column["wire"])
    for stub in stubs:
        join(("pin", stub["device"], stub["pin"]), (stub["x"], stub["track"]), abs(stub["y"] - stub["track"]) / 400)

    start = (port["x"], port["y"])
    assert start in edges, f"the {net} port lies on no wire of the description"
    distance = {start: 0.0}
    queue = [(0.0, start)]
    while queue:
        here, node = heapq.heappop(queue)
        if here > distance[node]:
            continue
        for other, squares in edges[node]:
            if here + squares < distance.get(other, float("inf")):
                distance[other] = here + squares
                heapq.heappush(queue, (here + squares, other))
    return {(node[1], node[2]): value for node, value in distance.items() if node[0] == "pin"}


def test_supply_paths_of_the_halves_are_equal(drawn):
    point, _, routes = drawn
    seen = set()
    for net in ("VSS", "VDD"):
        squares = squares_to_port(routes, net)
        pins = [(stub["device"], stub["pin"]) for stub in routes["stubs"] if stub["net"] == net]
        assert all(pin in squares for pin in pins), f"a {net} pin has no path to its port"
        for left, right in routes["pairs"]:
            for pin in "sdgab":
                if (left, pin) in squares:
                    assert squares[(left, pin)] == pytest.approx(squares[(right, pin)], abs=1e-6)
                    seen.add((left, pin))
    firsts = {(point.device(name).instance_names()[0], "s") for name in ("M3B", "M3", "M5_1", "M7_1", "M0")}
    assert firsts <= seen
    left = {pair[0] for pair in routes["pairs"]}
    assert seen == {(stub["device"], stub["pin"]) for stub in routes["stubs"] if stub["device"] in left and stub["net"] in ("VSS", "VDD")}


def test_path_of_an_unequal_description_differs():
    routes = {
        "ports": [{"net": "VSS", "x": 0, "y": 0}],
        "tracks": [{"net": "VSS", "y": 0, "x0": -5000, "x1": 6000, "wire": 1000}],
        "columns": [],
        "stubs": [
            {"net": "VSS", "device": "L", "pin": "s", "x": -5000, "y": 800, "track": 0},
            {"net": "VSS", "device": "R", "pin": "s", "x": 6000, "y": 800, "track": 0},
        ],
    }
    squares = squares_to_port(routes, "VSS")
    assert squares[("L", "s")] == pytest.approx(7.0)
    assert squares[("R", "s")] == pytest.approx(8.0)
    routes["ports"][0]["y"] = 300
    with pytest.raises(AssertionError, match="no wire"):
        squares_to_port(routes, "VSS")


def test_each_klayout_run_has_a_temporary_folder_of_its_own(tmp_path, monkeypatch):
    # the kit's PCell library writes and removes bondpad_code_pre.py in the temporary folder, so two
    # layouts drawn at once broke each other's PCell library (seen with two runs of frame-sizer size)
    import tempfile

    from frame_sizer import runs

    folders = []

    def record(command, env, **options):
        folders.append(env["TMPDIR"])
        assert Path(env["TMPDIR"]).is_dir()
        return subprocess.CompletedProcess(command, 1, "", "recorded")

    monkeypatch.setattr(runs, "run_process", record)
    for name in ("first", "second"):
        with pytest.raises(RuntimeError, match="recorded"):
            layout.build("opamp", "designs/opamp.toml", tmp_path / f"{name}.gds")
    assert len(set(folders)) == 2
    assert tempfile.gettempdir() not in folders
    assert not any(Path(folder).exists() for folder in folders)


def test_route_description_holds_the_drawn_instances(drawn):
    _, found, routes = drawn
    placed = sorted([tag, left, bottom, right, top] for tag, left, bottom, right, top, _ in found["placed"] if tag)
    assert sorted([item["tag"], *item["box"]] for item in routes["devices"]) == placed


def row_items(routes, row):
    """The instances whose centres lie in the box of a row of matched sets. Other mirrored pairs may share the row
    outside that box."""
    left, bottom, right, top = row["box"]
    inside = [item for item in routes["devices"] if left < (item["box"][0] + item["box"][2]) / 2 < right and bottom < (item["box"][1] + item["box"][3]) / 2 < top]
    return sorted(inside, key=lambda item: item["box"][0])


def dummy_pins(routes, row, box):
    """The pins of the dummy in a box of a row, from the stubs of the description that start at it."""
    left, _, right, _ = box
    _, bottom, _, top = row["box"]
    return {
        stub["pin"]: stub["net"]
        for stub in routes["stubs"]
        if stub["device"] == "dummy" and left - STUB_REACH <= stub["x"] <= right + STUB_REACH and bottom - STUB_BELOW <= stub["y"] <= top + STUB_REACH
    }


def centre_x(item):
    return (item["box"][0] + item["box"][2]) / 2


def check_rows(routes, point):
    """Each row of matched sets and side-by-side pairs in a route description ends in a dummy at each side with its
    pins on the body of the row's devices, holds every instance of its sets with each device's centroid on the axis,
    and holds each pair as one run of instances centred on the axis."""
    axis = routes["axis"]
    owner = device_of(point)
    for row in routes["rows"]:
        named = [name for group in row["groups"] + row["together"] for name in group]
        inside = row_items(routes, row)
        assert inside and inside[0]["tag"] == "dummy" and inside[-1]["tag"] == "dummy", f"the row of {named} has no dummy at each end"
        bodies = {point.device(name).pins["b"] for name in named}
        assert len(bodies) == 1, f"the row of {named} holds devices of the bodies {sorted(bodies)}"
        for end in (inside[0], inside[-1]):
            pins = dummy_pins(routes, row, end["box"])
            assert pins == dict.fromkeys("dgs", *bodies), f"a dummy of the row of {named} has its pins on {pins}"
        for group in row["groups"]:
            for name in group:
                xs = [(item["box"][0] + item["box"][2]) / 2 for item in inside if owner.get(item["tag"]) == name]
                assert len(xs) == point.device(name).count, f"the row of {named} holds {len(xs)} instances of {name}"
                offset = sum(xs) / len(xs) - axis
                assert abs(offset) <= GRID, f"{name} has its centroid {offset:g} nm off the axis"
        for pair in row["together"]:
            run = [index for index, item in enumerate(inside) if owner.get(item["tag"]) in pair]
            assert {owner[inside[index]["tag"]] for index in run} == set(pair), f"the row of {named} lacks part of {pair}"
            assert run == list(range(run[0], run[-1] + 1)), f"{pair} are not adjacent"
            offset = (inside[run[0]]["box"][0] + inside[run[-1]]["box"][2]) / 2 - axis
            assert abs(offset) <= GRID, f"{pair} are centred {offset:g} nm off the axis"


def check_spread(routes, point):
    """In the left half of each row of matched sets, the mean place of each device of a set lies within SPREAD of the
    row's largest pitch from the mean place of the whole set."""
    axis = routes["axis"]
    owner = device_of(point)
    checked = 0
    for row in routes["rows"]:
        left = [item for item in row_items(routes, row) if centre_x(item) < axis]
        pitch = max(second["box"][0] - first["box"][0] for first, second in zip(left, left[1:]))
        xs = {name: [centre_x(item) for item in left if owner.get(item["tag"]) == name] for group in row["groups"] for name in group}
        if not xs:
            continue
        assert all(xs.values()), f"the left half of the row of {sorted(xs)} lacks a device"
        mean = sum(sum(found) for found in xs.values()) / sum(len(found) for found in xs.values())
        for name, found in xs.items():
            offset = sum(found) / len(found) - mean
            assert abs(offset) <= SPREAD * pitch, f"{name} lies {offset:g} nm from the mean of its set in the left half, on a pitch of {pitch} nm"
            checked += 1
    return checked


# listed misses of the spread check, by case
ROW_MISSES = {
    "opamp_detector_large": (
        "two sets are not spread evenly over the left half of their rows. MC10 lies 9109 nm (0.94 of the 9680 nm "
        "pitch) from the mean of MC12, MC13 and MC10, and MC1 lies 1.5 pitches and MC11 0.83 pitches from the mean "
        "of MC1, MC5, MC9 and MC11, because instances of equal ideal place are ordered as their devices are listed "
        "in the set"
    ),
}


def row_cases():
    marks = {stem: [pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)] for stem, reason in ROW_MISSES.items()}
    return [pytest.param(path, id=path.stem, marks=marks.get(path.stem, [])) for path in SOURCES]


def test_detector_rows_are_common_centroid_with_dummies(drawn):
    point, _, routes = drawn
    together = sorted(pair for row in routes["rows"] for pair in row["together"])
    assert together == BESIDE
    groups = [group for row in routes["rows"] for group in row["groups"]]
    if point.device("MC1").count > 1:
        assert groups == [group for group in GROUPS if group != ["MC10"] or point.device("MC10").count % 2 == 0]
    else:
        assert groups == []
    check_rows(routes, point)


@pytest.mark.parametrize("drawn", row_cases(), indirect=True)
def test_detector_sets_are_spread_over_their_rows(drawn):
    point, _, routes = drawn
    expected = sum(len(group) for row in routes["rows"] for group in row["groups"])
    assert check_spread(routes, point) == expected
    if point.device("MC1").count > 1:
        assert expected >= 8


def check_row_wiring(routes):
    """Every net whose pins all lie in rows of matched sets and side-by-side pairs has at least one track, its tracks
    centred on the axis and its columns in mirrored places."""
    axis = routes["axis"]
    tags = {item["tag"] for row in routes["rows"] for item in row_items(routes, row)}
    owners = {}
    for stub in routes["stubs"]:
        owners.setdefault(stub["net"], set()).add(stub["device"])
    nets = sorted(net for net, found in owners.items() if found <= tags)
    for net in nets:
        tracks = [track for track in routes["tracks"] if track["net"] == net]
        assert tracks, f"the {net} net has stubs in the rows and no track"
        for track in tracks:
            offset = (track["x0"] + track["x1"]) / 2 - axis
            assert abs(offset) <= GRID, f"the {net} track at y = {track['y']} is centred {offset:g} nm off the axis"
        offsets = sorted(column["x"] - axis for column in routes["columns"] if column["net"] == net)
        assert offsets == sorted(-offset for offset in offsets), f"the {net} columns lie at {offsets} nm from the axis"
    return nets


def test_detector_rows_are_wired_symmetrically(drawn):
    point, _, routes = drawn
    nets = check_row_wiring(routes)
    if point.device("MC1").count > 1:
        assert {"CP1", "CP2", "CR", "XS", "XR"} <= set(nets)


def test_row_wiring_off_the_axis_fails():
    routes = described(["dummy", "XA_0", "XB_0", "XP", "XQ", "XB_1", "XA_1", "dummy"])
    routes["stubs"] = [{"net": "N", "device": tag, "pin": "d", "x": 0, "y": 0, "track": -900} for tag in ("XA_0", "XA_1")]
    routes["tracks"] = [{"net": "N", "y": -900, "x0": -7500, "x1": 6500, "wire": 400}]
    routes["columns"] = [{"net": "N", "x": -1400, "y0": -900, "y1": 5000, "wire": 400}, {"net": "N", "x": 400, "y0": -900, "y1": 5000, "wire": 400}]
    assert check_row_wiring(routes) == ["N"]
    routes["columns"][1]["x"] = 500
    with pytest.raises(AssertionError, match="the N columns lie at"):
        check_row_wiring(routes)
    routes["tracks"][0]["x1"] = 7500
    with pytest.raises(AssertionError, match="the N track at y = -900 is centred 500 nm off the axis"):
        check_row_wiring(routes)


def test_row_net_without_a_track_fails():
    routes = described(["dummy", "XA_0", "XB_0", "XP", "XQ", "XB_1", "XA_1", "dummy"])
    routes["stubs"] = [{"net": "N", "device": tag, "pin": "d", "x": 0, "y": 0, "track": -900} for tag in ("XA_0", "XA_1")]
    routes["tracks"], routes["columns"] = [], []
    with pytest.raises(AssertionError, match="the N net has stubs in the rows and no track"):
        check_row_wiring(routes)


@dataclass
class Instances:
    name: str
    count: int
    pins: dict = field(default_factory=lambda: {"b": "VSS"})

    def instance_names(self):
        return [f"X{self.name}"] if self.count == 1 else [f"X{self.name}_{k}" for k in range(self.count)]


class Point:
    def __init__(self, **counts):
        self.devices = [Instances(name, count) for name, count in {"A": 2, "B": 2, "P": 1, "Q": 1, **counts}.items()]

    def device(self, name):
        return next(device for device in self.devices if device.name == name)


def described(tags):
    """A route description of one row about the axis x = -500, the tags drawn 1 um wide on a 2 um pitch, with the
    pins of each dummy on VSS."""
    devices = [{"tag": tag, "mirrored": False, "box": [2000 * k - 1000 * len(tags), 0, 2000 * k - 1000 * len(tags) + 1000, 800]} for k, tag in enumerate(tags)]
    stubs = [
        {"net": "VSS", "device": "dummy", "pin": pin, "x": item["box"][0] + 500, "y": y, "track": -900}
        for item in devices if item["tag"] == "dummy" for pin, y in (("s", 1300), ("d", 100), ("g", -600))
    ]
    return {"axis": -500, "devices": devices, "stubs": stubs, "rows": [{"groups": [["A", "B"]], "together": [["P", "Q"]], "box": [devices[0]["box"][0], 0, devices[-1]["box"][2], 800]}]}


def test_rows_of_a_common_centroid_description_pass():
    check_rows(described(["dummy", "XA_0", "XB_0", "XP", "XQ", "XB_1", "XA_1", "dummy"]), Point())


def test_pairs_beside_the_box_of_a_row_are_left_out():
    routes = described(["XZ_0", "dummy", "XA_0", "XB_0", "XP", "XQ", "XB_1", "XA_1", "dummy", "XZ_1"])
    routes["rows"][0]["box"][0] += 2000
    routes["rows"][0]["box"][2] -= 2000
    check_rows(routes, Point())
    routes["rows"][0]["box"][0] -= 2000
    with pytest.raises(AssertionError, match="no dummy at each end"):
        check_rows(routes, Point())


def test_set_off_the_axis_fails():
    with pytest.raises(AssertionError, match="A has its centroid -1000 nm off the axis"):
        check_rows(described(["dummy", "XA_0", "XB_0", "XP", "XQ", "XA_1", "XB_1", "dummy"]), Point())


def test_set_interleaved_over_its_half_passes():
    routes = described(["dummy", "XA_0", "XB_0", "XA_1", "XB_1", "XP", "XQ", "XB_2", "XA_2", "XB_3", "XA_3", "dummy"])
    check_rows(routes, Point(A=4, B=4))
    check_spread(routes, Point(A=4, B=4))


def test_set_clustered_in_its_half_fails():
    routes = described(["dummy", "XA_0", "XA_1", "XB_0", "XB_1", "XP", "XQ", "XB_2", "XB_3", "XA_2", "XA_3", "dummy"])
    # the mirrored drawing keeps each centroid on the axis, so only the spread check sees the gathered instances
    check_rows(routes, Point(A=4, B=4))
    with pytest.raises(AssertionError, match="A lies -2000 nm from the mean of its set in the left half, on a pitch of 2000 nm"):
        check_spread(routes, Point(A=4, B=4))


def test_set_short_of_an_instance_fails():
    with pytest.raises(AssertionError, match="holds 1 instances of A"):
        check_rows(described(["dummy", "XA_0", "XB_0", "XP", "XQ", "XB_1", "dummy"]), Point())


def test_row_without_a_dummy_at_its_end_fails():
    with pytest.raises(AssertionError, match="no dummy at each end"):
        check_rows(described(["dummy", "XA_0", "XB_0", "XP", "XQ", "XB_1", "XA_1"]), Point())


def test_dummy_off_the_body_fails():
    routes = described(["dummy", "XA_0", "XB_0", "XP", "XQ", "XB_1", "XA_1", "dummy"])
    routes["stubs"][-1]["net"] = "G"
    with pytest.raises(AssertionError, match="a dummy of the row of .* has its pins on .*'g': 'G'"):
        check_rows(routes, Point())


def test_pair_apart_fails():
    with pytest.raises(AssertionError, match="not adjacent"):
        check_rows(described(["dummy", "XA_0", "XP", "XB_0", "XB_1", "XQ", "XA_1", "dummy"]), Point())


def test_pair_off_the_axis_fails():
    routes = described(["dummy", "XA_0", "XB_0", "XP", "XQ", "XB_1", "XA_1", "dummy"])
    for item in routes["devices"][3:5]:
        item["box"][0] += 200
        item["box"][2] += 200
    with pytest.raises(AssertionError, match=r"\['P', 'Q'\] are centred 200 nm off the axis"):
        check_rows(routes, Point())


def test_matched_sets_of_the_detector_case():
    point = design_module.load(DETECTOR[0])
    pairs, centre, image = symmetry.mirror_pairs(point.devices, (point.device("M1"), point.device("M2")))
    twins, rest = symmetry.copies(centre)
    assert [tuple(device.name for device in pair) for pair in twins] == [("MC7", "MC8")]
    groups, rest = symmetry.matched_sets(rest, image, {"VDD", "VSS"})
    assert [[device.name for device in members + joining] for members, joining in groups] == [
        ["MC1", "MC5", "MC9", "MC11"], ["MC2", "MC6"], ["MC12", "MC13", "MC10"],
    ]
    assert [[device.name for device in joining] for _, joining in groups] == [[], [], ["MC10"]]
    assert {"M0", "MB2", "MC14"} <= {device.name for device in rest}


def test_copies_of_a_mirror_share_the_set_of_its_diode():
    diode = Device("D", {"d": "X", "g": "X", "s": "VSS", "b": "VSS"}, w=4.0, count=2)
    copy = Device("C", {"d": "Y", "g": "X", "s": "VSS", "b": "VSS"}, w=2.0, count=6)
    longer = Device("L", {"d": "Y", "g": "X", "s": "VSS", "b": "VSS"}, l=2.0, count=2)
    odd = Device("O", {"d": "Z", "g": "X", "s": "VSS", "b": "VSS"}, count=3)
    groups, rest = symmetry.matched_sets([diode, copy, longer, odd], {}, {"VSS"})
    assert [([device.name for device in members], [device.name for device in joining]) for members, joining in groups] == [(["D", "C"], ["L"])]
    assert [device.name for device in rest] == ["O"]


def test_device_sharing_no_net_with_a_set_stays_out():
    sets = [Device("A1", {"d": "X", "g": "G", "s": "VSS", "b": "VSS"}, count=2), Device("A2", {"d": "Y", "g": "G", "s": "VSS", "b": "VSS"}, count=2)]
    alone = Device("C", {"d": "Z", "g": "Z", "s": "VSS", "b": "VSS"}, l=3.0, count=2)
    groups, rest = symmetry.matched_sets([*sets, alone], {}, {"VSS"})
    assert [[device.name for device in members] for members, _ in groups] == [["A1", "A2"]]
    assert groups[0][1] == [] and [device.name for device in rest] == ["C"]
