import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from frame_sizer import runs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches" / "opamp"
SCRIPT = BENCHES / "threshold_sensitivity.py"
KIT_MODELS = Path("libs.tech") / "ngspice" / "models"

spec = importlib.util.spec_from_file_location("threshold_sensitivity", SCRIPT)
threshold_sensitivity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(threshold_sensitivity)
sys.path.insert(0, str(BENCHES))
import probe  # noqa: E402

# stand-in devices of the cases: transconductance into 10 kohm, and the output common mode's weight on each drain
LOAD = 10e3
GM = {"nmos": 100e-6, "pmos": 50e-6}
STAND_INS = {
    "threshold_first_larger.spice": {"xa": ("nmos", 0.5, 8, 2, 1), "xb": ("pmos", -0.8, 20, 1, 2)},
    "threshold_second_larger.spice": {"xa": ("nmos", -0.1, 2, 2, 1), "xb": ("pmos", -1.2, 4, 1, 1)},
}


def kit_coefficient(kind):
    """sg13g2_hv_KIND_delvto_mm of the kit's mismatch library, in V um."""
    text = (Path(os.environ["PDK_ROOT"]) / runs.KIT / KIT_MODELS / "sg13g2_moshv_mismatch.lib").read_text()
    return float(re.search(rf"(?m)^\.param\s+sg13g2_hv_{kind}_delvto_mm\s*=\s*(\S+)", text).group(1))


def expected_rows(case):
    """Closed form of each stand-in device: a gate shift dv moves its drain by -gm R dv (nmos current gm v(g,s),
    pmos current gm v(s,g)), and the output common mode follows the drain with the case's weight."""
    rows = {}
    for name, (kind, weight, width, length, multiplier) in STAND_INS[case].items():
        change = weight * -GM[kind] * LOAD
        sigma = kit_coefficient(kind) / math.sqrt(multiplier * width * length) * 1e3
        rows[name] = (change, sigma, change * sigma)
    return rows


def run(tmp_path, netlist, *options, environment=None):
    header = tmp_path / "header.spice"
    header.write_text("")
    return subprocess.run([sys.executable, SCRIPT, "--header", header, "--netlist", netlist, "--work", tmp_path / "work",
                           "--jobs", "2", *options], cwd=ROOT, capture_output=True, text=True, env=environment)


def table(done):
    assert done.returncode == 0, done.stderr
    rows = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 5 and words[1].startswith("sg13_hv_"):
            rows[words[0]] = tuple(float(word) for word in words[2:])
    total = re.search(r"^root sum of squares (\S+)$", done.stdout, re.M)
    return list(rows), rows, float(total.group(1))


def failed(done, message):
    assert done.returncode != 0 and not done.stdout
    assert message in done.stderr


# closed form and ranking on the stand-ins

@pytest.mark.parametrize("case, order", [("threshold_first_larger.spice", ["xa", "xb"]),
                                         ("threshold_second_larger.spice", ["xb", "xa"])])
def test_stand_in_sensitivities_and_ranking(tmp_path, case, order):
    found, rows, total = table(run(tmp_path, CASES / case))
    expected = expected_rows(case)
    assert found == order
    for name, (change, sigma, contribution) in expected.items():
        assert rows[name][0] == pytest.approx(change, abs=2e-5)
        assert rows[name][1] == pytest.approx(sigma, abs=1e-4)
        assert rows[name][2] == pytest.approx(contribution, abs=2e-4)
    assert total == pytest.approx(math.hypot(*(row[2] for row in expected.values())), abs=2e-4)


@pytest.mark.parametrize("first, second", [(-0.9, 0.3), (0.3, -0.9)])
def test_greatest_contribution_leads_whatever_its_sign(first, second):
    devices = [threshold_sensitivity.Device(name, index, "sg13_hv_nmos", 1e-6, 1e-6, 1)
               for index, name in enumerate(["xa", "xb"])]
    values = {None: 0.0, "xa": first, "xb": second}
    rows, total = threshold_sensitivity.ranking(devices, {"sg13_hv_nmos": 0.002}, values)
    assert [row[0] for row in rows] == (["xa", "xb"] if abs(first) > abs(second) else ["xb", "xa"])
    assert rows[0][4] == pytest.approx(-1.8)
    assert total == pytest.approx(math.hypot(1.8, 0.6))


