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
BOLTZMANN = 1.380649e-23
CELL_INCLUDE = re.compile(r"(?i)\s*\.include\s+\S*cells/opamp\.spice\s*$")


def two_pole(gain, pole_1, pole_2):
    """Unity-gain frequency (Hz) and phase margin (deg) of gain / ((1 + s/p1)(1 + s/p2)), poles in Hz."""
    a, b, c = 1 / (pole_1 * pole_2) ** 2, 1 / pole_1 ** 2 + 1 / pole_2 ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / pole_1) + math.atan(unity / pole_2))


def deck(bench, stand_in):
    """The bench with its models dropped and the cell replaced by a stand-in, as signoff would supply them."""
    lines, replaced = [], 0
    for line in (BENCHES / f"{bench}.sp").read_text().splitlines():
        if re.match(r"(?i)\s*\.lib\s", line):
            continue
        if CELL_INCLUDE.match(line):
            line = f'.include "{CASES / stand_in}"'
            replaced += 1
        lines.append(line)
    assert replaced == 1, f"{bench}.sp does not include the cell once"
    return "\n".join(lines) + "\n"


def simulate(bench, stand_in, folder, names):
    return runs.run_deck(deck(bench, stand_in), folder / bench, expect=names)


def probed(bench, stand_in, folder, names):
    """probe.py run as signoff runs a bench command, with an empty corner header for the ideal stand-ins."""
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text("")
    shutil.copy(runs.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder)
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(CASES / stand_in),
                                "SIGNOFF_HEADER": str(header), "PDK": runs.KIT}
    return subprocess.run([sys.executable, BENCHES / "probe.py", BENCHES / f"{bench}.sp", *names], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def probed_figures(bench, stand_in, folder, names):
    done = probed(bench, stand_in, folder, names)
    assert done.returncode == 0, done.stderr
    return runs.parse_figures(done.stdout)


# ac and noise

def test_ac_of_a_two_pole_stand_in(tmp_path):
    # 1 mS into 20 Mohm, poles at 100 Hz and 3 MHz
    unity, margin = two_pole(2e4, 100, 3e6)
    figures = simulate("ac", "opamp_two_pole.spice", tmp_path, ["gain_db", "ugb_mhz", "pm_deg"])
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2e4), abs=0.05)
    assert figures["ugb_mhz"] == pytest.approx(unity / 1e6, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)


def test_noise_of_a_resistor_in_series_with_the_input(tmp_path):
    # 10 kohm at 27 C, every other resistor noiseless
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 10e3) * 1e9
    figures = simulate("noise", "opamp_two_pole.spice", tmp_path, ["vn_10k_nv"])
    assert figures["vn_10k_nv"] == pytest.approx(expected, rel=0.01)


def test_ac_without_a_unity_gain_frequency_fails(tmp_path):
    with pytest.raises(runs.RunError, match="ngspice failed"):
        simulate("ac", "opamp_below_unity.spice", tmp_path, ["ugb_mhz", "pm_deg"])
    assert not re.search(r"(?m)^ugb_mhz\s*=", (tmp_path / "ac" / "run.log").read_text())


# slew

@pytest.mark.parametrize("stand_in, slowest", [
    ("opamp_slew_rise_fast.spice", 4.0),
    ("opamp_slew_fall_fast.spice", 3.0),
])
def test_slew_is_the_slower_edge(tmp_path, stand_in, slowest):
    figures = simulate("slew", stand_in, tmp_path, ["sr_v_per_us"])
    assert figures["sr_v_per_us"] == pytest.approx(slowest, rel=0.01)


# swing

@pytest.mark.parametrize("stand_in, swing", [
    ("opamp_swing_gain_inside.spice", 4.02),
    ("opamp_swing_gain_past.spice", 3.98),
    ("opamp_swing_cm.spice", 3.9),
])
def test_swing_ends_where_gain_or_common_mode_gives_out(tmp_path, stand_in, swing):
    figures = simulate("swing", stand_in, tmp_path, ["vout_pp_v"])
    assert figures["vout_pp_v"] == pytest.approx(swing, abs=0.002)


@pytest.mark.xfail(strict=True, reason="swing pairs each point of its DC sweep with the gain at an operating "
                   "point solved afresh after alter; with the gain of 1e5 in one step that solution converges "
                   "off the swept curve past the limit, so the bench now stops with an error there in place of "
                   "the 5.14 V it printed before, and this stand-in's 4.02 V is still not measured")
def test_swing_of_a_single_step_of_high_gain(tmp_path):
    figures = simulate("swing", "opamp_swing_steep.spice", tmp_path, ["vout_pp_v"])
    assert figures["vout_pp_v"] == pytest.approx(4.02, abs=0.002)


