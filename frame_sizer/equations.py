import math

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
# effective wiring of a node: wiring less the junction area that the layout shares, fitted so that the
# predicted phase margins met those extracted from the layout of the hand-sized point, and kept unchanged
# for the sized point
WIRING_BASE_F = 20e-15
WIRING_PER_UM_F = 0.15e-15
SPOT_HZ = 1e4
# sigmas of the output common mode's spread that the sizing holds inside the specification's window
CM_SIGMAS = 3.9
# overlap capacitances of the gate, each with the pin at its other end
OVERLAPS = {"cgsol": "s", "cgdol": "d", "cgbol": "b"}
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
            pins = device.pins
            # an overlap joins the gate to one other pin and counts where exactly one of the two is on the
            # net, so a diode's drain overlap counts nowhere. At a source, cgs alone stands for the intrinsic
            # charge and the overlap, because it already exceeds the two together.
            if pins["g"] == net:
                total += self(device.name, "cgg")
                total += sum(self(device.name, overlap) for overlap, pin in OVERLAPS.items() if pins[pin] != net)
            if pins["d"] == net and pins["g"] != net:
                total += self(device.name, "cjd") + self(device.name, "cgdol")
            elif pins["d"] == net:
                # a diode's node carries its drain charge as well, which falls as its gate rises (cdg)
                total += self(device.name, "cjd") + self(device.name, "cdd") - self(device.name, "cdg")
            if pins["s"] == net:
                total += self(device.name, "cjs") + self(device.name, "cgs")
        return total


def unity_gain(gm1, gm6, conductance, c_out):
    return 2 * gm1 * gm6 / (conductance * c_out)


def dynamics(g, gm1, gm6, g_p_node, load_f, wiring):
    c_out = load_f + g.node_capacitance("OUTP", wiring)
    wt = unity_gain(gm1, gm6, g_p_node, c_out)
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


def output_resistance(g, side):
    # the cascoded sink and source of one output in parallel, each device below its cascode beside its neighbour
    sink, fixed, cascode_n = f"M6_{side}", f"M9_{side}", f"M6C_{side}"
    source, standing, cascode_p = f"M8_{side}", f"M10_{side}", f"M8C_{side}"
    r_below_n = 1 / (g(sink, "gds") + g(fixed, "gds"))
    r_below_p = 1 / (g(source, "gds") + g(standing, "gds"))
    r_n = r_below_n * (1 + (g(cascode_n, "gm") + g(cascode_n, "gmb")) / g(cascode_n, "gds")) + 1 / g(cascode_n, "gds")
    r_p = r_below_p * (1 + g(cascode_p, "gm") / g(cascode_p, "gds")) + 1 / g(cascode_p, "gds")
    return r_n * r_p / (r_n + r_p)


def unity_crossing(gain, poles, steps=200):
    # |T| falls monotonically, and |T| < gain pmin / w bounds the crossing from above
    if not gain > 1:
        return math.nan
    low, high = min(poles) * 1e-12, gain * min(poles)
    for _ in range(steps):
        middle = math.sqrt(low * high)
        magnitude = gain / math.prod(math.hypot(1, middle / pole) for pole in poles)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return math.sqrt(low * high)


