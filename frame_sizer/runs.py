import contextlib
import csv
import io
import math
import os
import re
import shutil
import signal
import subprocess
import threading
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
MODEL_DIR = ("libs.tech", "ngspice")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


class RunError(RuntimeError):
    pass


class Stopped(BaseException):
    pass


# live child processes, and whether new ones are refused while a pool ends
_children = set()
_children_lock = threading.Lock()
_halted = False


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
    result = run_process(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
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


def stop_on_signal(number, frame):
    raise Stopped(signal.Signals(number).name)


def run_process(command, capture_output=False, **options):
    # each child leads a process group of its own, so that ending it also ends the processes it started
    if capture_output:
        options.update(stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    with _children_lock:
        if _halted:
            raise RunError(f"{command[0]} was not started, because the command is stopping")
        process = subprocess.Popen(command, start_new_session=True, **options)
        _children.add(process)
    with process:
        try:
            output, errors = process.communicate()
        except BaseException:
            _end(process)
            process.wait()
            raise
        finally:
            with _children_lock:
                _children.discard(process)
    return subprocess.CompletedProcess(command, process.returncode, output, errors)


def _end(process):
    if process.returncode is None:
        with contextlib.suppress(ProcessLookupError):
            os.killpg(process.pid, signal.SIGKILL)


def _halt(halted):
    global _halted
    with _children_lock:
        _halted = halted
        if halted:
            for process in _children:
                _end(process)


def pool_map(function, items, workers=None):
    workers = workers or max(1, min(len(items), len(os.sched_getaffinity(0))))
    executor = ThreadPoolExecutor(max_workers=workers)
    futures = []
    try:
        futures.extend(executor.submit(function, item) for item in items)
        for future in as_completed(futures):
            future.result()
    except BaseException:
        executor.shutdown(wait=False, cancel_futures=True)
        _halt(True)
        raise
    finally:
        executor.shutdown()
        _halt(False)
    return [future.result() for future in futures]


def _start_worker(initializer, arguments):
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    signal.signal(signal.SIGINT, signal.SIG_DFL)
    if initializer is not None:
        initializer(*arguments)


@contextlib.contextmanager
def process_pool(workers, initializer=None, arguments=()):
    executor = ProcessPoolExecutor(max_workers=workers, initializer=_start_worker, initargs=(initializer, arguments))
    try:
        yield executor
    except BaseException:
        # Python 3.11 has no public call that ends the workers, and shutdown waits for every submitted task
        processes = list(executor._processes.values())
        executor.shutdown(wait=False, cancel_futures=True)
        for process in processes:
            process.terminate()
        for process in processes:
            process.join()
        raise
    executor.shutdown()


def partial_path(path):
    path = Path(path)
    return path.with_suffix(".partial" + path.suffix)


@contextlib.contextmanager
def replacing(path):
    # written under a temporary name beside the target and renamed over it, so a reader finds the old file or the new one
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = partial_path(path)
    try:
        yield partial
        os.replace(partial, path)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise


def write_atomic(path, data):
    with replacing(path) as partial:
        if isinstance(data, bytes):
            partial.write_bytes(data)
        else:
            partial.write_text(data)
    return Path(path)


def write_csv(path, header, rows):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(header)
    for number, row in enumerate(rows, 1):
        if len(row) != len(header):
            raise ValueError(f"{path}: row {number} has {len(row)} fields where the header has {len(header)}")
        writer.writerow(row)
    return write_atomic(path, text.getvalue())
