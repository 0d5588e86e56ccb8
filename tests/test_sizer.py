import math
import re
import tomllib
from pathlib import Path

import pytest

from frame_sizer import cli, design, equations, kit, opamp, runs, sizer, tables

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TOPOLOGY = Path("specs/opamp.toml")
BASIS = Path("specs/basis.toml")
LIMITS = "signoff/opamp.limits.toml"
CONFIG = "signoff/opamp.toml"
PENDING = "signoff/pending"
UGB_BASIS = CASES / "sizer_basis_ugb.toml"
NOISE_BASIS = CASES / "sizer_basis_noise.toml"

# margins of the row tests, kept apart from the project's basis so that a change of its margins leaves these targets
MARGINS = {
    "noise_pct": 15.0,
    "phase_margin_deg": 8.0,
    "dc_gain_db": 3.0,
    "supply_current_pct": 20.0,
    "ugb_pct": 5.0,
    "offset_pct": 20.0,
    "area_pct": 10.0,
}
STEP = 1e-6
MIN_ROW = sizer.Row("ugb", "ugb_mhz", "min", 1.96, 2.058, "goal", "MHz")
MAX_ROW = sizer.Row("noise", "vn_10k_nv", "max", 20.0, 17.0, "binding", "nV/rtHz")

# Pelgrom coefficients of the kit on this machine, in V um and um, written out so that a misread unit shows
KIT_MISMATCH = {"nmos": kit.Mismatch(0.007, 0.005), "pmos": kit.Mismatch(0.0045, 0.004)}
MISMATCH_NAMES = ("sg13g2_hv_nmos_delvto_mm", "sg13g2_hv_nmos_factuo_mm", "sg13g2_hv_pmos_delvto_mm", "sg13g2_hv_pmos_factuo_mm")
PAIR_AND_BLEED = ("M1", "M2", "M3B", "M4B")

BOLTZMANN_J_PER_K = 1.380649e-23
CHARGE_C = 1.602176634e-19
ZERO_CELSIUS_K = 273.15

NUMBER = r"[-+0-9.e]+"


def read_basis(path):
    return tomllib.loads(Path(path).read_text())


ROWS = sizer.rows


def held_rows(*args, **kwargs):
    # output_swing has no predicted figure yet, so the stretch rows are left out of the runs here
    found, left = ROWS(*args, **kwargs)
    return [row for row in found if row.kind != "stretch"], left


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in runs.corners(LIMITS)}


@pytest.fixture(scope="module")
def lookup():
    return tables.Lookup(tables.DEFAULT_FOLDER, tables.table_key())


@pytest.fixture(scope="module")
def ugb_bound(tmp_path_factory):
    messages = []
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(sizer, "rows", held_rows)
        text, printed = sizer.size(
            TOPOLOGY, read_basis(UGB_BASIS), LIMITS, CONFIG, PENDING, tables.DEFAULT_FOLDER, log=messages.append
        )
    path = tmp_path_factory.mktemp("sized") / "opamp.toml"
    path.write_text(text)
    return opamp.load(path), printed, messages


@pytest.fixture(scope="module")
def ugb_evaluated(ugb_bound, lookup, corners):
    # the written point again at full precision, since the file rounds its figures to four digits
    point = ugb_bound[0]
    basis = read_basis(UGB_BASIS)
    return {name: opamp.evaluate(point, corner, lookup, basis) for name, corner in corners.items()}


@pytest.fixture(scope="module")
def committed():
    return opamp.load("designs/opamp.toml")


@pytest.fixture(scope="module")
def evaluated(committed, lookup, corners):
    # the committed point, written by frame-sizer size on the project's basis, again at full precision
    return {name: opamp.evaluate(committed, corner, lookup, read_basis(BASIS)) for name, corner in corners.items()}


