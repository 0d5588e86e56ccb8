import json
import re
from pathlib import Path

import pytest

from frame_sizer import cli, design, hdl21_writer, kit, layout, opamp, runs

HAND = "tests/cases/opamp_hand.toml"
STEP = 0.001
KEYS = {"min_l": "minL", "max_l": "maxL", "min_w": "minW", "max_w": "maxW", "max_ng": "maxNG"}


def device(kind, w, l, ng=1):
    pins = dict.fromkeys(design.KINDS[kind], "N")
    return design.Device(name="MX", kind=kind, group="", w=w, l=l, ng=ng, count=1, pins=pins)


def sizes(kind, figure, value):
    found = kit.limits(kind)
    typical = {"w": 2 * found.min_w, "l": 2 * found.min_l, "ng": 2}
    if figure == "w per finger":
        typical["w"] = value * typical["ng"]
    elif figure == "ng":
        typical["ng"] = value
        typical["w"] = value * found.min_w
    else:
        typical["l"] = value
    return typical


def kit_copy(tmp_path, edit=None):
    source = kit.technology_file()
    target = tmp_path / runs.KIT / Path(*kit.TECHNOLOGY[runs.KIT])
    target.parent.mkdir(parents=True)
    if edit is not None:
        target.write_text(edit(source.read_text()))
    return target


