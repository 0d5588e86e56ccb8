import array
import bisect
import hashlib
import json
import math
import shutil
import subprocess
import threading
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, runs

FORMAT = 3
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
# operating-point outputs of the kit's PSP instances, per instance of the swept width
QUANTITIES = (
    "ids", "gm", "gds", "gmb", "vth", "vdss",
    "cgg", "cgs", "cgd", "cdg", "cdd", "cgsol", "cgdol", "cgbol", "cjd", "cjs",
    "sid", "sfl", "cs",
)
# the kit's PSP instance gives the gate-bulk overlap of one finger as the constant lp_cgbov
# and its Coulomb-scattering coefficient as lp_cs, a constant of the geometry
OUTPUTS = {"cgbol": "lp_cgbov", "cs": "lp_cs"}
# outputs that the instance gives for one finger, where the others are totals of the instance
PER_FINGER = ("cgbol",)
VOLTAGES = ("vth", "vdss")
# junction capacitances again for two fingers, whose shared drain has a smaller area per width
JUNCTIONS = ("cjd", "cjs")
# the nmos overlaps carry a share that does not grow with the finger count, so they are swept for
# two fingers too and taken as that share plus a part of each finger
OVERLAPS = ("cgsol", "cgdol")
FINGERED = (*JUNCTIONS, *OVERLAPS)
# quantities that do not change with VGS (within 0.02 % over the sweep), held once for every VGS
FLAT = ("cjd", "cjs", "cgbol", "cs", "cjd2", "cjs2")
FINGERS = (1, 2)
LENGTHS_UM = (0.5, 0.6, 0.7, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0)
# widths above the kit's minimum finger width, which is read from its technology file, dense below
# 1 um, where narrow-width effects and the nmos scattering boundary bend the current per width
WIDTHS_UM = (0.4, 0.5, 0.6, 0.8, 1.0, 2.0, 4.0, 10.0)
WIDEST_UM = WIDTHS_UM[-1]
VSB = (0.0, 0.5, 1.0, 1.5)
# dense below 1 V, where the saturation edge of a device lies at every overdrive that a design uses,
# and above 2 V, where gds passes its least value and rises again with impact ionisation
VDS = (0.05, 0.075, 0.1, 0.125, 0.15, 0.175, 0.2, 0.225, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.25, 1.5, 2.0, 2.25, 2.5, 2.75, 3.0)
# a switch passes a signal from 0 V to 3.3 V with its body at a rail, so its tables run to 3.3 V of
# body bias at drain voltages near zero
SWITCH_VSB = (0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.7, 3.0, 3.3)
# a current and its flicker noise grow as VDS and its square near VDS = 0, so the steps are small
SWITCH_VDS = (0.01, 0.013, 0.017, 0.022, 0.029, 0.038, 0.05)
SWITCH_LENGTHS_UM = (0.5, 0.6, 0.8, 1.0)
SWITCH_WIDTHS_UM = (0.5, 1.0, 2.0, 4.0, 10.0)
# held in their logarithm, and gds also interpolated in it along VDS, because it falls by decades
# near the saturation edge
POSITIVE = ("ids", "gm", "gds", "gmb", "sid", "sfl")
LOGARITHMIC = ("gds",)
SOLVED = ("ids", "vth")
SAVES_PER_LINE = 200
# swept lengths and widths around a request between them that its look-up blends
LENGTH_POINTS = 4
WIDTH_POINTS = 2
# the inverse look-up solves gm/ID to this relative error within this many steps
SOLVE_TOLERANCE = 1e-6
SOLVE_STEPS = 60
# biases that a device remembers, with the values read at each, before it forgets them all
SITES = 4096
RPPD_WIDTHS_UM = (0.5, 1.0, 2.0, 4.0)
RPPD_LENGTHS_UM = (5.0, 20.0, 80.0)
RPPD_STOP = 1.0
RPPD_STEP = 0.01
# requests span 0 V to 3.3 V, and the sweep runs beyond both ends so that a request near an end
# can still be taken at equal overdrive on a VSB plane of another threshold
VGS_RANGE = (0.0, 3.3)
VGS_START = -0.3
VGS_STOP = 3.6
VGS_STEP = 0.02
FINGERED_VGS_STEP = 0.1
# model files behind a table, relative to the kit's ngspice folder
KEYED_FILES = (
    ".spiceinit",
    "models/cornerMOShv.lib",
    "models/sg13g2_moshv_mod.lib",
    "models/sg13g2_moshv_parm.lib",
    "osdi/psp103.osdi",
    "models/cornerRES.lib",
    "models/resistors_mod.lib",
    "osdi/r3_cmc.osdi",
)
DEFAULT_FOLDER = Path("build/tables")
DEFAULT_LIMITS = (Path("signoff/opamp.limits.toml"), Path("signoff/input_mux.limits.toml"))


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Grid:
    name: str
    vsb: tuple
    vds: tuple
    lengths_um: tuple
    widths_um: tuple

    def suffix(self):
        return f"_{self.name}" if self.name else ""


AMPLIFIER = Grid("", VSB, VDS, LENGTHS_UM, WIDTHS_UM)
SWITCH = Grid("switch", SWITCH_VSB, SWITCH_VDS, SWITCH_LENGTHS_UM, SWITCH_WIDTHS_UM)
GRIDS = (AMPLIFIER, SWITCH)


@dataclass(frozen=True)
class MosCorner:
    process: str
    temp: float

    @property
    def name(self):
        return f"{self.process}_{self.temp:g}C"


@dataclass(frozen=True)
class ResistorCorner:
    res: str
    temp: float

    @property
    def name(self):
        return f"{self.res}_{self.temp:g}C"


def _distinct(limits_paths, entry):
    found = []
    for path in limits_paths:
        for corner in runs.corners(path):
            if entry(corner) not in found:
                found.append(entry(corner))
    return found


def mos_corners(limits_paths):
    return _distinct(limits_paths, lambda corner: MosCorner(corner.process, corner.temp))


def resistor_corners(limits_paths):
    return _distinct(limits_paths, lambda corner: ResistorCorner(corner.res, corner.temp))


def lengths(kind, grid=AMPLIFIER):
    minimum = kit.limits(kind).min_l
    return tuple(sorted({round(minimum, 6), *grid.lengths_um}))


def widths(kind, grid=AMPLIFIER):
    minimum = kit.limits(kind).min_w
    return tuple(sorted({round(minimum, 6), *grid.widths_um}))


def rppd_volts():
    count = round(RPPD_STOP / RPPD_STEP)
    return tuple(round((k + 1) * RPPD_STEP, 6) for k in range(count))