def common_mode_loop(g, load_f, r_outputs):
    # sense branch current per volt of output common mode, MC3 and MC4 in triode below the MC2 cascode
    gm_sense = g("MC3", "gm") + g("MC4", "gm")
    g_sense = g("MC3", "gds") + g("MC4", "gds")
    g_cascode = g("MC2", "gm") + g("MC2", "gmb") + g("MC2", "gds")
    g_diode = g("MC1", "gm") + g("MC1", "gds")
    detector = gm_sense * g_cascode / (g_cascode + g_sense * (1 + g("MC2", "gds") / g_diode))

    # CP1 to CMG through MC9, CMG held by the MC10 diode and the drains beside it
    mirror = g("MC9", "gm") / g_diode
    g_gate = g("MC10", "gm") + g("MC10", "gds") + g("MC9", "gds") + g("MC13", "gds") + g("MC14", "gds")
    gm9 = g("M9_1", "gm") + g("M9_2", "gm")

    # the common mode sees both outputs in parallel, and the M9 current reaches them through the N nodes
    g_outputs = sum(1 / r for r in r_outputs)
    c_outputs = 2 * load_f + g.node_capacitance("OUTP") + g.node_capacitance("OUTN")
    g_n = sum(g(f"M6C_{side}", "gm") + g(f"M6C_{side}", "gmb") for side in (1, 2))
    c_n = g.node_capacitance("N1") + g.node_capacitance("N2")

    gain = detector * mirror * gm9 / (g_gate * g_outputs)
    poles = {
        "outputs": g_outputs / c_outputs,
        "xs": (g_cascode + g_sense) / g.node_capacitance("XS"),
        "cp1": g_diode / g.node_capacitance("CP1"),
        "cmg": g_gate / g.node_capacitance("CMG"),
        "n": g_n / c_n,
    }
    unity = unity_crossing(gain, poles.values())
    margin = 180 - sum(math.degrees(math.atan(unity / pole)) for pole in poles.values())
    return {"gain": gain, "unity": unity, "margin": margin, "poles": poles, "detector": detector, "gm9": gm9}


# the detector's devices that the budget of the output common mode names
DETECTOR_MIRRORS = ("MC1", "MC5", "MC9", "MC11", "MC12", "MC13")
DETECTOR_CASCODES = ("MC2", "MC6")
DETECTOR_PAIRS = ("MC3", "MC4", "MC7", "MC8")
# the devices that feed the detector from VDD, whose current the budget bounds at tt
DETECTOR_SUPPLY = ("MC1", "MC5", "MC9", "MC11", "MC14")
# the preamplifier, tail and bias devices move both outputs' currents alike and are left out, because
# in the shifted solutions of the sized point each of them gives less than 0.06 mV
SPREAD_LEFT_OUT = "preamplifier, tail and bias devices"


class SpreadError(ValueError):
    pass


def threshold_sigma(device, mismatch):
    # the group's threshold sigma, every instance drawn on its own
    if device.kind not in mismatch:
        raise SpreadError(f"{device.name}: no threshold coefficient for {device.kind}")
    return mismatch[device.kind].threshold_v_um / math.sqrt(device.w * device.l * device.count)


def largest_share(devices, names):
    # the device of names with the largest contribution, the earlier name on a tie
    missing = [name for name in names if name not in devices]
    if missing:
        raise SpreadError(f"no contribution of {', '.join(missing)}")
    found = None
    for name in names:
        value = devices[name]["contribution_mv"]
        if found is None or value > found[1]:
            found = (name, value)
    return found


