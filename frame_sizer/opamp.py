import math
from pathlib import Path

from . import design as design_module
from . import netlist, runs

DEVICES = (
    "M0", "M1", "M2", "M3", "M4", "M3B", "M4B",
    "M5_1", "M5_2", "M6_1", "M6_2", "M6C_1", "M6C_2", "M7_1", "M7_2",
    "M8_1", "M8_2", "M8C_1", "M8C_2", "M9_1", "M9_2", "M10_1", "M10_2",
    "MC1", "MC2", "MC3", "MC4", "MC5", "MC6", "MC7", "MC8", "MC9", "MC10",
    "MC11", "MC12", "MC13", "MC14",
    "MB1", "MB2", "RB", "MB3", "MB4", "MB5", "MB6", "MB7", "MB8", "MB9", "MB10", "MB11",
)
QUANTITIES = ("ids", "gm", "gds", "gmb", "vgs", "vds", "vdss", "cgg", "cgs", "cdg", "cdd", "cgsol", "cgdol", "cjd", "cjs", "sid", "sfl")
NODES = ("OUTP", "OUTN", "P1", "P2", "TAIL", "N1", "Q1", "G7_1", "CMG", "PB", "NB", "VCN", "VCP", "VBX")
BOLTZMANN = 1.380649e-23
# effective wiring of a node: wiring less the junction area that the layout shares, fitted so that the
# predicted phase margins meet those extracted from the first layout of this design point
WIRING_BASE_F = 20e-15
WIRING_PER_UM_F = 0.15e-15
SPOT_HZ = 1e4
# flicker exponents of the kit's hv PSP cards (parameter efo); sfl is the density at 1 Hz
FLICKER_EXPONENT = {"nmos": 1.0, "pmos": 1.152}


def load(path):
    return design_module.load(path, required=DEVICES)


