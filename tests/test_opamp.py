import math

import pytest

from frame_sizer import basis as basis_module
from frame_sizer import cli, design, equations, opamp, runs

HAND = "tests/cases/opamp_hand.toml"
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
    return {"idd": 250e-6, "nodes": {"OUTP": 1.65}, "devices": devices}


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

    # eq. 9 as the paper writes it, gm3 alone
    wt_eq9 = 2 * 1e-3 * 2e-6 / (50e-6 * c_out)
    assert prediction["wt_eq9_mrad_s"] == pytest.approx(wt_eq9 / 1e6, rel=1e-9)
    assert prediction["ugb_eq9_mhz"] == pytest.approx(wt_eq9 / 2 / math.pi / 1e6, rel=1e-9)

    # both forms without the wiring estimate
    c_schematic = 5e-12 + sum_caps(point, op, "OUTP")
    assert prediction["ugb_schematic_mhz"] == pytest.approx(4e-9 / (g_p * c_schematic) / 2 / math.pi / 1e6, rel=1e-9)
    assert prediction["ugb_eq9_schematic_mhz"] == pytest.approx(4e-9 / (50e-6 * c_schematic) / 2 / math.pi / 1e6, rel=1e-9)


def test_both_forms_of_eq9_on_the_committed_design_point():
    # computed from the rounded figures of [prediction.tt] and [op.tt], M3 being the diode load on P1
    point = opamp.load("designs/opamp.toml")
    assert point.device("M3").pins["d"] == point.device("M3").pins["g"] == "P1"
    prediction = point.tables["prediction"]["tt"]
    gm1 = prediction["gm1_us"] * 1e-6
    gm3 = point.tables["op"]["tt"]["M3"]["gm_us"] * 1e-6
    gm6 = prediction["gm6_mean_us"] * 1e-6
    c_out = prediction["cout_pf"] * 1e-12
    assert prediction["gm3_over_gm6"] == pytest.approx(gm3 / gm6, rel=2e-3)

    eq9_mhz = 2 * gm1 * gm6 / (gm3 * c_out) / (2e6 * math.pi)
    assert eq9_mhz == pytest.approx(2.581, abs=0.002)
    assert prediction["ugb_eq9_mhz"] == pytest.approx(eq9_mhz, rel=2e-3)
    assert prediction["wt_eq9_mrad_s"] == pytest.approx(eq9_mhz * 2 * math.pi, rel=2e-3)

    # the node form, with the P node's conductance gm1 / Apre
    node_mhz = 2 * prediction["apre"] * gm6 / c_out / (2e6 * math.pi)
    assert prediction["ugb_mhz"] == pytest.approx(node_mhz, rel=2e-3)
    assert prediction["ugb_mhz"] < prediction["ugb_eq9_mhz"]

    # the wiring estimate moves both forms by the same factor
    ratio = prediction["ugb_schematic_mhz"] / prediction["ugb_mhz"]
    assert prediction["ugb_eq9_schematic_mhz"] / prediction["ugb_eq9_mhz"] == pytest.approx(ratio, rel=2e-3)


def sum_caps(point, op, net):
    total = 0.0
    for device in point.devices:
        if device.kind == "rppd":
            continue
        values = op["devices"][device.name]
        if device.pins["g"] == net:
            total += (values["cgg"] + values["cgbol"]) * device.count
            total += values["cgsol"] * device.count * (device.pins["s"] != net)
            total += values["cgdol"] * device.count * (device.pins["d"] != net)
        if device.pins["d"] == net and device.pins["g"] != net:
            total += (values["cjd"] + values["cgdol"]) * device.count
        elif device.pins["d"] == net:
            total += (values["cjd"] + values["cdd"] - values["cdg"]) * device.count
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


def node_capacitance(point, op, net, pins):
    # wiring of every listed pin on the net (a diode's width counts at its gate and at its drain) and the device charges
    widths = sum(point.device(name).w * point.device(name).count for name in pins)
    return equations.WIRING_BASE_F + equations.WIRING_PER_UM_F * widths + sum_caps(point, op, net)


