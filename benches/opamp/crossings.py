#!/usr/bin/env python3

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(HERE), str(ROOT)]

import probe
from frame_sizer import runs

COLD, HOT = -40, 85
SUPPLIES = (3.0, 3.6)
CELL_INCLUDE = re.compile(r"(?i)^\s*\.include\s+\S*cells/opamp\.spice\s*$")

# The kit's diode library has no skewed corners, so sf and fs take dio_tt.
DIODES = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def header(self, models):
        libraries = [("cornerMOSlv.lib", f"mos_{self.process}"), ("cornerMOShv.lib", f"mos_{self.process}"),
                     ("cornerRES.lib", f"res_{self.res}"), ("cornerCAP.lib", f"cap_{self.cap}"),
                     ("cornerHBT.lib", f"hbt_{self.hbt}"), ("cornerDIO.lib", f"dio_{DIODES[self.process]}")]
        return [f"* {self.name}", *(f".lib {models / library} {section}" for library, section in libraries),
                f".include {models / 'sg13g2_bondpad.lib'}", ".option seed=1", f".temp {self.temp:g}",
                f".param vdd={self.vdd:g}"]


@dataclass(frozen=True)
class Bench:
    name: str
    figures: tuple
    probed: bool


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool

    def meets(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def limit(self):
        bounds = []
        if self.low is not None:
            bounds.append(f">= {self.low:g}")
        if self.high is not None:
            bounds.append(f"<= {self.high:g}")
        return " and ".join(bounds) + f" {self.unit}"


# op and cmloop are bench commands, run through probe.py as signoff runs them
BENCHES = {bench.name: bench for bench in [
    Bench("ac", ("gain_db", "ugb_mhz", "pm_deg"), False),
    Bench("noise", ("vn_10k_nv",), False),
    Bench("op", ("idd_ua", "vos_mv", "m9_ua", "vocm_err_mv"), True),
    Bench("cmloop", ("pm_deg",), True),
    Bench("cmdetect", ("detect_gain", "detect_ratio_min"), False),
]}
ROW_BENCHES = ("ac", "noise", "op", "cmloop")


def read_limits(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise CrossingError(f"{path}: cannot read the corner {entry.get('name', entry)!r}: {error!r}") from None
        if corner.process not in DIODES:
            raise CrossingError(f"{path}: corner {corner.name} has the process {corner.process!r}, not one of "
                                f"{', '.join(DIODES)}")
        corners.append(corner)
    if not corners:
        raise CrossingError(f"{path}: no [[corner]] entries")

    # rows over mismatch samples are judged on a statistic, which one run does not give
    rows = []
    for entry in data.get("spec", []):
        if "samples" in entry:
            continue
        bounds = [entry.get(key) for key in ("min", "max")]
        readable = all(bound is None or type(bound) in (int, float) for bound in bounds)
        if "name" not in entry or "figure" not in entry or not readable or bounds == [None, None]:
            raise CrossingError(f"{path}: cannot read the row {entry.get('name', entry)!r}")
        rows.append(Row(entry["name"], entry["figure"], *bounds, entry.get("unit", ""), entry.get("stretch", False)))
    return corners, rows


def crossings(corners):
    """The cases: the limits file's own corners, for comparison, then the crossings of the specification's ranges."""
    found = {corner.name: corner for corner in corners}
    for name in ("slow_hot", "fast_cold"):
        if name not in found:
            raise CrossingError(f"the limits file has no corner {name}")
    slow, fast = found["slow_hot"], found["fast_cold"]
    every = (*ROW_BENCHES, "cmdetect")
    cases = [(corner, every) for corner in corners]
    cases += [(replace(slow, name="slow_cold", temp=COLD), every), (replace(fast, name="fast_hot", temp=HOT), every)]
    for vdd in SUPPLIES:
        supply = f"{vdd:.1f}".replace(".", "v")
        cases += [(replace(corner, name=f"{corner.name}_{supply}", vdd=vdd), ROW_BENCHES) for corner in corners]
    cases += [(replace(fast, name="fast_cold_res_wcs", res="wcs"), ROW_BENCHES),
              (replace(slow, name="slow_hot_res_bcs", res="bcs"), ROW_BENCHES)]
    return cases


def with_cell(deck_path, text):
    lines = text.splitlines()
    found = [i for i, line in enumerate(lines) if CELL_INCLUDE.match(line)]
    if len(found) != 1:
        raise CrossingError(f"{deck_path} includes cells/opamp.spice {len(found)} times, not once")
    lines[found[0]] = ".include cells.spice"
    return "\n".join(lines) + "\n"


def last_line(text, fallback):
    lines = text.strip().splitlines()
    return lines[-1] if lines else fallback


def simulate(corner, bench, netlist, deck, folder, kit):
    """The figures that bench prints at corner, run in folder on a copy of the netlist, as signoff runs a deck or a
    bench command."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit / Path(*runs.MODEL_DIR) / ".spiceinit", folder)
    (folder / "cells.spice").write_text(netlist)
    header = folder / "header.spice"
    header.write_text("\n".join(corner.header(kit / Path(*runs.MODEL_DIR) / "models")) + "\n")
    environment = os.environ | {"PDK": runs.KIT, "PDK_ROOT": str(kit.parent), "OMP_NUM_THREADS": "1"}
    where = f"{corner.name} {bench.name}"

    if bench.probed:
        environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                        "SIGNOFF_HEADER": str(header)}
        done = subprocess.run([sys.executable, str(HERE / "probe.py"), str(deck), *bench.figures], cwd=ROOT,
                              env=environment, capture_output=True, text=True)
        if done.returncode:
            raise CrossingError(f"{where}: {last_line(done.stderr, f'probe.py exited with {done.returncode}')}")
        output = done.stdout
    else:
        (folder / "run.sp").write_text(probe.compose(with_cell(deck, deck.read_text()), header.name))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True)
        output = done.stdout + done.stderr
        (folder / "run.log").write_text(output)
        if done.returncode:
            raise CrossingError(f"{where}: ngspice exited with {done.returncode}; see {folder / 'run.log'}")
        if problems := probe.errors(output):
            raise CrossingError(f"{where}: ngspice: {problems[0]}; see {folder / 'run.log'}")

    try:
        return probe.figures(output, bench.figures)
    except probe.BenchError as error:
        raise CrossingError(f"{where}: {error}; see {folder}") from None


def run_all(runs_wanted, netlist, decks, work, kit, jobs):
    """The figures of every (corner, bench) run, and the reason of every run that failed."""
    def one(key):
        corner, bench = key
        return simulate(corner, BENCHES[bench], netlist, decks / f"{bench}.sp", work / corner.name / bench, kit)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(one, key) for key in runs_wanted}
    values, failures = {}, {}
    for (corner, bench), future in futures.items():
        try:
            values[corner.name, bench] = future.result()
        except (CrossingError, OSError) as error:
            failures[corner.name, bench] = str(error)
    return values, failures


def cell(value, rows):
    text = f"{value:.5g}"
    return text + "!" if any(not row.meets(value) for row in rows) else text


def report(cases, values, failures, rows, netlist):
    by_figure = {}
    for row in rows:
        by_figure.setdefault(row.figure, []).append(row)
    width = max(len(corner.name) for corner, _ in cases) + 2
    lines = [f"netlist {netlist}", "",
             f"{'case':<{width}}{'mos':<5}{'res':<5}{'cap':<5}{'hbt':<5}{'temp C':>7}{'vdd V':>7}"]
    for corner, _ in cases:
        lines.append(f"{corner.name:<{width}}{corner.process:<5}{corner.res:<5}{corner.cap:<5}{corner.hbt:<5}"
                     f"{corner.temp:>7g}{corner.vdd:>7g}")

    misses = []
    for bench in BENCHES.values():
        ran = [corner for corner, benches in cases if bench.name in benches]
        if not ran:
            continue
        column = max(12, *(len(figure) + 2 for figure in bench.figures))
        lines += ["", bench.name, f"{'case':<{width}}" + "".join(f"{figure:>{column}}" for figure in bench.figures)]
        for corner in ran:
            key = (corner.name, bench.name)
            if key in failures:
                lines.append(f"{corner.name:<{width}}" + "".join(f"{'failed':>{column}}" for _ in bench.figures))
                continue
            texts = []
            for figure in bench.figures:
                value = values[key][figure]
                judged = by_figure.get(f"{bench.name}.{figure}", [])
                texts.append(f"{cell(value, judged):>{column}}")
                misses += [(corner.name, row, value) for row in judged if not row.meets(value)]
            lines.append(f"{corner.name:<{width}}" + "".join(texts))

    measured = {f"{bench.name}.{figure}" for bench in BENCHES.values() for figure in bench.figures}
    lines += ["", "rows judged, a value that misses marked ! (the rows bind at the limits file's corners alone)"]
    lines += [f"  {row.name:<18}{row.figure:<16}{row.limit()}{', stretch' if row.stretch else ''}"
              for row in rows if row.figure in measured]
    if others := [row.name for row in rows if row.figure not in measured]:
        lines.append(f"rows not measured here: {', '.join(others)}")
    lines += ["", f"misses: {len(misses)}"]
    lines += [f"  {name:<{width}}{row.name:<18}{value:.5g} against {row.limit()}{', stretch' if row.stretch else ''}"
              for name, row, value in misses]
    return "\n".join(lines)


def pick(cases, names, benches):
    if names:
        known = {corner.name for corner, _ in cases}
        if unknown := [name for name in names if name not in known]:
            raise CrossingError(f"no case {', '.join(unknown)} (known: {', '.join(sorted(known))})")
        cases = [(corner, wanted) for corner, wanted in cases if corner.name in names]
    if benches:
        if unknown := [name for name in benches if name not in BENCHES]:
            raise CrossingError(f"no bench {', '.join(unknown)} (known: {', '.join(BENCHES)})")
        cases = [(corner, tuple(name for name in wanted if name in benches)) for corner, wanted in cases]
    cases = [(corner, wanted) for corner, wanted in cases if wanted]
    if not cases:
        raise CrossingError("the chosen cases and benches leave nothing to run")
    return cases


def words(text):
    return [word for word in (text or "").split(",") if word]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Runs the op-amp benches of the binding rows on an extracted "
                                     "netlist at the crossings of the specification's supply, temperature and "
                                     "process ranges, and at the limits file's corners for comparison, each run "
                                     "in a folder of its own, and prints the figures against the rows' limits.")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "signoff" / "opamp" / "netlists" / "opamp.spice"))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "opamp.limits.toml"))
    parser.add_argument("--decks", default=str(HERE), help="folder of the bench decks")
    parser.add_argument("--work", default=str(ROOT / "build" / "crossings"), help="run folders")
    parser.add_argument("--cases", help="only these cases, with commas between them")
    parser.add_argument("--benches", help="only these benches, with commas between them")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")

    try:
        netlist, decks = Path(options.netlist).resolve(), Path(options.decks).resolve()
        if not netlist.is_file():
            raise CrossingError(f"{netlist} is not a file")
        if shutil.which("ngspice") is None:
            raise CrossingError("ngspice is not on PATH")
        kit = runs.kit_root()
        corners, rows = read_limits(options.limits)
        cases = pick(crossings(corners), words(options.cases), words(options.benches))
        needed = sorted({bench for _, benches in cases for bench in benches})
        if missing := [str(decks / f"{bench}.sp") for bench in needed if not (decks / f"{bench}.sp").is_file()]:
            raise CrossingError(f"{', '.join(missing)} not found")
        wanted = [(corner, bench) for corner, benches in cases for bench in benches]
        values, failures = run_all(wanted, netlist.read_text(), decks, Path(options.work).resolve(), kit,
                                   options.jobs)
    except (CrossingError, runs.RunError, OSError) as error:
        sys.exit(f"crossings.py: {error}")

    print(report(cases, values, failures, rows, netlist))
    if failures:
        for reason in failures.values():
            print(f"crossings.py: {reason}", file=sys.stderr)
        sys.exit(f"crossings.py: {len(failures)} of {len(wanted)} runs failed")


if __name__ == "__main__":
    main()
