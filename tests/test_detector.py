import math
import re
from pathlib import Path

import pytest

from frame_sizer import basis as basis_module
from frame_sizer import design, equations, kit, opamp, runs, sizer, tables

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "opamp.toml"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"
# agreement of the equations with the table-based solution shifted device by device
DEVICE_BOUND = 0.05
SIGMA_BOUND = 0.03
# contributions compared device by device, the smaller ones only through the sigma
COMPARED_MV = 0.3
STEP = 1e-4


@pytest.fixture(scope="module")
def basis():
    return basis_module.read(ROOT / "specs" / "basis.toml")


@pytest.fixture(scope="module")
def lookup():
    return tables.Lookup(ROOT / tables.DEFAULT_FOLDER, tables.table_key())


@pytest.fixture(scope="module")
def tt():
    return next(corner for corner in runs.corners(LIMITS) if corner.name == "tt")


@pytest.fixture(scope="module")
def point(tt, basis, lookup):
    return opamp.evaluate(opamp.load(DESIGN), tt, lookup, basis)


@pytest.fixture(scope="module")
def shifted(tt, basis, lookup):
    return opamp.common_mode_spread(opamp.load(DESIGN), tt, lookup, basis, kit.mismatch())


def test_equations_agree_with_the_shifted_solution_device_by_device(point, shifted):
    prediction, _, table = point
    compared = 0
    for name, entry in shifted["devices"].items():
        if entry["contribution_mv"] < COMPARED_MV:
            continue
        compared += 1
        model = table[name]["cm_mv"]
        print(f"{name}: {model:.3f} mV from the equations, {entry['contribution_mv']:.3f} mV shifted")
        assert abs(model / entry["contribution_mv"] - 1) <= DEVICE_BOUND
    assert compared >= 10
    assert abs(prediction["cm_sigma_mv"] / shifted["sigma_mv"] - 1) <= SIGMA_BOUND
    assert prediction["cm_rest_mv"] == pytest.approx(shifted["mean_mv"], abs=1e-9)


def test_equations_give_the_sense_of_every_large_shift(shifted, tt, basis, lookup):
    design_point = opamp.load(DESIGN)
    op = opamp.bias.operating_point(
        design_point, tt, lookup, tt.vdd, basis["opamp"]["common_mode_v"], basis["opamp"]["bias_current_ua"] * 1e-6, opamp.NODES
    )
    sensitivities = equations.common_mode_sensitivities(equations.Totals(design_point, op))
    compared = [name for name, entry in shifted["devices"].items() if entry["contribution_mv"] >= COMPARED_MV]
    assert len(compared) >= 10
    for name in compared:
        # the shifted solution moves a side pair together, so its sensitivity is that of one device
        assert sensitivities[name] * shifted["devices"][name]["sensitivity"] > 0, name


def test_left_out_devices_are_small_in_the_shifted_solution(point, shifted):
    _, _, table = point
    left = {name: entry["contribution_mv"] for name, entry in shifted["devices"].items() if "cm_mv" not in table[name]}
    assert left and max(left.values()) < 0.06
    assert {"M1", "M0", "MB1"} <= set(left)


@pytest.mark.parametrize("first, second", [(("MC12", 2.0), ("MC13", 2.5)), (("MC12", 2.5), ("MC13", 2.0))])
def test_the_largest_share_is_picked_in_either_order(first, second):
    devices = {name: {"contribution_mv": value} for name, value in (first, second)}
    assert equations.largest_share(devices, ("MC12", "MC13")) == max((first, second), key=lambda item: item[1])
    assert equations.largest_share(devices, ("MC13", "MC12")) == max((first, second), key=lambda item: item[1])


