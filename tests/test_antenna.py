import os
import subprocess
from pathlib import Path

import pytest

from frame_sizer import antenna, cli, layout

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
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


def draw_planted(gds):
    environment = dict(os.environ, KLAYOUT_PATH=str(layout.kit_klayout()))
    subprocess.run(["klayout", "-zz", "-r", str(CASES / "antenna_planted.py"), "-rd", f"out={gds}"], env=environment, check=True)
    return gds


# reports of the kit's deck itself, on the op-amp and on the planted case, from which the broken reports are cut
@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("antenna")
    opamp, _ = layout.build("opamp", ROOT / "designs" / "opamp.toml", folder / "opamp.gds")
    planted = draw_planted(folder / "planted.gds")
    return {"opamp": opamp, "clean": antenna.run(opamp, folder / "clean").report.path,
            "planted": planted, "violations": antenna.run(planted, folder / "violations").report.path}


def variant(decks, tmp_path, edit, source="clean"):
    path = tmp_path / f"{source}_variant.lyrdb"
    path.write_text(edit(decks[source].read_text()))
    return path


def without_categories(text):
    start, end = text.index(" <categories>\n") + len(" <categories>\n"), text.index(" </categories>\n <cells>")
    return text[:start] + text[end:]


def test_clean_report_passes_the_parser(decks):
    report = antenna.read_report(decks["clean"])
    assert report.top == "opamp"
    assert list(report.descriptions) == list(antenna.RULES)
    assert report.violations == []


def test_report_with_violations_is_read(decks):
    report = antenna.read_report(decks["violations"])
    assert [violation.rule for violation in report.violations] == [f"Ant.b_{metal}" for metal in antenna.METALS]
    assert report.violations[0].values["m1_ratio"] == pytest.approx(741.851851852)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("</category>", "</categroy>", 1),
    lambda text: text[:len(text) // 2],
], ids=["garbled", "truncated"])
def test_unreadable_report_fails(decks, tmp_path, edit):
    with pytest.raises(antenna.AntennaError, match="cannot be read"):
        antenna.read_report(variant(decks, tmp_path, edit))


def test_report_lacking_the_antenna_categories_fails(decks, tmp_path):
    with pytest.raises(antenna.AntennaError, match="does not declare Ant.a, Ant.c, Ant.b_Metal1"):
        antenna.read_report(variant(decks, tmp_path, without_categories))


def test_report_lacking_the_last_rule_fails(decks, tmp_path):
    def edit(text):
        start = text.index("  <category>\n   <name>Ant.i</name>")
        end = text.index("  </category>\n", start) + len("  </category>\n")
        return text[:start] + text[end:]

    with pytest.raises(antenna.AntennaError, match="does not declare Ant.i,"):
        antenna.read_report(variant(decks, tmp_path, edit))


def test_report_of_another_deck_fails(decks, tmp_path):
    path = variant(decks, tmp_path, lambda text: text.replace("rule_decks/antenna.drc", "rule_decks/density.drc"))
    with pytest.raises(antenna.AntennaError, match="not by the kit's antenna.drc"):
        antenna.read_report(path)


def test_item_of_an_undeclared_category_fails(decks, tmp_path):
    path = variant(decks, tmp_path, lambda text: text.replace("<category>'Ant.b_Metal1'</category>", "<category>'M1.a'</category>", 1), "violations")
    with pytest.raises(antenna.AntennaError, match="undeclared category 'M1.a'"):
        antenna.read_report(path)