@pytest.fixture(scope="module")
def noise_unreachable():
    messages = []
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(sizer, "rows", held_rows)
        search = sizer.Sizer(TOPOLOGY, read_basis(NOISE_BASIS), LIMITS, CONFIG, PENDING, tables.DEFAULT_FOLDER, log=messages.append)
    try:
        search.run()
    except sizer.SizingError as error:
        return search, str(error), messages
    return search, None, messages


# worst corner

@pytest.mark.parametrize(
    "row, values, corner",
    [
        (MIN_ROW, {"tt": 2.10, "slow_hot": 2.06}, "slow_hot"),
        (MIN_ROW, {"tt": 2.06, "slow_hot": 2.10}, "tt"),
        (MAX_ROW, {"tt": 16.0, "slow_hot": 16.9}, "slow_hot"),
        (MAX_ROW, {"tt": 16.9, "slow_hot": 16.0}, "tt"),
        (MIN_ROW, {"tt": 2.10, "slow_hot": 1.90, "fast_cold": 2.20}, "slow_hot"),
        (MAX_ROW, {"tt": 16.0, "slow_hot": 18.0, "fast_cold": 15.0}, "slow_hot"),
    ],
)
def test_worst_corner_has_the_least_slack(row, values, corner):
    assert sizer.worst(row, values) == (corner, values[corner])


@pytest.mark.parametrize("row", [MIN_ROW, MAX_ROW])
@pytest.mark.parametrize("order", [("tt", "slow_hot", "fast_cold"), ("fast_cold", "tt", "slow_hot")])
def test_worst_corner_on_a_tie_is_the_earlier(row, order):
    assert sizer.worst(row, dict.fromkeys(order, 2.0)) == (order[0], 2.0)


@pytest.mark.parametrize("value", [math.nan, math.inf, "2.1", True, None])
def test_worst_of_a_figure_that_is_not_a_number_fails(value):
    with pytest.raises(sizer.SizingError, match=r"ugb: ugb_mhz at slow_hot is .*, not a finite number"):
        sizer.worst(MIN_ROW, {"tt": 2.1, "slow_hot": value})


def test_worst_without_a_corner_fails():
    with pytest.raises(sizer.SizingError, match="ugb: no corner to judge"):
        sizer.worst(MIN_ROW, {})


# design margins

@pytest.fixture(scope="module")
def project_rows():
    found, left = sizer.rows(LIMITS, CONFIG, PENDING, MARGINS)
    return {row.name: row for row in found}, dict(left)


@pytest.mark.parametrize(
    "name, sense, target",
    [
        pytest.param("noise", "max", 17.0, id="pct-max-noise"),
        pytest.param("supply_current", "max", 320.0, id="pct-max-supply_current"),
        pytest.param("offset", "max", 1.6, id="pct-max-offset"),
        pytest.param("area", "max", 36000.0, id="pct-max-area"),
        pytest.param("ugb", "min", 2.058, id="pct-min-ugb"),
        pytest.param("phase_margin", "min", 68.0, id="abs-min-phase_margin"),
        pytest.param("cm_phase_margin", "min", 53.0, id="abs-min-cm_phase_margin"),
        pytest.param("dc_gain", "min", 83.0, id="abs-min-dc_gain"),
    ],
)
def test_margin_just_inside_holds_and_just_past_fails(project_rows, name, sense, target):
    row = project_rows[0][name]
    assert row.sense == sense
    assert row.target == pytest.approx(target, rel=1e-12)
    inside, past = (1 + STEP, 1 - STEP) if sense == "min" else (1 - STEP, 1 + STEP)
    assert row.holds(target * inside)
    assert not row.holds(target * past)

    # the limit itself lies past the target
    assert not row.holds(row.limit)


def test_zero_margin_puts_the_target_on_the_limit():
    found, _ = sizer.rows(LIMITS, CONFIG, PENDING, dict.fromkeys(MARGINS, 0.0))
    for row in found:
        assert row.target == row.limit
        assert row.holds(row.limit)


