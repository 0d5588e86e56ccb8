import subprocess
import sys
from pathlib import Path

import pytest

from frame_sizer import tables

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "tables" / "offgrid.py"
sys.path.insert(0, str(SCRIPT.parent))

import offgrid


@pytest.fixture(scope="module")
def lookup():
    key, _ = tables.sweep(tuple(ROOT / path for path in tables.DEFAULT_LIMITS), ROOT / tables.DEFAULT_FOLDER)
    return tables.Lookup(ROOT / tables.DEFAULT_FOLDER, key)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, cwd=ROOT)


def test_a_seed_draws_the_same_points_off_the_swept_lengths(lookup):
    first = offgrid.points(lookup, 12, 7)
    assert first == offgrid.points(lookup, 12, 7)
    assert first != offgrid.points(lookup, 12, 8)
    for point, _ in first:
        assert all(abs(point.length - value) > 0.03 * value for value in tables.lengths(point.kind))
    assert {point.kind for point, _ in first} == set(tables.MODELS)


def test_a_short_run_ends_with_its_verdict(lookup, tmp_path):
    done = run("--count", "2", "--seed", "3", "--workers", "1", "--work", str(tmp_path))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].startswith("1/2 nmos ") and lines[1].startswith("2/2 pmos ")
    assert lines[-1].startswith("offgrid: 2 points of seed 3, ") and lines[-1].endswith(" outside the bounds of tests/test_tables.py")


@pytest.mark.parametrize("arguments", [("--count", "0"), ("--workers", "0"), ("--count", "two")])
def test_a_count_that_is_not_positive_fails(arguments):
    done = run(*arguments)
    assert done.returncode != 0
    assert "offgrid:" not in done.stdout


def test_a_folder_without_tables_fails(tmp_path):
    done = run("--count", "2", "--tables", str(tmp_path / "none"))
    assert done.returncode != 0
    assert "no table for sg13_hv_nmos" in done.stderr
