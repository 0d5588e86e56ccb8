import math
import os
import tempfile
import time
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import basis as basis_module
from . import design as design_module
from . import equations, layout, opamp, runs, tables

DETECTOR_PMOS = ("MC1", "MC5", "MC9", "MC11")
# widest finger that the tables hold
FINGER_UM = tables.WIDEST_UM
# M10 carries about half the M6 current, so that M9 always sinks
FIXED_SOURCES = ("M10_1", "M10_2")
FIXED_SHARE = 0.5
FIXED_WIDTHS_UM = (1.0, 1.5, 2.0, 3.0, 4.0)
FIXED_LENGTHS_UM = (2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)
# frame of one instance in the layout estimate: contacts beside each finger, taps and gaps around it
FRAME_PER_FINGER_UM = 1.0
FRAME_UM = 2.0


class SizingError(design_module.DesignError):
    pass


@dataclass(frozen=True)
class Variable:
    name: str
    devices: tuple
    field: str
    ladder: tuple


VARIABLES = (
    Variable("tail current", ("M0",), "count", tuple(range(2, 13))),
    # even counts, so that each half of the pair's common-centroid rows holds as many units of M1 as of M2
    Variable("input pair width", ("M1", "M2"), "count", tuple(range(2, 25, 2))),
    Variable("input pair length", ("M1", "M2"), "l", (0.8, 1.0, 1.5, 2.0, 3.0, 4.0)),
    Variable("bleed current", ("M3B", "M4B"), "count", tuple(range(1, 31))),
    Variable("bleed length", ("M3B", "M4B"), "l", (4.0, 5.0, 6.0, 8.0, 10.0)),
    Variable("diode width", ("M3", "M4"), "w", (1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0)),
    Variable("diode length", ("M3", "M4"), "l", (1.0, 1.5, 2.0, 3.0, 4.0)),
    Variable("sink width", ("M6_1", "M6_2", "M5_1", "M5_2"), "w", (1.0, 1.1, 1.2, 1.4, 1.6, 2.0, 2.5, 3.0, 4.0, 5.0)),
    Variable("sink length", ("M6_1", "M6_2", "M5_1", "M5_2"), "l", (4.0, 5.0, 6.0, 8.0, 10.0)),
    Variable("mirror ratio", ("M5_1", "M5_2", "M7_1", "M7_2"), "count", tuple(range(1, 6))),
    Variable("source width", ("M8_1", "M8_2", "M7_1", "M7_2"), "w", (1.0, 1.5, 2.0, 3.0, 4.0, 6.0)),
    Variable("source length", ("M8_1", "M8_2", "M7_1", "M7_2"), "l", (1.0, 1.5, 2.0, 3.0, 4.0)),
    # MC9 and MC11 copy the detector's two branch currents from MC1 and MC5 (two instances each) at the
    # ratio of their counts, and the NMOS mirror MC12 and MC13 carries the copied reference current
    Variable("detector copy count", ("MC9", "MC11", "MC12", "MC13"), "count", (2, 4, 6)),
    Variable("detector pmos width", DETECTOR_PMOS, "w", (1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0)),
    Variable("detector pmos length", DETECTOR_PMOS, "l", (2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)),
    Variable("detector nmos width", ("MC12", "MC13"), "w", (1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0)),
    Variable("detector nmos length", ("MC12", "MC13"), "l", (2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)),
    Variable("detector cascode width", ("MC2", "MC6"), "w", (2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 16.0)),
    Variable("detector cascode length", ("MC2", "MC6"), "l", (1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0)),
)
# gate area of the detector's sized devices, weighed in the cost like the input pair's
DETECTOR_SIZED = equations.DETECTOR_MIRRORS + equations.DETECTOR_CASCODES

# budget of the output common mode at rest, with the spread and sigma at the corners of the output_cm_error
# row, the rest point at every corner, the shares of single devices, the mirrors in strong inversion and the
# detector's current at tt, which may exceed that of the detector before its sizing by 30 uA
CM_ROW = "output_cm_error"
SPREAD_CORNERS = opamp.SPREAD_CORNERS
DETECTOR_UNSIZED_UA = 48.7
DETECTOR_BUDGET = (
    ("cm_spread", "cm_bound_mv", opamp.CM_WINDOW_MV, "mV", SPREAD_CORNERS),
    ("cm_sigma", "cm_sigma_mv", 9.0, "mV", SPREAD_CORNERS),
    ("cm_rest", "cm_rest_abs_mv", 8.0, "mV", ()),
    ("cm_device_share", "cm_mirror_share_mv", 3.0, "mV", SPREAD_CORNERS),
    ("cm_pair_share", "cm_pair_share_mv", 1.5, "mV", SPREAD_CORNERS),
    ("cm_mirror_gm_id", "cm_mirror_gm_id", 5.0, "1/V", ("tt",)),
    ("detector_current", "detector_ua", DETECTOR_UNSIZED_UA + 30.0, "uA", ("tt",)),
)