def test_common_mode_loop_by_hand():
    point = opamp.load(HAND)
    output_stage = {}
    for side in (1, 2):
        output_stage.update({f"M6_{side}__gds": 1e-9, f"M9_{side}__gds": 1e-9, f"M8_{side}__gds": 1e-9,
                             f"M10_{side}__gds": 1e-9, f"M6C_{side}__gds": 1e-6, f"M8C_{side}__gds": 1e-6})
    op = flat_op(
        point,
        MC3__gm=10e-6, MC4__gm=10e-6, MC3__gds=20e-6, MC4__gds=20e-6, MC3__cjd=0.1e-12, MC4__cjd=0.1e-12,
        MC2__gm=100e-6, MC2__gmb=20e-6,
        MC1__gm=50e-6, MC1__cgg=1e-12, MC9__gm=25e-6,
        MC10__gm=5e-6,
        M9_1__gm=3e-6, M9_2__gm=1e-6, M9_1__cgg=0.5e-12, M9_2__cgg=0.5e-12,
        **output_stage,
    )
    prediction, _ = equations.predict(point, op, TT, 5e-12)

    # MC3 and MC4 give 20 uS into XS, where their 40 uS of channel conductance shares the current with MC2 (120 uS)
    g_diode = 50e-6 + 1e-12
    g_cascode = 120e-6 + 1e-12
    detector = 20e-6 * g_cascode / (g_cascode + 40e-6 * (1 + 1e-12 / g_diode))
    assert detector == pytest.approx(15e-6, rel=1e-6)
    assert prediction["cm_detector_gm_us"] == pytest.approx(detector * 1e6, rel=1e-9)
    assert prediction["cm_m9_gm_us"] == pytest.approx(4.0, rel=1e-9)

    # MC9 at half of MC1 into the MC10 diode (5 uS and four drains of 1 pS), 4 uS of M9 into both outputs, each
    # side an nmos and a pmos half in parallel, each half 500 Mohm below a cascode with gm = gds = 1 uS
    mirror = 25e-6 / g_diode
    g_gate = 5e-6 + 4e-12
    r_cascoded = 5e8 * (1 + 1e-6 / 1e-6) + 1 / 1e-6
    r_side = r_cascoded / 2
    g_outputs = 2 / r_side
    gain = detector * mirror * 4e-6 / (g_gate * g_outputs)
    assert r_side == pytest.approx(5.005e8, rel=1e-12)
    assert gain == pytest.approx(1500.0, rel=1e-3)
    assert prediction["cm_loop_gain_db"] == pytest.approx(20 * math.log10(gain), rel=1e-9)

    outp = node_capacitance(point, op, "OUTP", ("M6C_1", "M8C_1", "MC3"))
    outn = node_capacitance(point, op, "OUTN", ("M6C_2", "M8C_2", "MC4"))
    xs = node_capacitance(point, op, "XS", ("MC2", "MC3", "MC4"))
    cp1 = node_capacitance(point, op, "CP1", ("MC1", "MC1", "MC2", "MC9"))
    cmg = node_capacitance(point, op, "CMG", ("M9_1", "M9_2", "MC9", "MC10", "MC10", "MC13", "MC14"))
    n = sum(node_capacitance(point, op, f"N{side}", (f"M6_{side}", f"M6C_{side}", f"M9_{side}")) for side in (1, 2))
    poles = {
        "outputs": g_outputs / (10e-12 + outp + outn),
        "xs": (g_cascode + 40e-6) / xs,
        "cp1": g_diode / cp1,
        "cmg": g_gate / cmg,
        "n": 2e-6 / n,
    }
    assert poles["cmg"] == pytest.approx(4.8e6, rel=0.05)
    for node, pole in poles.items():
        assert prediction[f"cm_pole_{node}_mrad_s"] == pytest.approx(pole / 1e6, rel=1e-9), node

    # at the unity-gain frequency the loop gain is 1, and the margin is 180 deg less the phase of every pole
    unity = prediction["cm_ugb_mhz"] * 2e6 * math.pi
    assert unity == pytest.approx(6e5, rel=0.05)
    magnitude = gain / math.prod(math.hypot(1, unity / pole) for pole in poles.values())
    assert magnitude == pytest.approx(1.0, rel=1e-9)
    margin = 180 - sum(math.degrees(math.atan(unity / pole)) for pole in poles.values())
    assert prediction["cm_pm_deg"] == pytest.approx(margin, rel=1e-9)
    assert 75 < margin < 85