def common_mode_sensitivities(g):
    # volts of output common mode at rest per volt of a device's threshold (its magnitude raised). The
    # loop settles where the sense branch, through the MC1/MC9 mirror, makes up any current that an error
    # adds at CMG with CMG held where M9 sinks what the outputs need.
    gm_sense = g("MC3", "gm") + g("MC4", "gm")
    g_sense = g("MC3", "gds") + g("MC4", "gds")
    g_cascode = g("MC2", "gm") + g("MC2", "gmb") + g("MC2", "gds")
    g_diode = g("MC1", "gm") + g("MC1", "gds")
    detector = gm_sense * g_cascode / (g_cascode + g_sense * (1 + g("MC2", "gds") / g_diode))
    per_amp = g_diode / (g("MC9", "gm") * detector)

    # reference branch into CMG through MC5, MC11 and the MC12/MC13 mirror
    g_reference = g("MC7", "gds") + g("MC8", "gds")
    g_cascode_r = g("MC6", "gm") + g("MC6", "gmb") + g("MC6", "gds")
    g_cp2 = g("MC5", "gm") + g("MC5", "gds")
    g_cr = g("MC12", "gm") + g("MC12", "gds") + g("MC11", "gds")
    degeneration_r = g_cascode_r / (g_cascode_r + g_reference * (1 + g("MC6", "gds") / g_cp2))
    to_cmg = g("MC11", "gm") / g_cp2 * g("MC13", "gm") / g_cr

    # an output current error moves CMG by its share of the M9 transconductance, and the drains at CMG
    # ask the sense branch for that much more
    g_gate = g("MC10", "gm") + g("MC10", "gds") + g("MC9", "gds") + g("MC13", "gds") + g("MC14", "gds")
    gm9 = g("M9_1", "gm") + g("M9_2", "gm")
    per_output_amp = g_gate / gm9 * per_amp

    found = {
        "MC3": g("MC3", "gm") / gm_sense,
        "MC4": g("MC4", "gm") / gm_sense,
        "MC2": g_sense * g("MC2", "gm") / (g_cascode * gm_sense),
        "MC1": -g("MC1", "gm") / g_diode * g("MC9", "gm") * per_amp,
        "MC9": g("MC9", "gm") * per_amp,
        "MC10": -g("MC10", "gm") * per_amp,
        "MC14": g("MC14", "gm") * per_amp,
        "MC13": -g("MC13", "gm") * per_amp,
        "MC12": g("MC12", "gm") / g_cr * g("MC13", "gm") * per_amp,
        "MC11": -g("MC11", "gm") * g("MC13", "gm") / g_cr * per_amp,
        "MC5": g("MC5", "gm") / g_cp2 * g("MC11", "gm") * g("MC13", "gm") / g_cr * per_amp,
        "MC6": -g_reference * g("MC6", "gm") / g_cascode_r * degeneration_r * to_cmg * per_amp,
        "MC7": -g("MC7", "gm") * degeneration_r * to_cmg * per_amp,
        "MC8": -g("MC8", "gm") * degeneration_r * to_cmg * per_amp,
    }
    for side, other in ((1, 2), (2, 1)):
        g_mirror = g(f"M7_{side}", "gm") + g(f"M7_{side}", "gds") + g(f"M5_{side}", "gds")
        found[f"M9_{side}"] = g(f"M9_{side}", "gm") * per_output_amp
        found[f"M6_{side}"] = g(f"M6_{side}", "gm") * per_output_amp
        found[f"M8_{side}"] = -g(f"M8_{side}", "gm") * per_output_amp
        found[f"M10_{side}"] = -g(f"M10_{side}", "gm") * per_output_amp
        found[f"M6C_{side}"] = (g(f"M6_{side}", "gds") + g(f"M9_{side}", "gds")) * per_output_amp
        found[f"M8C_{side}"] = -(g(f"M8_{side}", "gds") + g(f"M10_{side}", "gds")) * per_output_amp
        # the diode of one side sets the source of the other
        found[f"M7_{side}"] = g(f"M7_{side}", "gm") / g_mirror * g(f"M8_{other}", "gm") * per_output_amp
        found[f"M5_{side}"] = -g(f"M5_{side}", "gm") / g_mirror * g(f"M8_{other}", "gm") * per_output_amp
    return found


def contribution(device, sensitivity, mismatch):
    # a device's share of the sigma of the output common mode, from its sensitivity (V/V) and threshold sigma
    sigma_vth = threshold_sigma(device, mismatch)
    return {"sensitivity": sensitivity, "sigma_vth_mv": sigma_vth * 1e3, "contribution_mv": abs(sensitivity) * sigma_vth * 1e3}


def summed_in_power(devices):
    return math.sqrt(sum(entry["contribution_mv"] ** 2 for entry in devices.values()))


def spread_bound(mean_mv, sigma_mv):
    return abs(mean_mv) + CM_SIGMAS * sigma_mv