# netlist handling

def test_instances_give_model_and_sizes():
    lines = probe.logical_lines((CASES / "threshold_first_larger.spice").read_text())
    devices = threshold_sensitivity.kit_devices(lines, "opamp")
    assert [(device.name, device.model) for device in devices] == [("xa", "sg13_hv_nmos"), ("xb", "sg13_hv_pmos")]
    assert devices[0].area_um2() == pytest.approx(16)
    assert devices[1].area_um2() == pytest.approx(40)


def test_a_shifted_sink_is_still_found_by_probe():
    text = ("* t\n.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS\n"
            "xsink_1 N1 CMG VSS VSS sg13_hv_nmos w='1u' l='8u' m='1'\n"
            "xsink_2 N2 CMG VSS VSS sg13_hv_nmos w='1u' l='8u' m='1'\n.ends\n")
    lines = probe.logical_lines(text)
    devices = threshold_sensitivity.kit_devices(lines, "opamp")
    copy = threshold_sensitivity.shifted(lines, devices[0], 1)
    assert copy.splitlines()[1:5] == [".subckt sg13_hv_nmos_gate_shift d g s b", "vshift shifted g 1m",
                                      "xdevice d shifted s b sg13_hv_nmos w='1u' l='8u' m='1'",
                                      ".ends sg13_hv_nmos_gate_shift"]
    probed = probe.probe(copy).splitlines()
    assert "xsink_1 M9D1 M9G VSS VSS sg13_hv_nmos_gate_shift" in probed
    assert "xsink_2 M9D2 M9G VSS VSS sg13_hv_nmos w='1u' l='8u' m='1'" in probed


def test_corner_header_follows_the_limits(tmp_path):
    for corner in runs.corners(ROOT / "signoff" / "opamp.limits.toml"):
        path = threshold_sensitivity.corner_header(ROOT / "signoff" / "opamp.limits.toml", corner.name, tmp_path)
        expected = [f"* {corner.name}", *corner.library_lines(), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
        assert path.read_text().splitlines() == expected


def test_unknown_corner_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "--corner", "nocorner", "--work", tmp_path / "work"], cwd=ROOT,
                          capture_output=True, text=True)
    failed(done, "has no corner nocorner (known: tt, slow_hot, fast_cold, slow_fast, fast_slow)")


# inputs that must fail

def test_missing_netlist_fails(tmp_path):
    failed(run(tmp_path, tmp_path / "absent.spice"), "No such file")


def test_ngspice_failure_fails(tmp_path):
    done = run(tmp_path, CASES / "threshold_no_model.spice")
    failed(done, "3 of 3 runs failed")
    assert "ngspice exited with 1" in done.stderr


def test_unprinted_figure_fails(tmp_path):
    failed(run(tmp_path, CASES / "threshold_first_larger.spice", "--figure", "absent_mv"),
           "the deck printed absent_mv 0 times, not once")


def test_instance_without_a_length_fails(tmp_path):
    failed(run(tmp_path, CASES / "threshold_no_length.spice"),
           "cannot read w, l and m of 'xb DB GB SB SB sg13_hv_pmos w='20u' ng='4' m='2''")


def test_netlist_without_kit_devices_fails(tmp_path):
    failed(run(tmp_path, CASES / "opamp_op_first_smaller.spice"), "opamp holds no instance of sg13_hv_nmos")


def test_kit_device_outside_the_cell_fails():
    lines = ["* t", ".subckt opamp A B", "xa A B B B sg13_hv_nmos w='1u' l='1u'", ".ends",
             "xb A B B B sg13_hv_pmos w='1u' l='1u'"]
    with pytest.raises(threshold_sensitivity.StudyError, match="xb is outside opamp"):
        threshold_sensitivity.kit_devices(lines, "opamp")


