import math

import pytest

from frame_sizer import cli, design, equations, opamp, runs

HAND = "specs/opamp_hand.toml"
LIMITS = "signoff/opamp.limits.toml"
TT = runs.Corner("tt", "tt", 3.3, 27.0)


def flat_op(point, **values):
    # every device of the hand point with small equal values, then the named ones
    default = {quantity: 1e-18 for quantity in opamp.QUANTITIES}
    default.update(ids=1e-6, gm=1e-6, gds=1e-12, gmb=0.0)
    devices = {device.name: dict(default) for device in point.devices if device.kind != "rppd"}
    for key, value in values.items():
        name, quantity = key.split("__")
        devices[name][quantity] = value
    return {"idd": 250e-6, "nodes": {}, "devices": devices}


def test_unity_gain_frequency_is_eq9_by_hand():
    point = opamp.load(HAND)
    count1 = point.device("M1").count
    op = flat_op(
        point,
        M1__gm=1e-3 / count1,
        M3__gm=50e-6,
        M6_1__gm=2e-6,
        M5_2__gm=4e-6 / point.device("M5_2").count,
        M7_2__gm=4e-6 / point.device("M7_2").count,
        M8_1__gm=2e-6,
    )
    prediction, _ = equations.predict(point, op, TT, 5e-12)

    # wt = 2 gm1 gm6 / (gm3 Cout), gP = gm3 plus the gds of 1e-12 of each instance on P1
    g_p = 50e-6 + 1e-12 * (1 + point.device("M3B").count + count1)
    # OUTP reaches the drains of M6C_1 and M8C_1 and the gate of MC3
    widths = sum(point.device(name).w * point.device(name).count for name in ("M6C_1", "M8C_1", "MC3"))
    c_out = 5e-12 + equations.WIRING_BASE_F + equations.WIRING_PER_UM_F * widths + sum_caps(point, op, "OUTP")
    wt = 2 * 1e-3 * 2e-6 / (g_p * c_out)
    assert prediction["wt_mrad_s"] == pytest.approx(wt / 1e6, rel=1e-9)
    assert prediction["ugb_mhz"] == pytest.approx(wt / 2 / math.pi / 1e6, rel=1e-9)
    assert prediction["apre"] == pytest.approx(1e-3 / g_p, rel=1e-9)
    assert prediction["gm6_mean_us"] == pytest.approx(2.0, rel=1e-9)


def sum_caps(point, op, net):
    total = 0.0
    for device in point.devices:
        if device.kind == "rppd":
            continue
        values = op["devices"][device.name]
        if device.pins["g"] == net:
            total += values["cgg"] * device.count
        if device.pins["d"] == net:
            total += (values["cjd"] + values["cgdol"]) * device.count
        if device.pins["s"] == net:
            total += (values["cjs"] + values["cgs"]) * device.count
    return total


def test_input_pair_noise_is_referred_by_its_own_gm():
    point = opamp.load(HAND)
    count1 = point.device("M1").count
    gm1 = 1e-3
    sid = 4e-24
    op = flat_op(point, M1__gm=gm1 / count1, M1__sid=sid / count1, M2__sid=sid / count1)
    for device in point.devices:
        if device.kind != "rppd" and device.name not in ("M1", "M2"):
            op["devices"][device.name]["sid"] = 0.0
            op["devices"][device.name]["sfl"] = 0.0
    op["devices"]["M1"]["sfl"] = op["devices"]["M2"]["sfl"] = 0.0
    prediction, groups = equations.predict(point, op, TT, 5e-12)

    # two uncorrelated halves, each i/gm1 at the differential input
    expected = math.sqrt(2 * sid / gm1**2) * 1e9
    assert prediction["vn_10k_nv"] == pytest.approx(expected, rel=1e-9)
    assert groups["input pair"] == pytest.approx(expected, rel=1e-9)
    assert groups["output sinks and sources"] == 0.0


