import os
import subprocess
from pathlib import Path

import pytest

from frame_sizer import antenna, cli, layout

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CLEAN = CASES / "antenna_clean.lyrdb"
ONE_VIOLATION = CASES / "antenna_one_violation.lyrdb"
DECK_LOG = "activ_drw has 645 polygons\ngatpoly_drw has 854 polygons\n"

# stands in for the kit's runner, leaving REPORT and LOG in the run folder and exiting with CODE
FAKE_RUNNER = """#!/bin/sh
for arg; do
    case "$arg" in --run_dir=*) folder="${{arg#--run_dir=}}" ;; esac
done
{report}
{log}
exit {code}
"""


def fake_runner(tmp_path, monkeypatch, report=None, log=DECK_LOG, code=0):
    lines = {"report": "", "log": ""}
    if report is not None:
        lines["report"] = f'cp "{report}" "$folder/case_case_antenna.lyrdb"'
    if log is not None:
        (tmp_path / "deck.log").write_text(log)
        lines["log"] = f'cp "{tmp_path / "deck.log"}" "$folder/case_case_antenna.log"'
    script = tmp_path / "python"
    script.write_text(FAKE_RUNNER.format(code=code, **lines))
    script.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(script))
    gds = tmp_path / "case.gds"
    gds.write_bytes(b"")
    return gds


def test_clean_report_passes_the_parser():
    report = antenna.read_report(CLEAN)
    assert report.top == "opamp"
    assert list(report.descriptions) == list(antenna.RULES)
    assert report.violations == []


def test_report_with_one_violation_is_read():
    report = antenna.read_report(ONE_VIOLATION)
    assert [violation.rule for violation in report.violations] == ["Ant.b_Metal1"]
    assert report.violations[0].values["m1_ratio"] == pytest.approx(741.851851852)


@pytest.mark.parametrize("name", ["antenna_garbled.lyrdb", "antenna_truncated.lyrdb"])
def test_unreadable_report_fails(name):
    with pytest.raises(antenna.AntennaError, match="cannot be read"):
        antenna.read_report(CASES / name)


def test_report_lacking_the_antenna_categories_fails():
    with pytest.raises(antenna.AntennaError, match="does not declare Ant.a, Ant.c, Ant.b_Metal1"):
        antenna.read_report(CASES / "antenna_no_categories.lyrdb")


def test_report_lacking_the_last_rule_fails(tmp_path):
    text = CLEAN.read_text()
    start = text.index("  <category>\n   <name>Ant.i</name>")
    end = text.index("  </category>\n", start) + len("  </category>\n")
    path = tmp_path / "partial.lyrdb"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(antenna.AntennaError, match="does not declare Ant.i,"):
        antenna.read_report(path)


def test_report_of_another_deck_fails(tmp_path):
    path = tmp_path / "other.lyrdb"
    path.write_text(CLEAN.read_text().replace("rule_decks/antenna.drc", "rule_decks/density.drc"))
    with pytest.raises(antenna.AntennaError, match="not by the kit's antenna.drc"):
        antenna.read_report(path)


def test_item_of_an_undeclared_category_fails(tmp_path):
    path = tmp_path / "undeclared.lyrdb"
    path.write_text(ONE_VIOLATION.read_text().replace("<category>'Ant.b_Metal1'</category>", "<category>'M1.a'</category>"))
    with pytest.raises(antenna.AntennaError, match="undeclared category 'M1.a'"):
        antenna.read_report(path)


def test_report_without_items_section_fails(tmp_path):
    path = tmp_path / "no_items.lyrdb"
    path.write_text(CLEAN.read_text().replace(" <items>\n </items>\n", ""))
    with pytest.raises(antenna.AntennaError, match="no items section"):
        antenna.read_report(path)


def test_missing_report_fails():
    with pytest.raises(antenna.AntennaError, match="no antenna report"):
        antenna.read_report(CASES / "antenna_none.lyrdb")