def two_pole_unity(gain, pole_1, pole_2):
    a, b, c = 1 / (pole_1 * pole_2) ** 2, 1 / pole_1**2 + 1 / pole_2**2, 1 - gain**2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


@pytest.mark.parametrize("poles", [(1.0, 30.0), (30.0, 1.0)])
def test_unity_crossing_of_two_poles_in_either_order(poles):
    assert equations.unity_crossing(100.0, poles) == pytest.approx(two_pole_unity(100.0, 1.0, 30.0), rel=1e-9)


@pytest.mark.parametrize("gain", [1.0, 0.5, 0.0, -3.0, math.nan])
def test_loop_below_unity_has_no_crossing(gain):
    assert math.isnan(equations.unity_crossing(gain, (1.0, 30.0)))


def test_noise_efficiency_factor_by_hand():
    point = opamp.load(HAND)
    count1 = point.device("M1").count
    op = flat_op(point, M1__gm=1e-3 / count1, M1__sid=4e-24 / count1, M2__sid=4e-24 / count1)
    for device in point.devices:
        if device.kind != "rppd" and device.name not in ("M1", "M2"):
            op["devices"][device.name]["sid"] = 0.0
    prediction, _ = equations.predict(point, op, TT, 5e-12)

    # 2.828 nV/rtHz and 250 uA at 300.15 K, where UT is 25.865 mV and 4kT is 1.6576e-20 J
    assert prediction["vn_thermal_nv"] == pytest.approx(2.8284, rel=1e-4)
    assert prediction["nef"] == pytest.approx(1.7233, rel=1e-4)


@pytest.mark.parametrize(
    "figure, predicted, simulated, passes",
    [
        ("ugb_schematic_mhz", 2.1999, 2.0, True),
        ("ugb_schematic_mhz", 2.2001, 2.0, False),
        ("ugb_schematic_mhz", 1.8001, 2.0, True),
        ("ugb_schematic_mhz", 1.7999, 2.0, False),
        ("gain_db", 102.99, 100.0, True),
        ("gain_db", 103.01, 100.0, False),
        ("gain_db", 96.99, 100.0, False),
        ("pm_schematic_deg", 64.99, 60.0, True),
        ("pm_schematic_deg", 65.01, 60.0, False),
        ("pm_schematic_deg", 54.99, 60.0, False),
        ("vn_10k_nv", 16.49, 15.0, True),
        ("vn_10k_nv", 16.51, 15.0, False),
        ("vn_10k_nv", 13.49, 15.0, False),
        ("vn_thermal_nv", 8.799, 8.0, True),
        ("vn_thermal_nv", 8.801, 8.0, False),
        ("vn_thermal_nv", 7.201, 8.0, True),
        ("vn_thermal_nv", 7.199, 8.0, False),
        ("idd_ua", 254.99, 250.0, True),
        ("idd_ua", 255.01, 250.0, False),
        ("idd_ua", 244.99, 250.0, False),
        ("cm_pm_deg", 84.99, 80.0, True),
        ("cm_pm_deg", 85.01, 80.0, False),
        ("cm_pm_deg", 75.01, 80.0, True),
        ("cm_pm_deg", 74.99, 80.0, False),
        ("cm_pm_deg", math.nan, 80.0, False),
    ],
)
def test_check_tolerance_just_inside_and_past(figure, predicted, simulated, passes):
    _, limit = cli.TOLERANCE[figure]
    assert (abs(cli.deviation(figure, predicted, simulated)) <= limit) is passes
    assert cli.beyond(cli.TOLERANCE, figure, predicted, simulated) is not passes