def strongest_inversion(g, names):
    # the largest gm/ID among the devices, the mirror that sits nearest weak inversion
    return max(g(name, "gm") / g(name, "ids") for name in names)


def common_mode_spread(g, mismatch, rest_v, vcm):
    # each device's share of the sigma of the output common mode at rest, the budget's figures beside it
    sensitivities = common_mode_sensitivities(g)
    devices = {name: contribution(g.design.device(name), value, mismatch) for name, value in sensitivities.items()}
    sigma = summed_in_power(devices)
    mean = (rest_v - vcm) * 1e3

    figures = {
        "cm_rest_mv": mean,
        "cm_rest_abs_mv": abs(mean),
        "cm_sigma_mv": sigma,
        "cm_bound_mv": spread_bound(mean, sigma),
        "cm_mirror_share_mv": largest_share(devices, DETECTOR_MIRRORS + DETECTOR_CASCODES)[1],
        "cm_pair_share_mv": largest_share(devices, DETECTOR_PAIRS)[1],
        "cm_mirror_gm_id": strongest_inversion(g, DETECTOR_MIRRORS),
        "detector_ua": sum(g(name, "ids") for name in DETECTOR_SUPPLY) * 1e6,
    }
    return figures, devices


def current_mismatch(g, device, mismatch):
    # variance of a group's drain current from the kit's threshold and current-factor terms, each
    # instance drawn on its own, so the area is that of every instance together
    area = device.w * device.l * device.count
    coefficients = mismatch[device.kind]
    gm, ids = g(device.name, "gm"), g(device.name, "ids")
    return (gm**2 * coefficients.threshold_v_um**2 + ids**2 * coefficients.current_factor_um**2) / area


def slew(steps, c_out):
    # the bench reports the slower of the two steps, each output charged by its sink or source less the idle one
    step = min(steps.values(), key=lambda step: step["current"])
    return {
        "slew_v_per_us": step["current"] / c_out / 1e6,
        "slew_sink_ua": step["sink"] * 1e6,
        "slew_source_ua": step["source"] * 1e6,
        "slew_idle_sink_ua": step["idle_sink"] * 1e6,
        "slew_idle_source_ua": step["idle_source"] * 1e6,
        "slew_m6_ua": step["m6"] * 1e6,
        "slew_m8_ua": step["m8"] * 1e6,
        "slew_m6_margin_v": step["m6_margin"],
        "slew_m8_margin_v": step["m8_margin"],
    }


def output_swing(op, corner):
    # each output's range where M6C and M8C stay in saturation (VDS at least the VDSAT of the tables), the
    # N and Q nodes under them held at rest. The common-mode loop moves the outputs in opposite directions
    # about their common mode at rest.
    devices = op["devices"]

    def drop(name, quantity):
        return abs(devices[name][quantity])

    common = op["nodes"]["OUTP"]
    low = {side: drop(f"M6_{side}", "vds") + drop(f"M6C_{side}", "vdss") for side in (1, 2)}
    high = {side: corner.vdd - drop(f"M8_{side}", "vds") - drop(f"M8C_{side}", "vdss") for side in (1, 2)}

    # the cascodes hold M6 and M8 where they are at rest, so either one in triode there leaves no range
    saturated = all(drop(name, "vds") >= drop(name, "vdss") for name in ("M6_1", "M6_2", "M8_1", "M8_2"))
    up = min(high[1] - common, common - low[2])
    down = min(high[2] - common, common - low[1])
    swing = 2 * (max(up, 0.0) + max(down, 0.0)) if saturated else 0.0
    return {"swing_v": swing, "swing_low_v": max(low.values()), "swing_high_v": min(high.values())}


