import builtins
import csv
import io
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from frame_sizer import cli, runs

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "opamp.toml"
OLD_NETLIST = "* the netlist before the stopped write\n"
OLD_GDS = b"the layout before the stopped run"
PAUSE = 0.05
# the pool workers are forked, so they keep the name of the command
PYTHON = Path(sys.executable).name[:15]
# polls until the sizer's pool or the KLayout child exists, and until a stopped command has ended, whose
# children must have ended before it
START_POLLS = 1200
END_POLLS = 200


def status(pid):
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except (FileNotFoundError, ProcessLookupError):
        return None
    name = text[text.index("(") + 1 : text.rindex(")")]
    fields = text[text.rindex(")") + 2 :].split()
    return {"name": name, "state": fields[0], "parent": int(fields[1]), "start": fields[19]}


def children(pid):
    found = {}
    for entry in os.listdir("/proc"):
        if entry.isdigit():
            child = status(entry)
            if child and child["parent"] == pid and child["state"] not in "ZX":
                found[int(entry)] = child
    return found


def alive(pid, start):
    found = status(pid)
    return found is not None and found["start"] == start and found["state"] not in "ZX"


def end_left(processes):
    for pid, start in processes.items():
        if alive(pid, start):
            os.kill(pid, signal.SIGKILL)


def start_command(arguments, folder):
    with open(folder / "stdout.txt", "w") as stdout, open(folder / "stderr.txt", "w") as stderr:
        return subprocess.Popen([sys.executable, "-m", "frame_sizer.cli", *arguments], cwd=ROOT, stdout=stdout, stderr=stderr)


def wait_for_children(command, wanted, count):
    for _ in range(START_POLLS):
        found = {pid: child["start"] for pid, child in children(command.pid).items() if wanted(child["name"])}
        if len(found) >= count or command.poll() is not None:
            return found
        time.sleep(PAUSE)
    return found


def wait_for_end(command):
    for _ in range(END_POLLS):
        if command.poll() is not None:
            return
        time.sleep(PAUSE)


class Interrupted:
    def __init__(self, handle):
        self.handle = handle

    def write(self, data):
        self.handle.write(data[: len(data) // 2])
        self.handle.flush()
        raise KeyboardInterrupt

    def __enter__(self):
        return self

    def __exit__(self, *details):
        self.handle.close()

    def __getattr__(self, name):
        return getattr(self.handle, name)


def test_netlist_stopped_while_writing_keeps_the_old_file(tmp_path, monkeypatch, capsys):
    target = tmp_path / "opamp.spice"
    target.write_text(OLD_NETLIST)
    original = io.open

    def halting_open(file, mode="r", *arguments, **options):
        handle = original(file, mode, *arguments, **options)
        if "w" in mode and Path(file).parent == tmp_path:
            return Interrupted(handle)
        return handle

    monkeypatch.setattr(io, "open", halting_open)
    monkeypatch.setattr(builtins, "open", halting_open)
    # an interrupt that escapes main is kept as no exit code, so the files are still looked at
    try:
        code = cli.main(["netlist", "opamp", "--writer", "plain", "--design", str(DESIGN), "--out", str(target)])
    except KeyboardInterrupt:
        code = None
    finally:
        monkeypatch.undo()

    assert target.read_text() == OLD_NETLIST
    assert os.listdir(tmp_path) == ["opamp.spice"]
    assert code not in (None, 0)
    assert capsys.readouterr().err.strip().splitlines() == ["frame-sizer: stopped by SIGINT"]


@pytest.mark.parametrize("stop", [signal.SIGTERM, signal.SIGINT])
def test_stopped_size_ends_its_workers(tmp_path, stop):
    out = tmp_path / "sized.toml"
    command = start_command(["size", "opamp", "--workers", "2", "--out", str(out)], tmp_path)
    workers = {}
    try:
        workers = wait_for_children(command, lambda name: name == PYTHON, 2)
        assert len(workers) == 2, (tmp_path / "stderr.txt").read_text()
        command.send_signal(stop)
        wait_for_end(command)
        assert command.poll() not in (None, 0)
        assert [pid for pid, start in workers.items() if alive(pid, start)] == []
    finally:
        if command.poll() is None:
            command.kill()
            command.wait()
        end_left(workers)
    # the progress lines of the search come before the one line of the stop
    lines = (tmp_path / "stderr.txt").read_text().strip().splitlines()
    assert lines[-1] == f"frame-sizer: stopped by {stop.name}"
    assert all(line.startswith("size: ") for line in lines[:-1]), lines
    assert not out.exists()


@pytest.mark.parametrize("old", [False, True])
def test_stopped_layout_ends_klayout(tmp_path, old):
    folder = tmp_path / "gds"
    folder.mkdir()
    out = folder / "opamp.gds"
    if old:
        out.write_bytes(OLD_GDS)
    command = start_command(["layout", "opamp", "--out", str(out)], tmp_path)
    found = {}
    try:
        found = wait_for_children(command, lambda name: name.startswith("klayout"), 1)
        assert len(found) == 1, (tmp_path / "stderr.txt").read_text()
        command.send_signal(signal.SIGTERM)
        wait_for_end(command)
        assert command.poll() not in (None, 0)
        assert [pid for pid, start in found.items() if alive(pid, start)] == []
    finally:
        if command.poll() is None:
            command.kill()
            command.wait()
        end_left(found)
    assert (tmp_path / "stderr.txt").read_text().strip().splitlines() == ["frame-sizer: stopped by SIGTERM"]
    assert os.listdir(folder) == (["opamp.gds"] if old else [])
    if old:
        assert out.read_bytes() == OLD_GDS


def test_failed_pool_run_ends_the_other_children():
    started = {}

    # the shell waits on its sleep, which must end with it
    def one(item):
        if item == "shell":
            return runs.run_process(["sh", "-c", "sleep 30; exit 0"]).returncode
        for _ in range(END_POLLS):
            shells = {pid: child["start"] for pid, child in children(os.getpid()).items() if child["name"] == "sh"}
            for shell in shells:
                sleeps = {pid: child["start"] for pid, child in children(shell).items() if child["name"] == "sleep"}
                if sleeps:
                    started.update(shells | sleeps)
            if started:
                break
            time.sleep(PAUSE)
        raise runs.RunError("planted failure")

    try:
        with pytest.raises(runs.RunError, match="planted failure"):
            runs.pool_map(one, ["shell", "fail"], workers=2)
        assert len(started) == 2
        assert [pid for pid, start in started.items() if alive(pid, start)] == []
    finally:
        end_left(started)
    assert runs.run_process(["true"]).returncode == 0


def test_csv_rows_are_written_whole(tmp_path):
    target = tmp_path / "study.csv"
    target.write_text("old\n")
    runs.write_csv(target, ["net", "offset_uv"], [["P1", 12.5], ["TAIL", -3.0]])
    with open(target, newline="") as handle:
        assert list(csv.reader(handle)) == [["net", "offset_uv"], ["P1", "12.5"], ["TAIL", "-3.0"]]
    with pytest.raises(ValueError, match="row 2 has 1 fields where the header has 2"):
        runs.write_csv(target, ["net", "offset_uv"], [["P1", 1.0], ["TAIL"]])
    assert target.read_text().startswith("net,offset_uv")
    assert os.listdir(tmp_path) == ["study.csv"]
