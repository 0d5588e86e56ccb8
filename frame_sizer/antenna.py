import os
import re
import shutil
import subprocess
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from . import runs
from .runs import KIT

DRC = ("libs.tech", "klayout", "tech", "drc")
DECK = "antenna.drc"

# every category that the kit's antenna deck declares, in the order it writes them
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
RULES = (
    "Ant.a",
    "Ant.c",
    *(f"Ant.{rule}_{metal}" for metal in METALS for rule in "be"),
    *(f"Ant.{rule}_{via}" for via in VIAS for rule in "df"),
    "Ant.g",
    "Ant.h",
    "Ant.i",
)
LAYER_COUNT = re.compile(r"\b(\w+_drw) has (\d+) polygons")
NAMED_VALUE = re.compile(r"^\[#(\w+)\] float: ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf|-inf)$")
SHOWN = 5


class AntennaError(RuntimeError):
    pass


@dataclass
class Violation:
    rule: str
    where: str
    values: dict


@dataclass
class Report:
    path: Path
    top: str
    descriptions: dict
    violations: list


@dataclass
class Result:
    gds: Path
    report: Report
    seconds: float
    threads: int


def kit_drc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError("PDK_ROOT is not set, so the kit's antenna deck cannot be found")
    folder = Path(root, KIT, *DRC)
    for path in (folder / "run_drc.py", folder / "rule_decks" / DECK):
        if not path.is_file():
            raise AntennaError(f"{path}: the kit has no such file")
    return folder


def kit_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise AntennaError("PYTHON_EXE is not set, so no Python with the klayout module is known for the kit's DRC runner")
    if shutil.which(python) is None:
        raise AntennaError(f"PYTHON_EXE {python} is not an executable")
    return python


def _where(item):
    for value in item.iterfind("values/value"):
        text = (value.text or "").strip()
        match = re.match(r"^(polygon|box|edge|edge-pair|point): \(([-0-9.e]+),([-0-9.e]+)", text)
        if match:
            return f"({match.group(2)}, {match.group(3)}) um"
    return "no location"


def _named_values(item):
    found = {}
    for value in item.iterfind("values/value"):
        match = NAMED_VALUE.match((value.text or "").strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: no antenna report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"{path}: the report cannot be read ({error})") from None
    if root.tag != "report-database":
        raise AntennaError(f"{path}: not a KLayout report database (root element <{root.tag}>)")

    generator = root.findtext("generator") or ""
    if DECK not in generator:
        raise AntennaError(f"{path}: written by {generator.strip() or 'an unnamed generator'}, not by the kit's {DECK}")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        missing = " and ".join(name for name, element in (("categories", categories), ("items", items)) if element is None)
        raise AntennaError(f"{path}: the report has no {missing} section")

    descriptions = {}
    for category in categories.iterfind("category"):
        name = (category.findtext("name") or "").strip()
        descriptions[name] = " ".join((category.findtext("description") or "").split())
    missing = [rule for rule in RULES if rule not in descriptions]
    if missing:
        raise AntennaError(f"{path}: the report does not declare {', '.join(missing)}, so these antenna rules did not run")

    violations = []
    for item in items.iterfind("item"):
        category = (item.findtext("category") or "").strip()
        rule = category[1:-1] if len(category) > 1 and category[0] == category[-1] == "'" else category
        if rule not in descriptions:
            raise AntennaError(f"{path}: an item of the undeclared category {category or '(none)'}")
        violations.append(Violation(rule, _where(item), _named_values(item)))
    return Report(path, (root.findtext("top-cell") or "").strip(), descriptions, violations)


def layer_counts(log_text):
    return {name: int(count) for name, count in LAYER_COUNT.findall(log_text)}


def _tail(text, lines=12):
    return "\n".join(text.strip().splitlines()[-lines:])


def _run_runner(command, folder, environment):
    started = time.monotonic()
    process = runs.run_process(command, cwd=folder, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout
    seconds = time.monotonic() - started
    (folder / "runner.log").write_text(output)
    return process.returncode, output, seconds


def run(gds, folder, threads=1):
    if threads < 1:
        raise AntennaError(f"{threads} threads: the deck needs at least one")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise AntennaError(f"{gds}: no layout to check")
    drc = kit_drc()
    python = kit_python()
    if shutil.which("klayout") is None:
        raise AntennaError("klayout was not found on PATH, and the kit's DRC runner calls it")

    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [python, str(drc / "run_drc.py"), f"--path={gds}", "--antenna_only", f"--run_dir={folder}", f"--density_thr={threads}"]
    # the kit's PCell library writes a file of a fixed name in the temporary folder, so each run has its own
    scratch = folder / "tmp"
    scratch.mkdir()
    environment = dict(os.environ, PDK=KIT, TMPDIR=str(scratch))
    code, output, seconds = _run_runner(command, folder, environment)

    reports = sorted(folder.glob("*_antenna.lyrdb"))
    if not reports:
        raise AntennaError(f"the kit's DRC runner (exit {code}) wrote no antenna report in {folder}:\n{_tail(output)}")
    if len(reports) > 1:
        raise AntennaError(f"{folder}: {len(reports)} antenna reports where the runner writes one")
    report = read_report(reports[0])
    if code != 0 and not report.violations:
        raise AntennaError(f"the kit's DRC runner exited {code} with no violation in {report.path}:\n{_tail(output)}")

    logs = sorted(folder.glob("*_antenna.log"))
    if len(logs) != 1:
        raise AntennaError(f"{folder}: {len(logs)} logs of the antenna deck where the runner writes one")
    counts = layer_counts(logs[0].read_text(errors="replace"))
    for layer in ("activ_drw", "gatpoly_drw"):
        if layer not in counts:
            raise AntennaError(f"{logs[0]}: the deck logged no polygon count of {layer}")
    if not counts["activ_drw"] or not counts["gatpoly_drw"]:
        raise AntennaError(f"{gds}: the deck found {counts['activ_drw']} Activ and {counts['gatpoly_drw']} GatPoly polygons, so no gate was judged")

    return Result(gds, report, seconds, threads)


def describe(report):
    lines = []
    for rule in report.descriptions:
        found = [violation for violation in report.violations if violation.rule == rule]
        if not found:
            continue
        lines.append(f"{rule}: {len(found)} ({report.descriptions[rule]})")
        for violation in found[:SHOWN]:
            ratios = ", ".join(f"{name} {value:.4g}" for name, value in violation.values.items() if name != "has_diode" and value != 0)
            lines.append(f"  at {violation.where}" + (f", {ratios}" if ratios else ""))
        if len(found) > SHOWN:
            lines.append(f"  and {len(found) - SHOWN} more")
    return lines


def check(gds, folder, threads=1):
    result = run(gds, folder, threads)
    report = result.report
    if report.violations:
        rules = [rule for rule in report.descriptions if any(violation.rule == rule for violation in report.violations)]
        lines = "\n".join(describe(report))
        count = len(report.violations)
        raise AntennaError(f"{result.gds}: {count} antenna violation{'s' if count > 1 else ''} of {', '.join(rules)} in {report.path}\n{lines}")
    return result
