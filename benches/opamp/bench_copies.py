import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(HERE), str(ROOT)]

import probe
from frame_sizer import runs

NUMBER = re.compile(r"(?i)^[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[fpnumkgt])?(ohms?)?$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class StudyError(Exception):
    pass


def number(text):
    """The value of a SPICE number such as 40u or 1.1e-6, or None for anything else (an expression, a name)."""
    match = NUMBER.match(text)
    if not match:
        return None
    mantissa = float(match.group(1) + (match.group(2) or ""))
    sign = -1 if text.startswith("-") else 1
    return sign * mantissa * SCALE.get((match.group(3) or "").lower(), 1)


def body_span(lines, cell):
    heads = [i for i, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{re.escape(cell)}\s", line)]
    if len(heads) != 1:
        raise StudyError(f"the netlist holds {len(heads)} subcircuits {cell}, not one")
    ends = [i for i in range(heads[0] + 1, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[i])]
    if not ends:
        raise StudyError(f"the subcircuit {cell} has no .ends")
    return heads[0] + 1, ends[0]


def kit_setup():
    try:
        return runs.kit_root() / Path(*runs.MODEL_DIR) / ".spiceinit"
    except runs.RunError as error:
        raise StudyError(str(error)) from None


def simulate(folder, netlist, header, deck, figure, spiceinit):
    """The figure that the bench prints on netlist, run in folder as signoff runs a bench command."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(netlist)
    shutil.copy(spiceinit, folder)
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                                "SIGNOFF_HEADER": str(header), "PDK": runs.KIT, "OMP_NUM_THREADS": "1"}
    done = subprocess.run([sys.executable, str(HERE / "probe.py"), str(deck), figure], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    if done.returncode:
        reason = done.stderr.strip().splitlines()[-1:] or [f"exit {done.returncode}"]
        raise StudyError(f"{folder.name}: {reason[0]}")
    try:
        return probe.figures(done.stdout, [figure])[figure]
    except probe.BenchError as error:
        raise StudyError(f"{folder.name}: {error}") from None


def folder_name(kind, name):
    return f"{kind}_{re.sub(r'[^A-Za-z0-9_.-]', '_', name)}"


def run_all(keys, one, jobs):
    """The value of one(key) for every key, run on a pool of jobs threads. Any failed run fails the whole set."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(one, key) for key in keys}
    values, failures = {}, []
    for key, future in futures.items():
        try:
            values[key] = future.result()
        except (StudyError, OSError) as error:
            failures.append(str(error))
    if failures:
        raise StudyError(f"{len(failures)} of {len(futures)} runs failed: " + "; ".join(failures))
    return values
