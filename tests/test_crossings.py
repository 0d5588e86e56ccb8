import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "opamp" / "crossings.py"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"

spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def run(tmp_path, netlist, *options):
    return subprocess.run([sys.executable, SCRIPT, "--netlist", netlist, "--work", tmp_path / "work", *options],
                          cwd=ROOT, capture_output=True, text=True)


def failed(done, message):
    assert done.returncode != 0 and not done.stdout
    assert message in done.stderr


def table_rows(done, bench):
    """The rows of one bench's table, as lists of words, by case."""
    lines = done.stdout.splitlines()
    start = lines.index(bench) + 2
    rows = {}
    for line in lines[start:]:
        if not line.strip():
            break
        words = line.split()
        rows[words[0]] = words[1:]
    return rows


def cases_of_the_limits_file():
    corners, _ = crossings.read_limits(LIMITS)
    return {corner.name: (corner, benches) for corner, benches in crossings.crossings(corners)}


# cases and headers

def test_crossings_of_the_limits_file():
    cases = cases_of_the_limits_file()
    corners = ["tt", "slow_hot", "fast_cold", "slow_fast", "fast_slow"]
    assert list(cases) == [*corners, "slow_cold", "fast_hot", *(f"{name}_3v0" for name in corners),
                           *(f"{name}_3v6" for name in corners), "fast_cold_res_wcs", "slow_hot_res_bcs"]
    slow_cold, benches = cases["slow_cold"]
    assert (slow_cold.process, slow_cold.temp, slow_cold.vdd, slow_cold.res, slow_cold.cap, slow_cold.hbt) == (
        "ss", -40, 3.3, "wcs", "wcs", "wcs")
    assert "cmdetect" in benches
    fast_hot, benches = cases["fast_hot"]
    assert (fast_hot.process, fast_hot.temp, fast_hot.res) == ("ff", 85, "bcs") and "cmdetect" in benches
    assert (cases["slow_fast_3v0"][0].process, cases["slow_fast_3v0"][0].vdd) == ("sf", 3.0)
    assert cases["tt_3v6"][1] == ("ac", "noise", "op", "cmloop")
    slow_hot_res_bcs = cases["slow_hot_res_bcs"][0]
    assert (slow_hot_res_bcs.process, slow_hot_res_bcs.temp, slow_hot_res_bcs.res) == ("ss", 85, "bcs")


def test_header_of_one_crossing_line_by_line():
    models = Path("/kit/models")
    lines = cases_of_the_limits_file()["fast_cold_res_wcs"][0].header(models)
    assert lines == [
        "* fast_cold_res_wcs",
        ".lib /kit/models/cornerMOSlv.lib mos_ff",
        ".lib /kit/models/cornerMOShv.lib mos_ff",
        ".lib /kit/models/cornerRES.lib res_wcs",
        ".lib /kit/models/cornerCAP.lib cap_bcs",
        ".lib /kit/models/cornerHBT.lib hbt_bcs",
        ".lib /kit/models/cornerDIO.lib dio_ff",
        ".include /kit/models/sg13g2_bondpad.lib",
        ".option seed=1",
        ".temp -40",
        ".param vdd=3.3",
    ]


def test_skewed_corner_takes_the_typical_diodes():
    header = cases_of_the_limits_file()["fast_slow_3v0"][0].header(Path("/kit/models"))
    assert header[1:3] == [".lib /kit/models/cornerMOSlv.lib mos_fs", ".lib /kit/models/cornerMOShv.lib mos_fs"]
    assert header[6] == ".lib /kit/models/cornerDIO.lib dio_tt"
    assert header[-1] == ".param vdd=3"


# limits

def test_rows_of_the_limits_file():
    _, rows = crossings.read_limits(LIMITS)
    found = {row.name: (row.figure, row.low, row.high, row.stretch) for row in rows}
    assert found["dc_gain"] == ("ac.gain_db", 80, None, False)
    assert found["supply_current"] == ("op.idd_ua", None, 400, False)
    assert found["ugb"] == ("ac.ugb_mhz", 1.96, None, True)
    assert "dc_gain_mc" not in found and "offset" not in found


def judged_report(gain, supply):
    _, rows = crossings.read_limits(LIMITS)
    corner = cases_of_the_limits_file()["tt_3v0"][0]
    values = {("tt_3v0", "ac"): {"gain_db": gain, "ugb_mhz": 2.0, "pm_deg": 65.0},
              ("tt_3v0", "op"): {"idd_ua": supply, "vos_mv": 0.5, "m9_ua": 0.14, "vocm_err_mv": -60.0}}
    return crossings.report([(corner, ("ac", "op"))], values, {}, rows, "stand-in.spice")


@pytest.mark.parametrize("gain, supply, misses", [(79.99, 399.99, ["dc_gain"]), (80.0, 400.01, ["supply_current"]),
                                                  (80.0, 400.0, [])])