def bench(design, corner, control, mismatch=False):
    lines = [
        f"{design.name} operating point at {corner.name}",
        *corner.library_lines(mismatch),
        netlist.write_plain(design, design.path).rstrip(),
        f"vdd vdd 0 {corner.vdd}",
        "vcm vcm 0 1.65",
        "ibias vdd ibias 5u",
        "xdut vdd 0 inp inn outp outn vcm ibias opamp",
        "cloadp outp 0 5p",
        "cloadn outn 0 5p",
        # dc loop closed through the inductors, open above a microhertz, below the dominant pole near 1 Hz
        "lfbp outp inn 1e15",
        "lfbn outn inp 1e15",
        "vsig sig 0 dc 0 ac 1",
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
            control.append(f"echo {device.name.lower()}.{quantity} = $&{_probe(device)}[{quantity}]")
    return control


def operating_point(design, corner, folder):
    expect = ["idd"] + [f"v_{node.lower()}" for node in NODES]
    expect += [
        f"{device.name.lower()}.{quantity}"
        for device in design.devices
        if device.kind != "rppd"
        for quantity in QUANTITIES
    ]
    figures = runs.run_deck(bench(design, corner, op_control(design)), folder, expect)
    devices = {}
    for device in design.devices:
        if device.kind == "rppd":
            continue
        devices[device.name] = {quantity: figures[f"{device.name.lower()}.{quantity}"] for quantity in QUANTITIES}
    nodes = {node: figures[f"v_{node.lower()}"] for node in NODES}
    return {"idd": -figures["idd"], "nodes": nodes, "devices": devices}


class Totals:
    def __init__(self, design, op):
        self.design = design
        self.op = op

    def __call__(self, name, quantity):
        return self.op["devices"][name][quantity] * self.design.device(name).count

    def wiring(self, net):
        width = sum(
            device.w * device.count
            for device in self.design.devices
            for pin in device.pins.values()
            if pin == net
        )
        return WIRING_BASE_F + WIRING_PER_UM_F * width

    def node_capacitance(self, net, wiring=True):
        total = self.wiring(net) if wiring else 0.0
        for device in self.design.devices:
            if device.kind == "rppd":
                continue
            if device.pins["g"] == net:
                total += self(device.name, "cgg")
            if device.pins["d"] == net:
                total += self(device.name, "cjd") + self(device.name, "cgdol")
            if device.pins["s"] == net:
                total += self(device.name, "cjs") + self(device.name, "cgs")
        return total


def dynamics(g, gm1, gm6, g_p_node, load_f, wiring):
    c_out = load_f + g.node_capacitance("OUTP", wiring)
    wt = 2 * gm1 * gm6 / (g_p_node * c_out)
    p_node = g_p_node / g.node_capacitance("P1", wiring)
    mirror = g("M7_1", "gm") / g.node_capacitance("G7_1", wiring)
    cascode_n = (g("M6C_1", "gm") + g("M6C_1", "gmb")) / g.node_capacitance("N1", wiring)
    cascode_p = g("M8C_1", "gm") / g.node_capacitance("Q1", wiring)
    phase = math.degrees(math.atan(wt / p_node))
    phase += math.degrees(math.atan(wt / mirror) - math.atan(wt / (2 * mirror)))
    phase += math.degrees(math.atan(wt / cascode_n) + math.atan(wt / cascode_p)) / 2

    # drain charge lags the gate in the long weak-inversion devices, a zero at gm / cdg in each path
    def lag(name):
        return math.degrees(math.atan(wt * g(name, "cdg") / g(name, "gm")))

    phase += lag("M1") + (lag("M6_1") + lag("M5_2") + lag("M8_1")) / 2
    return wt, phase, c_out, p_node, mirror


def predict(design, op, corner, load_f):
    g = Totals(design, op)
    kt4 = 4 * BOLTZMANN * (corner.temp + 273.15)

    gm1 = g("M1", "gm")
    g_p_node = g("M3", "gm") + g("M3", "gds") + g("M3B", "gds") + g("M1", "gds")
    apre = gm1 / g_p_node
    g_sink = g("M6_1", "gm")
    g_source = g("M5_2", "gm") * g("M8_1", "gm") / g("M7_2", "gm")
    gm6 = (g_sink + g_source) / 2
    ratio = g("M3", "gm") / gm6

    wt, phase, c_out, p_node, mirror = dynamics(g, gm1, gm6, g_p_node, load_f, wiring=True)
    wt_schematic, phase_schematic, *_ = dynamics(g, gm1, gm6, g_p_node, load_f, wiring=False)

    # cascoded output resistances, each device below its cascode in parallel with its neighbour
    r_below_n = 1 / (g("M6_1", "gds") + g("M9_1", "gds"))
    r_below_p = 1 / (g("M8_1", "gds") + g("M10_1", "gds"))
    r_n = r_below_n * (1 + (g("M6C_1", "gm") + g("M6C_1", "gmb")) / g("M6C_1", "gds")) + 1 / g("M6C_1", "gds")
    r_p = r_below_p * (1 + g("M8C_1", "gm") / g("M8C_1", "gds")) + 1 / g("M8C_1", "gds")
    r_out = r_n * r_p / (r_n + r_p)
    gain = apre * 2 * gm6 * r_out

    # noise currents referred to the differential input, common-mode sources drop out by symmetry
    def current_noise(name, f):
        return g(name, "sid"), g(name, "sfl") / f ** FLICKER_EXPONENT[design.device(name).kind]

    output_gm = gm1 * (g_sink + g_source) / g_p_node
    mirror_gain = g("M8_1", "gm") / g("M7_2", "gm")
    referral = {
        "input pair": (("M1", "M2"), 1 / gm1**2),
        "diode loads and bleeds": (("M3", "M4", "M3B", "M4B"), 1 / gm1**2),
        "output sinks and sources": (("M6_1", "M6_2", "M8_1", "M8_2"), 1 / output_gm**2),
        "mirror path": (("M5_1", "M5_2", "M7_1", "M7_2"), (mirror_gain / output_gm) ** 2),
        "common-mode sinks and fixed sources": (("M9_1", "M9_2", "M10_1", "M10_2"), 1 / output_gm**2),
        "output cascodes": (
            ("M6C_1", "M6C_2", "M8C_1", "M8C_2"),
            (max(g("M6_1", "gds") / g("M6C_1", "gm"), g("M8_1", "gds") / g("M8C_1", "gm")) / output_gm) ** 2,
        ),
    }
    thermal = flicker = 0.0
    groups = {}
    for group, (names, factor) in referral.items():
        part_thermal = part_flicker = 0.0
        for name in names:
            white, pink = current_noise(name, SPOT_HZ)
            part_thermal += white * factor
            part_flicker += pink * factor
        thermal += part_thermal
        flicker += part_flicker
        groups[group] = math.sqrt(part_thermal + part_flicker) * 1e9

    tail = g("M0", "ids")
    bleed = g("M3B", "ids")
    current_ratio = g("M3", "ids") / g("M6_1", "ids")
    slew = 2 * (tail - bleed) / (current_ratio * c_out)

    prediction = {
        "ugb_mhz": wt / (2 * math.pi) / 1e6,
        "wt_mrad_s": wt / 1e6,
        "gain_db": 20 * math.log10(gain),
        "pm_deg": 90 - phase,
        "ugb_schematic_mhz": wt_schematic / (2 * math.pi) / 1e6,
        "pm_schematic_deg": 90 - phase_schematic,
        "vn_10k_nv": math.sqrt(thermal + flicker) * 1e9,
        "vn_thermal_nv": math.sqrt(thermal) * 1e9,
        "vn_flicker_10k_nv": math.sqrt(flicker) * 1e9,
        "idd_ua": op["idd"] * 1e6,
        "slew_v_per_us": slew / 1e6,
        "apre": apre,
        "gm3_over_gm6": ratio,
        "gm1_us": gm1 * 1e6,
        "gm6_mean_us": gm6 * 1e6,
        "gm6_sink_us": g_sink * 1e6,
        "gm6_source_us": g_source * 1e6,
        "cout_pf": c_out * 1e12,
        "p_node_mrad_s": p_node / 1e6,
        "mirror_pole_mrad_s": mirror / 1e6,
        "m9_ua": g("M9_1", "ids") * 1e6,
        "gamma_input_pair": g("M1", "sid") / (kt4 * gm1),
    }
    return prediction, groups


def summary(design, op):
    g = Totals(design, op)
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


def render(design, source, results):
    lines = [
        f"# generated by frame-sizer point {design.name} from {source}; edit the source and rerun, not this file",
        source.read_text(),
    ]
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


CHECKED = ("ugb_mhz", "gain_db", "pm_deg", "vn_10k_nv", "idd_ua")
# the schematic carries no wiring, so it is held to the predictions without the wiring estimate
SCHEMATIC_KEY = {"ugb_mhz": "ugb_schematic_mhz", "pm_deg": "pm_schematic_deg"}


def small_signal_control():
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
        f"noise v(outp,outn) vsig lin 2 {SPOT_HZ:g} {SPOT_HZ * 1.001:g}",
        "setplot noise1",
        "let spot = inoise_spectrum[0]",
        "echo vn_10k_nv = $&spot",
    ]