@pytest.mark.parametrize(
    "figure, predicted, simulated, inside",
    [
        ("ugb_schematic_mhz", 2.0999, 2.0, True),
        ("ugb_schematic_mhz", 2.1001, 2.0, False),
        ("ugb_schematic_mhz", 1.9001, 2.0, True),
        ("ugb_schematic_mhz", 1.8999, 2.0, False),
        ("vn_10k_nv", 16.49, 15.0, True),
        ("vn_10k_nv", 16.51, 15.0, False),
        ("vn_thermal_nv", 7.201, 8.0, True),
        ("vn_thermal_nv", 7.199, 8.0, False),
        ("gain_db", 102.99, 100.0, True),
        ("gain_db", 103.01, 100.0, False),
        ("ugb_schematic_mhz", math.nan, 2.0, False),
    ],
)
def test_check_goal_just_inside_and_past(figure, predicted, simulated, inside):
    assert cli.beyond(cli.GOAL, figure, predicted, simulated) is not inside


def test_every_checked_figure_has_a_tolerance():
    assert set(cli.TOLERANCE) == set(opamp.CHECKED)
    assert set(cli.GOAL) <= set(cli.TOLERANCE)


def test_reported_figures_are_not_gated():
    assert opamp.REPORTED == {"ugb_eq9_schematic_mhz": "ugb_schematic_mhz"}
    assert not set(opamp.REPORTED) & set(cli.TOLERANCE)
    assert cli.deviation("ugb_eq9_schematic_mhz", 2.2, 2.0) == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("exponents", [{"nmos": 1.0, "pmos": 1.152}, {"nmos": 1.152, "pmos": 1.0}])
def test_thermal_frequency_follows_the_smaller_flicker_exponent(monkeypatch, exponents):
    # flicker of 8 nV and thermal of 4 nV at 10 kHz give 64 / (0.02 x 16) = 200, so 2 MHz with the exponent 1
    monkeypatch.setattr(equations, "FLICKER_EXPONENT", exponents)
    frequency = opamp.thermal_frequency({"vn_flicker_10k_nv": 8.0, "vn_thermal_nv": 4.0})
    assert frequency == pytest.approx(2e6, rel=1e-9)


def test_thermal_frequency_rounds_up():
    frequency = opamp.thermal_frequency({"vn_flicker_10k_nv": 8.835, "vn_thermal_nv": 8.183})
    assert frequency == pytest.approx(583e3, rel=1e-9)
    assert 8.835**2 * 1e4 / frequency < 0.02 * 8.183**2


@pytest.mark.parametrize("flicker, thermal", [(0.0, 8.0), (8.0, 0.0), (-1.0, 8.0), (8.0, -1.0), (math.nan, 8.0), (math.inf, 8.0)])
def test_thermal_frequency_fails_without_noise(flicker, thermal):
    with pytest.raises(design.DesignError, match="no thermal noise frequency"):
        opamp.thermal_frequency({"vn_flicker_10k_nv": flicker, "vn_thermal_nv": thermal})


def basis():
    return basis_module.read("specs/basis.toml")


def test_check_fails_without_predictions(tmp_path):
    path = tmp_path / "point.toml"
    path.write_text(open(HAND).read())
    with pytest.raises(design.DesignError, match="no \\[prediction.CORNER\\]"):
        opamp.check(path, LIMITS, basis(), tmp_path / "work")


def test_check_fails_on_a_missing_corner(tmp_path):
    text = open("designs/opamp.toml").read().replace("[prediction.fast_slow]", "[prediction.other]")
    path = tmp_path / "point.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match="no prediction for fast_slow"):
        opamp.check(path, LIMITS, basis(), tmp_path / "work")


def edited_prediction(tmp_path, corner, key, line):
    head, rest = open("designs/opamp.toml").read().split(f"[prediction.{corner}]\n")
    table, tail = rest.split("\n\n", 1)
    lines = [entry for entry in table.splitlines() if not entry.startswith(f"{key} = ")]
    assert len(lines) == len(table.splitlines()) - 1
    path = tmp_path / "point.toml"
    path.write_text(head + f"[prediction.{corner}]\n" + "\n".join(lines + ([line] if line else [])) + "\n\n" + tail)
    return path