def hand_with(tmp_path, name, key, value):
    entries = Path(HAND).read_text().split("[[device]]")
    marked = [k for k, entry in enumerate(entries) if f'\nname = "{name}"\n' in entry]
    assert len(marked) == 1
    entries[marked[0]], count = re.subn(rf"^{key} = .*$", f"{key} = {value}", entries[marked[0]], flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / "point.toml"
    path.write_text("[[device]]".join(entries))
    return path


@pytest.mark.parametrize("text, expected", [("0.45u", 0.45), ("10u", 10.0), ("1m", 1000.0), ("0", 0.0), ("500n", 0.5)])
def test_lengths_are_read_in_micrometres(text, expected):
    assert kit.micrometres(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["0.45q", "u", "", "0.45 u m", 0.45])
def test_unreadable_lengths_fail(text):
    with pytest.raises(ValueError):
        kit.micrometres(text)


def test_limits_match_the_technology_file():
    table = json.loads(kit.technology_file().read_text())["techParams"]
    for kind, pcell in kit.PCELLS.items():
        found = kit.limits(kind)
        assert found.min_l == kit.micrometres(table[f"{pcell}_minL"])
        assert found.max_w == kit.micrometres(table[f"{pcell}_maxW"])
    assert kit.limits("nmos").max_ng == int(table["nmosHV_maxNG"])
    assert kit.limits("rppd").max_ng is None


# the limits of the kit on this machine, written out so that a misread unit shows
@pytest.mark.parametrize(
    "kind, expected",
    [
        ("nmos", kit.Limits("nmosHV", 0.45, 10.0, 0.3, 10.0, 100)),
        ("pmos", kit.Limits("pmosHV", 0.4, 10.0, 0.3, 10.0, 100)),
        ("rppd", kit.Limits("rppd", 0.5, 1000.0, 0.5, 1000.0, None)),
    ],
)
def test_limits_of_the_installed_kit(kind, expected):
    assert kit.limits(kind) == expected


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize(
    "figure, bound, offset, accepted",
    [
        ("l", "min_l", -STEP, False),
        ("l", "min_l", 0, True),
        ("l", "max_l", 0, True),
        ("l", "max_l", STEP, False),
        ("w per finger", "min_w", -STEP, False),
        ("w per finger", "min_w", 0, True),
        ("w per finger", "max_w", 0, True),
        ("w per finger", "max_w", STEP, False),
        ("ng", "max_ng", 0, True),
        ("ng", "max_ng", 1, False),
    ],
)
def test_transistor_limits(kind, figure, bound, offset, accepted):
    found = kit.limits(kind)
    value = getattr(found, bound) + offset
    point = device(kind, **sizes(kind, figure, value))
    lines = kit.faults(point, found)
    if accepted:
        assert lines == []
    else:
        assert len(lines) == 1
        assert lines[0].startswith(f"device MX ({kind}): ")
        assert f"{found.pcell}_{KEYS[bound]} = {getattr(found, bound):g}" in lines[0]
        assert ("below" if offset < 0 else "above") in lines[0]


@pytest.mark.parametrize(
    "figure, bound, offset, accepted",
    [
        ("l", "min_l", -STEP, False),
        ("l", "min_l", 0, True),
        ("w", "min_w", -STEP, False),
        ("w", "min_w", 0, True),
        ("l", "max_l", 0, True),
        ("l", "max_l", STEP, False),
        ("w", "max_w", 0, True),
        ("w", "max_w", STEP, False),
    ],
)
def test_resistor_limits(figure, bound, offset, accepted):
    found = kit.limits("rppd")
    values = {"w": 2 * found.min_w, "l": 2 * found.min_l}
    values[figure] = getattr(found, bound) + offset
    lines = kit.faults(device("rppd", **values), found)
    assert (lines == []) is accepted
    if not accepted:
        assert f"rppd_{KEYS[bound]} = {getattr(found, bound):g} um" in lines[0]


def test_width_per_finger_is_checked_not_total_width():
    found = kit.limits("nmos")
    assert kit.faults(device("nmos", w=4 * found.max_w, l=1.0, ng=4), found) == []
    assert len(kit.faults(device("nmos", w=4 * found.max_w, l=1.0, ng=3), found)) == 1


def test_every_fault_of_a_device_is_listed():
    found = kit.limits("pmos")
    lines = kit.faults(device("pmos", w=found.min_w / 2, l=found.min_l / 2), found)
    assert [line.split(": ")[1].split(" ")[0] for line in lines] == ["L", "W"]


@pytest.mark.parametrize("path", [HAND, "designs/opamp.toml"])
def test_committed_points_are_inside_the_limits(path):
    opamp.load(path)


def test_hand_point_below_minimum_length_fails(tmp_path):
    limit = kit.limits("nmos").min_l
    path = hand_with(tmp_path, "M3", "l", round(limit - STEP, 6))
    with pytest.raises(design.DesignError, match=rf"device M3 \(nmos\): L = {limit - STEP:g} um is below nmosHV_minL = {limit:g} um"):
        opamp.load(path)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(design.DesignError, match="PDK_ROOT is not set"):
        opamp.load(HAND)


def test_unknown_kit_fails():
    with pytest.raises(design.DesignError, match="kit 'nokit' is not on this machine"):
        kit.limits("nmos", kit="nokit")


def test_kit_without_technology_file_fails(tmp_path, monkeypatch):
    kit_copy(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(design.DesignError, match="no PCell technology file"):
        opamp.load(HAND)


def test_garbled_technology_file_fails(tmp_path, monkeypatch):
    kit_copy(tmp_path, lambda text: text[: len(text) // 2])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(design.DesignError, match="not readable as JSON"):
        opamp.load(HAND)


def test_technology_file_without_its_table_fails(tmp_path, monkeypatch):
    kit_copy(tmp_path, lambda text: text.replace('"techParams"', '"otherParams"'))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(design.DesignError, match="holds no techParams"):
        opamp.load(HAND)


@pytest.mark.parametrize("key", ["nmosHV_minL", "pmosHV_maxW", "nmosHV_maxNG", "rppd_minW"])
def test_technology_file_missing_a_key_fails(tmp_path, monkeypatch, key):
    def drop(text):
        data = json.loads(text)
        del data["techParams"][key]
        return json.dumps(data)

    kit_copy(tmp_path, drop)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(design.DesignError, match=f"techParams has no {key}$"):
        opamp.load(HAND)


def test_unreadable_limit_fails(tmp_path, monkeypatch):
    def garble(text):
        data = json.loads(text)
        data["techParams"]["pmosHV_minL"] = "0.40 microns"
        return json.dumps(data)

    kit_copy(tmp_path, garble)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(design.DesignError, match="pmosHV_minL = '0.40 microns' is not readable"):
        opamp.load(HAND)


def refuse(*args, **kwargs):
    raise AssertionError("reached past the size check")


@pytest.mark.parametrize(
    "command",
    [
        ["point", "opamp", "--source"],
        ["check", "opamp", "--design"],
        ["netlist", "opamp", "--writer", "plain", "--design"],
        ["layout", "opamp", "--design"],
    ],
)
def test_commands_stop_before_any_run(tmp_path, monkeypatch, capsys, command):
    for module, name in ((runs, "run_deck"), (runs, "corners"), (layout, "build"), (hdl21_writer, "write")):
        monkeypatch.setattr(module, name, refuse)
    limit = kit.limits("nmos").min_l
    path = hand_with(tmp_path, "MB7", "l", round(limit - STEP, 6))
    basis = str(Path("specs/basis.toml").resolve())
    options = {"point": ["--out", "designs", "--tables", "tables", "--basis", basis], "check": ["--work", "runs"]}
    out = tmp_path / "out"
    monkeypatch.chdir(tmp_path)

    status = cli.main(command + [str(path)] + options.get(command[0], ["--out", str(out)]))

    error = capsys.readouterr().err
    assert status == 1
    assert f"device MB7 (nmos): L = {limit - STEP:g} um is below nmosHV_minL = {limit:g} um" in error
    assert not out.exists() and not (tmp_path / "designs").exists() and not (tmp_path / "runs").exists()