def simulate(design, corner, folder):
    figures = runs.run_deck(bench(design, corner, small_signal_control()), folder, CHECKED)
    return {
        "ugb_mhz": figures["ugb_mhz"] / 1e6,
        "gain_db": figures["gain_db"],
        "pm_deg": 180 + figures["pm_deg"],
        "vn_10k_nv": figures["vn_10k_nv"] * 1e9,
        "idd_ua": -figures["idd_ua"] * 1e6,
    }


def check(path, limits, work):
    design = load(path)
    predictions = design.tables.get("prediction")
    if not isinstance(predictions, dict):
        raise design_module.DesignError(f"{path}: holds no [prediction.CORNER] tables")
    selected = runs.corners(limits)
    missing = [corner.name for corner in selected if corner.name not in predictions]
    if missing:
        raise design_module.DesignError(f"{path}: no prediction for {', '.join(missing)}")

    def one(corner):
        return corner.name, simulate(design, corner, Path(work) / corner.name)

    rows = []
    for corner, simulated in runs.pool_map(one, selected):
        for figure in CHECKED:
            key = SCHEMATIC_KEY.get(figure, figure)
            if key not in predictions[corner]:
                raise design_module.DesignError(f"{path}: prediction.{corner} has no {key}")
            rows.append((corner, figure, float(predictions[corner][key]), simulated[figure]))
    return rows


def point(source, limits, basis, work):
    design = load(source)
    load_f = basis["opamp"]["load_pf"] * 1e-12

    def one(corner):
        op = operating_point(design, corner, Path(work) / corner.name)
        prediction, groups = predict(design, op, corner, load_f)
        return corner.name, (prediction, groups, summary(design, op))

    results = dict(runs.pool_map(one, runs.corners(limits)))
    return render(design, Path(source), results)