# specification rows, their predicted figure and the design margin of specs/basis.toml that applies
FIGURES = {
    "dc_gain": "gain_db",
    "noise": "vn_10k_nv",
    "phase_margin": "pm_deg",
    "supply_current": "idd_ua",
    "cm_phase_margin": "cm_pm_deg",
    "ugb": "ugb_mhz",
    "offset": "offset_3sigma_mv",
    "area": "area_um2",
    "slew": "slew_v_per_us",
    "output_swing": "swing_v",
}
MARGINS = {
    "dc_gain": ("dc_gain_db", "abs"),
    "noise": ("noise_pct", "pct"),
    "phase_margin": ("phase_margin_deg", "abs"),
    "cm_phase_margin": ("phase_margin_deg", "abs"),
    "supply_current": ("supply_current_pct", "pct"),
    "ugb": ("ugb_pct", "pct"),
    "offset": ("offset_pct", "pct"),
    "area": ("area_pct", "pct"),
}
SIGNOFF_ONLY = {
    "ugb_prediction": "it is the error of the prediction itself",
    "dc_gain_mc": "it is judged over mismatch samples",
    "phase_margin_mc": "it is judged over mismatch samples",
    "output_cm_error": "it is judged over mismatch samples",
}
# what a prediction leaves out that its bench measures
LEFT_OUT = {
    "output_swing": "the prediction counts the saturation of the output devices only, not the common-mode "
    "detector, which sets the swing bench's edge",
}
# figures of the whole block, the same at every corner
BLOCK_FIGURES = ("area_um2",)
UGB_ROW = "ugb"
MODULATOR_KEYS = ("bandwidth_rad_s", "oversampling_ratio", "unity_gain_factor")
# seconds between progress lines of a long search; the output only, never a limit
PROGRESS_S = 3.0


@dataclass(frozen=True)
class Row:
    name: str
    key: str
    sense: str
    limit: float
    target: float
    kind: str
    unit: str = ""
    origin: str = "the specification's row"
    # the limit or goal of the specification, before a higher target of the design basis
    specified: float = None
    # the corners at which the row is judged, every corner when empty
    corners: tuple = ()

    def judges(self, corner):
        return not self.corners or corner in self.corners

    def slack(self, value):
        # distance from the target towards failure, relative to the target, negative when missed
        difference = value - self.target if self.sense == "min" else self.target - value
        return difference / abs(self.target)

    def holds(self, value):
        return math.isfinite(value) and self.slack(value) >= 0


def worst(row, values):
    # the corner with the least slack, the earlier corner on a tie
    if not values:
        raise SizingError(f"{row.name}: no corner to judge")
    pick = None
    for corner, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise SizingError(f"{row.name}: {row.key} at {corner} is {value!r}, not a finite number")
        if pick is None or row.slack(value) < row.slack(pick[1]):
            pick = (corner, value)
    return pick


def target(name, sense, limit, margins):
    if name not in MARGINS:
        return limit
    key, kind = MARGINS[name]
    if key not in margins:
        raise SizingError(f"design basis: [margins] has no {key}")
    margin = margins[key]
    if isinstance(margin, bool) or not isinstance(margin, (int, float)) or not math.isfinite(margin) or margin < 0:
        raise SizingError(f"design basis: [margins] {key} = {margin!r} is not a number of at least zero")
    if kind == "pct":
        return limit * (1 + margin / 100) if sense == "min" else limit * (1 - margin / 100)
    return limit + margin if sense == "min" else limit - margin


def _read(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None


def pending_keys(path, block):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no pending list")
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return {key for key in keys if key.startswith(f"{block}:")}


def unity_gain_target(modulator):
    # wt = factor x OSR x 2 x bandwidth, the six-times rule of the low-noise integrator paper (Section 5)
    if not isinstance(modulator, dict):
        raise SizingError("design basis: needs a [modulator] table")
    values = {}
    for key in MODULATOR_KEYS:
        value = modulator.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"design basis: [modulator] {key} = {value!r} is not a positive number")
        values[key] = float(value)
    wt = values["unity_gain_factor"] * values["oversampling_ratio"] * 2 * values["bandwidth_rad_s"]
    return wt / (2 * math.pi) / 1e6