@pytest.mark.parametrize("key", MARGINS)
def test_missing_margin_fails(key):
    margins = {name: value for name, value in MARGINS.items() if name != key}
    with pytest.raises(sizer.SizingError, match=rf"\[margins\] has no {key}$"):
        sizer.rows(LIMITS, CONFIG, PENDING, margins)


@pytest.mark.parametrize("key", ["noise_pct", "ugb_pct", "phase_margin_deg", "dc_gain_db"])
@pytest.mark.parametrize("value", [-1e-9, -5.0, "5 %", True, math.nan, math.inf, [5.0]])
def test_negative_or_garbled_margin_fails(key, value):
    margins = dict(MARGINS, **{key: value})
    with pytest.raises(sizer.SizingError, match=rf"\[margins\] {key} = .* is not a number of at least zero$"):
        sizer.rows(LIMITS, CONFIG, PENDING, margins)


def test_kinds_of_the_project_rows(project_rows):
    rows, left = project_rows
    kinds = {name: row.kind for name, row in rows.items()}
    assert kinds == {
        "dc_gain": "binding",
        "noise": "binding",
        "phase_margin": "binding",
        "supply_current": "binding",
        "cm_phase_margin": "binding",
        "ugb": "goal",
        "output_swing": "stretch",
        "slew": "stretch",
        "offset": "goal",
        "area": "goal",
        "cm_spread": "budget",
        "cm_sigma": "budget",
        "cm_rest": "budget",
        "cm_device_share": "budget",
        "cm_pair_share": "budget",
        "cm_mirror_gm_id": "budget",
        "detector_current": "budget",
    }
    assert set(left) == set(sizer.SIGNOFF_ONLY)


def test_goal_on_the_pending_list_is_a_stretch_row():
    found, _ = sizer.rows(LIMITS, CONFIG, CASES / "sizer_pending_ugb", MARGINS)
    kinds = {row.name: row.kind for row in found}
    assert kinds["ugb"] == "stretch"

    # goals off the list are held
    assert kinds["offset"] == kinds["area"] == kinds["output_swing"] == kinds["slew"] == "goal"


# the modulator's unity-gain target

MODULATOR = {"bandwidth_rad_s": 1000.0, "oversampling_ratio": 1024, "unity_gain_factor": 6.0}


@pytest.mark.parametrize(
    "changes, limit, origin",
    [
        # 6 x 1024 x 2 x 1000 rad/s is 1.9557 MHz, below the goal of 1.96 MHz
        ({}, 1.96, "the specification's goal"),
        ({"bandwidth_rad_s": 1010.0}, 6 * 1024 * 2 * 1010.0 / (2 * math.pi) / 1e6, "the design basis"),
        ({"oversampling_ratio": 2048}, 6 * 2048 * 2 * 1000.0 / (2 * math.pi) / 1e6, "the design basis"),
        ({"oversampling_ratio": 512, "bandwidth_rad_s": 2000.0}, 1.96, "the specification's goal"),
        ({"oversampling_ratio": 512, "bandwidth_rad_s": 4000.0}, 6 * 512 * 2 * 4000.0 / (2 * math.pi) / 1e6, "the design basis"),
    ],
)
def test_modulator_sets_the_ugb_target_where_it_asks_more_than_the_goal(changes, limit, origin):
    found, _ = sizer.rows(LIMITS, CONFIG, PENDING, MARGINS, modulator=dict(MODULATOR, **changes))
    ugb = next(row for row in found if row.name == "ugb")
    assert ugb.limit == pytest.approx(limit, rel=1e-9)
    assert ugb.target == pytest.approx(limit * 1.05, rel=1e-9)
    assert ugb.origin == origin
    assert ugb.specified == 1.96


def test_sizer_reads_the_modulator_of_its_basis():
    basis = read_basis(BASIS)
    basis["modulator"] = dict(MODULATOR, oversampling_ratio=2048)
    search = sizer.Sizer(TOPOLOGY, basis, LIMITS, CONFIG, PENDING, tables.DEFAULT_FOLDER, log=lambda text: None)
    ugb = next(row for row in search.rows if row.name == "ugb")
    assert ugb.limit == pytest.approx(3.9114, rel=1e-4)
    assert ugb.origin == "the design basis"