@pytest.mark.parametrize("first, second", [(("MC1", 2.0, 1e-6), ("MC12", 3.0, 1e-6)), (("MC1", 3.0, 1e-6), ("MC12", 2.0, 1e-6))])
def test_the_mirror_nearest_weak_inversion_is_picked_in_either_order(first, second):
    values = {(name, "gm"): gm_id * ids for name, gm_id, ids in (first, second)}
    values.update({(name, "ids"): ids for name, _, ids in (first, second)})

    def g(name, quantity):
        return values[(name, quantity)]

    largest = max(first[1], second[1])
    assert equations.strongest_inversion(g, (first[0], second[0])) == pytest.approx(largest)
    assert equations.strongest_inversion(g, (second[0], first[0])) == pytest.approx(largest)


def test_the_detector_figures_of_the_committed_point_from_its_operating_point(point):
    # the mirrors' gm/ID and the detector's current, read again from the devices' table-based operating point
    prediction, _, table = point
    assert prediction["cm_mirror_gm_id"] == pytest.approx(max(table[name]["gm_id"] for name in equations.DETECTOR_MIRRORS), rel=1e-9)
    current = sum(table[name]["id_ua"] for name in ("MC1", "MC5", "MC9", "MC11", "MC14"))
    assert prediction["detector_ua"] == pytest.approx(current, rel=1e-9)


def test_the_equations_take_the_given_coefficients(point, tt, basis, lookup):
    found = opamp.common_mode_spread(opamp.load(DESIGN), tt, lookup, basis, scaled(2.0))
    assert found["equations_sigma_mv"] == pytest.approx(2 * point[0]["cm_sigma_mv"], rel=1e-9)
    assert found["sigma_mv"] == pytest.approx(2 * point[0]["cm_sigma_mv"], rel=SIGMA_BOUND)


def test_the_largest_share_of_no_device_fails():
    with pytest.raises(equations.SpreadError, match="no contribution of MC12"):
        equations.largest_share({"MC13": {"contribution_mv": 1.0}}, ("MC12", "MC13"))


def scaled(factor):
    return {kind: kit.Mismatch(entry.threshold_v_um * factor, entry.current_factor_um) for kind, entry in kit.mismatch().items()}


def figures_with(tt, basis, lookup, mismatch):
    design_point = opamp.load(DESIGN)
    op = opamp.bias.operating_point(
        design_point, tt, lookup, tt.vdd, basis["opamp"]["common_mode_v"], basis["opamp"]["bias_current_ua"] * 1e-6, opamp.NODES
    )
    figures, _ = equations.common_mode_spread(equations.Totals(design_point, op), mismatch, op["nodes"]["OUTP"], basis["opamp"]["common_mode_v"])
    return figures


@pytest.fixture(scope="module")
def budget_rows():
    found, _ = sizer.rows(LIMITS, ROOT / "signoff" / "opamp.toml", ROOT / "signoff" / "pending", basis_module.read(ROOT / "specs" / "basis.toml")["margins"])
    return {row.name: row for row in found if row.kind == "budget"}


def test_the_budget_rows_of_the_architecture(budget_rows):
    assert {name: (row.key, row.limit, row.corners) for name, row in budget_rows.items()} == {
        "cm_spread": ("cm_bound_mv", 50.0, ("tt", "fast_cold", "slow_hot")),
        "cm_sigma": ("cm_sigma_mv", 9.0, ("tt", "fast_cold", "slow_hot")),
        "cm_rest": ("cm_rest_abs_mv", 8.0, ()),
        "cm_device_share": ("cm_mirror_share_mv", 3.0, ("tt", "fast_cold", "slow_hot")),
        "cm_pair_share": ("cm_pair_share_mv", 1.5, ("tt", "fast_cold", "slow_hot")),
        "cm_mirror_gm_id": ("cm_mirror_gm_id", 5.0, ("tt",)),
        "detector_current": ("detector_ua", 78.7, ("tt",)),
    }
    assert all(row.sense == "max" and row.target == row.limit for row in budget_rows.values())


