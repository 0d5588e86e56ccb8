import os
import shutil
import subprocess
from pathlib import Path

from . import runs

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "layout"
KIT_KLAYOUT = ("ihp-sg13g2", "libs.tech", "klayout")


def kit_klayout():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's KLayout technology and PCells cannot be found")
    path = Path(root, *KIT_KLAYOUT)
    if not path.is_dir():
        raise RuntimeError(f"{path}: the kit has no KLayout technology there")
    return path


def build(block, design_path, out_path):
    script = SCRIPTS / f"{block}.py"
    if not script.is_file():
        raise RuntimeError(f"{block}: no layout script {script}")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise RuntimeError("klayout was not found on PATH")
    design_path = Path(design_path).resolve()
    out_path = Path(out_path).resolve()
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.unlink(missing_ok=True)

    command = [klayout, "-zz", "-r", str(script), "-rd", f"design={design_path}", "-rd", f"out={out_path}"]
    env = dict(os.environ, KLAYOUT_PATH=str(kit_klayout()))
    result = subprocess.run(command, env=env, capture_output=True, text=True, cwd=ROOT)
    message = "\n".join(text.strip() for text in (result.stderr, result.stdout) if text.strip())
    if result.returncode != 0:
        raise RuntimeError(f"klayout failed on {block} (exit {result.returncode}): {message}")
    if not out_path.is_file():
        raise RuntimeError(f"klayout wrote no GDS for {block} at {out_path}: {message}")
    return out_path, result.stdout


def drawn_area(block, design_path, out_path):
    # the bounding box of the top cell, as the layout script prints it
    _, printed = build(block, design_path, out_path)
    area = runs.parse_figures(printed).get("area_um2")
    if area is None or not area > 0:
        raise RuntimeError(f"the layout script of {block} printed no area for {design_path}")
    return area