def test_value_just_past_a_limit_is_a_miss(gain, supply, misses):
    text = judged_report(gain, supply)
    listed = re.findall(r"(?m)^  tt_3v0\s+(\w+)\s+\S+ against", text)
    assert listed == misses
    assert f"misses: {len(misses)}" in text
    gain_cell, supply_cell = f"{gain:.5g}", f"{supply:.5g}"
    assert re.search(rf"(?m)^tt_3v0\s+{re.escape(gain_cell)}{'!' if 'dc_gain' in misses else ''}\s", text)
    assert re.search(rf"(?m)^tt_3v0\s+{re.escape(supply_cell)}{'!' if 'supply_current' in misses else ''}\s", text)


def test_garbled_limit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace("min = 80\n", 'min = "eighty"\n', 1))
    with pytest.raises(crossings.CrossingError, match="cannot read the row 'dc_gain'"):
        crossings.read_limits(path)


# runs on stand-ins

def test_supply_of_the_crossing_reaches_the_bench(tmp_path):
    done = run(tmp_path, CASES / "crossings_op_supply.spice", "--cases", "tt,tt_3v0,tt_3v6", "--benches", "op")
    assert done.returncode == 0, done.stderr
    rows = table_rows(done, "op")
    assert float(rows["tt"][0].rstrip("!")) == pytest.approx(167.5 + 330, abs=0.01)
    assert rows["tt_3v0"][0] == "467.5!"
    assert rows["tt_3v6"][0] == "527.5!"
    assert [float(word) for word in rows["tt_3v0"][1:]] == pytest.approx([1.5, 25, 12], abs=1e-3)
    assert "misses: 3" in done.stdout


def test_temperature_of_the_crossing_reaches_the_bench(tmp_path):
    # the stand-in's only noise is 10 kohm in series with INP
    done = run(tmp_path, CASES / "opamp_two_pole.spice", "--cases", "slow_cold,fast_hot", "--benches", "noise,ac")
    assert done.returncode == 0, done.stderr
    noise = table_rows(done, "noise")
    for name, kelvin in [("slow_cold", 233.15), ("fast_hot", 358.15)]:
        expected = math.sqrt(4 * 1.380649e-23 * kelvin * 10e3) * 1e9
        assert float(noise[name][0]) == pytest.approx(expected, rel=1e-3)
    gain, ugb, margin = table_rows(done, "ac")["fast_hot"]
    assert float(gain) == pytest.approx(86.02, abs=0.01)
    assert ugb.endswith("!") and float(ugb[:-1]) == pytest.approx(1.732, abs=0.001)
    assert float(margin.rstrip("!")) == pytest.approx(60.0, abs=0.01)
    assert (tmp_path / "work" / "fast_hot" / "noise" / "run.log").is_file()


# inputs and runs that must fail

def test_missing_netlist_fails(tmp_path):
    failed(run(tmp_path, tmp_path / "absent.spice"), "absent.spice is not a file")


def test_missing_bench_fails(tmp_path):
    failed(run(tmp_path, CASES / "opamp_two_pole.spice", "--decks", tmp_path, "--cases", "tt", "--benches", "ac"),
           f"{tmp_path / 'ac.sp'} not found")


def test_unknown_case_fails(tmp_path):
    failed(run(tmp_path, CASES / "opamp_two_pole.spice", "--cases", "nocase"), "no case nocase")


@pytest.mark.parametrize("decks, message", [("crossings_no_figure", "the deck printed gain_db 0 times, not once"),
                                            ("crossings_garbled_figure", "gain_db = high is not a number")])
def test_bench_without_its_figure_fails(tmp_path, decks, message):
    done = run(tmp_path, CASES / "opamp_two_pole.spice", "--decks", CASES / decks, "--cases", "tt", "--benches", "ac")
    assert done.returncode != 0
    assert message in done.stderr and "1 of 1 runs failed" in done.stderr
    assert table_rows(done, "ac")["tt"] == ["failed", "failed", "failed"]
    assert "misses: 0" in done.stdout


def test_failed_run_is_marked_and_fails_the_set(tmp_path):
    done = run(tmp_path, CASES / "opamp_op_no_model.spice", "--cases", "tt,fast_hot", "--benches", "op")
    assert done.returncode != 0
    assert "ngspice exited with 1" in done.stderr and "2 of 2 runs failed" in done.stderr
    assert table_rows(done, "op") == {name: ["failed"] * 4 for name in ("tt", "fast_hot")}


def test_limits_without_the_fast_corner_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace('name = "fast_cold"', 'name = "fast_cool"'))
    corners, _ = crossings.read_limits(path)
    with pytest.raises(crossings.CrossingError, match="the limits file has no corner fast_cold"):
        crossings.crossings(corners)


def test_missing_limits_file_fails(tmp_path):
    failed(run(tmp_path, CASES / "opamp_two_pole.spice", "--limits", tmp_path / "absent.toml"), "absent.toml")
