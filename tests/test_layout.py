import heapq
import json
import re
import subprocess
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import pytest

from frame_sizer import design as design_module
from frame_sizer import layout

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "designs" / "opamp.toml"
PCELLS = {"nmosHV": "nmos", "pmosHV": "pmos", "rppd": "rppd"}
CASES = ROOT / "tests" / "cases"
SOURCES = [SOURCE, CASES / "opamp_layout_narrow.toml", CASES / "opamp_layout_large.toml"]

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
    _, _, routes = drawn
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
    assert {("XM3B_0", "s"), ("XM3", "s"), ("XM5_1_0", "s"), ("XM7_1_0", "s"), ("XM0_0", "s")} <= seen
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