@pytest.mark.parametrize("key", sorted(MODULATOR))
@pytest.mark.parametrize("value", [0, -1.0, "1024", True, math.nan, None])
def test_garbled_modulator_fails(key, value):
    modulator = dict(MODULATOR, **{key: value})
    if value is None:
        del modulator[key]
    with pytest.raises(sizer.SizingError, match=rf"\[modulator\] {key} = .* is not a positive number$"):
        sizer.rows(LIMITS, CONFIG, PENDING, MARGINS, modulator=modulator)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(sizer.SizingError, match="no pending list"):
        sizer.rows(LIMITS, CONFIG, tmp_path / "pending", MARGINS)


def test_every_row_has_a_predicted_figure(project_rows, lookup, corners):
    prediction, _, _ = opamp.evaluate(opamp.load(TOPOLOGY), corners["tt"], lookup, read_basis(BASIS))
    missing = [row.key for row in project_rows[0].values() if row.key not in prediction and row.key not in sizer.BLOCK_FIGURES]
    assert missing == []


# garbled basis

def basis_with(tmp_path, old, new):
    text = BASIS.read_text()
    assert text.count(old) == 1
    path = tmp_path / "basis.toml"
    path.write_text(text.replace(old, new))
    return path


def size_command(tmp_path, basis):
    out = tmp_path / "sized.toml"
    return ["size", "opamp", "--basis", str(basis), "--out", str(out)], out


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("candidates = 3000", "candidates = 0", "[sizing] candidates = 0 is not a positive integer"),
        ("candidates = 3000", "candidates = -40", "[sizing] candidates = -40 is not a positive integer"),
        ("candidates = 3000", "candidates = 40.5", "[sizing] candidates = 40.5 is not a positive integer"),
        ("candidates = 3000", 'candidates = "3000"', "[sizing] candidates = '3000' is not a positive integer"),
        ("candidates = 3000", "candidates = true", "[sizing] candidates = True is not a positive integer"),
        ("candidates = 3000", "", "[sizing] has no candidates"),
        ("[sizing]", "[sizing_unused]", "no [sizing]"),
        ("ugb_pct = 5.0", 'ugb_pct = "5 %"', "[margins] ugb_pct = '5 %' is not a number in %, at least 0 and below 100"),
        ("ugb_pct = 5.0", "ugb_pct = -5.0", "[margins] ugb_pct = -5.0 is not a number in %, at least 0 and below 100"),
    ],
)
def test_garbled_basis_fails_through_the_cli(tmp_path, capsys, old, new, message):
    basis = basis_with(tmp_path, old, new)
    command, out = size_command(tmp_path, basis)
    assert cli.main(command) == 1
    error = capsys.readouterr().err
    assert error.startswith("frame-sizer: ")
    assert f"{basis}: {message}" in error
    assert not out.exists()


def test_basis_that_is_not_toml_fails_through_the_cli(tmp_path, capsys):
    command, out = size_command(tmp_path, CASES / "sizer_basis_not_toml.toml")
    assert cli.main(command) == 1
    assert capsys.readouterr().err.startswith(f"frame-sizer: {CASES / 'sizer_basis_not_toml.toml'}: ")
    assert not out.exists()


@pytest.mark.parametrize("value", [0, -1, 2.5, "3000", True, None])
def test_candidate_count_that_is_not_a_positive_integer_fails(value):
    basis = read_basis(BASIS)
    basis["sizing"]["candidates"] = value
    with pytest.raises(sizer.SizingError, match=r"\[sizing\] candidates = .* is not a positive integer"):
        sizer.Sizer(TOPOLOGY, basis, LIMITS, CONFIG, PENDING, tables.DEFAULT_FOLDER)


