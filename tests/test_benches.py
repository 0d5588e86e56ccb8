import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches" / "opamp"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


probe = load("probe")


def ugb_error(tmp_path, corner, log="ac_run.txt", design="opamp_prediction.toml"):
    if log:
        shutil.copy(CASES / log, tmp_path / "run.log")
    environment = os.environ | {"SIGNOFF_CORNER": corner, "SIGNOFF_DIR": str(tmp_path)}
    return subprocess.run([sys.executable, BENCHES / "ugb_error.py", CASES / design], env=environment,
                          capture_output=True, text=True)


def printed(done):
    assert done.returncode == 0, done.stderr
    lines = [line.split("=") for line in done.stdout.splitlines()]
    assert [name.strip() for name, _ in lines] == ["ugb_error_pct", "ugb_node_error_pct"]
    return {name.strip(): float(value) for name, value in lines}


# ugb_error.py

def test_ugb_error_against_hand_calculation(tmp_path):
    # simulated 2.0 MHz, eq. 9 predicted 1.5 MHz and the node form 1.9 MHz: 100 x 0.5 / 2.0 and 100 x 0.1 / 2.0
    figures = printed(ugb_error(tmp_path, "fast_cold"))
    assert figures["ugb_error_pct"] == pytest.approx(25.0, abs=1e-3)
    assert figures["ugb_node_error_pct"] == pytest.approx(5.0, abs=1e-3)


def test_ugb_error_judges_eq9_as_written_and_prints_the_node_form_beside_it(tmp_path):
    # eq. 9 above the node form at tt and below it at fast_cold, so a swapped key changes both figures
    tt = printed(ugb_error(tmp_path, "tt"))
    assert tt["ugb_error_pct"] == pytest.approx(25.1, abs=1e-3)
    assert tt["ugb_node_error_pct"] == pytest.approx(20.0, abs=1e-3)
    fast_cold = printed(ugb_error(tmp_path, "fast_cold"))
    assert fast_cold["ugb_error_pct"] > fast_cold["ugb_node_error_pct"]
    assert printed(ugb_error(tmp_path, "slow_fast")) == {"ugb_error_pct": 0.0, "ugb_node_error_pct": 0.0}


def test_ugb_error_just_past_and_just_under_the_bar(tmp_path):
    assert printed(ugb_error(tmp_path, "tt"))["ugb_error_pct"] == pytest.approx(25.1, abs=1e-3)
    assert printed(ugb_error(tmp_path, "slow_hot"))["ugb_error_pct"] == pytest.approx(24.9, abs=1e-3)


@pytest.mark.parametrize("corner, design, message", [
    ("slow_cold", "opamp_prediction.toml", "no table [prediction.slow_cold]"),
    ("slow_hot", "opamp_prediction_bad.toml", "[prediction.slow_hot] in .* has no ugb_eq9_mhz"),
    ("eq9_missing", "opamp_prediction_bad.toml", "[prediction.eq9_missing] in .* has no ugb_eq9_mhz"),
    ("slow_fast", "opamp_prediction_bad.toml", "[prediction.slow_fast] in .* has no ugb_mhz"),
    ("tt", "opamp_prediction_bad.toml", "ugb_eq9_mhz of [prediction.tt] .* is '2.1 MHz', not a positive number"),
    ("fast_cold", "opamp_prediction_bad.toml", "ugb_eq9_mhz of [prediction.fast_cold] .* is 0, not a positive number"),
    ("eq9_true", "opamp_prediction_bad.toml", "ugb_eq9_mhz of [prediction.eq9_true] .* is True, not a positive number"),
    ("fast_slow", "opamp_prediction_bad.toml", "ugb_mhz of [prediction.fast_slow] .* is '2.0 MHz', not a positive number"),
    ("node_nan", "opamp_prediction_bad.toml", "ugb_mhz of [prediction.node_nan] .* is nan, not a positive number"),
    ("tt", "opamp_prediction_garbled.toml", "not valid TOML"),
    ("tt", "no_such_design.toml", "does not exist"),
])
def test_ugb_error_refuses_a_bad_prediction(tmp_path, corner, design, message):
    done = ugb_error(tmp_path, corner, design=design)
    assert done.returncode != 0 and not done.stdout
    assert re.search(re.escape(message).replace(r"\.\*", ".*"), done.stderr), done.stderr