def vgs_axis():
    count = round((VGS_STOP - VGS_START) / VGS_STEP) + 1
    return np.round(VGS_START + np.arange(count) * VGS_STEP, 6)


def settings():
    return {
        "format": FORMAT,
        "quantities": list(QUANTITIES),
        "outputs": OUTPUTS,
        "fingered": list(FINGERED),
        "flat": list(FLAT),
        "fingers": list(FINGERS),
        "grids": {
            grid.name or "amplifier": {
                "lengths_um": {kind: list(lengths(kind, grid)) for kind in MODELS},
                "vsb": list(grid.vsb),
                "vds": list(grid.vds),
                "widths_um": {kind: list(widths(kind, grid)) for kind in MODELS},
            }
            for grid in GRIDS
        },
        "vgs_range": list(VGS_RANGE),
        "vgs_start": VGS_START,
        "vgs_stop": VGS_STOP,
        "vgs_step": VGS_STEP,
        "fingered_vgs_step": FINGERED_VGS_STEP,
        "rppd_widths_um": list(RPPD_WIDTHS_UM),
        "rppd_lengths_um": list(RPPD_LENGTHS_UM),
        "rppd_volts": list(rppd_volts()),
    }


def ngspice_version():
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    lines = [line.strip("* ").strip() for line in result.stdout.splitlines() if "ngspice-" in line]
    if result.returncode != 0 or not lines:
        raise TableError(f"ngspice -v printed no version: {result.stdout.strip()[:200]}")
    return lines[0]


def table_key():
    root = runs.kit_root() / Path(*runs.MODEL_DIR)
    digest = hashlib.sha256()
    for name in KEYED_FILES:
        path = root / name
        if not path.is_file():
            raise TableError(f"{path}: kit file behind the tables is missing")
        digest.update(name.encode() + b"\0" + path.read_bytes())
    digest.update(ngspice_version().encode())
    digest.update(json.dumps(settings(), sort_keys=True).encode())
    return digest.hexdigest()[:16]


def table_path(folder, kind, corner, grid=AMPLIFIER):
    return Path(folder) / f"{MODELS[kind]}{grid.suffix()}_{corner.name}.npz"


def deck(kind, corner, length, grid=AMPLIFIER, fingers=1):
    model = MODELS[kind]
    # a pmos is swept with its source at ground and every other terminal mirrored
    sign = -1 if kind == "pmos" else 1
    step = VGS_STEP if fingers == 1 else FINGERED_VGS_STEP
    lines = [
        f"{model} {grid.name + ' ' if grid.name else ''}table sweep, {corner.name}, L = {length:g} um, ng = {fingers}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        "vg g 0 0",
        f"vd d 0 {sign * grid.vds[0]:g}",
    ]
    saves = []
    for w, width in enumerate(widths(kind, grid)):
        for b, vsb in enumerate(grid.vsb):
            name = f"xm{fingers}_{w}_{b}"
            lines.append(f"vb{fingers}_{w}_{b} b{fingers}_{w}_{b} 0 {-sign * vsb:g}")
            lines.append(f"{name} d g 0 b{fingers}_{w}_{b} {model} w={width * fingers:g}u l={length:g}u ng={fingers}")
            quantities = QUANTITIES if fingers == 1 else FINGERED
            saves.extend(f"@n.{name}.n{model}[{OUTPUTS.get(quantity, quantity)}]" for quantity in quantities)
    lines += [
        f".temp {corner.temp:g}",
        ".control",
        "set num_threads=1",
        # ngspice takes a bounded number of vectors on one save line, and further lines add to the list
        *("save " + " ".join(saves[k : k + SAVES_PER_LINE]) for k in range(0, len(saves), SAVES_PER_LINE)),
        "set filetype=binary",
        "set appendwrite",
        "foreach vds " + " ".join(f"{vds:g}" for vds in grid.vds),
        f"alter vd dc = {'-' if sign < 0 else ''}$vds",
        f"dc vg {sign * VGS_START:g} {sign * VGS_STOP:g} {sign * step:g}",
        "write sweep.raw all",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_raw(path):
    data = Path(path).read_bytes()
    plots = []
    position = 0
    while position < len(data):
        header_end = data.find(b"Binary:\n", position)
        if header_end < 0:
            raise TableError(f"{path}: no binary section after byte {position}")
        header = data[position:header_end].decode(errors="replace").splitlines()
        fields = {}
        names = []
        in_variables = False
        for line in header:
            if in_variables:
                parts = line.split()
                if len(parts) >= 2 and parts[0].isdigit():
                    names.append(parts[1])
                continue
            if line.startswith("Variables:"):
                in_variables = True
                continue
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise TableError(f"{path}: plot header at byte {position} has no variable or point count") from None
        if "complex" in fields.get("Flags", "") or len(names) != count:
            raise TableError(f"{path}: plot at byte {position} is not a real plot of {count} variables")
        start = header_end + len(b"Binary:\n")
        size = 8 * count * points
        if start + size > len(data):
            raise TableError(f"{path}: plot at byte {position} is truncated")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=start).reshape(points, count)
        plots.append({name.lower(): values[:, i] for i, name in enumerate(names)})
        position = start + size
    return plots


def _sweeps(kind, corner, length, folder, grid, fingers):
    runs.run_deck(deck(kind, corner, length, grid, fingers), folder)
    raw = folder / "sweep.raw"
    if not raw.is_file():
        raise TableError(f"ngspice in {folder} wrote no sweep.raw")
    plots = read_raw(raw)
    raw.unlink()
    if len(plots) != len(grid.vds):
        raise TableError(f"ngspice in {folder} wrote {len(plots)} sweeps, not {len(grid.vds)}")
    return plots