@pytest.mark.parametrize(
    "key", ["cm_pm_deg", "vn_thermal_nv", "vn_flicker_10k_nv", "ugb_schematic_mhz", "ugb_eq9_schematic_mhz", "idd_ua"]
)
def test_check_fails_on_a_missing_prediction_key(tmp_path, key):
    path = edited_prediction(tmp_path, "slow_fast", key, None)
    with pytest.raises(design.DesignError, match=f"prediction.slow_fast has no {key}$"):
        opamp.check(path, LIMITS, basis(), tmp_path / "work")
    assert not (tmp_path / "work").exists()


@pytest.mark.parametrize("key", ["cm_pm_deg", "ugb_eq9_schematic_mhz"])
@pytest.mark.parametrize("value", ['"89"', "true", "[89.0]"])
def test_check_fails_on_a_garbled_prediction(tmp_path, key, value):
    path = edited_prediction(tmp_path, "tt", key, f"{key} = {value}")
    with pytest.raises(design.DesignError, match=f"prediction.tt.{key} is .*, not a number"):
        opamp.check(path, LIMITS, basis(), tmp_path / "work")


def test_cmloop_fails_when_the_sinks_are_not_found(tmp_path):
    text = open("designs/opamp.toml").read()
    marker = 'pins = { d = "N1", g = "CMG", s = "VSS", b = "VSS" }'
    assert text.count(marker) == 1
    path = tmp_path / "point.toml"
    path.write_text(text.replace(marker, marker.replace('"CMG"', '"CMX"')))
    with pytest.raises(runs.RunError, match="cmloop bench failed in .*M9 is not found"):
        opamp.simulate_cmloop(opamp.load(path), TT, tmp_path / "cmloop", opamp.Surroundings.of(basis()))


def fake_check(rows):
    def check(path, limits, basis, work):
        return [opamp.Row(*row) for row in rows], {"tt": 583e3}
    return check


def test_check_printout_of_the_new_figures(monkeypatch, capsys):
    rows = [
        ("tt", "ugb_schematic_mhz", 2.0, 2.11, 2.0),
        ("tt", "ugb_eq9_schematic_mhz", 2.1, 2.2, 2.0),
        ("tt", "vn_thermal_nv", 8.0, 8.1, 8.2),
        ("tt", "cm_pm_deg", 89.4, 89.4, 89.3),
    ]
    monkeypatch.setattr(opamp, "check", fake_check(rows))
    assert cli.main(["check", "opamp"]) == 0
    out = capsys.readouterr().out.splitlines()
    header = out[0].split()
    assert header == ["corner", "figure", "tables", "op-point", "schematic", "tables", "dev", "op-point", "dev"]
    assert out[1].split() == ["tt", "ugb_schematic_mhz", "2", "2.11", "2", "+0.00", "%", "+5.50", "%*"]
    assert out[2].split() == ["tt", "ugb_eq9_schematic_mhz", "2.1", "2.2", "2", "+5.00", "%", "+10.00", "%"]
    assert out[3].split() == ["tt", "vn_thermal_nv", "8", "8.1", "8.2", "-2.44", "%", "-1.22", "%"]
    assert out[4].split() == ["tt", "cm_pm_deg", "89.4", "89.4", "89.3", "+0.10", "+0.10"]
    assert "vn_thermal_nv at tt: .noise at 583 kHz" in out[5]
    assert "ugb_eq9_schematic_mhz is held to the same simulation as ugb_schematic_mhz" in "\n".join(out)
    assert out[-1] == (
        "check opamp: 3 figures at 1 corner, every tables figure within its tolerance, and 1 printed without a gate"
    )


@pytest.mark.parametrize("tables", [2.5, 1.5, math.nan])
def test_check_does_not_gate_eq9_as_written(monkeypatch, capsys, tables):
    # 25 % above and below the schematic, far past the 10 % of ugb_schematic_mhz
    rows = [("tt", "ugb_schematic_mhz", 2.0, 2.0, 2.0), ("tt", "ugb_eq9_schematic_mhz", tables, 2.0, 2.0)]
    monkeypatch.setattr(opamp, "check", fake_check(rows))
    assert cli.main(["check", "opamp"]) == 0
    line = capsys.readouterr().out.splitlines()[2]
    assert line.split()[1] == "ugb_eq9_schematic_mhz"
    assert "!" not in line and "*" not in line