@pytest.mark.parametrize("side, holds", [(-1, True), (1, False)])
def test_a_device_just_inside_and_just_past_its_share(tt, basis, lookup, budget_rows, side, holds):
    # the kit's threshold coefficients scaled so that the largest mirror or cascode share lies a step
    # either side of 3 mV
    share = figures_with(tt, basis, lookup, kit.mismatch())["cm_mirror_share_mv"]
    figures = figures_with(tt, basis, lookup, scaled(3.0 * (1 + side * STEP) / share))
    assert figures["cm_mirror_share_mv"] == pytest.approx(3.0 * (1 + side * STEP), rel=1e-9)
    assert budget_rows["cm_device_share"].holds(figures["cm_mirror_share_mv"]) is holds


@pytest.mark.parametrize("side, holds", [(-1, True), (1, False)])
def test_the_spread_just_inside_and_just_past_50_mv(tt, basis, lookup, budget_rows, side, holds):
    found = figures_with(tt, basis, lookup, kit.mismatch())
    wanted = 50.0 * (1 + side * STEP)
    factor = (wanted - found["cm_rest_abs_mv"]) / (equations.CM_SIGMAS * found["cm_sigma_mv"])
    figures = figures_with(tt, basis, lookup, scaled(factor))
    assert figures["cm_bound_mv"] == pytest.approx(wanted, rel=1e-9)
    assert budget_rows["cm_spread"].holds(figures["cm_bound_mv"]) is holds


class Results:
    def __init__(self, values):
        self.results = {corner: ({"cm_bound_mv": value}, {}, {}) for corner, value in values.items()}


@pytest.mark.parametrize(
    "values, corner, holds",
    [
        ({"tt": 49.99, "fast_cold": 50.01, "slow_fast": 20.0}, "fast_cold", False),
        ({"tt": 50.01, "fast_cold": 49.99, "slow_fast": 20.0}, "tt", False),
        ({"tt": 49.99, "fast_cold": 49.0, "slow_fast": 80.0}, "tt", True),
    ],
)
def test_the_spread_row_judges_its_own_corners_and_picks_the_worst(budget_rows, values, corner, holds):
    row = budget_rows["cm_spread"]
    figures = sizer.Sizer.figures(None, Results(values), row)
    assert set(figures) == {"tt", "fast_cold"}
    where, value = sizer.worst(row, figures)
    assert where == corner and row.holds(value) is holds


def mismatch_kit(tmp_path, monkeypatch, edit):
    source = runs.kit_root()
    models = tmp_path / runs.KIT / Path(*runs.MODEL_DIR)
    (models / "models").mkdir(parents=True)
    (models / ".spiceinit").symlink_to(source / Path(*runs.MODEL_DIR) / ".spiceinit")
    text = source.joinpath(*kit.MISMATCH_FILE).read_text()
    tmp_path.joinpath(runs.KIT, *kit.MISMATCH_FILE).write_text(edit(text))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: re.sub(r"(?m)^\.param\s+sg13g2_hv_nmos_delvto_mm\s*=.*\n", "", text), "no sg13g2_hv_nmos_delvto_mm"),
        (lambda text: re.sub(r"(?m)^(\.param\s+sg13g2_hv_pmos_delvto_mm\s*=).*$", r"\g<1> 4.5 mV", text), "sg13g2_hv_pmos_delvto_mm"),
    ],
)
def test_a_missing_or_garbled_threshold_coefficient_stops_the_spread(tmp_path, monkeypatch, tt, basis, lookup, edit, message):
    design_point = opamp.load(DESIGN)
    mismatch_kit(tmp_path, monkeypatch, edit)
    with pytest.raises(design.DesignError, match=message):
        opamp.evaluate(design_point, tt, lookup, basis)


def test_a_kind_without_a_coefficient_fails():
    device = design.Device("MC13", "nmos", "cmfb", 2.0, 10.0, 1, 4, {"d": "CMG", "g": "CR", "s": "VSS", "b": "VSS"})
    with pytest.raises(equations.SpreadError, match="MC13: no threshold coefficient for nmos"):
        equations.threshold_sigma(device, {"pmos": kit.Mismatch(0.0045, 0.004)})
