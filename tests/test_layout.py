import json
import re
import subprocess
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from frame_sizer import design as design_module
from frame_sizer import layout

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "designs" / "opamp.toml"
PCELLS = {"nmosHV": "nmos", "pmosHV": "pmos", "rppd": "rppd"}

# read back by KLayout itself, so the tests need no KLayout Python module
READER = """
import json
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cells()[0]
found = {"top": [cell.name for cell in layout.top_cells()], "devices": [], "labels": []}
for instance in top.each_inst():
    found["devices"].append([instance.cell.basic_name(), instance.property(1)])
for metal in (8, 10, 30, 50):
    wires = pya.Region(top.begin_shapes_rec(layout.layer(metal, 0)))
    for shape in top.shapes(layout.layer(metal, 25)).each():
        if shape.is_text():
            spot = pya.Region(pya.Box(shape.text_pos, shape.text_pos).enlarged(1, 1))
            found["labels"].append([shape.text_string, metal, not wires.interacting(spot).is_empty()])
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