def predict(design, op, corner, load_f, mismatch=None):
    g = Totals(design, op)
    kt4 = 4 * BOLTZMANN * (corner.temp + 273.15)

    gm1 = g("M1", "gm")
    g_p_node = g("M3", "gm") + g("M3", "gds") + g("M3B", "gds") + g("M1", "gds")
    apre = gm1 / g_p_node
    g_sink = g("M6_1", "gm")
    g_source = g("M5_2", "gm") * g("M8_1", "gm") / g("M7_2", "gm")
    gm6 = (g_sink + g_source) / 2
    gm3 = g("M3", "gm")
    ratio = gm3 / gm6

    wt, phase, c_out, p_node, mirror = dynamics(g, gm1, gm6, g_p_node, load_f, wiring=True)
    wt_schematic, phase_schematic, c_out_schematic, *_ = dynamics(g, gm1, gm6, g_p_node, load_f, wiring=False)

    # eq. 9 as the paper writes it, with the diode's gm3 alone in place of the P node's conductance
    wt_eq9 = unity_gain(gm1, gm6, gm3, c_out)
    wt_eq9_schematic = unity_gain(gm1, gm6, gm3, c_out_schematic)

    r_out = output_resistance(g, 1)
    gain = apre * 2 * gm6 * r_out
    loop = common_mode_loop(g, load_f, (r_out, output_resistance(g, 2)))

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
    thermal = flicker = offset = 0.0
    groups = {}
    for group, (names, factor) in referral.items():
        part_thermal = part_flicker = 0.0
        for name in names:
            white, pink = current_noise(name, SPOT_HZ)
            part_thermal += white * factor
            part_flicker += pink * factor
            if mismatch is not None:
                offset += current_mismatch(g, design.device(name), mismatch) * factor
        thermal += part_thermal
        flicker += part_flicker
        groups[group] = math.sqrt(part_thermal + part_flicker) * 1e9

    # noise efficiency factor of the white floor, Itot the supply current
    thermal_voltage = BOLTZMANN * (corner.temp + 273.15) / ELEMENTARY_CHARGE
    nef = math.sqrt(thermal) * math.sqrt(2 * op["idd"] / (math.pi * thermal_voltage * kt4))

    prediction = {
        "ugb_mhz": wt / (2 * math.pi) / 1e6,
        "wt_mrad_s": wt / 1e6,
        "ugb_eq9_mhz": wt_eq9 / (2 * math.pi) / 1e6,
        "wt_eq9_mrad_s": wt_eq9 / 1e6,
        "gain_db": 20 * math.log10(gain),
        "pm_deg": 90 - phase,
        "ugb_schematic_mhz": wt_schematic / (2 * math.pi) / 1e6,
        "ugb_eq9_schematic_mhz": wt_eq9_schematic / (2 * math.pi) / 1e6,
        "pm_schematic_deg": 90 - phase_schematic,
        "vn_10k_nv": math.sqrt(thermal + flicker) * 1e9,
        "vn_thermal_nv": math.sqrt(thermal) * 1e9,
        "vn_flicker_10k_nv": math.sqrt(flicker) * 1e9,
        "idd_ua": op["idd"] * 1e6,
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
        "nef": nef,
        **({"offset_3sigma_mv": 3 * math.sqrt(offset) * 1e3} if mismatch is not None else {}),
        "cm_loop_gain_db": 20 * math.log10(loop["gain"]) if loop["gain"] > 0 else math.nan,
        "cm_ugb_mhz": loop["unity"] / (2 * math.pi) / 1e6,
        "cm_pm_deg": loop["margin"],
        "cm_detector_gm_us": loop["detector"] * 1e6,
        "cm_m9_gm_us": loop["gm9"] * 1e6,
        **{f"cm_pole_{node}_mrad_s": pole / 1e6 for node, pole in loop["poles"].items()},
        **output_swing(op, corner),
    }
    # an ngspice operating point carries no slewing state, so its prediction has no slew
    if "large_signal" in op:
        prediction.update(slew(op["large_signal"], c_out))
    return prediction, groups