@pytest.mark.parametrize("log, message", [
    ("ac_run_no_ugb.txt", "0 times"),
    ("ac_run_nan.txt", "not a finite number"),
    (None, "does not exist"),
])
def test_ugb_error_refuses_a_bad_simulation(tmp_path, log, message):
    done = ugb_error(tmp_path, "tt", log=log)
    assert done.returncode != 0 and not done.stdout
    assert message in done.stderr


# probe.py

def sinks(text):
    body = probe.probe(text)
    head = next(line for line in body.splitlines() if line.lower().startswith(".subckt"))
    devices = [line.split() for line in body.splitlines() if "M9G" in line.split()[1:5]]
    return head, devices


def test_probe_finds_the_sinks_of_the_schematic():
    head, devices = sinks((CASES / "opamp_sinks_schematic.spice").read_text())
    assert head.split()[1:] == ["opamp_probe", "VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS",
                                "N1", "N2", "M9D1", "M9D2", "CMG", "M9G"]
    assert [words[:5] for words in devices] == [["XM9_1", "M9D1", "M9G", "VSS", "VSS"],
                                                ["XM9_2", "M9D2", "M9G", "VSS", "VSS"]]


def test_probe_finds_renumbered_swapped_and_split_sinks():
    _, devices = sinks((CASES / "opamp_sinks_extracted.spice").read_text())
    assert sorted(words[0] for words in devices) == ["X1", "X4", "X5"]
    assert ["X1", "vss", "M9G", "M9D2", "vss", "sg13_hv_nmos", "w=2u", "l=8u"] in devices
    assert ["X5", "vss", "M9G", "M9D1", "vss", "sg13_hv_nmos", "w=1u", "l=8u"] in devices


def test_probe_leaves_the_other_devices_alone():
    body = probe.probe((CASES / "opamp_sinks_extracted.spice").read_text())
    assert "X2 cmg cmg vss vss sg13_hv_nmos w=8u l=8u" in body
    assert "X0 n1 p1 vss vss sg13_hv_nmos w=4u l=8u ad=1p as=1p" in body


def test_probe_fails_without_a_sink_on_each_side():
    with pytest.raises(probe.BenchError, match="drain on N2"):
        probe.probe((CASES / "opamp_sinks_missing.spice").read_text())


def test_probe_fails_without_the_cell():
    with pytest.raises(probe.BenchError, match="0 subcircuits opamp"):
        probe.probe("* empty\n.subckt other a b\n.ends\n")


def test_figures_parse_the_printed_values():
    log = "Circuit: op\nidd_ua = 1.5700000000e+02\nvos_mv = -2.5e-01\n"
    assert probe.figures(log, ["idd_ua", "vos_mv"]) == {"idd_ua": 157.0, "vos_mv": -0.25}


@pytest.mark.parametrize("log, message", [
    ("idd_ua = 157\n", "printed vos_mv 0 times"),
    ("idd_ua = 157\nvos_mv = nan\n", "not a finite number"),
    ("idd_ua = 157\nvos_mv = 1.2.3\n", "not a number"),
    ("idd_ua = 157\nidd_ua = 158\nvos_mv = 1\n", "printed idd_ua 2 times"),
])
def test_figures_refuse_what_does_not_parse(log, message):
    with pytest.raises(probe.BenchError, match=message):
        probe.figures(log, ["idd_ua", "vos_mv"])


def test_errors_catch_a_failed_measure():
    log = "Doing analysis\n meas ac ugb_hz when gain=0 failed!\npm_deg = 60\n"
    assert probe.errors(log) == ["meas ac ugb_hz when gain=0 failed!"]