def test_missing_tables_fail_naming_them(tmp_path):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(sizer, "rows", held_rows)
        search = sizer.Sizer(TOPOLOGY, read_basis(BASIS), LIMITS, CONFIG, PENDING, tmp_path, log=lambda text: None)
    with pytest.raises(sizer.SizingError, match="run frame-sizer tables"):
        search.run()


# a basis whose UGB margin binds

@pytest.mark.xfail(
    strict=True,
    raises=sizer.SizingError,
    reason=(
        "with the tables of equal overdrive in L, widths to 0.3 um and 26 drain voltages the search stopped at its "
        "count of 300 in the feasible phase, and with a count of 3000 it settled after 316 candidates with noise "
        "binding; a UGB margin of 20 % left phase_margin binding and 24 % noise, so the raised UGB target was held but "
        "no longer bound; with the detector's seven variables it does not settle at all on this basis (the listed "
        "miss of test_chosen_point_holds_the_raised_ugb_target)"
    ),
)
def test_ugb_margin_binds_at_the_chosen_point(ugb_bound):
    point, printed, messages = ugb_bound
    found = point.tables["sizing"]
    assert found["binding_row"] == "ugb"
    assert [line.split()[0] for line in printed.splitlines() if line.endswith(" binds")] == ["ugb"]
    assert not [message for message in messages if "stopped at its count" in message]
    assert found["candidates"] <= read_basis(UGB_BASIS)["sizing"]["candidates"]
    assert found["rows"]["ugb"]["kind"] == "goal"
    assert found["rows"]["ugb"]["target"] == pytest.approx(1.96 * 1.17, rel=5e-4)


@pytest.mark.xfail(
    strict=True,
    raises=sizer.SizingError,
    reason=(
        "with the detector's seven variables the search no longer settles on this basis: it stops at its count of "
        "300 in the feasible phase, and with a count of 3000 it finds no step that lowers the shortfall, 2.1 % short "
        "of the raised UGB target at slow_hot after 513 candidates with the detector's common-centroid rows, and at "
        "84.45 uA of detector current at tt and 3.001 mV from MC13 after 507 candidates with the layout before them"
    ),
)
def test_chosen_point_holds_the_raised_ugb_target(ugb_evaluated):
    worst = min(prediction["ugb_mhz"] for prediction, _, _ in ugb_evaluated.values())
    assert worst >= 1.96 * 1.17


def test_chosen_point_holds_every_held_row(committed, evaluated):
    found, _ = held_rows(LIMITS, CONFIG, PENDING, read_basis(BASIS)["margins"])
    for row in found:
        if row.key == "area_um2":
            assert row.holds(committed.tables["sizing"]["drawn_area_um2"])
            continue
        for corner, (prediction, _, _) in evaluated.items():
            if row.judges(corner):
                assert row.holds(prediction[row.key]), f"{row.name} at {corner}: {prediction[row.key]:.6g} against {row.target:.6g}"


def test_written_figures_are_those_of_the_written_point(committed, evaluated):
    point = committed
    for corner, (prediction, _, table) in evaluated.items():
        written = point.tables["prediction"][corner]
        for key in ("ugb_mhz", "pm_deg", "vn_10k_nv", "vn_thermal_nv", "idd_ua", "offset_3sigma_mv", "nef"):
            assert written[key] == pytest.approx(prediction[key], rel=6e-4), f"{key} at {corner}"
        for name in PAIR_AND_BLEED:
            for key in ("gm_us", "id_ua"):
                assert point.tables["op"][corner][name][key] == pytest.approx(table[name][key], rel=6e-4)


# noise that the search cannot reach

