import math
from pathlib import Path

import pytest

from frame_sizer import basis as basis_module
from frame_sizer import bias, cli, kit, opamp, runs, tables

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "opamp.toml"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"
# agreement of the spread's contribution with its closed form, tight enough to catch a factor of 2
CLOSED_BOUND = 0.05


@pytest.fixture(scope="module")
def tt():
    return next(corner for corner in runs.corners(LIMITS) if corner.name == "tt")


@pytest.fixture(scope="module")
def basis():
    return basis_module.read(ROOT / "specs" / "basis.toml")


@pytest.fixture(scope="module")
def lookup():
    key, _ = tables.sweep(tuple(ROOT / path for path in tables.DEFAULT_LIMITS), ROOT / tables.DEFAULT_FOLDER)
    return tables.Lookup(ROOT / tables.DEFAULT_FOLDER, key)


@pytest.fixture(scope="module")
def found(tt, basis, lookup):
    return opamp.common_mode_spread(opamp.load(DESIGN), tt, lookup, basis, kit.mismatch())


def test_the_copy_sink_agrees_with_its_closed_form(found, tt, basis, lookup):
    # a higher threshold of MC13 sinks gm13 per volt less from CMG, so MC9 must source as much less,
    # which the sense branch gives for gm13 / gm9 x gm1 / Gdet volts of output common mode
    design = opamp.load(DESIGN)
    prediction, _, _ = opamp.evaluate(design, tt, lookup, basis)
    op = bias.operating_point(
        design, tt, lookup, tt.vdd, basis["opamp"]["common_mode_v"], basis["opamp"]["bias_current_ua"] * 1e-6, opamp.NODES
    )
    gm = {name: op["devices"][name]["gm"] * design.device(name).count for name in ("MC13", "MC9", "MC1")}
    detector = prediction["cm_detector_gm_us"] * 1e-6
    sensitivity = -gm["MC13"] / gm["MC9"] * gm["MC1"] / detector
    device = design.device("MC13")
    sigma_vth = kit.mismatch()["nmos"].threshold_v_um / math.sqrt(device.w * device.l * device.count)
    closed = abs(sensitivity) * sigma_vth * 1e3
    entry = found["devices"]["MC13"]
    print(f"MC13 at tt: sensitivity {entry['sensitivity']:+.3f} against {sensitivity:+.3f} in closed form, "
          f"contribution {entry['contribution_mv']:.3f} mV against {closed:.3f} mV")
    assert entry["sensitivity"] * sensitivity > 0
    assert abs(entry["contribution_mv"] / closed - 1) <= CLOSED_BOUND
    for wrong in (2 * closed, closed / 2):
        assert abs(entry["contribution_mv"] / wrong - 1) > CLOSED_BOUND


def test_the_sigma_is_the_root_sum_of_the_contributions(found):
    total = math.sqrt(sum(entry["contribution_mv"] ** 2 for entry in found["devices"].values()))
    assert found["sigma_mv"] == pytest.approx(total, rel=1e-12)
    assert found["bound_mv"] == pytest.approx(abs(found["mean_mv"]) + opamp.CM_SIGMAS * found["sigma_mv"], rel=1e-12)
    assert set(found["devices"]) == {device.name for device in opamp.load(DESIGN).devices if device.kind in tables.MODELS}


def test_a_pair_shares_its_sensitivity(found):
    assert found["devices"]["M9_1"]["sensitivity"] == found["devices"]["M9_2"]["sensitivity"]
    assert found["devices"]["M1"]["contribution_mv"] == found["devices"]["M2"]["contribution_mv"]


def test_a_shift_of_a_device_that_is_not_there_fails(tt, basis, lookup):
    with pytest.raises(bias.BiasError, match="no MOS device named MX9 to shift"):
        bias.solve(opamp.load(DESIGN), tt, lookup, tt.vdd, 1.65, 5e-6, shifts={"MX9": 1e-3})


def test_a_corner_that_the_limits_file_lacks_fails(basis, tmp_path):
    with pytest.raises(opamp.design_module.DesignError, match="no corner nokit_corner"):
        opamp.spread(DESIGN, LIMITS, basis, names=("tt", "nokit_corner"))


def stand_in(bounds):
    design = opamp.load(DESIGN)
    devices = {"MC13": {"sensitivity": -1.0, "sigma_vth_mv": 1.0, "contribution_mv": 1.0, "equations_mv": 1.0}}
    return design, {
        name: {
            "mean_mv": 0.0, "sigma_mv": bound / opamp.CM_SIGMAS, "bound_mv": bound, "devices": devices,
            "equations_sigma_mv": bound / opamp.CM_SIGMAS,
        }
        for name, bound in bounds
    }


@pytest.mark.parametrize("bounds, corner", [((("tt", 40.0), ("fast_cold", 45.0)), "fast_cold"), ((("tt", 45.0), ("fast_cold", 40.0)), "tt")])
def test_the_report_names_the_worst_corner(bounds, corner):
    text = cli.spread_report(*stand_in(bounds))
    assert text.splitlines()[-1].startswith(f"spread opamp: |mean| + 3.9 sigma at most 45.0 mV at {corner}, within")


@pytest.mark.parametrize("bound, verdict", [(50.0, "within"), (50.01, "beyond")])
def test_the_report_holds_the_window(bound, verdict):
    text = cli.spread_report(*stand_in((("tt", bound),)))
    assert text.splitlines()[-1].endswith(f"{verdict} the window of 50 mV")


def test_the_command_stops_on_a_limits_file_without_the_corners(capsys):
    status = cli.main(["spread", "opamp", "--limits", str(ROOT / "tests" / "cases" / "tables_tt.limits.toml")])
    assert status == 1
    assert "no corner fast_cold, slow_hot" in capsys.readouterr().err