def rows(limits_path, config_path, pending_path, margins, block="opamp", modulator=None):
    # binding rows hold with their margin, goals once met are held like them, and stretch rows
    # still pending are met where the search can; rows over mismatch samples are left to signoff;
    # the ugb row is raised to the modulator's unity-gain target where that is higher
    limits = _read(limits_path)
    config = _read(config_path)
    goals = {}
    for entry in config.get("goal", []):
        figure = entry.get("figure", "")
        if figure.startswith("spec."):
            goals[figure.removeprefix("spec.")] = entry
    pending = pending_keys(pending_path, block)
    found, left = [], []
    for entry in limits.get("spec", []) + config.get("spec", []):
        name = entry.get("name")
        if name in SIGNOFF_ONLY:
            left.append((name, SIGNOFF_ONLY[name]))
            continue
        senses = [sense for sense in ("min", "max") if sense in entry]
        if not isinstance(name, str) or len(senses) != 1:
            raise SizingError(f"{limits_path} or {config_path}: spec row {name!r} needs a name and exactly one of min and max")
        if name not in FIGURES:
            raise SizingError(f"{limits_path}: spec row {name} has no predicted figure in the sizer")
        sense = senses[0]
        limit = float(entry[sense])
        if not entry.get("stretch"):
            kind = "binding"
        elif name in goals and f"{block}:goals:spec.{name}" not in pending:
            kind = "goal"
        else:
            kind = "stretch"
        goal = float(goals[name][sense]) if name in goals and sense in goals[name] else limit
        bound = max(limit, goal) if sense == "min" else min(limit, goal)
        origin = "the specification's goal" if name in goals and goal == bound else "the specification's row"
        specified = bound
        if name == UGB_ROW and modulator is not None:
            wanted = unity_gain_target(modulator)
            if wanted > bound:
                bound, origin = wanted, "the design basis"
        found.append(
            Row(
                name, FIGURES[name], sense, bound, target(name, sense, bound, margins), kind, entry.get("unit", ""),
                origin, specified,
            )
        )
    if not found:
        raise SizingError(f"{limits_path}: no spec rows")
    if block == "opamp":
        window = [entry for entry in limits.get("spec", []) + config.get("spec", []) if entry.get("name") == CM_ROW]
        named = tuple(window[0].get("corners", ())) if len(window) == 1 else None
        if named is None or set(named) != set(SPREAD_CORNERS):
            raise SizingError(
                f"{limits_path} or {config_path}: the {CM_ROW} row names the corners {named}, "
                f"and the detector's budget is judged at {', '.join(SPREAD_CORNERS)}"
            )
        for name, key, limit, unit, corners in DETECTOR_BUDGET:
            found.append(Row(name, key, "max", limit, limit, "budget", unit, "the architecture's detector budget", limit, corners))
    return found, left


@dataclass
class Candidate:
    indices: tuple
    fixed: tuple
    results: dict = field(default_factory=dict)
    errors: dict = field(default_factory=dict)


def _finger_count(width):
    return max(1, math.ceil(width / FINGER_UM - 1e-9))


def sized_devices(devices, indices, fixed):
    sizes = {device.name: device for device in devices}
    for variable, index in zip(VARIABLES, indices):
        value = variable.ladder[index]
        for name in variable.devices:
            device = sizes[name]
            if variable.field == "w":
                device = replace(device, w=float(value), ng=_finger_count(value))
            elif variable.field == "l":
                device = replace(device, l=float(value))
            else:
                device = replace(device, count=int(value))
            sizes[name] = device
    for name in FIXED_SOURCES:
        sizes[name] = replace(sizes[name], w=fixed[0], l=fixed[1], ng=_finger_count(fixed[0]))
    return [sizes[device.name] for device in devices]