def test_check_gates_ugb_on_the_node_form_beside_eq9(monkeypatch, capsys):
    rows = [("tt", "ugb_schematic_mhz", 2.3, 2.0, 2.0), ("tt", "ugb_eq9_schematic_mhz", 2.0, 2.0, 2.0)]
    monkeypatch.setattr(opamp, "check", fake_check(rows))
    assert cli.main(["check", "opamp"]) == 1
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    assert lines[1].split()[1] == "ugb_schematic_mhz" and "%!" in lines[1]
    assert "!" not in lines[2]
    assert "1 predictions of the design point disagree" in captured.err


def test_check_with_reported_figures_alone_fails(monkeypatch, capsys):
    monkeypatch.setattr(opamp, "check", fake_check([("tt", "ugb_eq9_schematic_mhz", 2.0, 2.0, 2.0)]))
    assert cli.main(["check", "opamp"]) == 1
    assert "compared no figure" in capsys.readouterr().err


def test_check_without_a_figure_fails(monkeypatch, capsys):
    monkeypatch.setattr(opamp, "check", fake_check([]))
    assert cli.main(["check", "opamp"]) == 1
    assert "compared no figure" in capsys.readouterr().err


@pytest.mark.parametrize(
    "row, status",
    [
        (("tt", "cm_pm_deg", 84.9, 80.0, 80.0), 0),
        (("tt", "cm_pm_deg", 85.1, 80.0, 80.0), 1),
        (("tt", "cm_pm_deg", 80.0, 85.1, 80.0), 0),
        (("tt", "vn_thermal_nv", 8.0, 9.0, 8.0), 0),
        (("tt", "vn_thermal_nv", 9.0, 8.0, 8.0), 1),
        (("tt", "ugb_schematic_mhz", 2.0, math.nan, 2.0), 0),
        (("tt", "ugb_schematic_mhz", math.nan, 2.0, 2.0), 1),
    ],
)
def test_check_gates_the_tables_column_alone(monkeypatch, capsys, row, status):
    monkeypatch.setattr(opamp, "check", fake_check([row]))
    assert cli.main(["check", "opamp"]) == status
    captured = capsys.readouterr()
    line = captured.out.splitlines()[1]
    assert ("!" in line) is bool(status)
    if status:
        assert "1 predictions of the design point disagree" in captured.err
    elif row[3] != row[4]:
        assert line.endswith("*")


def test_predictions_agree_with_a_second_simulation(tmp_path):
    # one corner of the committed design point against .op, .ac, .noise and the cmloop bench on its schematic
    limits = tmp_path / "limits.toml"
    text = open(LIMITS).read()
    limits.write_text(text.split("[[corner]]\nname = \"slow_hot\"")[0].split("[[spec]]")[0])
    rows, frequencies = opamp.check("designs/opamp.toml", limits, basis(), tmp_path / "work")
    assert [row.figure for row in rows] == ["ugb_schematic_mhz", "ugb_eq9_schematic_mhz", *opamp.CHECKED[1:]]
    assert list(frequencies) == ["tt"]
    assert sorted(path.name for path in (tmp_path / "work" / "tt").iterdir()) == sorted(opamp.CHECK_BENCHES)
    for row in rows:
        if row.figure in opamp.REPORTED:
            continue
        assert not cli.beyond(cli.TOLERANCE, row.figure, row.tables, row.schematic), row
        assert not cli.beyond(cli.TOLERANCE, row.figure, row.op_point, row.schematic), row

    # eq. 9 as written is held to the same .ac, and reads above it by the share of the gds on the P node
    node, written = rows[0], rows[1]
    assert written.schematic == node.schematic
    assert written.tables > node.tables


