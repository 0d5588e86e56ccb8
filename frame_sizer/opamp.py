import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import design as design_module
from . import bias, equations, kit, netlist, runs, tables

DEVICES = (
    "M0", "M1", "M2", "M3", "M4", "M3B", "M4B",
    "M5_1", "M5_2", "M6_1", "M6_2", "M6C_1", "M6C_2", "M7_1", "M7_2",
    "M8_1", "M8_2", "M8C_1", "M8C_2", "M9_1", "M9_2", "M10_1", "M10_2",
    "MC1", "MC2", "MC3", "MC4", "MC5", "MC6", "MC7", "MC8", "MC9", "MC10",
    "MC11", "MC12", "MC13", "MC14",
    "MB1", "MB2", "RB", "MB3", "MB4", "MB5", "MB6", "MB7", "MB8", "MB9", "MB10", "MB11",
)
QUANTITIES = ("ids", "gm", "gds", "gmb", "vgs", "vds", "vdss", "cgg", "cgs", "cdg", "cdd", "cgsol", "cgdol", "cgbol", "cjd", "cjs", "sid", "sfl")
NODES = ("OUTP", "OUTN", "P1", "P2", "TAIL", "N1", "Q1", "G7_1", "CMG", "PB", "NB", "VCN", "VCP", "VBX", "XS", "CP1", "CR")



def load(path):
    return design_module.load(path, required=DEVICES)


@dataclass(frozen=True)
class Surroundings:
    # what a bench of the tool's own puts around the op-amp, from the [opamp] table of the design basis
    load_pf: float
    common_mode_v: float
    bias_current_ua: float

    @classmethod
    def of(cls, basis):
        table = basis["opamp"]
        return cls(float(table["load_pf"]), float(table["common_mode_v"]), float(table["bias_current_ua"]))

    def comment(self):
        return (
            f"* design basis: load {self.load_pf:g} pF on each output, VCM {self.common_mode_v:g} V, "
            f"IBIAS {self.bias_current_ua:g} uA"
        )