def test_pmos_flicker_uses_the_kit_exponent():
    point = opamp.load(HAND)
    op = flat_op(point)
    for device in point.devices:
        if device.kind != "rppd":
            op["devices"][device.name]["sid"] = 0.0
            op["devices"][device.name]["sfl"] = 0.0
    count1 = point.device("M1").count
    op["devices"]["M1"]["gm"] = 1e-3 / count1
    op["devices"]["M1"]["sfl"] = 1e-18 / count1
    prediction, _ = equations.predict(point, op, TT, 5e-12)
    expected = math.sqrt(1e-18 / 1e4**1.152) / 1e-3 * 1e9
    assert prediction["vn_10k_nv"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize(
    "figure, predicted, simulated, passes",
    [
        ("ugb_mhz", 2.1999, 2.0, True),
        ("ugb_mhz", 2.2001, 2.0, False),
        ("ugb_mhz", 1.8001, 2.0, True),
        ("ugb_mhz", 1.7999, 2.0, False),
        ("gain_db", 102.99, 100.0, True),
        ("gain_db", 103.01, 100.0, False),
        ("gain_db", 96.99, 100.0, False),
        ("pm_deg", 64.99, 60.0, True),
        ("pm_deg", 65.01, 60.0, False),
        ("pm_deg", 54.99, 60.0, False),
        ("vn_10k_nv", 16.49, 15.0, True),
        ("vn_10k_nv", 16.51, 15.0, False),
        ("vn_10k_nv", 13.49, 15.0, False),
        ("idd_ua", 254.99, 250.0, True),
        ("idd_ua", 255.01, 250.0, False),
        ("idd_ua", 244.99, 250.0, False),
    ],
)
def test_check_tolerance_just_inside_and_past(figure, predicted, simulated, passes):
    _, limit = cli.TOLERANCE[figure]
    assert (abs(cli.deviation(figure, predicted, simulated)) <= limit) is passes


def test_check_fails_without_predictions(tmp_path):
    path = tmp_path / "point.toml"
    path.write_text(open(HAND).read())
    with pytest.raises(design.DesignError, match="no \\[prediction.CORNER\\]"):
        opamp.check(path, LIMITS, tmp_path / "work")


def test_check_fails_on_a_missing_corner(tmp_path):
    text = open("designs/opamp.toml").read().replace("[prediction.fast_slow]", "[prediction.other]")
    path = tmp_path / "point.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match="no prediction for fast_slow"):
        opamp.check(path, LIMITS, tmp_path / "work")


def test_predictions_agree_with_a_second_simulation(tmp_path):
    # one corner of the committed design point against .ac and .noise on its schematic
    limits = tmp_path / "limits.toml"
    text = open(LIMITS).read()
    limits.write_text(text.split("[[corner]]\nname = \"slow_hot\"")[0].split("[[spec]]")[0])
    rows = opamp.check("designs/opamp.toml", limits, tmp_path / "work")
    assert {row[1] for row in rows} == set(opamp.CHECKED)
    for corner, figure, predicted, simulated in rows:
        _, limit = cli.TOLERANCE[figure]
        assert abs(cli.deviation(figure, predicted, simulated)) <= limit, (corner, figure, predicted, simulated)


def test_committed_design_point_is_current(tmp_path):
    basis = cli._read_toml("specs/basis.toml")
    text = opamp.point(HAND, LIMITS, basis, tmp_path / "work")
    assert text == open("designs/opamp.toml").read()


def test_stale_design_point_differs(tmp_path):
    basis = cli._read_toml("specs/basis.toml")
    source = tmp_path / "opamp_hand.toml"
    source.write_text(open(HAND).read().replace("w = 40.0", "w = 36.0"))
    text = opamp.point(source, LIMITS, basis, tmp_path / "work")
    assert text.split("\n", 1)[1] != open("designs/opamp.toml").read().split("\n", 1)[1]


def test_point_fails_on_a_kit_not_on_the_machine(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(open(LIMITS).read().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    status = cli.main(["point", "opamp", "--limits", str(limits), "--out", str(tmp_path / "p.toml"), "--work", str(tmp_path / "w")])
    assert status == 1
    assert not (tmp_path / "p.toml").exists()