def test_check_simulates_the_load_of_the_basis(tmp_path):
    # the committed sizes evaluated for 10 pF on each output; a bench left at the specification's 5 pF gives
    # nearly twice the unity-gain frequency of eq. 9
    load_pf = 10.0
    changed = basis()
    changed["opamp"]["load_pf"] = load_pf
    limits = tmp_path / "limits.toml"
    limits.write_text(open(LIMITS).read().split("[[corner]]\nname = \"slow_hot\"")[0].split("[[spec]]")[0])
    source = tmp_path / "sized.toml"
    source.write_text(open("designs/opamp.toml").read().split("\n[prediction.", 1)[0].split("\n", 1)[1])
    path = tmp_path / "point.toml"
    path.write_text(opamp.point(source, limits, changed))
    prediction = opamp.load(path).tables["prediction"]["tt"]
    assert load_pf < prediction["cout_pf"] < load_pf + 0.5

    rows, _ = opamp.check(path, limits, changed, tmp_path / "work")
    simulated = {row.figure: row.schematic for row in rows}
    eq9_mhz = 2 * prediction["gm1_us"] * 1e-6 / (prediction["gm3_over_gm6"] * prediction["cout_pf"] * 1e-12) / (2e6 * math.pi)
    assert simulated["ugb_schematic_mhz"] == pytest.approx(eq9_mhz, rel=0.10)
    for deck in ("small_signal/deck.sp", "op/deck.sp", "cmloop/cmloop.sp"):
        text = (tmp_path / "work" / "tt" / deck).read_text()
        assert "load 10 pF on each output" in text.splitlines()[1], deck
        assert " 5p" not in text, deck


def test_committed_predictions_are_current(tmp_path):
    # the sizes come from frame-sizer size, which signoff's rebuilt item repeats; the predictions of
    # those sizes must be what the tables and equations give now
    basis = basis_module.read("specs/basis.toml")
    committed = open("designs/opamp.toml").read()
    sizes, predictions = committed.split("\n[prediction.", 1)
    source = tmp_path / "sized.toml"
    source.write_text(sizes.split("\n", 1)[1])
    text = opamp.point(source, LIMITS, basis)
    assert text.split("\n[prediction.", 1)[1] == predictions


def test_stale_design_point_differs(tmp_path):
    basis = basis_module.read("specs/basis.toml")
    source = tmp_path / "opamp_hand.toml"
    source.write_text(open(HAND).read().replace("w = 40.0", "w = 36.0"))
    text = opamp.point(source, LIMITS, basis)
    assert text.split("\n", 1)[1] != open("designs/opamp.toml").read().split("\n", 1)[1]


def test_point_fails_on_a_kit_not_on_the_machine(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(open(LIMITS).read().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    status = cli.main(["point", "opamp", "--limits", str(limits), "--out", str(tmp_path / "p.toml"), "--tables", str(tmp_path / "tables")])
    assert status == 1
    assert not (tmp_path / "p.toml").exists()


@pytest.mark.parametrize("line", ["cp outp 0 5p", "vcm vcm 0 1.65", "ibias vdd ibias 5u"])
def test_cmloop_copy_fails_on_a_bench_without_its_line(tmp_path, monkeypatch, line):
    text = (opamp.BENCHES / "cmloop.sp").read_text()
    assert text.count(line + "\n") == 1
    (tmp_path / "cmloop.sp").write_text(text.replace(line + "\n", ""))
    monkeypatch.setattr(opamp, "BENCHES", tmp_path)
    with pytest.raises(runs.RunError, match=f"the line '{line}' occurs 0 times, not once"):
        opamp.cmloop_deck(opamp.Surroundings(10.0, 1.65, 5.0))


def test_cmloop_copy_carries_the_basis():
    text = opamp.cmloop_deck(opamp.Surroundings(7.5, 1.5, 4.0))
    assert text.splitlines()[1] == "* design basis: load 7.5 pF on each output, VCM 1.5 V, IBIAS 4 uA"
    for line in ("cp outp 0 7.5p", "cn outn 0 7.5p", "vcm vcm 0 1.5", "ibias vdd ibias 4u"):
        assert text.count(line + "\n") == 1
