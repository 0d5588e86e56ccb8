import os
import shutil
import tempfile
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


def _stamp(path):
    try:
        found = path.stat()
    except FileNotFoundError:
        return None
    return found.st_ino, found.st_mtime_ns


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
    before = _stamp(out_path)

    command = [klayout, "-zz", "-r", str(script), "-rd", f"design={design_path}", "-rd", f"out={out_path}"]
    # the kit's PCell library writes and removes a file of a fixed name in the temporary folder when it
    # loads, so two KLayout runs that start together need temporary folders of their own
    scratch = tempfile.TemporaryDirectory(prefix="frame-sizer-klayout-")
    env = dict(os.environ, KLAYOUT_PATH=str(kit_klayout()), TMPDIR=scratch.name)
    # the script renames its outputs into place, and a killed KLayout leaves its temporaries behind
    try:
        result = runs.run_process(command, env=env, capture_output=True, text=True, cwd=ROOT)
    finally:
        scratch.cleanup()
        for path in (out_path, out_path.with_suffix(".routes.json")):
            runs.partial_path(path).unlink(missing_ok=True)
    message = "\n".join(text.strip() for text in (result.stderr, result.stdout) if text.strip())
    if result.returncode != 0:
        raise RuntimeError(f"klayout failed on {block} (exit {result.returncode}): {message}")
    if _stamp(out_path) in (None, before):
        raise RuntimeError(f"klayout wrote no GDS for {block} at {out_path}: {message}")
    return out_path, result.stdout


def drawn_area(block, design_path, out_path):
    # the bounding box of the top cell, as the layout script prints it
    _, printed = build(block, design_path, out_path)
    area = runs.parse_figures(printed).get("area_um2")
    if area is None or not area > 0:
        raise RuntimeError(f"the layout script of {block} printed no area for {design_path}")
    return area