def sweep_length(kind, corner, length, folder, grid=AMPLIFIER):
    folder = Path(folder)
    vgs = vgs_axis()
    # the quantities of two fingers change slowly or not at all with VGS, so they are swept on
    # coarser steps and brought to the VGS axis linearly
    coarse = np.round(VGS_START + np.arange(round((VGS_STOP - VGS_START) / FINGERED_VGS_STEP) + 1) * FINGERED_VGS_STEP, 6)
    model = MODELS[kind]
    swept_widths = widths(kind, grid)
    shape = (len(swept_widths), len(grid.vsb), len(grid.vds), len(vgs))
    arrays = {quantity: np.empty(shape) for quantity in QUANTITIES}
    arrays.update({f"{quantity}2": np.empty(shape) for quantity in FINGERED})
    for fingers in FINGERS:
        axis = vgs if fingers == 1 else coarse
        for d, plot in enumerate(_sweeps(kind, corner, length, folder, grid, fingers)):
            sweep = (-1 if kind == "pmos" else 1) * plot.get("v(v-sweep)", np.array([]))
            if sweep.shape != axis.shape or not np.allclose(sweep, axis, atol=1e-9):
                raise TableError(f"ngspice in {folder}: sweep {d} of {fingers} finger(s) does not run over its VGS axis")
            for w in range(len(swept_widths)):
                for b in range(len(grid.vsb)):
                    instance = f"n.xm{fingers}_{w}_{b}.n{model}"
                    quantities = QUANTITIES if fingers == 1 else FINGERED
                    for quantity in quantities:
                        vector = _vector(plot, instance, OUTPUTS.get(quantity, quantity))
                        if vector is None:
                            raise TableError(f"ngspice in {folder}: sweep {d} holds no {quantity} of {instance}")
                        name = quantity if fingers == 1 else f"{quantity}2"
                        scale = 1.0 if quantity in VOLTAGES else swept_widths[w] * fingers
                        arrays[name][w, b, d] = np.interp(vgs, axis, vector / scale) if fingers > 1 else vector / scale
    for name, array in arrays.items():
        if not np.all(np.isfinite(array)):
            raise TableError(f"ngspice in {folder}: {name} holds values that are not finite")
    for name in FLAT:
        arrays[name] = arrays[name].mean(axis=-1, keepdims=True)
    return arrays


def _vector(plot, instance, quantity):
    for name in (f"@{instance}[{quantity}]", f"i(@{instance}[{quantity}])", f"v(@{instance}[{quantity}])"):
        if name in plot:
            return plot[name]
    return None


def resistor_path(folder, corner):
    return Path(folder) / f"rppd_{corner.name}.npz"


def resistor_deck(corner):
    lines = [f"rppd table sweep, {corner.name}", f".lib cornerRES.lib res_{corner.res}", "va a 0 0"]
    currents = []
    for w, width in enumerate(RPPD_WIDTHS_UM):
        for l, length in enumerate(RPPD_LENGTHS_UM):
            lines.append(f"vm{w}_{l} a m{w}_{l} 0")
            lines.append(f"xr{w}_{l} m{w}_{l} 0 0 rppd w={width:g}u l={length:g}u")
            currents.append(f"i(vm{w}_{l})")
    volts = rppd_volts()
    lines += [
        f".temp {corner.temp:g}",
        ".control",
        "set num_threads=1",
        f"dc va {volts[0]:g} {volts[-1]:g} {RPPD_STEP:g}",
        "set filetype=binary",
        "write sweep.raw " + " ".join(currents),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep_resistor(corner, folder):
    folder = Path(folder)
    runs.run_deck(resistor_deck(corner), folder)
    raw = folder / "sweep.raw"
    if not raw.is_file():
        raise TableError(f"ngspice in {folder} wrote no sweep.raw")
    plots = read_raw(raw)
    raw.unlink()
    volts = np.array(rppd_volts())
    if len(plots) != 1:
        raise TableError(f"ngspice in {folder} wrote {len(plots)} sweeps, not 1")
    resistance = np.empty((len(RPPD_WIDTHS_UM), len(RPPD_LENGTHS_UM), len(volts)))
    for w in range(len(RPPD_WIDTHS_UM)):
        for l in range(len(RPPD_LENGTHS_UM)):
            current = plots[0].get(f"i(vm{w}_{l})")
            if current is None or current.shape != volts.shape:
                raise TableError(f"ngspice in {folder}: no current of resistor {w}, {l} over the sweep")
            resistance[w, l] = volts / current
    if not np.all(np.isfinite(resistance)) or np.any(resistance <= 0):
        raise TableError(f"ngspice in {folder}: rppd resistances that are not positive and finite")
    return resistance


def sweep_resistors(limits_paths, folder, key, log=print):
    written = []
    for corner in resistor_corners(limits_paths):
        path = resistor_path(folder, corner)
        if _existing_key(path) == key:
            log(f"tables: {path} is current (key {key})")
            continue
        resistance = sweep_resistor(corner, Path(folder) / "runs" / f"rppd_{corner.name}")
        with runs.replacing(path) as partial:
            np.savez(
                partial,
                key=np.array(key),
                corner=np.array(corner.name),
                widths=np.array(RPPD_WIDTHS_UM),
                lengths=np.array(RPPD_LENGTHS_UM),
                volts=np.array(rppd_volts()),
                resistance=resistance,
            )
        log(f"tables: rppd {corner.name}")
        written.append(path)
    return written


def _existing_key(path):
    try:
        with np.load(path) as stored:
            return str(stored["key"])
    except (OSError, KeyError, ValueError, zipfile.BadZipFile, EOFError):
        return None


def _write(folder, key, kind, corner, grid, parts):
    members = {f"{name}@{i}": part[name] for i, part in enumerate(parts) for name in part}
    path = table_path(folder, kind, corner, grid)
    with runs.replacing(path) as partial:
        np.savez(
            partial,
            key=np.array(key),
            settings=np.array(json.dumps(settings(), sort_keys=True)),
            kind=np.array(kind),
            corner=np.array(corner.name),
            grid=np.array(grid.name),
            lengths=np.array(lengths(kind, grid)),
            widths=np.array(widths(kind, grid)),
            vsb=np.array(grid.vsb),
            vds=np.array(grid.vds),
            vgs=vgs_axis(),
            **members,
        )
    return path


def sweep(limits_paths=DEFAULT_LIMITS, folder=DEFAULT_FOLDER, workers=None, log=print):
    folder = Path(folder)
    key = table_key()
    corners = mos_corners(limits_paths)
    wanted = [(kind, corner, grid) for grid in GRIDS for kind in MODELS for corner in corners]
    stale = [entry for entry in wanted if _existing_key(table_path(folder, *entry)) != key]
    for entry in wanted:
        if entry not in stale:
            log(f"tables: {table_path(folder, *entry)} is current (key {key})")
    # the longest sweeps first, so that the pool ends evenly
    jobs = [(kind, corner, grid, length) for kind, corner, grid in stale for length in lengths(kind, grid)]
    jobs.sort(key=lambda job: -len(job[2].vsb) * len(job[2].vds))
    parts = {entry: {} for entry in stale}
    written = []
    finished = [0]
    lock = threading.Lock()

    # each table is written as soon as its last length is in, so that few sweeps are held at once
    def one(job):
        kind, corner, grid, length = job
        run = folder / "runs" / f"{MODELS[kind]}{grid.suffix()}_{corner.name}_L{length:g}"
        arrays = {name: array.astype(np.float32) for name, array in sweep_length(kind, corner, length, run, grid).items()}
        with lock:
            found = parts[(kind, corner, grid)]
            found[length] = arrays
            finished[0] += 1
            log(f"tables: {finished[0]}/{len(jobs)} {MODELS[kind]}{grid.suffix()} {corner.name} L = {length:g} um")
            complete = len(found) == len(lengths(kind, grid))
            if complete:
                ready = [found.pop(value) for value in lengths(kind, grid)]
        if complete:
            path = _write(folder, key, kind, corner, grid, ready)
            with lock:
                written.append(path)

    if jobs:
        runs.pool_map(one, jobs, workers)
    written.extend(sweep_resistors(limits_paths, folder, key, log))
    return key, written


class Table:
    def __init__(self, path, key, kind, corner, grid=AMPLIFIER):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"{self.path}: no {grid.name + ' ' if grid.name else ''}table for {MODELS[kind]} at {corner.name}; run frame-sizer tables")
        try:
            self.data = np.load(self.path)
            stored_key = str(self.data["key"])
            self.kind = str(self.data["kind"])
            self.corner = str(self.data["corner"])
            self.grid = str(self.data["grid"])
            self.axes = {name: np.array(self.data[name], dtype=float) for name in ("lengths", "widths", "vsb", "vds", "vgs")}
        except (OSError, KeyError, ValueError, zipfile.BadZipFile, EOFError) as error:
            raise TableError(f"{self.path}: not a readable table ({error})") from None
        if stored_key != key:
            raise TableError(f"{self.path}: swept for key {stored_key}, the kit, ngspice and settings here give {key}; run frame-sizer tables")
        if self.kind != kind or self.corner != corner.name or self.grid != grid.name:
            raise TableError(
                f"{self.path}: holds {self.kind}{'_' + self.grid if self.grid else ''} at {self.corner}, "
                f"not {kind}{grid.suffix()} at {corner.name}"
            )
        self.shape = tuple(len(self.axes[name]) for name in ("widths", "vsb", "vds", "vgs"))
        self.lengths = [float(x) for x in self.axes["lengths"]]
        self.cache = {}

    def scattering(self, length_index, width_index):
        # whether the model's Coulomb-scattering coefficient of a swept geometry is above zero
        return bool(self.array("cs", length_index)[width_index, 0, 0, 0] > 0)

    def array(self, name, length_index):
        member = f"{name}@{length_index}"
        if member not in self.cache:
            try:
                array = np.asarray(self.data[member], dtype=float)
            except (OSError, KeyError, ValueError, zipfile.BadZipFile, EOFError) as error:
                raise TableError(f"{self.path}: {member} is not readable ({error})") from None
            shape = (*self.shape[:-1], 1) if name in FLAT else self.shape
            if array.shape != shape or not np.all(np.isfinite(array)):
                raise TableError(f"{self.path}: {member} has shape {array.shape} or values that are not finite")
            self.cache[member] = array
        return self.cache[member]