def test_report_without_items_section_fails(decks, tmp_path):
    path = variant(decks, tmp_path, lambda text: text.replace(" <items>\n </items>\n", ""))
    with pytest.raises(antenna.AntennaError, match="no items section"):
        antenna.read_report(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no antenna report"):
        antenna.read_report(tmp_path / "none.lyrdb")


def test_missing_layout_fails(tmp_path, capsys):
    code = cli.main(["antenna", "opamp", "--gds", str(tmp_path / "none.gds"), "--work", str(tmp_path / "run")])
    assert code == 1
    assert "none.gds: no layout to check" in capsys.readouterr().err


def test_runner_with_clean_report_passes(decks, tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=decks["clean"])
    result = antenna.check(gds, tmp_path / "run")
    assert result.report.violations == []


def test_runner_with_one_violation_fails(decks, tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=decks["violations"], code=1)
    with pytest.raises(antenna.AntennaError, match=r"7 antenna violations of Ant.b_Metal1, Ant.b_Metal2,") as error:
        antenna.check(gds, tmp_path / "run")
    assert "m1_ratio 741.9" in str(error.value)


def test_violation_fails_when_the_runner_exits_zero(decks, tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=decks["violations"], code=0)
    with pytest.raises(antenna.AntennaError, match="Ant.b_Metal1"):
        antenna.check(gds, tmp_path / "run")


def test_runner_writing_no_report_fails(decks, tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=None, code=0)
    with pytest.raises(antenna.AntennaError, match=r"\(exit 0\) wrote no antenna report"):
        antenna.check(gds, tmp_path / "run")


def test_runner_exit_with_clean_report_fails(decks, tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=decks["clean"], code=3)
    with pytest.raises(antenna.AntennaError, match="exited 3 with no violation"):
        antenna.check(gds, tmp_path / "run")


def test_layout_without_gates_fails(decks, tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=decks["clean"], log="activ_drw has 0 polygons\ngatpoly_drw has 0 polygons\n")
    with pytest.raises(antenna.AntennaError, match="0 Activ and 0 GatPoly polygons, so no gate was judged"):
        antenna.check(gds, tmp_path / "run")


def test_missing_deck_log_fails(decks, tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=decks["clean"], log=None)
    with pytest.raises(antenna.AntennaError, match="0 logs of the antenna deck"):
        antenna.check(gds, tmp_path / "run")


def test_stale_report_is_removed(decks, tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=None)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "old_old_antenna.lyrdb").write_text(decks["clean"].read_text())
    with pytest.raises(antenna.AntennaError, match="wrote no antenna report"):
        antenna.check(gds, folder)


def test_missing_python_fails(decks, tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=decks["clean"])
    monkeypatch.delenv("PYTHON_EXE")
    with pytest.raises(antenna.AntennaError, match="PYTHON_EXE is not set"):
        antenna.check(gds, tmp_path / "run")


def test_missing_klayout_fails(decks, tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=decks["clean"])
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(antenna.AntennaError, match="klayout was not found on PATH"):
        antenna.check(gds, tmp_path / "run")


def test_missing_kit_fails(decks, tmp_path, monkeypatch):
    gds = fake_runner(tmp_path, monkeypatch, report=decks["clean"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(antenna.AntennaError, match="the kit has no such file"):
        antenna.check(gds, tmp_path / "run")


def test_planted_gate_on_a_long_wire_fails(decks, tmp_path, capsys):
    code = cli.main(["antenna", "opamp", "--gds", str(decks["planted"]), "--work", str(tmp_path / "run")])
    message = capsys.readouterr().err
    assert code == 1
    rules = ", ".join(f"Ant.b_{metal}" for metal in antenna.METALS)
    assert f"7 antenna violations of {rules} in" in message
    assert "Ant.b_Metal1: 1 (7.1 Ant.b_Metal1: Max. ratio of cumulative Metal1 area to connected Gate area (without protection diode) = 200.0.)" in message
    assert "m1_ratio 741.9" in message


def test_opamp_layout_passes(decks, tmp_path, capsys):
    code = cli.main(["antenna", "opamp", "--gds", str(decks["opamp"]), "--work", str(tmp_path / "run")])
    printed = capsys.readouterr()
    assert code == 0, printed.err
    assert f"antenna opamp: {len(antenna.RULES)} categories of the kit's antenna deck, no violation" in printed.out