def bench(design, corner, control, surroundings, mismatch=False, injected=()):
    # injected nets of the op-amp take an ac current of the given sign and 1 A, with the input signal off
    cell = netlist.write_plain(design, design.path).rstrip().splitlines()
    cell[-1:-1] = [f"iinject{k} 0 {net} dc 0 ac {sign:g}" for k, (net, sign) in enumerate(injected)]
    lines = [
        f"{design.name} operating point at {corner.name}",
        surroundings.comment(),
        *corner.library_lines(mismatch),
        *cell,
        f"vdd vdd 0 {corner.vdd}",
        f"vcm vcm 0 {surroundings.common_mode_v:g}",
        f"ibias vdd ibias {surroundings.bias_current_ua:g}u",
        "xdut vdd 0 inp inn outp outn vcm ibias opamp",
        f"cloadp outp 0 {surroundings.load_pf:g}p",
        f"cloadn outn 0 {surroundings.load_pf:g}p",
        # dc loop closed through the inductors, open above a microhertz, below the dominant pole near 1 Hz
        "lfbp outp inn 1e15",
        "lfbn outn inp 1e15",
        f"vsig sig 0 dc 0 ac {0 if injected else 1}",
        "esigp sigp 0 sig 0 0.5",
        "esign sign 0 sig 0 -0.5",
        "cinp sigp inp 1",
        "cinn sign inn 1",
        f".temp {corner.temp:g}",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _probe(device):
    instance = device.instance_names()[0].lower()
    return f"@n.xdut.{instance}.n{device.model}"


def op_control(design):
    control = ["op", "echo idd = $&i(vdd)"]
    for node in NODES:
        path = node.lower() if node in design.ports else f"xdut.{node.lower()}"
        control.append(f"echo v_{node.lower()} = $&v({path})")
    for device in design.devices:
        if device.kind == "rppd":
            continue
        for quantity in QUANTITIES:
            output = tables.OUTPUTS.get(quantity, quantity)
            control.append(f"echo {device.name.lower()}.{quantity} = $&{_probe(device)}[{output}]")
    return control


def operating_point(design, corner, folder, surroundings):
    expect = ["idd"] + [f"v_{node.lower()}" for node in NODES]
    expect += [
        f"{device.name.lower()}.{quantity}"
        for device in design.devices
        if device.kind != "rppd"
        for quantity in QUANTITIES
    ]
    figures = runs.run_deck(bench(design, corner, op_control(design), surroundings), folder, expect)
    devices = {}
    for device in design.devices:
        if device.kind == "rppd":
            continue
        devices[device.name] = {
            quantity: figures[f"{device.name.lower()}.{quantity}"] * (device.ng if quantity in tables.PER_FINGER else 1)
            for quantity in QUANTITIES
        }
    nodes = {node: figures[f"v_{node.lower()}"] for node in NODES}
    return {"idd": -figures["idd"], "nodes": nodes, "devices": devices}


def summary(design, op):
    g = equations.Totals(design, op)
    table = {}
    for device in design.devices:
        if device.kind == "rppd":
            continue
        ids = g(device.name, "ids")
        table[device.name] = {
            "id_ua": ids * 1e6,
            "gm_us": g(device.name, "gm") * 1e6,
            "gm_id": g(device.name, "gm") / ids if ids > 0 else 0.0,
            "vgs": op["devices"][device.name]["vgs"],
            "vds": op["devices"][device.name]["vds"],
            "vdsat": op["devices"][device.name]["vdss"],
        }
    return table


def _number(value):
    if value == 0 or not math.isfinite(value):
        return repr(float(value))
    return f"{value:.4g}" if "e" not in f"{value:.4g}" else f"{value:.4e}"


def _inline(values):
    return "{ " + ", ".join(f"{key} = {_number(value)}" for key, value in values.items()) + " }"


def _quoted(name):
    return name if name.replace("_", "").isalnum() else f'"{name}"'


def render(design, source, results, key):
    header = f"# generated by frame-sizer point {design.name} from {source} with the gm/ID tables of key {key}; edit the source and rerun, not this file"
    return render_text(header, source.read_text(), results)


def render_text(header, body, results):
    lines = [header, body]
    for corner, (prediction, groups, table) in results.items():
        lines.append(f"[prediction.{corner}]")
        lines.extend(f"{key} = {_number(value)}" for key, value in prediction.items())
        lines.append("")
        lines.append(f"[noise_10k_nv.{corner}]")
        lines.extend(f"{_quoted(group)} = {_number(value)}" for group, value in groups.items())
        lines.append("")
        lines.append(f"[op.{corner}]")
        lines.extend(f"{name} = {_inline(values)}" for name, values in table.items())
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


# the schematic carries no wiring, so it is held to the predictions without the wiring estimate
CHECKED = ("ugb_schematic_mhz", "gain_db", "pm_schematic_deg", "vn_10k_nv", "vn_thermal_nv", "idd_ua", "cm_pm_deg")
# eq. 9 as the paper writes it, printed after the gated figure whose simulation it shares, and gated nowhere
REPORTED = {"ugb_eq9_schematic_mhz": "ugb_schematic_mhz"}
BENCHES = Path(__file__).resolve().parents[1] / "benches" / "opamp"
CHECK_BENCHES = ("op", "small_signal", "cmloop")
# decades where the differential capacitance of P1 at tt is flat, and the share that it may move across them
NODE_HZ = (1e3, 1e4, 1e5, 1e6)
NODE_FLATNESS = 0.001
# the thermal floor is simulated where the predicted flicker power is at most this share of the thermal power
FLICKER_SHARE = 0.02


@dataclass(frozen=True)
class Row:
    corner: str
    figure: str
    tables: float
    op_point: float
    schematic: float


def thermal_frequency(prediction):
    flicker, thermal = prediction["vn_flicker_10k_nv"], prediction["vn_thermal_nv"]
    if not (flicker > 0 and thermal > 0 and math.isfinite(flicker * thermal)):
        raise design_module.DesignError(
            f"no thermal noise frequency from vn_flicker_10k_nv {flicker} and vn_thermal_nv {thermal}"
        )
    # the smaller exponent falls slowest, so its frequency holds for both kinds of device
    exponent = min(equations.FLICKER_EXPONENT.values())
    frequency = equations.SPOT_HZ * (flicker**2 / (FLICKER_SHARE * thermal**2)) ** (1 / exponent)

    # rounded up to three significant digits
    step = 10 ** (math.floor(math.log10(frequency)) - 2)
    return math.ceil(frequency / step) * step


def small_signal_control(thermal_hz):
    return [
        "op",
        "echo idd_ua = $&i(vdd)",
        "ac dec 20 1m 1g",
        "let loop = v(outp) - v(outn)",
        "let loop_db = db(loop)",
        "let loop_phase = 180 / pi * cph(loop)",
        "meas ac gain_db find loop_db at=1m",
        "meas ac ugb_hz when loop_db=0",
        "meas ac phase_at_ugb find loop_phase when loop_db=0",
        "echo ugb_mhz = $&ugb_hz",
        "echo pm_deg = $&phase_at_ugb",
        f"noise v(outp,outn) vsig lin 2 {equations.SPOT_HZ:g} {equations.SPOT_HZ * 1.001:g}",
        "setplot noise1",
        "let spot = inoise_spectrum[0]",
        "echo vn_10k_nv = $&spot",
        # a second noise analysis writes the plots noise3 and noise4
        f"noise v(outp,outn) vsig lin 2 {thermal_hz:.6g} {thermal_hz * 1.001:.6g}",
        "setplot noise3",
        "let floor = inoise_spectrum[0]",
        "let floor_hz = frequency[0]",
        "echo vn_thermal_nv = $&floor",
        "echo thermal_hz = $&floor_hz",
    ]


def simulate(design, corner, folder, thermal_hz, surroundings):
    expect = ("ugb_mhz", "gain_db", "pm_deg", "vn_10k_nv", "vn_thermal_nv", "thermal_hz", "idd_ua")
    figures = runs.run_deck(bench(design, corner, small_signal_control(thermal_hz), surroundings), folder, expect)
    if not math.isclose(figures["thermal_hz"], float(f"{thermal_hz:.6g}"), rel_tol=1e-6):
        raise runs.RunError(
            f"ngspice in {folder} ran the thermal noise at {figures['thermal_hz']:g} Hz, not {thermal_hz:g} Hz"
        )
    return {
        "ugb_schematic_mhz": figures["ugb_mhz"] / 1e6,
        "gain_db": figures["gain_db"],
        "pm_schematic_deg": 180 + figures["pm_deg"],
        "vn_10k_nv": figures["vn_10k_nv"] * 1e9,
        "vn_thermal_nv": figures["vn_thermal_nv"] * 1e9,
        "idd_ua": -figures["idd_ua"] * 1e6,
    }


def corner_header(corner):
    lines = [f"* {corner.name}", *corner.library_lines(), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def cmloop_deck(surroundings):
    # the signoff bench with the design basis in place of the specification's load, VCM and IBIAS
    text = (BENCHES / "cmloop.sp").read_text()
    lines = text.splitlines()
    replaced = {
        "cp outp 0 5p": f"cp outp 0 {surroundings.load_pf:g}p",
        "cn outn 0 5p": f"cn outn 0 {surroundings.load_pf:g}p",
        "vcm vcm 0 1.65": f"vcm vcm 0 {surroundings.common_mode_v:g}",
        "ibias vdd ibias 5u": f"ibias vdd ibias {surroundings.bias_current_ua:g}u",
    }
    for old, new in replaced.items():
        places = [i for i, line in enumerate(lines) if line.strip() == old]
        if len(places) != 1:
            raise runs.RunError(f"{BENCHES / 'cmloop.sp'}: the line '{old}' occurs {len(places)} times, not once")
        lines[places[0]] = new
    return "\n".join([lines[0], surroundings.comment(), *lines[1:]]) + "\n"


def simulate_cmloop(design, corner, folder, surroundings):
    # probe.py takes its netlist, corner header and run folder from the environment, as a signoff bench command does
    folder = Path(folder).resolve()
    environment = runs.prepare(folder)
    (folder / "cells.spice").write_text(netlist.write_plain(design, design.path))
    (folder / "header.spice").write_text(corner_header(corner))
    (folder / "cmloop.sp").write_text(cmloop_deck(surroundings))
    environment.update(
        SIGNOFF_DIR=str(folder),
        SIGNOFF_NETLIST=str(folder / "cells.spice"),
        SIGNOFF_HEADER=str(folder / "header.spice"),
    )
    command = [sys.executable, str(BENCHES / "probe.py"), str(folder / "cmloop.sp"), "pm_deg"]
    done = runs.run_process(command, cwd=folder, env=environment, capture_output=True, text=True)
    if done.returncode:
        reason = (done.stderr.strip().splitlines() or [f"exit {done.returncode}"])[-1]
        raise runs.RunError(f"cmloop bench failed in {folder}: {reason}")
    figures = runs.parse_figures(done.stdout)
    if not math.isfinite(figures.get("pm_deg", math.nan)):
        raise runs.RunError(f"cmloop bench in {folder} printed no pm_deg")
    return {"cm_pm_deg": figures["pm_deg"]}


def node_control(net, frequencies):
    path = f"xdut.{net.lower()}"
    control = [
        "op",
        f"ac dec 1 {frequencies[0]:g} {frequencies[-1]:g}",
        "let hz = real(frequency)",
        f"let capacitance = imag(1 / v({path})) / (2 * pi * hz)",
    ]
    for k in range(len(frequencies)):
        control += [f"let hz{k} = hz[{k}]", f"let c{k} = capacitance[{k}]", f"echo hz{k} = $&hz{k}", f"echo c{k} = $&c{k}"]
    return control


def node_capacitance(design, corner, folder, surroundings, net, mirror, frequencies=NODE_HZ, flatness=NODE_FLATNESS):
    # equal and opposite currents into a node and its image on the other side, as a differential signal
    # drives them, so the bias nets that both sides share stay at rest, and C = Im(Y) / w at each frequency
    missing = [name for name in (net, mirror) if name not in design.nets()]
    if missing:
        raise design_module.DesignError(f"{design.path}: no net {', '.join(missing)} to measure")
    expect = [name for k in range(len(frequencies)) for name in (f"hz{k}", f"c{k}")]
    deck = bench(design, corner, node_control(net, frequencies), surroundings, injected=((net, 1), (mirror, -1)))
    figures = runs.run_deck(deck, folder, expect)
    found = {}
    for k, frequency in enumerate(frequencies):
        if not math.isclose(figures[f"hz{k}"], frequency, rel_tol=1e-6):
            raise runs.RunError(f"ngspice in {folder} ran {net} at {figures[f'hz{k}']:g} Hz, not {frequency:g} Hz")
        found[frequency] = figures[f"c{k}"]
    low, high = min(found.values()), max(found.values())
    if not (low > 0 and math.isfinite(high) and high <= low * (1 + flatness)):
        spread = ", ".join(f"{value * 1e15:.6g} fF at {frequency:g} Hz" for frequency, value in found.items())
        raise runs.RunError(f"the capacitance of {net} in {folder} is not flat within {flatness:.1%}: {spread}")
    return found


def _predictions(path, design, selected):
    predictions = design.tables.get("prediction")
    if not isinstance(predictions, dict):
        raise design_module.DesignError(f"{path}: holds no [prediction.CORNER] tables")
    missing = [corner.name for corner in selected if not isinstance(predictions.get(corner.name), dict)]
    if missing:
        raise design_module.DesignError(f"{path}: no prediction for {', '.join(missing)}")
    keys = [*CHECKED, *REPORTED, "vn_flicker_10k_nv"]
    for corner in selected:
        for key in keys:
            value = predictions[corner.name].get(key)
            if value is None:
                raise design_module.DesignError(f"{path}: prediction.{corner.name} has no {key}")
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise design_module.DesignError(f"{path}: prediction.{corner.name}.{key} is {value!r}, not a number")
    return predictions


def check(path, limits, basis, work):
    design = load(path)
    selected = runs.corners(limits)
    predictions = _predictions(path, design, selected)
    surroundings = Surroundings.of(basis)
    load_f = surroundings.load_pf * 1e-12
    frequencies = {corner.name: thermal_frequency(predictions[corner.name]) for corner in selected}

    def one(task):
        corner, kind = task
        folder = Path(work) / corner.name / kind
        if kind == "op":
            return operating_point(design, corner, folder, surroundings)
        if kind == "small_signal":
            return simulate(design, corner, folder, frequencies[corner.name], surroundings)
        return simulate_cmloop(design, corner, folder, surroundings)

    tasks = [(corner, kind) for corner in selected for kind in CHECK_BENCHES]
    results = {(corner.name, kind): result for (corner, kind), result in zip(tasks, runs.pool_map(one, tasks))}

    rows = []
    for corner in selected:
        live, _ = equations.predict(design, results[(corner.name, "op")], corner, load_f)
        schematic = results[(corner.name, "small_signal")] | results[(corner.name, "cmloop")]
        for figure in CHECKED:
            compared = [figure, *(reported for reported, against in REPORTED.items() if against == figure)]
            for key in compared:
                rows.append(Row(corner.name, key, float(predictions[corner.name][key]), live[key], schematic[figure]))
    return rows, frequencies


def evaluate(design, corner, lookup, basis, mismatch=None):
    # the design point at one corner from the gm/ID tables alone, with the kit's mismatch coefficients unless given
    opamp = basis["opamp"]
    op = bias.operating_point(design, corner, lookup, corner.vdd, opamp["common_mode_v"], opamp["bias_current_ua"] * 1e-6, NODES)
    if mismatch is None:
        mismatch = kit.mismatch()
    prediction, groups = equations.predict(design, op, corner, opamp["load_pf"] * 1e-12, mismatch)
    table = summary(design, op)
    figures, devices = equations.common_mode_spread(equations.Totals(design, op), mismatch, op["nodes"]["OUTP"], opamp["common_mode_v"])
    prediction.update(figures)
    for name, entry in devices.items():
        table[name]["cm_mv"] = entry["contribution_mv"]
    return prediction, groups, table


def _evaluate_corner(task):
    source, corner, basis, folder, key = task
    return evaluate(load(source), corner, tables.Lookup(folder, key), basis)


def point(source, limits, basis, folder=tables.DEFAULT_FOLDER):
    # one process a corner, each reading only its own corner's tables
    load(source)
    key = tables.table_key()
    selected = runs.corners(limits)
    tasks = [(source, corner, basis, folder, key) for corner in selected]
    workers = max(1, min(len(tasks), len(os.sched_getaffinity(0))))
    with runs.process_pool(workers) as executor:
        results = dict(zip((corner.name for corner in selected), executor.map(_evaluate_corner, tasks)))
    return render(load(source), Path(source), results, key)


# devices of the two sides, which the table-based solution holds equal, so each pair is shifted together
PAIRS = (
    ("M1", "M2"), ("M3", "M4"), ("M3B", "M4B"),
    *((f"{name}_1", f"{name}_2") for name in ("M5", "M6", "M6C", "M7", "M8", "M8C", "M9", "M10")),
)
SPREAD_CORNERS = ("tt", "fast_cold", "slow_hot")
SHIFT_V = 2e-3
# the specification's output common-mode window and the spread that the sizing holds inside it
CM_WINDOW_MV = 50.0
CM_SIGMAS = equations.CM_SIGMAS


def common_mode_spread(design, corner, lookup, basis, mismatch):
    # the output common mode at rest and its sigma over threshold mismatch: each device's (or side
    # pair's) sensitivity from the table-based solution with its threshold raised and lowered by
    # SHIFT_V, times the threshold sigma that the kit's coefficient gives its area, summed in power
    opamp = basis["opamp"]
    vcm = opamp["common_mode_v"]
    arguments = (design, corner, lookup, corner.vdd, vcm, opamp["bias_current_ua"] * 1e-6)
    rest = bias.solve(*arguments).voltage("OUTP")
    names = {device.name for device in design.devices}
    paired = {name: pair for pair in PAIRS if set(pair) <= names for name in pair}
    groups, seen = [], set()
    for device in design.devices:
        if device.kind in tables.MODELS and device.name not in seen:
            group = paired.get(device.name, (device.name,))
            seen.update(group)
            groups.append(group)
    devices = {}
    for group in groups:
        moved = [bias.solve(*arguments, shifts={name: sign * SHIFT_V for name in group}).voltage("OUTP") for sign in (1, -1)]
        # a pair moved together shifts the common mode of both sides, and one device of it half as much
        sensitivity = (moved[0] - moved[1]) / (2 * SHIFT_V) / len(group)
        for name in group:
            devices[name] = equations.contribution(design.device(name), sensitivity, mismatch)
    sigma = equations.summed_in_power(devices)
    mean = (rest - vcm) * 1e3

    # the equations' figures of the same point beside them, which the sizing uses
    prediction, _, table = evaluate(design, corner, lookup, basis, mismatch)
    for name, entry in devices.items():
        entry["equations_mv"] = table[name].get("cm_mv")
    return {
        "mean_mv": mean, "sigma_mv": sigma, "bound_mv": equations.spread_bound(mean, sigma), "devices": devices,
        "equations_sigma_mv": prediction["cm_sigma_mv"],
    }


def spread(source, limits, basis, folder=tables.DEFAULT_FOLDER, names=SPREAD_CORNERS):
    design = load(source)
    found = {corner.name: corner for corner in runs.corners(limits)}
    missing = [name for name in names if name not in found]
    if missing:
        raise design_module.DesignError(f"{limits}: no corner {', '.join(missing)}")
    lookup = tables.Lookup(folder)
    mismatch = kit.mismatch()

    def one(name):
        return common_mode_spread(design, found[name], lookup, basis, mismatch)

    return design, dict(zip(names, runs.pool_map(one, names, len(names))))