def _bracket(axis, value, quantity, unit):
    low, high = axis[0], axis[-1]
    if not (low - 1e-9 <= value <= high + 1e-9):
        raise TableError(f"{quantity} = {value:.6g} {unit} is outside the table's {low:g} {unit} to {high:g} {unit}")
    i = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    t = (value - axis[i]) / (axis[i + 1] - axis[i])
    return i, min(max(t, 0.0), 1.0)


def _windows(axis, value, points):
    # the runs of swept values around a request, the centred one first, then the others that hold
    # the two values on either side of it, and last those two alone; none where it falls on one
    for k, swept in enumerate(axis):
        if abs(swept - value) <= 1e-9 * max(1.0, abs(swept)):
            return [[k]]
    order = sorted(range(len(axis)), key=lambda k: axis[k])
    ranked = [axis[k] for k in order]
    size = min(points, len(axis))
    i = min(max(bisect.bisect_right(ranked, value) - 1, 0), len(axis) - 2)
    centred = min(max(i + 1 - size // 2, 0), len(axis) - size)
    starts = sorted(range(max(i + 2 - size, 0), min(i, len(axis) - size) + 1), key=lambda start: abs(start - centred))
    found = [order[start : start + size] for start in starts]
    if size > 2:
        found.append(order[i : i + 2])
    return found


def _weights(axis, value, window):
    # Lagrange weights of the swept values of a window at a request
    weights = []
    for k in window:
        weight = 1.0
        for m in window:
            if m != k:
                weight *= (value - axis[m]) / (axis[k] - axis[m])
        weights.append((k, weight))
    return weights


def _lagrange(axis, value, points):
    return _weights(axis, value, _windows(axis, value, points)[0])


def _within_reach(reach, vgs, vsb):
    low, high = reach
    if not (low - 1e-9 <= vgs <= high + 1e-9):
        raise TableError(f"VGS = {vgs:.6g} V is outside the table's {low:g} V to {high:g} V (VSB = {vsb:g} V)")
    return min(max(vgs, low), high)


def _pairs(i, t):
    return [(k, weight) for k, weight in ((i, 1 - t), (i + 1, t)) if weight > 0]


class _Rows:
    # a plane of one geometry built row by row, for quantities read at a single point
    def __init__(self, arrays):
        self.arrays = arrays
        self.cache = {}

    def __getitem__(self, k):
        return _Row(self, k)


class _Row:
    def __init__(self, rows, k):
        self.rows = rows
        self.k = k

    def __getitem__(self, d):
        key = (self.k, d)
        if key not in self.rows.cache:
            self.rows.cache[key] = sum(weight * array[self.k, d] for weight, array in self.rows.arrays)
        return self.rows.cache[key]


class _Site:
    # what every quantity read at one bias shares: the brackets, the VSB weights, the planes of some
    # weight with the index on the VGS axis of equal overdrive on each, and the values read so far
    __slots__ = ("vgs", "d", "dt", "b", "bt", "weights", "active", "shifted", "every", "values")

    def __init__(self, vgs, d, dt, b, bt, weights, active, shifted, threshold):
        self.vgs = vgs
        self.d = d
        self.dt = dt
        self.b = b
        self.bt = bt
        self.weights = weights
        self.active = active
        self.shifted = shifted
        self.every = shifted if len(active) == len(weights) else None
        self.values = {"vth": threshold}


class Device:
    # one kit device of a swept length, given finger width and finger count; currents, conductances,
    # capacitances and noise are per um of total width, pmos voltages are magnitudes
    def __init__(self, table, length, width, fingers, reach=VGS_RANGE):
        if fingers < 1:
            raise TableError(f"ng = {fingers} is not a finger count")
        self.table = table
        self.reach = reach
        self.length = length
        self.width = width
        self.fingers = fingers
        axes = table.axes
        self.vsb_axis = [float(x) for x in axes["vsb"]]
        self.vds_axis = [float(x) for x in axes["vds"]]
        self.vds_low, self.vds_high, self.vds_last = self.vds_axis[0] - 1e-9, self.vds_axis[-1] + 1e-9, len(self.vds_axis) - 2
        self.vsb_low, self.vsb_high, self.vsb_last = self.vsb_axis[0] - 1e-9, self.vsb_axis[-1] + 1e-9, len(self.vsb_axis) - 2
        self.vgs_axis = axes["vgs"]
        self.vgs_start = float(axes["vgs"][0])
        self.vgs_step = float(axes["vgs"][1] - axes["vgs"][0])
        self.vgs_top = float(axes["vgs"][-1])
        self.vgs_last = len(axes["vgs"]) - 2
        self.row = len(axes["vgs"])
        self.layer = len(axes["vds"]) * self.row
        lengths = [k for k, value in enumerate(table.lengths) if abs(value - length) <= 1e-6]
        if not lengths:
            raise TableError(f"L = {length:g} um is not a swept length of {self.table.path}")
        _bracket([float(x) for x in axes["widths"]], width, "W per finger", "um")
        # per-width quantities follow edge terms that scale with 1/W, and the threshold that the
        # model reports moves little with W, so widths are blended at equal VGS
        widths = _lagrange([1 / float(x) for x in axes["widths"]], 1 / width, WIDTH_POINTS)
        self.geometry = [(lengths[0], w, weight) for w, weight in widths]
        self.planes = {}
        self.full = {}
        self.logs = {}
        self.sites = {}
        self.cubics = {}

    def _name(self, quantity):
        if quantity in JUNCTIONS and self.fingers > 1:
            # a drain shared by two fingers has the area per width of every even count
            if self.fingers % 2:
                raise TableError(f"ng = {self.fingers}: the tables hold junctions of one finger and of even counts only")
            return f"{quantity}2"
        return quantity

    def _arrays(self, quantity):
        # positive quantities are held in their logarithm, because in weak inversion they grow by
        # 60 % to 80 % from one 20 mV step of VGS to the next; values at or below zero, which the model gives
        # only in cut-off (sid, sfl, and gm and gmb of the pmos at fast_cold), are raised to the
        # smallest positive value of their array first
        name = self._name(quantity)
        arrays = [(weight, self.table.array(name, l)[w]) for l, w, weight in self.geometry]
        if quantity in LOGARITHMIC and not all(np.all(array > 0) for _, array in arrays):
            raise TableError(f"{self.table.path}: {quantity} is not positive everywhere, so its logarithm cannot be taken")
        self.logs[quantity] = quantity in POSITIVE and all(np.any(array > 0) for _, array in arrays)
        if self.logs[quantity]:
            arrays = [(weight, np.log(np.maximum(array, array[array > 0].min()))) for weight, array in arrays]
        return arrays

    def full_plane(self, quantity):
        if quantity not in self.full:
            self.full[quantity] = sum(weight * array for weight, array in self._arrays(quantity))
        return self.full[quantity]

    def plane(self, quantity):
        if quantity not in self.planes:
            if quantity in SOLVED:
                # the quantities of a bias solution are read point by point, fastest from a flat array of
                # VSB planes, VDS rows and VGS values
                values = array.array("d")
                values.frombytes(np.ascontiguousarray(self.full_plane(quantity), dtype="<f8").tobytes())
                self.planes[quantity] = values
            else:
                self.planes[quantity] = _Rows(self._arrays(quantity))
        return self.planes[quantity]

    def _read(self, plane, d, dt, i, f, quantity=None):
        logarithm = quantity is not None and self.logs.get(quantity, False)
        if dt > 0 and quantity in LOGARITHMIC:
            # gds falls by decades at the saturation edge and then flattens, so it follows a monotone
            # cubic in VDS (Fritsch and Butland) that cannot overshoot at the knee
            axis = self.vds_axis
            values = {}
            for k in range(max(d - 1, 0), min(d + 3, len(axis))):
                row = plane[k]
                values[k] = (1 - f) * row[i] + f * row[i + 1]
            slopes = {k: (values[k + 1] - values[k]) / (axis[k + 1] - axis[k]) for k in values if k + 1 in values}
            tangents = []
            for k in (d, d + 1):
                before, after = slopes.get(k - 1), slopes.get(k)
                if before is None or after is None:
                    tangents.append(after if before is None else before)
                elif before * after <= 0:
                    tangents.append(0.0)
                else:
                    left, right = axis[k] - axis[k - 1], axis[k + 1] - axis[k]
                    tangents.append((2 * right + left + right + 2 * left) / ((2 * right + left) / before + (right + 2 * left) / after))
            step = axis[d + 1] - axis[d]
            t = dt
            total = (
                (2 * t**3 - 3 * t**2 + 1) * values[d]
                + (t**3 - 2 * t**2 + t) * step * tangents[0]
                + (-2 * t**3 + 3 * t**2) * values[d + 1]
                + (t**3 - t**2) * step * tangents[1]
            )
            return math.exp(total)
        low = plane[d]
        value = (1 - f) * low[i] + f * low[i + 1]
        if dt > 0:
            high = plane[d + 1]
            other = (1 - f) * high[i] + f * high[i + 1]
            if logarithm and quantity not in LOGARITHMIC:
                # a triode current is linear in VDS, so only gds is taken in its logarithm along VDS
                return (1 - dt) * math.exp(value) + dt * math.exp(other)
            value = (1 - dt) * value + dt * other
        return math.exp(value) if logarithm else value

    def _vgs(self, vgs, vsb):
        return _within_reach(self.reach, vgs, vsb)

    def _cubic(self, vsb, b):
        # Lagrange weights of the four VSB planes around the request
        axis = self.vsb_axis
        size = min(4, len(axis))
        start = min(max(b - 1, 0), len(axis) - size)
        return _weights(axis, vsb, range(start, start + size))

    def _overdrive(self, planes, vgs, d, dt, threshold=None):
        # the threshold at VGS, a cubic through the planes because it follows the square root of the
        # body voltage, and the point of equal overdrive on each plane, the threshold's slow change
        # with VGS taken in two steps, as an index and fraction on the VGS axis or None beyond the sweep
        vth = self.planes["vth"]
        start, step, top, last = self.vgs_start, self.vgs_step, self.vgs_top, self.vgs_last
        row, layer = self.row, self.layer
        rest = 1 - dt
        g = (vgs - start) / step
        i = int(g)
        if i > last:
            i = last
        f = g - i
        e = 1 - f
        own = []
        for k, _ in planes:
            n = k * layer + d * row + i
            value = e * vth[n] + f * vth[n + 1]
            if dt > 0:
                n += row
                value = rest * value + dt * (e * vth[n] + f * vth[n + 1])
            own.append(value)
        if threshold is None:
            threshold = sum([weight * value for (_, weight), value in zip(planes, own)])
        offset = vgs - threshold
        shifted = []
        for (k, _), value in zip(planes, own):
            value = offset + value
            if start <= value <= top:
                g = (value - start) / step
                j = int(g)
                if j > last:
                    j = last
                h = g - j
                n = k * layer + d * row + j
                read = (1 - h) * vth[n] + h * vth[n + 1]
                if dt > 0:
                    n += row
                    read = rest * read + dt * ((1 - h) * vth[n] + h * vth[n + 1])
                value = offset + read
            if start <= value <= top:
                g = (value - start) / step
                j = int(g)
                if j > last:
                    j = last
                shifted.append((k, j, g - j))
            else:
                shifted.append((k, None, None))
        return threshold, shifted

    def _site(self, vgs, vds, vsb, quantity=None):
        # the arithmetic of _vgs, _bracket, _cubic and _read written out, because a bias solution
        # spends most of its time here
        key = (vgs, vds, vsb)
        site = self.sites.get(key)
        if site is not None:
            return site
        # _vgs and _bracket raise the errors of a request past the grid
        low, high = self.reach
        if not (low - 1e-9 <= vgs <= high + 1e-9):
            self._vgs(vgs, vsb)
        if vgs < low:
            vgs = low
        elif vgs > high:
            vgs = high
        axis = self.vds_axis
        if not (self.vds_low <= vds <= self.vds_high):
            _bracket(axis, vds, "VDS", "V")
        d = bisect.bisect_right(axis, vds) - 1
        if d < 0:
            d = 0
        elif d > self.vds_last:
            d = self.vds_last
        dt = (vds - axis[d]) / (axis[d + 1] - axis[d])
        if dt < 0.0:
            dt = 0.0
        elif dt > 1.0:
            dt = 1.0
        axis = self.vsb_axis
        if not (self.vsb_low <= vsb <= self.vsb_high):
            _bracket(axis, vsb, "VSB", "V")
        b = bisect.bisect_right(axis, vsb) - 1
        if b < 0:
            b = 0
        elif b > self.vsb_last:
            b = self.vsb_last
        bt = (vsb - axis[b]) / (axis[b + 1] - axis[b])
        if bt < 0.0:
            bt = 0.0
        elif bt > 1.0:
            bt = 1.0
        if quantity is not None:
            self.plane(quantity)
        self.plane("vth")
        found = self.cubics.get((vsb, b))
        if found is None:
            weights = self._cubic(vsb, b)
            # a VSB on a swept value gives every other plane a weight of exactly zero, and the finite
            # values there add nothing to the sums, so only the planes of some weight are read
            found = self.cubics[(vsb, b)] = (weights, [(k, weight) for k, weight in weights if weight != 0])
        weights, active = found
        threshold, shifted = self._overdrive(active, vgs, d, dt)
        if len(self.sites) >= SITES:
            self.sites.clear()
            self.cubics.clear()
        site = self.sites[key] = _Site(vgs, d, dt, b, bt, weights, active, shifted, threshold)
        return site

    def _every(self, site):
        # the points of equal overdrive on every plane, those of no weight too
        if site.every is None:
            _, site.every = self._overdrive(site.weights, site.vgs, site.d, site.dt, site.values["vth"])
        return site.every

    def threshold(self, vgs, vds, vsb):
        return self._site(vgs, vds, vsb).values["vth"]

    def at(self, quantity, vgs, vds, vsb):
        if quantity in OVERLAPS and self.fingers > 1:
            # per um of width, the share that does not grow with the fingers falls as 1 / ng
            one = self._value(quantity, vgs, vds, vsb)
            two = self._value(f"{quantity}2", vgs, vds, vsb)
            return two + (one - two) * (2 / self.fingers - 1)
        return self._value(quantity, vgs, vds, vsb)

    def _value(self, quantity, vgs, vds, vsb):
        site = self.sites.get((vgs, vds, vsb))
        if site is not None:
            value = site.values.get(quantity)
            if value is not None:
                return value
        if quantity in FLAT:
            # junctions see the drain or source to bulk voltage, not the channel
            self._vgs(vgs, vsb)
            d, dt = _bracket(self.vds_axis, vds, "VDS", "V")
            b, bt = _bracket(self.vsb_axis, vsb, "VSB", "V")
            plane = self.plane(quantity)
            return sum(weight * ((1 - dt) * plane[k][d][0] + dt * plane[k][d + 1][0]) for k, weight in _pairs(b, bt))
        if site is None:
            site = self._site(vgs, vds, vsb, quantity)
            if quantity == "vth":
                return site.values["vth"]
        plane = self.plane(quantity)
        logarithm = self.logs[quantity]
        weights, shifted = site.active, site.shifted
        if quantity in POSITIVE and not logarithm and len(weights) < len(site.weights):
            # a positive quantity not held in its logarithm can be at or below zero on a plane of no
            # weight, which turns the blend below to its linear form, so every plane is read
            weights, shifted = site.weights, self._every(site)
        d, dt = site.d, site.dt
        values = []
        if quantity in SOLVED:
            rest = 1 - dt
            row, layer = self.row, self.layer
            for k, i, f in shifted:
                if i is None:
                    values.append(None)
                    continue
                n = k * layer + d * row + i
                value = (1 - f) * plane[n] + f * plane[n + 1]
                if dt > 0:
                    n += row
                    other = (1 - f) * plane[n] + f * plane[n + 1]
                    if logarithm:
                        value = rest * math.exp(value) + dt * math.exp(other)
                    else:
                        value = rest * value + dt * other
                elif logarithm:
                    value = math.exp(value)
                values.append(value)
        else:
            for k, i, f in shifted:
                values.append(None if i is None else self._read(plane[k], d, dt, i, f, quantity))

        # the planes at equal overdrive still differ by the slope factor, by half a decade of current
        # in weak inversion, so positive quantities follow a cubic in their logarithm
        if None in values:
            value = self._ends(quantity, dict(zip((k for k, _ in weights), values)), vsb, site.b, site.bt)
        elif quantity in POSITIVE and all(value > 0 for value in values):
            value = math.exp(sum([weight * math.log(value) for (_, weight), value in zip(weights, values)]))
        else:
            value = sum([weight * value for (_, weight), value in zip(weights, values)])
        if not math.isfinite(value):
            raise TableError(f"{quantity} is not finite at VGS = {site.vgs:g} V, VDS = {vds:g} V, VSB = {vsb:g} V")
        site.values[quantity] = value
        return value

    def _ends(self, quantity, values, vsb, b, bt):
        # near the ends of the VGS sweep only the two planes around VSB are used
        pair = _pairs(b, bt)
        if any(values.get(k) is None for k, _ in pair):
            raise TableError(f"{quantity} at VSB = {vsb:g} V needs the table beyond its VGS sweep of {self.vgs_start:g} V to {self.vgs_top:g} V")
        if all(values[k] > 0 for k, _ in pair) and quantity in POSITIVE:
            return math.exp(sum(weight * math.log(values[k]) for k, weight in pair))
        return sum(weight * values[k] for k, weight in pair)

    def curve(self, quantity, vds, plane):
        # one VSB plane of the table over the whole VGS axis
        d, dt = _bracket(self.vds_axis, vds, "VDS", "V")
        array = self.full_plane(quantity)[plane]
        if not self.logs[quantity]:
            return (1 - dt) * array[d] + dt * array[d + 1]
        if quantity in LOGARITHMIC:
            return np.exp((1 - dt) * array[d] + dt * array[d + 1])
        return (1 - dt) * np.exp(array[d]) + dt * np.exp(array[d + 1])


class Between:
    # a device between swept lengths, read on those around it at equal overdrive, because the
    # threshold moves with L, and blended by Lagrange weights in the logarithm of L
    def __init__(self, near, length, width):
        self.devices = [device for device, _ in near]
        self.weights = [weight for _, weight in near]
        self.length = length
        self.width = width
        first = self.devices[0]
        self.table = first.table
        self.fingers = first.fingers
        self.reach = VGS_RANGE
        self.vsb_axis = first.vsb_axis
        self.vds_axis = first.vds_axis
        self.vgs_axis = first.vgs_axis
        self.sites = {}

    def _site(self, vgs, vds, vsb):
        key = (vgs, vds, vsb)
        site = self.sites.get(key)
        if site is not None:
            return site
        _within_reach(self.reach, vgs, vsb)
        # the threshold of each length moves a little with VGS, so the point of equal overdrive is
        # taken in two steps
        shifted = [vgs] * len(self.devices)
        for _ in range(2):
            own = [device.threshold(at, vds, vsb) for device, at in zip(self.devices, shifted)]
            threshold = sum(weight * value for weight, value in zip(self.weights, own))
            shifted = [vgs - threshold + value for value in own]
        if len(self.sites) >= SITES:
            self.sites.clear()
        site = self.sites[key] = (shifted, {"vth": threshold})
        return site

    def threshold(self, vgs, vds, vsb):
        return self._site(vgs, vds, vsb)[1]["vth"]

    def at(self, quantity, vgs, vds, vsb):
        shifted, values = self._site(vgs, vds, vsb)
        value = values.get(quantity)
        if value is not None:
            return value
        own = [device.at(quantity, at, vds, vsb) for device, at in zip(self.devices, shifted)]
        if quantity not in VOLTAGES and all(value > 0 for value in own):
            value = math.exp(sum(weight * math.log(value) for weight, value in zip(self.weights, own)))
        else:
            value = sum(weight * value for weight, value in zip(self.weights, own))
        values[quantity] = value
        return value


EXPRESSIONS = ("GM_ID", "ID_W", "GM_CGG", "GM_GDS", "VGS", "VDSAT")
RATIOS = {"GM_ID": ("gm", "ids"), "GM_CGG": ("gm", "cgg"), "GM_GDS": ("gm", "gds")}
SINGLE = {"ID_W": "ids", "VDSAT": "vdss"}


def _expression_names(name):
    if name in RATIOS:
        return RATIOS[name]
    if name in SINGLE:
        return (SINGLE[name],)
    if name == "VGS":
        return ()
    if name.lower() in QUANTITIES:
        return (name.lower(),)
    raise TableError(f"{name} is not a table expression (known: {', '.join(EXPRESSIONS)} and {', '.join(QUANTITIES)})")


def _combine(name, values):
    if name in RATIOS:
        numerator, denominator = (values[quantity] for quantity in RATIOS[name])
        with np.errstate(divide="ignore", invalid="ignore"):
            return numerator / denominator
    if name == "VGS":
        return values["vgs"]
    return values[_expression_names(name)[0]]


def _falling_branch(ratio, ids):
    # gm/ID falls with VGS from its maximum in weak inversion, the branch a gm/ID request is made on
    valid = np.isfinite(ratio) & (ids > 0)
    if not valid.any():
        raise TableError("the table holds no conducting point on this curve")
    start = int(np.argmax(np.where(valid, ratio, -np.inf)))
    rest = ratio[start:]
    rising = np.nonzero(~(np.diff(rest) < 0) | ~np.isfinite(rest[1:]))[0]
    stop = start + (int(rising[0]) + 1 if len(rising) else len(rest))
    return start, stop


class Lookup:
    def __init__(self, folder=DEFAULT_FOLDER, key=None):
        self.folder = Path(folder)
        self.key = key or table_key()
        self.tables = {}
        self.resistors = {}
        self.devices = {}

    def table(self, kind, corner, grid=AMPLIFIER):
        if kind not in MODELS:
            raise TableError(f"device type {kind!r} has no tables (known: {', '.join(MODELS)})")
        corner = MosCorner(corner.process, corner.temp)
        if (kind, corner, grid) not in self.tables:
            self.tables[(kind, corner, grid)] = Table(table_path(self.folder, kind, corner, grid), self.key, kind, corner, grid)
        return self.tables[(kind, corner, grid)]

    def resistance(self, corner, width, length, volts):
        # an rppd of the kit at the corner's resistor corner and temperature, in ohm
        entry = ResistorCorner(corner.res, corner.temp)
        if entry not in self.resistors:
            path = resistor_path(self.folder, entry)
            if not path.is_file():
                raise TableError(f"{path}: no rppd table at {entry.name}; run frame-sizer tables")
            try:
                with np.load(path) as data:
                    stored = {name: np.array(data[name]) for name in ("key", "corner", "widths", "lengths", "volts", "resistance")}
            except (OSError, KeyError, ValueError, zipfile.BadZipFile, EOFError) as error:
                raise TableError(f"{path}: not a readable table ({error})") from None
            if str(stored["key"]) != self.key:
                raise TableError(f"{path}: swept for key {stored['key']}, the kit, ngspice and settings here give {self.key}; run frame-sizer tables")
            if str(stored["corner"]) != entry.name:
                raise TableError(f"{path}: holds rppd at {stored['corner']}, not at {entry.name}")
            shape = (len(stored["widths"]), len(stored["lengths"]), len(stored["volts"]))
            if stored["resistance"].shape != shape or not np.all(np.isfinite(stored["resistance"])):
                raise TableError(f"{path}: resistance has shape {stored['resistance'].shape} or values that are not finite")
            self.resistors[entry] = stored
        stored = self.resistors[entry]
        _bracket([float(x) for x in stored["widths"]], width, "rppd W", "um")
        inverse = [1 / float(x) for x in stored["widths"][::-1]]
        i, t = _bracket(inverse, 1 / width, "rppd 1/W", "1/um")
        widths = _pairs(len(inverse) - 2 - i, 1 - t)
        lengths = _pairs(*_bracket([float(x) for x in stored["lengths"]], length, "rppd L", "um"))
        v, vt = _bracket([float(x) for x in stored["volts"]], volts, "rppd voltage", "V")
        # the resistance of a strip is linear in its length and nearly so in 1/W, so its conductance is not interpolated
        value = 0.0
        for w, a in widths:
            for l, b in lengths:
                for k, c in _pairs(v, vt):
                    value += a * b * c * float(stored["resistance"][w, l, k])
        return value

    def device(self, kind, corner, length, width=WIDEST_UM, fingers=1, switch=False):
        grid = SWITCH if switch else AMPLIFIER
        key = (kind, MosCorner(corner.process, corner.temp), length, width, fingers, grid)
        if key not in self.devices:
            table = self.table(kind, corner, grid)
            swept_widths = [float(x) for x in table.axes["widths"]]
            _bracket(table.lengths, length, "L", "um")
            _bracket(swept_widths, width, "W per finger", "um")
            # per-width quantities follow a power of L and 1/W at the edges
            logarithms = [math.log(value) for value in table.lengths]
            inverse = [1 / value for value in swept_widths]
            widths = _lagrange(inverse, 1 / width, WIDTH_POINTS)
            # the nmos model clamps its Coulomb-scattering coefficient at zero below an area of
            # about 1 um2, where the current bends, so the lengths blended are those of one side
            # of that bend where a run of them allows
            windows = _windows(logarithms, math.log(length), LENGTH_POINTS)
            window = next((run for run in windows if len({table.scattering(l, w) for l in run for w, _ in widths}) == 1), windows[-1])
            lengths = _weights(logarithms, math.log(length), window)
            if len(lengths) == 1:
                self.devices[key] = Device(table, table.lengths[lengths[0][0]], width, fingers)
            else:
                # the sweep runs 0.3 V past both ends of the request range, room for the thresholds of the lengths around it
                reach = (VGS_START, VGS_STOP)
                near = [(Device(table, table.lengths[l], width, fingers, reach), weight) for l, weight in lengths]
                self.devices[key] = Between(near, length, width)
        return self.devices[key]

    def look_up(self, out, kind, corner, length, width=WIDEST_UM, fingers=1, vds=0.6, vsb=0.0, vgs=None, gm_id=None, switch=False):
        # the gm/ID starter kit's look-up: OUT at a given VGS, or at a given GM_ID on the falling branch
        if (vgs is None) == (gm_id is None):
            raise TableError("a look-up needs exactly one of VGS and GM_ID")
        device = self.device(kind, corner, length, width, fingers, switch)
        names = set(_expression_names(out))
        if vgs is not None:
            values = {quantity: device.at(quantity, vgs, vds, vsb) for quantity in names}
            values["vgs"] = vgs
            result = float(_combine(out, values))
        else:
            result = self._at_gm_id(device, out, names, gm_id, vds, vsb)
        if not np.isfinite(result):
            raise TableError(f"{out} of {MODELS[kind]} L = {length:g} um is not finite at the requested point")
        return result

    def _at_gm_id(self, device, out, names, gm_id, vds, vsb):
        # gm/ID is read on the table's VGS steps inside the request range, and its crossing is solved
        # on the same forward look-up, so the VGS returned gives back the requested gm/ID
        vgs_axis = device.vgs_axis[(device.vgs_axis >= VGS_RANGE[0] - 1e-9) & (device.vgs_axis <= VGS_RANGE[1] + 1e-9)]
        ratio = np.full(len(vgs_axis), np.nan)
        ids = np.zeros(len(vgs_axis))
        failed = None
        for k, vgs in enumerate(vgs_axis):
            try:
                ids[k] = device.at("ids", float(vgs), vds, vsb)
                if ids[k] > 0:
                    ratio[k] = device.at("gm", float(vgs), vds, vsb) / ids[k]
            except TableError as error:
                # a plane of another body bias can need the sweep past its end near a rail
                ids[k] = 0.0
                failed = failed or error
        if failed is not None and not np.any(np.isfinite(ratio)):
            raise failed
        start, stop = _falling_branch(ratio, ids)
        low, high = ratio[stop - 1], ratio[start]
        if not (low <= gm_id <= high):
            raise TableError(
                f"GM_ID = {gm_id:.6g} 1/V is outside the table's {low:.4g} 1/V to {high:.4g} 1/V "
                f"for {MODELS[device.table.kind]} L = {device.length:g} um at VDS = {vds:g} V, VSB = {vsb:g} V"
            )
        k = start + int(np.searchsorted(-ratio[start:stop], -gm_id, side="right")) - 1
        k = min(max(k, start), stop - 2) if stop - start > 1 else start
        vgs = self._solve_gm_id(device, gm_id, vds, vsb, float(vgs_axis[k]), float(vgs_axis[min(k + 1, stop - 1)]))
        values = {quantity: device.at(quantity, vgs, vds, vsb) for quantity in names}
        values["vgs"] = vgs
        return float(_combine(out, values))

    @staticmethod
    def _solve_gm_id(device, gm_id, vds, vsb, low, high):
        # regula falsi with the Illinois step on a bracket where gm/ID falls through the request
        def excess(vgs):
            return device.at("gm", vgs, vds, vsb) / device.at("ids", vgs, vds, vsb) - gm_id

        f_low, f_high = excess(low), excess(high)
        if f_low == 0 or low == high:
            return low
        if f_high == 0:
            return high
        if f_low * f_high > 0:
            raise TableError(f"GM_ID = {gm_id:.6g} 1/V is not bracketed between VGS = {low:g} V and {high:g} V")
        for _ in range(SOLVE_STEPS):
            middle = (low * f_high - high * f_low) / (f_high - f_low)
            f_middle = excess(middle)
            if abs(f_middle) <= SOLVE_TOLERANCE * gm_id:
                return middle
            if f_middle * f_high < 0:
                low, f_low = high, f_high
            else:
                f_low /= 2
            high, f_high = middle, f_middle
        raise TableError(f"GM_ID = {gm_id:.6g} 1/V not solved to {SOLVE_TOLERANCE:g} in {SOLVE_STEPS} steps")