def test_swing_check_off_the_sweep_fails(tmp_path):
    with pytest.raises(runs.RunError, match="ngspice failed"):
        simulate("swing", "opamp_swing_steep.spice", tmp_path, ["vout_pp_v"])
    log = (tmp_path / "swing" / "run.log").read_text()
    assert "lies off the DC sweep" in log
    assert not re.search(r"(?m)^vout_pp_v\s*=", log)


def test_swing_check_off_the_sweep_in_the_bisection_fails(tmp_path):
    with pytest.raises(runs.RunError, match="ngspice failed"):
        simulate("swing", "opamp_swing_steep_late.spice", tmp_path, ["vout_pp_v"])
    log = (tmp_path / "swing" / "run.log").read_text()
    fine_sweep = log.index("No. of Data Rows : 129")
    assert fine_sweep < log.index("lies off the DC sweep")
    assert not re.search(r"(?m)^vout_pp_v\s*=", log)


def test_swing_without_60_db_at_zero_is_zero(tmp_path):
    figures = simulate("swing", "opamp_swing_low_gain.spice", tmp_path, ["vout_pp_v"])
    assert figures["vout_pp_v"] == 0


def test_swing_search_that_cannot_end_fails(tmp_path):
    with pytest.raises(runs.RunError, match="ngspice failed"):
        simulate("swing", "opamp_swing_unlimited.spice", tmp_path, ["vout_pp_v"])
    log = (tmp_path / "swing" / "run.log").read_text()
    assert "did not end" in log
    assert not re.search(r"(?m)^vout_pp_v\s*=", log)


# cmdetect

@pytest.mark.parametrize("stand_in", ["opamp_cmdetect_low_side.spice", "opamp_cmdetect_high_side.spice"])
def test_detector_ratio_is_the_worst_side(tmp_path, stand_in):
    figures = simulate("cmdetect", stand_in, tmp_path, ["detect_gain", "detect_ratio_min"])
    assert figures["detect_gain"] == pytest.approx(20, rel=0.001)
    assert figures["detect_ratio_min"] == pytest.approx(1 - (2.1 / 3) ** 2, abs=0.001)


# op and cmloop through probe.py

@pytest.mark.parametrize("stand_in, supply, offset, sink, common_mode", [
    ("opamp_op_first_smaller.spice", 167.5, 1.5, 25.0, 12.0),
    ("opamp_op_second_smaller.spice", 173.75, -0.8, 18.75, -7.0),
])
def test_op_supply_offset_smaller_sink_and_common_mode(tmp_path, stand_in, supply, offset, sink, common_mode):
    # supply: 100 uA, both sinks and the 5 uA reference; offset in series with INP, loop gain 1e5
    names = ["idd_ua", "vos_mv", "m9_ua", "vocm_err_mv"]
    figures = probed_figures("op", stand_in, tmp_path / "op", names)
    assert figures["idd_ua"] == pytest.approx(supply, abs=0.1)
    assert figures["vos_mv"] == pytest.approx(offset, abs=0.01)
    assert figures["m9_ua"] == pytest.approx(sink, abs=0.05)
    assert figures["vocm_err_mv"] == pytest.approx(common_mode, abs=0.01)


def test_cmloop_of_a_two_pole_loop(tmp_path):
    # detector 1 mS into 100 kohm, M9 gm 100 uS into 66 kohm; 600 pF and 2 x 200 pF of gate on CMG, 2 MHz on N1, N2
    unity, margin = two_pole(1e-3 * 100e3 * 100e-6 * 66e3, 1 / (2 * math.pi * 100e3 * 1e-9), 2e6)
    figures = probed_figures("cmloop", "opamp_cmloop.spice", tmp_path / "cmloop", ["pm_deg", "loop_ugb_hz"])
    assert figures["loop_ugb_hz"] == pytest.approx(unity, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)


def test_cmloop_without_a_crossing_fails(tmp_path):
    done = probed("cmloop", "opamp_cmloop_weak.spice", tmp_path / "cmloop", ["pm_deg"])
    assert done.returncode != 0 and not done.stdout
    assert "loop_ugb_hz when gain=0 failed" in done.stderr


def test_op_fails_when_ngspice_fails(tmp_path):
    done = probed("op", "opamp_op_no_model.spice", tmp_path / "op", ["idd_ua", "vos_mv", "m9_ua", "vocm_err_mv"])
    assert done.returncode != 0 and not done.stdout
    assert "ngspice exited with 1" in done.stderr
