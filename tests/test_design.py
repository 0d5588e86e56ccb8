import pytest

from frame_sizer import design, opamp

HAND = "tests/cases/opamp_hand.toml"


def edited(tmp_path, old, new, count=1):
    text = open(HAND).read()
    assert text.count(old) >= count
    path = tmp_path / "point.toml"
    path.write_text(text.replace(old, new, count))
    return path


def test_hand_point_loads_with_every_device():
    point = opamp.load(HAND)
    assert [device.name for device in point.devices] == list(opamp.DEVICES)
    assert point.ports == ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no such design point"):
        opamp.load(tmp_path / "absent.toml")


def test_garbled_point_fails(tmp_path):
    path = edited(tmp_path, 'name = "M0"', 'name = "M0')
    with pytest.raises(design.DesignError, match="not readable as TOML"):
        opamp.load(path)


def test_missing_device_fails(tmp_path):
    path = edited(tmp_path, 'name = "M4"', 'name = "M4X"')
    with pytest.raises(design.DesignError, match="missing devices M4$"):
        opamp.load(path)


def test_device_named_twice_fails(tmp_path):
    path = edited(tmp_path, 'name = "M4"', 'name = "M3"')
    with pytest.raises(design.DesignError, match="named twice: M3"):
        opamp.load(path)


def test_unknown_kind_fails(tmp_path):
    path = edited(tmp_path, 'kind = "rppd"', 'kind = "rhigh"')
    with pytest.raises(design.DesignError, match="unknown kind 'rhigh'"):
        opamp.load(path)


def test_wrong_pins_fail(tmp_path):
    path = edited(tmp_path, '{ d = "TAIL", g = "PB", s = "VDD", b = "VDD" }', '{ d = "TAIL", g = "PB", s = "VDD" }')
    with pytest.raises(design.DesignError, match="pins of a pmos"):
        opamp.load(path)


@pytest.mark.parametrize("old, new", [("w = 40.0", "w = -40.0"), ("ng = 4", "ng = 0"), ("count = 8", "count = 1.5")])
def test_sizes_must_be_positive(tmp_path, old, new):
    with pytest.raises(design.DesignError, match="must be a positive number"):
        opamp.load(edited(tmp_path, old, new))


def test_port_reaching_no_device_fails(tmp_path):
    path = edited(tmp_path, 'g = "IBIAS"', 'g = "IBIASX"', count=2)
    path.write_text(path.read_text().replace('{ d = "IBIAS", g = "IBIASX"', '{ d = "IBX", g = "IBIASX"'))
    with pytest.raises(design.DesignError, match="ports IBIAS reach no device"):
        opamp.load(path)