def test_repeated_instance_name_fails():
    lines = ["* t", ".subckt opamp A B", "xa A B B B sg13_hv_nmos w='1u' l='1u'", "XA A A B B sg13_hv_pmos w='1u' l='1u'",
             ".ends"]
    with pytest.raises(threshold_sensitivity.StudyError, match="the instance names xa are repeated in opamp"):
        threshold_sensitivity.kit_devices(lines, "opamp")


def test_one_failed_run_withholds_the_table(tmp_path, monkeypatch):
    def simulate(folder, netlist, header, deck, figure, spiceinit):
        if folder.name == "shift_xb":
            raise threshold_sensitivity.StudyError("shift_xb: ngspice exited with 1")
        return 0.25

    monkeypatch.setattr(threshold_sensitivity, "simulate", simulate)
    with pytest.raises(threshold_sensitivity.StudyError, match="1 of 3 runs failed: shift_xb"):
        threshold_sensitivity.study(CASES / "threshold_first_larger.spice", tmp_path / "header.spice",
                                    BENCHES / "op.sp", "vocm_err_mv", tmp_path / "work", "opamp", 2)


def kit_copy(tmp_path, edit=None, drop=None):
    """A PDK_ROOT holding the kit's ngspice set-up and its two MOS mismatch libraries, one of them edited or
    dropped."""
    source = Path(os.environ["PDK_ROOT"]) / runs.KIT
    models = tmp_path / "pdk" / runs.KIT / KIT_MODELS
    models.mkdir(parents=True)
    shutil.copy(source / "libs.tech" / "ngspice" / ".spiceinit", models.parent)
    for name in threshold_sensitivity.MISMATCH, threshold_sensitivity.FORMULAS:
        if name != drop:
            text = (source / KIT_MODELS / name).read_text()
            (models / name).write_text(edit(name, text) if edit else text)
    return models


def test_kit_without_the_coefficient_fails(tmp_path):
    def edit(name, text):
        if name != threshold_sensitivity.MISMATCH:
            return text
        return "".join(line for line in text.splitlines(keepends=True) if "sg13g2_hv_nmos_delvto_mm" not in line)

    models = kit_copy(tmp_path, edit)
    done = run(tmp_path, CASES / "threshold_first_larger.spice",
               environment=os.environ | {"PDK_ROOT": str(models.parents[3])})
    failed(done, "sg13g2_moshv_mismatch.lib sets no sg13g2_hv_nmos_delvto_mm")
    assert not (tmp_path / "work").exists()


def test_kit_without_the_formula_library_fails(tmp_path):
    models = kit_copy(tmp_path, drop=threshold_sensitivity.FORMULAS)
    done = run(tmp_path, CASES / "threshold_first_larger.spice",
               environment=os.environ | {"PDK_ROOT": str(models.parents[3])})
    failed(done, "No such file")
    assert "sg13g2_moshv_mod_mismatch.lib" in done.stderr


def test_other_delvto_formula_fails(tmp_path):
    def edit(name, text):
        return text.replace("sqrt(m*l*w*1e12)", "sqrt(l*w*1e12)") if name == threshold_sensitivity.FORMULAS else text

    with pytest.raises(threshold_sensitivity.StudyError, match="gives sg13_hv_nmos the delvto 'agauss"):
        threshold_sensitivity.threshold_coefficients(kit_copy(tmp_path, edit))


def test_kit_coefficients_are_read_from_the_kit(tmp_path):
    def edit(name, text):
        return re.sub(r"(?m)^(\.param\s+sg13g2_hv_pmos_delvto_mm\s*=\s*)\S+", r"\g<1>9m", text)

    coefficients = threshold_sensitivity.threshold_coefficients(kit_copy(tmp_path, edit))
    assert coefficients == {"sg13_hv_nmos": pytest.approx(kit_coefficient("nmos")), "sg13_hv_pmos": pytest.approx(9e-3)}
