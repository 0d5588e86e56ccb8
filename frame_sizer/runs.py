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


def corners(limits_path):
    path = Path(limits_path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: {error}") from None
    kit = data.get("kit")
    if kit != KIT:
        raise RunError(f"{path}: kit {kit!r} is not on this machine (known: {KIT})")
    kit_root(kit)
    found = []
    for entry in data.get("corner", []):
        found.append(
            Corner(
                name=entry["name"],
                process=entry["process"],
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
                res=entry.get("res", "typ"),
                cap=entry.get("cap", "typ"),
            )
        )
    if not found:
        raise RunError(f"{path}: no [[corner]] entries")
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