def _number(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def device_text(devices):
    lines = []
    for device in devices:
        pins = ", ".join(f"{pin} = \"{net}\"" for pin, net in device.pins.items())
        lines += [
            "[[device]]",
            f'name = "{device.name}"',
            f'kind = "{device.kind}"',
            f'group = "{device.group}"',
            f"w = {float(device.w)!r}",
            f"l = {float(device.l)!r}",
            f"ng = {device.ng}",
            f"count = {device.count}",
            f"pins = {{ {pins} }}",
            "",
        ]
    return "\n".join(lines)


def design_text(topology, devices, method):
    ports = ", ".join(f'"{port}"' for port in topology.ports)
    head = [
        "# widths and lengths in um; w is the total width of one instance, count repeats the instance",
        "",
        "[block]",
        f'name = "{topology.name}"',
        f"ports = [{ports}]",
        f'method = "{method}"',
        "",
    ]
    return "\n".join(head) + "\n" + device_text(devices)


def footprint(devices):
    total = 0.0
    for device in devices:
        fingers = device.ng if device.kind != "rppd" else 1
        total += device.count * (device.w + FRAME_PER_FINGER_UM * fingers + FRAME_UM) * (device.l + FRAME_UM)
    return total


# one table look-up per worker process, kept between candidates, and the candidates parsed lately,
# each evaluated at several corners
_LOOKUP = {}
_POINTS = {}
POINTS = 16


def _evaluate(task):
    text, corner, basis, folder, key = task
    if (folder, key) not in _LOOKUP:
        _LOOKUP[(folder, key)] = tables.Lookup(folder, key)
    try:
        if text not in _POINTS:
            if len(_POINTS) >= POINTS:
                _POINTS.clear()
            _POINTS[text] = design_module.parse(text, "candidate", opamp.DEVICES)
        return opamp.evaluate(_POINTS[text], corner, _LOOKUP[(folder, key)], basis)
    except (design_module.DesignError, tables.TableError, RuntimeError) as error:
        return str(error).splitlines()[0]


def _warm(tasks):
    # a new worker reads its tables and solves the starting point at every corner
    for task in tasks:
        _evaluate(task)


class Sizer:
    def __init__(
        self, topology_path, basis, limits_path, config_path, pending_path, folder, workers=None, log=print, progress=None
    ):
        self.topology = opamp.load(topology_path)
        try:
            basis_module.check(basis)
        except design_module.DesignError as error:
            raise SizingError(str(error)) from None
        self.basis = basis
        self.budget = basis["sizing"]["candidates"]
        self.weight = basis["sizing"]["pair_area_um2_per_ua"]
        self.rows, self.left = rows(limits_path, config_path, pending_path, basis["margins"], modulator=basis["modulator"])
        self.corners = runs.corners(limits_path)
        known = {corner.name for corner in self.corners}
        for row in self.rows:
            missing = [corner for corner in row.corners if corner not in known]
            if missing:
                raise SizingError(f"{limits_path}: no corner {', '.join(missing)}, at which row {row.name} is judged")
        self.folder = str(folder)
        self.key = tables.table_key()
        self.lookup = tables.Lookup(folder, self.key)
        self.workers = workers or max(1, min(8, len(os.sched_getaffinity(0))))
        self.log = log
        self.progress = progress
        self.start_area = None
        self.clear()

    def clear(self):
        # the state of a search, empty before its first candidate
        self.count = 0
        self.visits = 0
        self.stopped = False
        self.phase = "feasible"
        self.current = None
        self.shown = None
        self.best = {}
        self.cache = {}

    # candidates

    def start(self):
        indices = []
        for variable in VARIABLES:
            device = self.topology.device(variable.devices[0])
            value = getattr(device, variable.field)
            matches = [k for k, step in enumerate(variable.ladder) if math.isclose(step, value, rel_tol=1e-9)]
            if not matches:
                raise SizingError(f"{self.topology.path}: {variable.name} {variable.field} = {value:g} of {device.name} is not on its ladder {variable.ladder}")
            indices.append(matches[0])
        fixed = self.topology.device(FIXED_SOURCES[0])
        return Candidate(tuple(indices), (fixed.w, fixed.l))

    def devices(self, candidate):
        return sized_devices(self.topology.devices, candidate.indices, candidate.fixed)

    def text(self, candidate):
        return design_text(self.topology, self.devices(candidate), "sized by frame-sizer size from the gm/ID tables")

    def pair_area(self, candidate):
        pair = [device for device in self.devices(candidate) if device.name in ("M1", "M2")]
        return sum(device.w * device.l * device.count for device in pair)

    def detector_area(self, candidate):
        return sum(device.w * device.l * device.count for device in self.devices(candidate) if device.name in DETECTOR_SIZED)

    def area(self, candidate):
        return self.start_area * footprint(self.devices(candidate)) / footprint(self.devices(self.origin))

    def label(self, candidate):
        # the variables in which a candidate differs from the starting point
        steps = [
            f"{variable.name} {_number(variable.ladder[index])}{' um' if variable.field in ('w', 'l') else ''}"
            for variable, index, start in zip(VARIABLES, candidate.indices, self.origin.indices)
            if index != start
        ]
        if candidate.fixed != self.origin.fixed:
            steps.append(f"fixed source {_number(candidate.fixed[0])}/{_number(candidate.fixed[1])} um")
        return "the starting point" + (" with " + ", ".join(steps) if steps else "")

    # evaluation

    def affords(self, count):
        # one visit stays in hand for the evaluation of the kept point at every corner
        return self.visits + count + 1 <= self.budget

    def evaluate(self, candidates, corners, executor):
        # a visit is a candidate that lacks a corner asked for, whether evaluated or taken from the cache
        self.visits += sum(
            1 for candidate in candidates
            if any(corner.name not in candidate.results and corner.name not in candidate.errors for corner in corners)
        )
        tasks, owners = [], []
        for candidate in candidates:
            text = self.text(candidate)
            for corner in corners:
                if corner.name in candidate.results or corner.name in candidate.errors:
                    continue
                known = self.cache.get((candidate.indices, candidate.fixed, corner.name))
                if known is not None:
                    self._store(candidate, corner.name, known)
                    continue
                tasks.append((text, corner, self.basis, self.folder, self.key))
                owners.append((candidate, corner.name))
        counted = {id(candidate) for candidate, _ in owners}
        self.count += len(counted)
        for (candidate, corner), result in zip(owners, executor.map(_evaluate, tasks)):
            self.cache[(candidate.indices, candidate.fixed, corner)] = result
            self._store(candidate, corner, result)
        for candidate in candidates:
            self._record(candidate)
        self.show()

    def _store(self, candidate, corner, result):
        if isinstance(result, str):
            candidate.errors[corner] = result
            return
        prediction = dict(result[0])
        prediction["area_um2"] = self.area(candidate)
        candidate.results[corner] = (prediction, result[1], result[2])

    def figures(self, candidate, row):
        return {
            corner: result[0][row.key]
            for corner, result in candidate.results.items()
            if row.key in result[0] and row.judges(corner)
        }

    def judge(self, candidate):
        # violation summed over rows as relative shortfalls, then the cost of a point that holds
        if candidate.errors:
            return math.inf, math.inf
        violation = 0.0
        for row in self.rows:
            if row.kind == "stretch" and row.name not in self.held:
                continue
            figures = self.figures(candidate, row)
            if len(figures) != sum(1 for corner in candidate.results if row.judges(corner)):
                raise SizingError(f"the prediction has no {row.key} for row {row.name}")
            if not figures:
                continue
            _, value = worst(row, figures)
            violation += max(0.0, -row.slack(value))
        supply = max(result[0]["idd_ua"] for result in candidate.results.values())
        return violation, supply + (self.pair_area(candidate) + self.detector_area(candidate)) / self.weight

    def _record(self, candidate):
        if candidate.errors or not candidate.results:
            return
        for row in self.rows:
            figures = self.figures(candidate, row)
            if not figures:
                continue
            corner, value = worst(row, figures)
            known = self.best.get(row.name)
            if known is None or row.slack(value) > row.slack(known[1]):
                self.best[row.name] = (corner, value, self.label(candidate), tuple(candidate.results))

    def least(self, candidate):
        # the held row with the least slack over the corners evaluated
        found = None
        for row in self.rows:
            if row.kind == "stretch" and row.name not in self.held:
                continue
            figures = self.figures(candidate, row)
            if not figures:
                continue
            corner, value = worst(row, figures)
            if found is None or row.slack(value) < found[2]:
                found = (row, corner, row.slack(value))
        return found

    def show(self, force=False):
        # a progress line at most every PROGRESS_S seconds
        if self.progress is None:
            return
        now = time.monotonic()
        if not force and self.shown is not None and now - self.shown < PROGRESS_S:
            return
        self.shown = now
        stage = "done" if self.phase == "done" else f"{self.phase} phase"
        line = f"size: {stage}, {self.visits} of {self.budget} candidates ({self.count} evaluated)"
        current = self.current
        if current is not None and current.results and not current.errors:
            violation, cost = self.judge(current)
            row, corner, slack = self.least(current)
            state = f"cost {cost:.5g}" if violation == 0 else f"rows missed by {violation:.3g} in all"
            line += f", point {state}, binding {row.name} at {corner} ({100 * slack:+.1f} %)"
        self.progress(line)

    # search

    def neighbours(self, candidate, width=1):
        # every move of one variable by a step, or with width 2 a step of the tail current, which
        # sets most of the supply current, together with a step of any other variable
        found = []
        steps = [(position, step) for position in range(len(VARIABLES)) for step in (-1, 1)]
        moves = [(first,) for first in steps]
        if width == 2:
            moves = [(first, second) for first in steps if first[0] == 0 for second in steps if second[0] != 0]
        for move in moves:
            indices = list(candidate.indices)
            for position, step in move:
                indices[position] += step
            if all(0 <= index < len(variable.ladder) for index, variable in zip(indices, VARIABLES)):
                found.append(Candidate(tuple(indices), candidate.fixed))
        return found

    def fixed_source(self, candidate):
        # the M10 shape whose current at the first corner is nearest the share of the M6 current
        corner = self.corners[0]
        prediction, _, table = candidate.results[corner.name]
        wanted = FIXED_SHARE * table["M6_1"]["id_ua"] * 1e-6
        vsg, vsd = table["M10_1"]["vgs"], table["M10_1"]["vds"]
        count = self.topology.device(FIXED_SOURCES[0]).count
        choice = None
        for width in FIXED_WIDTHS_UM:
            for length in FIXED_LENGTHS_UM:
                model = self.lookup.device("pmos", corner, length, width / _finger_count(width), _finger_count(width))
                current = model.at("ids", vsg, vsd, 0.0) * width * count
                distance = abs(math.log(current / wanted))
                if choice is None or distance < choice[0] - 1e-12:
                    choice = (distance, (width, length))
        return choice[1]

    def descend(self, current, active, key, executor):
        # to the best neighbour while one costs less, with M10 fitted again at every point; a point once
        # left is not taken again, because a refit can lead back to it
        left = set()

        def move(candidate):
            left.add((current.indices, current.fixed))
            return candidate

        while True:
            self.current = current
            if not self.affords(1):
                return self.stop(current)
            self.evaluate([current], active, executor)
            fixed = self.fixed_source(current) if self.corners[0].name in current.results else current.fixed
            # the M10 shape moves the M10 bias a little, so a shape is fitted once per point
            if fixed != current.fixed and (current.indices, fixed) not in left:
                current = move(Candidate(current.indices, fixed))
                continue
            best = current
            for width in (1, 2):
                around = [
                    candidate for candidate in self.neighbours(current, width)
                    if (candidate.indices, candidate.fixed) not in left
                ]
                if not self.affords(len(around)):
                    return self.stop(current)
                self.evaluate(around, active, executor)
                for candidate in around:
                    if key(candidate) < key(best):
                        best = candidate
                if best is not current:
                    break
            if best is current:
                return current, False
            current = move(Candidate(best.indices, best.fixed, dict(best.results), dict(best.errors)))

    def stop(self, current):
        if not self.stopped:
            self.log(
                f"size: the search stopped at its count of {self.budget} candidates in the {self.phase} phase "
                "and keeps the best point so far"
            )
        self.stopped = True
        return current, True

    def settle(self, current, key, executor):
        # search on the corners that set a row, then widen to every corner where another corner sets one
        active = list(self.corners)
        self.current = current
        self.show(force=True)
        self.evaluate([current], active, executor)
        if current.errors:
            corner, message = next(iter(current.errors.items()))
            raise SizingError(f"the starting point of the search cannot be evaluated at {corner}: {message}")
        names = {worst(row, self.figures(current, row))[0] for row in self.rows if self.figures(current, row)}
        active = [corner for corner in self.corners if corner.name in names or corner is self.corners[0]]
        while True:
            current, stopped = self.descend(current, active, key, executor)
            self.evaluate([current], self.corners, executor)
            if stopped:
                return current, True
            names = {worst(row, self.figures(current, row))[0] for row in self.rows if self.figures(current, row)}
            wider = [corner for corner in self.corners if corner in active or corner.name in names]
            if len(wider) == len(active):
                return current, False
            active = wider
            current = Candidate(current.indices, current.fixed)

    def run(self):
        self.origin = self.start()
        self.held = set()
        # the workers start, and warm up on the starting point, while its layout is drawn
        warm = [(self.text(self.origin), corner, self.basis, self.folder, self.key) for corner in self.corners]
        with runs.process_pool(self.workers, _warm, (warm,)) as executor:
            for _ in range(self.workers):
                executor.submit(int)
            with tempfile.TemporaryDirectory() as folder:
                self.start_area = layout.drawn_area("opamp", self.topology.path, Path(folder) / "start.gds")
            chosen, stopped = self.settle(self.origin, self.judge, executor)
            violation, _ = self.judge(chosen)
            if violation > 0:
                raise SizingError(self.unmet(chosen))
            stretch = {}
            for row in [row for row in self.rows if row.kind == "stretch"]:
                self.phase = f"{row.name} stretch"
                stretch[row.name] = self.stretch(row, chosen, executor)
                if stretch[row.name]["met"]:
                    self.held.add(row.name)
                    self.phase = f"feasible with {row.name} held"
                    chosen, _ = self.settle(stretch[row.name]["point"], self.judge, executor)
        self.phase = "done"
        self.current = chosen
        self.show(force=True)
        return chosen, stretch

    def stretch(self, row, chosen, executor):
        # the stretch figure raised as far as the held rows allow, from the chosen point

        def key(candidate):
            violation, cost = self.judge(candidate)
            if violation > 0 or not candidate.results:
                return (1, violation, 0.0)
            _, value = worst(row, self.figures(candidate, row))
            return (0, -min(row.slack(value), 0.0), cost)

        reached, _ = self.settle(chosen, key, executor)
        corner, value = worst(row, self.figures(reached, row))
        if row.holds(value):
            return {"met": True, "corner": corner, "value": value, "point": reached}
        around = self.neighbours(reached)
        if not self.affords(len(around)):
            return {"met": False, "corner": corner, "value": value, "stops": None}
        stops = {}
        self.evaluate(around, self.corners, executor)
        for candidate in around:
            if candidate.errors:
                continue
            if row.slack(worst(row, self.figures(candidate, row))[1]) <= row.slack(value):
                continue
            for other in self.rows:
                if other.kind == "stretch" and other.name not in self.held:
                    continue
                where, figure = worst(other, self.figures(candidate, other))
                if not other.holds(figure):
                    stops.setdefault(other.name, where)
        return {"met": False, "corner": corner, "value": value, "stops": stops}

    def unmet(self, chosen):
        # a local search that ends without a point has not shown that none exists
        used = f"{self.visits} of its {self.budget} candidates ({self.count} evaluated)"
        ending = "and stopped at that count" if self.stopped else "and found no step that lowers the rows' shortfall"
        lines = [
            f"no point found that holds every row: the {self.phase} phase looked at {used} from the starting point "
            f"{self.topology.path} {ending}; the search is local and has not shown that no such point exists"
        ]
        for row in self.rows:
            if row.kind == "stretch" and row.name not in self.held:
                continue
            corner, value = worst(row, self.figures(chosen, row))
            if row.holds(value):
                continue
            best_corner, best, label, evaluated = self.best.get(row.name, (corner, value, self.label(chosen), tuple(chosen.results)))
            lines.append(
                f"{row.name}: {row.key} {value:.4g} {row.unit} at {corner} against {'at least' if row.sense == 'min' else 'at most'} "
                f"{row.target:.4g} {row.unit} (limit {row.limit:g} with the design margin) at {self.label(chosen)}; "
                f"best figure reached {best:.4g} {row.unit} at {best_corner} by {label} (evaluated at {', '.join(evaluated)})"
            )
        return "\n".join(lines)


def binding(rows_held, results):
    # the held row with the least slack at each corner
    found = {}
    for corner, (prediction, _, _) in results.items():
        least = None
        for row in rows_held:
            if row.key in BLOCK_FIGURES or not row.judges(corner):
                continue
            slack = row.slack(prediction[row.key])
            if least is None or slack < least[1]:
                least = (row.name, slack)
        found[corner] = least[0]
    return found


def _value(value):
    return opamp._number(float(value))


def size(topology_path, basis, limits_path, config_path, pending_path, folder, workers=None, log=print, progress=None):
    sizer = Sizer(topology_path, basis, limits_path, config_path, pending_path, folder, workers, log, progress)
    chosen, stretch = sizer.run()
    devices = sizer.devices(chosen)
    body = design_text(sizer.topology, devices, "sized by frame-sizer size from the gm/ID tables")
    with tempfile.TemporaryDirectory() as work:
        path = Path(work) / "sized.toml"
        path.write_text(body)
        drawn = layout.drawn_area("opamp", path, Path(work) / "sized.gds")

    held = [row for row in sizer.rows if row.kind != "stretch" or row.name in sizer.held]
    results = {corner.name: chosen.results[corner.name] for corner in sizer.corners}
    judged = {}
    for row in sizer.rows:
        if row.key == "area_um2":
            judged[row.name] = ("drawn", drawn)
        else:
            judged[row.name] = worst(row, sizer.figures(chosen, row))
    area = next((row for row in held if row.key == "area_um2"), None)
    if area is not None and not area.holds(drawn):
        raise SizingError(
            f"area: the chosen point draws {drawn:.0f} um2 against at most {area.target:.0f} um2 "
            f"(limit {area.limit:g} with the design margin), where the search estimated {sizer.area(chosen):.0f} um2"
        )
    least = min(held, key=lambda row: row.slack(judged[row.name][1]))

    lines = ["[sizing]", f"candidates = {sizer.count}", f"drawn_area_um2 = {_value(drawn)}", f'binding_row = "{least.name}"', ""]
    lines.append("[sizing.variables]")
    for variable, index in zip(VARIABLES, chosen.indices):
        lines.append(f'"{variable.name}" = {_value(variable.ladder[index])}')
    lines.append(f'"fixed source" = {{ w = {_value(chosen.fixed[0])}, l = {_value(chosen.fixed[1])} }}')
    lines += ["", "[sizing.rows]"]
    for row in sizer.rows:
        corner, value = judged[row.name]
        lines.append(
            f'{row.name} = {{ kind = "{row.kind}", corner = "{corner}", figure = {_value(value)}, '
            f"target = {_value(row.target)}, limit = {_value(row.limit)}, slack_pct = {_value(100 * row.slack(value))} }}"
        )
    lines += ["", "[sizing.binding]"]
    lines.extend(f'{corner} = "{name}"' for corner, name in binding(held, results).items())
    if stretch:
        lines += ["", "[sizing.stretch]"]
        for name, found in stretch.items():
            stops = ", ".join(f'"{row} at {where}"' for row, where in (found.get("stops") or {}).items())
            lines.append(
                f'{name} = {{ met = {str(found["met"]).lower()}, corner = "{found["corner"]}", '
                f"figure = {_value(found['value'])}, stopped_by = [{stops}] }}"
            )
    lines.append("")
    for corner in results:
        results[corner][0].pop("area_um2", None)
    header = (
        f"# generated by frame-sizer size opamp from {topology_path} and the design basis with the gm/ID tables "
        f"of key {sizer.key}; edit the sources and rerun, not this file"
    )
    text = opamp.render_text(header, body + "\n" + "\n".join(lines), results)
    return text, report(sizer, chosen, judged, stretch, drawn, least)


def report(sizer, chosen, judged, stretch, drawn, least):
    lines = [f"{'row':<16} {'kind':<8} {'limit':>9} {'target':>9} {'figure':>9} {'corner':<10} {'slack':>8}"]
    for row in sizer.rows:
        corner, value = judged[row.name]
        mark = " binds" if row is least else ""
        if row.kind == "stretch" and row.name not in sizer.held:
            mark = " unmet" if not row.holds(value) else ""
        lines.append(
            f"{row.name:<16} {row.kind:<8} {row.limit:>9.4g} {row.target:>9.4g} {value:>9.4g} {corner:<10} "
            f"{100 * row.slack(value):>+7.1f}%{mark}"
        )
    for name, found in stretch.items():
        if not found["met"] and found["stops"] is None:
            lines.append(
                f"{name}: at most {found['value']:.4g} at {found['corner']} while every held row holds; not analysed further, "
                "because the search used up its count of candidates"
            )
        elif not found["met"]:
            stops = ", ".join(f"{row} at {where}" for row, where in found["stops"].items()) or "no step of any variable raises it"
            lines.append(f"{name}: at most {found['value']:.4g} at {found['corner']} while every held row holds; stopped by {stops}")
    ugb = next((row for row in sizer.rows if row.name == UGB_ROW), None)
    if ugb is not None:
        modulator = sizer.basis["modulator"]
        lines.append(
            f"ugb: the design basis asks for {unity_gain_target(modulator):.4g} MHz ({modulator['unity_gain_factor']:g} x "
            f"{modulator['oversampling_ratio']:g} x 2 x {modulator['bandwidth_rad_s']:g} rad/s) and the specification for "
            f"{ugb.specified:g} MHz, so {ugb.origin} binds, {ugb.target:.4g} MHz with the design margin"
        )
    for row in sizer.rows:
        if row.name in LEFT_OUT:
            lines.append(f"{row.name}: {LEFT_OUT[row.name]}")
    for name, reason in sizer.left:
        lines.append(f"{name}: judged by signoff alone, because {reason}")
    lines.append(f"area: {drawn:.0f} um2 as drawn by the layout generator, {sizer.area(chosen):.0f} um2 estimated in the search")
    tt = sizer.corners[0].name
    prediction, _, table = chosen.results[tt]
    lines.append(
        f"at {tt}: gm3/gm6 {prediction['gm3_over_gm6']:.3g}, Apre {prediction['apre']:.3g}, tail {table['M0']['id_ua']:.4g} uA, "
        f"bleed {table['M3B']['id_ua']:.4g} uA, M6 {table['M6_1']['id_ua']:.4g} uA, M9 {table['M9_1']['id_ua']:.4g} uA, "
        f"NEF {prediction['nef']:.3g}"
    )
    for group in ("M1", "M3", "M3B", "M5_1", "M6_1", "M7_1", "M8_1", "M10_1"):
        device = next(device for device in sizer.devices(chosen) if device.name == group)
        lines.append(f"  {group:<6} gm/ID {table[group]['gm_id']:>5.3g} 1/V, L {device.l:g} um, W {device.w:g} um x {device.count}")
    lines.append(
        f"output common mode at rest over threshold mismatch (the detector's figures, frame-sizer spread {sizer.topology.name} "
        "prints every device):"
    )
    for corner in [corner.name for corner in sizer.corners if corner.name in SPREAD_CORNERS]:
        prediction, _, table = chosen.results[corner]
        shares = {name: {"contribution_mv": entry["cm_mv"]} for name, entry in table.items() if "cm_mv" in entry}
        name, share = equations.largest_share(shares, tuple(shares))
        lines.append(
            f"  {corner:<10} rest {prediction['cm_rest_mv']:+.2f} mV, sigma {prediction['cm_sigma_mv']:.2f} mV, "
            f"|rest| + {opamp.CM_SIGMAS:g} sigma {prediction['cm_bound_mv']:.1f} mV, largest {name} {share:.2f} mV, "
            f"mirrors gm/ID at most {prediction['cm_mirror_gm_id']:.2f}, detector {prediction['detector_ua']:.1f} uA"
        )
    lines.append(f"{sizer.count} candidates evaluated, {sizer.visits} looked at of the count of {sizer.budget}")
    return "\n".join(lines)
