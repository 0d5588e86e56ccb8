import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
MODEL_DIR = ("libs.tech", "ngspice")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def library_lines(self, mismatch=False):
        suffix = "_mismatch" if mismatch else ""
        return [
            f".lib cornerMOShv.lib mos_{self.process}{suffix}",
            f".lib cornerRES.lib res_{self.res}",
            f".lib cornerCAP.lib cap_{self.cap}",
        ]


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not (path / Path(*MODEL_DIR) / ".spiceinit").is_file():
        raise RunError(f"kit {kit} has no ngspice set-up under {root}")
    return path


# corner fields of a limits file and the kit library whose sections name their values
LIBRARIES = {"process": ("cornerMOShv.lib", "mos"), "res": ("cornerRES.lib", "res"), "cap": ("cornerCAP.lib", "cap")}


def kit_corners(root, library, prefix):
    # a value needs its mismatch section as well, which the mismatch runs load
    path = root / Path(*MODEL_DIR) / "models" / library
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: not readable ({error})") from None
    sections = re.findall(rf"^\s*\.lib\s+{prefix}_(\w+)\s*$", text, re.IGNORECASE | re.MULTILINE)
    found = [name for name in sections if f"{name}_mismatch" in sections]
    if not found:
        raise RunError(f"{path}: no {prefix}_* section with its {prefix}_*_mismatch section")
    return path, found


def _corner(path, entry, known):
    name = entry.get("name")
    if name is None:
        raise RunError(f"{path}: a [[corner]] has no name")
    if not isinstance(name, str) or not name:
        raise RunError(f"{path}: corner name {name!r} is not a word")
    values = {"process": entry.get("process"), "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ")}
    for field, value in values.items():
        library, choices = known[field]
        if value is None:
            raise RunError(f"{path}: corner {name} has no {field}")
        if value not in choices:
            raise RunError(
                f"{path}: corner {name} has {field} {value!r}, not one of the kit's ({', '.join(choices)} in {library})"
            )
    numbers = {}
    for field, unit in (("vdd", "V"), ("temp", "C")):
        value = entry.get(field)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RunError(f"{path}: corner {name} has {field} = {value!r}, not a number in {unit}")
        numbers[field] = float(value)
    return Corner(name=name, **values, **numbers)


def corners(limits_path):
    path = Path(limits_path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: {error}") from None
    kit = data.get("kit")
    if kit != KIT:
        raise RunError(f"{path}: kit {kit!r} is not on this machine (known: {KIT})")
    root = kit_root(kit)
    known = {field: kit_corners(root, *library) for field, library in LIBRARIES.items()}
    entries = data.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise RunError(f"{path}: corner is not a list of [[corner]] tables")
    found = [_corner(path, entry, known) for entry in entries]
    if not found:
        raise RunError(f"{path}: no [[corner]] entries")
    names = [corner.name for corner in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise RunError(f"{path}: corner {', '.join(twice)} given more than once")
    return found


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def prepare(folder):
    # an emptied run folder with the kit's ngspice start-up file, and the environment of a run in it
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    root = kit_root()
    shutil.copy(root / Path(*MODEL_DIR) / ".spiceinit", folder / ".spiceinit")
    return dict(os.environ, PDK=KIT, PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")


def run_deck(deck, folder, expect=()):
    folder = Path(folder)
    environment = prepare(folder)
    (folder / "deck.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
    )
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error\b|fatal|no such", output, re.IGNORECASE | re.MULTILINE):
        tail = "\n".join(output.strip().splitlines()[-8:])
        raise RunError(f"ngspice failed in {folder}:\n{tail}")
    figures = parse_figures(result.stdout)
    missing = [name for name in expect if name.lower() not in figures]
    if missing:
        raise RunError(f"ngspice in {folder} printed no {', '.join(missing)}")
    bad = [name for name in expect if figures[name.lower()] != figures[name.lower()]]
    if bad:
        raise RunError(f"ngspice in {folder} printed nan for {', '.join(bad)}")
    return figures


def pool_map(function, items, workers=None):
    workers = workers or max(1, min(len(items), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=workers) as executor:
        return list(executor.map(function, items))
