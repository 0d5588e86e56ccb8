import math

BOLTZMANN = 1.380649e-23
# effective wiring of a node: wiring less the junction area that the layout shares, fitted so that the
# predicted phase margins meet those extracted from the first layout of this design point
WIRING_BASE_F = 20e-15
WIRING_PER_UM_F = 0.15e-15
SPOT_HZ = 1e4
# flicker exponents of the kit's hv PSP cards (parameter efo); sfl is the density at 1 Hz
FLICKER_EXPONENT = {"nmos": 1.0, "pmos": 1.152}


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