def test_missing_layout_fails(tmp_path, capsys):
    code = cli.main(["antenna", "opamp", "--gds", str(tmp_path / "none.gds"), "--work", str(tmp_path / "run")])
    assert code == 1
    assert "none.gds: no layout to check" in capsys.readouterr().err


def test_runner_with_clean_report_passes(tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=CLEAN)
    result = antenna.check(gds, tmp_path / "run")
    assert result.report.violations == []


def test_runner_with_one_violation_fails(tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=ONE_VIOLATION, code=1)
    with pytest.raises(antenna.AntennaError, match=r"1 antenna violation of Ant.b_Metal1 in") as error:
        antenna.check(gds, tmp_path / "run")
    assert "m1_ratio 741.9" in str(error.value)


def test_violation_fails_when_the_runner_exits_zero(tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=ONE_VIOLATION, code=0)
    with pytest.raises(antenna.AntennaError, match="Ant.b_Metal1"):
        antenna.check(gds, tmp_path / "run")


def test_runner_writing_no_report_fails(tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=None, code=0)
    with pytest.raises(antenna.AntennaError, match=r"\(exit 0\) wrote no antenna report"):
        antenna.check(gds, tmp_path / "run")


def test_runner_exit_with_clean_report_fails(tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=CLEAN, code=3)
    with pytest.raises(antenna.AntennaError, match="exited 3 with no violation"):
        antenna.check(gds, tmp_path / "run")


def test_layout_without_gates_fails(tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=CLEAN, log="activ_drw has 0 polygons\ngatpoly_drw has 0 polygons\n")
    with pytest.raises(antenna.AntennaError, match="0 Activ and 0 GatPoly polygons, so no gate was judged"):
        antenna.check(gds, tmp_path / "run")


def test_missing_deck_log_fails(tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=CLEAN, log=None)
    with pytest.raises(antenna.AntennaError, match="0 logs of the antenna deck"):
        antenna.check(gds, tmp_path / "run")


def test_stale_report_is_removed(tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=None)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "old_old_antenna.lyrdb").write_text(CLEAN.read_text())
    with pytest.raises(antenna.AntennaError, match="wrote no antenna report"):
        antenna.check(gds, folder)


def test_missing_python_fails(tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=CLEAN)
    monkeypatch.delenv("PYTHON_EXE")
    with pytest.raises(antenna.AntennaError, match="PYTHON_EXE is not set"):
        antenna.check(gds, tmp_path / "run")


def test_missing_klayout_fails(tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=CLEAN)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(antenna.AntennaError, match="klayout was not found on PATH"):
        antenna.check(gds, tmp_path / "run")


def test_missing_kit_fails(tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=CLEAN)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(antenna.AntennaError, match="the kit has no such file"):
        antenna.check(gds, tmp_path / "run")


def test_planted_gate_on_a_long_wire_fails(tmp_path, capsys):
    gds = tmp_path / "planted.gds"
    environment = dict(os.environ, KLAYOUT_PATH=str(layout.kit_klayout()))
    subprocess.run(["klayout", "-zz", "-r", str(CASES / "antenna_planted.py"), "-rd", f"out={gds}"], env=environment, check=True)
    code = cli.main(["antenna", "opamp", "--gds", str(gds), "--work", str(tmp_path / "run")])
    message = capsys.readouterr().err
    assert code == 1
    rules = ", ".join(f"Ant.b_{metal}" for metal in antenna.METALS)
    assert f"7 antenna violations of {rules} in" in message
    assert "Ant.b_Metal1: 1 (7.1 Ant.b_Metal1: Max. ratio of cumulative Metal1 area to connected Gate area (without protection diode) = 200.0.)" in message
    assert "m1_ratio 741.9" in message


def test_opamp_layout_passes(tmp_path, capsys):
    gds = layout.build("opamp", ROOT / "designs" / "opamp.toml", tmp_path / "opamp.gds")
    code = cli.main(["antenna", "opamp", "--gds", str(gds), "--work", str(tmp_path / "run")])
    printed = capsys.readouterr()
    assert code == 0, printed.err
    assert f"antenna opamp: {len(antenna.RULES)} categories of the kit's antenna deck, no violation" in printed.out