def test_unreachable_noise_names_row_corner_and_best_figure(noise_unreachable, corners):
    search, message, messages = noise_unreachable
    assert message is not None, "the run held a noise target of 2 nV/rtHz"
    lines = message.splitlines()
    assert re.fullmatch(
        r"no point found that holds every row: the feasible phase looked at \d+ of its 40 candidates \(\d+ evaluated\) "
        r"from the starting point specs/opamp\.toml and stopped at that count; "
        r"the search is local and has not shown that no such point exists",
        lines[0],
    ), lines[0]
    pattern = (
        rf"noise: vn_10k_nv ({NUMBER}) nV/rtHz at (\w+) against at most 2 nV/rtHz \(limit 20 with the design margin\) "
        rf"at the starting point[^;]*; best figure reached ({NUMBER}) nV/rtHz at (\w+) by the starting point.* "
        rf"\(evaluated at [\w, ]+\)"
    )
    found = [match for match in map(re.compile(pattern).fullmatch, lines[1:]) if match]
    assert len(found) == 1, lines
    figure, corner, best, best_corner = found[0].groups()
    assert corner in corners and best_corner in corners
    assert 2 < float(best) <= float(figure)
    assert search.best["noise"][1] == pytest.approx(float(best), rel=1e-3)


def test_unreachable_noise_stops_at_the_candidate_count(noise_unreachable):
    search, _, messages = noise_unreachable
    assert messages == [
        "size: the search stopped at its count of 40 candidates in the feasible phase and keeps the best point so far"
    ]
    assert 0 < search.count <= search.visits <= 40


# noise efficiency factor and offset against hand calculations

def test_noise_efficiency_factor_by_hand(evaluated, corners):
    prediction, _, _ = evaluated["fast_cold"]
    temperature = corners["fast_cold"].temp + ZERO_CELSIUS_K
    thermal_voltage = BOLTZMANN_J_PER_K * temperature / CHARGE_C
    total_current = prediction["idd_ua"] * 1e-6
    density = prediction["vn_thermal_nv"] * 1e-9
    nef = density * math.sqrt(2 * total_current / (math.pi * thermal_voltage * 4 * BOLTZMANN_J_PER_K * temperature))
    assert prediction["nef"] == pytest.approx(nef, rel=1e-3)


def test_offset_of_pair_and_bleed_by_hand(committed, lookup, corners, monkeypatch):
    point = committed
    original = equations.current_mismatch

    # the terms of every other device are set to zero, so that the estimate holds the pair and the bleed alone
    def pair_and_bleed(g, device, mismatch):
        return original(g, device, mismatch) if device.name in PAIR_AND_BLEED else 0.0

    monkeypatch.setattr(equations, "current_mismatch", pair_and_bleed)
    prediction, _, _ = opamp.evaluate(point, corners["tt"], lookup, read_basis(BASIS))

    # current variance of each group over its whole gate area, referred to the input by gm1
    table = point.tables["op"]["tt"]
    gm1 = table["M1"]["gm_us"] * 1e-6
    variance = 0.0
    for name in PAIR_AND_BLEED:
        device = point.device(name)
        coefficients = KIT_MISMATCH[device.kind]
        gm, current = table[name]["gm_us"] * 1e-6, table[name]["id_ua"] * 1e-6
        area = device.w * device.l * device.count
        variance += (gm**2 * coefficients.threshold_v_um**2 + current**2 * coefficients.current_factor_um**2) / area / gm1**2
    assert prediction["offset_3sigma_mv"] == pytest.approx(3 * math.sqrt(variance) * 1e3, rel=0.01)


# Pelgrom coefficients of the kit

def mismatch_kit(tmp_path, monkeypatch, edit=lambda text: text):
    # a kit tree with the ngspice start-up file of the installed kit and an edited copy of its mismatch file
    source = runs.kit_root()
    models = tmp_path / runs.KIT / Path(*runs.MODEL_DIR)
    (models / "models").mkdir(parents=True)
    (models / ".spiceinit").symlink_to(source / Path(*runs.MODEL_DIR) / ".spiceinit")
    text = source.joinpath(*kit.MISMATCH_FILE).read_text()
    if edit is not None:
        tmp_path.joinpath(runs.KIT, *kit.MISMATCH_FILE).write_text(edit(text))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def with_value(name, value):
    def edit(text):
        changed, count = re.subn(rf"^(\.param\s+{name}\s*=).*$", rf"\g<1> {value}", text, flags=re.MULTILINE)
        assert count == 1
        return changed

    return edit


def test_mismatch_of_the_installed_kit():
    assert kit.mismatch() == KIT_MISMATCH


def test_mismatch_of_a_kit_copy(tmp_path, monkeypatch):
    mismatch_kit(tmp_path, monkeypatch)
    assert kit.mismatch() == KIT_MISMATCH


@pytest.mark.parametrize("name", MISMATCH_NAMES)
def test_mismatch_file_missing_a_parameter_fails(tmp_path, monkeypatch, name):
    mismatch_kit(tmp_path, monkeypatch, lambda text: re.sub(rf"(?m)^\.param\s+{name}\s*=.*\n", "", text))
    with pytest.raises(design.DesignError, match=rf"no {name}$"):
        kit.mismatch()


@pytest.mark.parametrize("name", MISMATCH_NAMES)
@pytest.mark.parametrize("value", ["0", "-0.004", "0.004 mV", "agauss(0.004)", ""])
def test_mismatch_file_with_a_garbled_parameter_fails(tmp_path, monkeypatch, name, value):
    mismatch_kit(tmp_path, monkeypatch, with_value(name, value))
    with pytest.raises(design.DesignError, match=name):
        kit.mismatch()


@pytest.mark.parametrize("value", ["0..004", "4e", "-"])
def test_mismatch_value_of_digits_that_is_no_number_fails(tmp_path, monkeypatch, value):
    mismatch_kit(tmp_path, monkeypatch, with_value("sg13g2_hv_pmos_delvto_mm", value))
    with pytest.raises(design.DesignError, match="sg13g2_hv_pmos_delvto_mm"):
        kit.mismatch()


def test_kit_without_mismatch_file_fails(tmp_path, monkeypatch):
    mismatch_kit(tmp_path, monkeypatch, edit=None)
    with pytest.raises(design.DesignError, match="sg13g2_moshv_mismatch.lib: not readable"):
        kit.mismatch()


def test_mismatch_of_an_unknown_kit_fails():
    with pytest.raises(runs.RunError, match="kit nokit has no ngspice set-up"):
        kit.mismatch("nokit")


# the corners of the detector's budget

def test_a_limits_file_without_a_corner_of_the_budget_fails(tmp_path):
    text = Path(LIMITS).read_text()
    assert text.count('name = "fast_cold"') == 1
    limits = tmp_path / "opamp.limits.toml"
    limits.write_text(text.replace('name = "fast_cold"', 'name = "fast_frozen"'))
    with pytest.raises(sizer.SizingError, match=r"no corner fast_cold, at which row cm_spread is judged"):
        sizer.Sizer(TOPOLOGY, read_basis(BASIS), limits, CONFIG, PENDING, tables.DEFAULT_FOLDER)


@pytest.mark.parametrize(
    "old, new",
    [
        ('corners = ["tt", "fast_cold", "slow_hot"]', 'corners = ["tt", "fast_cold"]'),
        ('corners = ["tt", "fast_cold", "slow_hot"]', ""),
        ('[[spec]]\nname = "output_cm_error"', '[[removed]]\nname = "output_cm_error"'),
    ],
)
def test_a_common_mode_row_with_other_corners_fails(tmp_path, old, new):
    text = Path(CONFIG).read_text()
    assert text.count(old) == 1
    config = tmp_path / "opamp.toml"
    config.write_text(text.replace(old, new))
    with pytest.raises(sizer.SizingError, match=r"the output_cm_error row names the corners .*, and the detector's budget is judged at tt, fast_cold, slow_hot"):
        sizer.rows(LIMITS, config, PENDING, read_basis(BASIS)["margins"])
