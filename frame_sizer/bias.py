import math

from . import tables

ITERATIONS = 200
TOLERANCE_V = 1e-7
GUESS_STEP_V = 0.01
# the sweep's lowest VDS, the least voltage a node may leave across a device
MARGIN_V = tables.VDS[0]
# the op-amp at rest: both outputs at the common mode, each input tied to the opposite output
SYMMETRIC = {"P2": "P1", "G7_2": "G7_1", "Q2": "Q1", "N2": "N1", "OUTN": "OUTP", "INP": "OUTP", "INN": "OUTP"}
QUANTITIES = (
    "ids", "gm", "gds", "gmb", "cgg", "cgs", "cdg", "cdd", "cgsol", "cgdol", "cgbol", "cjd", "cjs", "sid", "sfl",
)


class BiasError(RuntimeError):
    pass


class Clamped(Exception):
    def __init__(self, value):
        super().__init__(value)
        self.value = value


def root(function, low, high, what, clamp=False, guess=None):
    # a bracket grown from the guess, then Illinois false position with a bisection step when it stalls
    if guess is not None and low < guess < high:
        step = GUESS_STEP_V
        a, b = max(low, guess - step), min(high, guess + step)
        f_a, f_b = function(a), function(b)
        while (f_a > 0) == (f_b > 0) and f_a != 0 and f_b != 0 and (a > low or b < high):
            step *= 4
            a, b = max(low, guess - step), min(high, guess + step)
            f_a, f_b = function(a), function(b)
        low, high, f_low, f_high = a, b, f_a, f_b
    else:
        f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        if clamp:
            # a monotonic residual has its root beyond the end nearer zero
            raise Clamped(low if abs(f_low) < abs(f_high) else high)
        raise BiasError(f"{what}: no solution between {low:.4g} V and {high:.4g} V (residuals {f_low:.3g} and {f_high:.3g})")
    side = 0
    for count in range(ITERATIONS):
        if count % 4 == 3:
            middle = 0.5 * (low + high)
        else:
            middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_middle = function(middle)
        if f_middle == 0:
            return middle
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
            if side == -1:
                f_high *= 0.5
            side = -1
        else:
            high, f_high = middle, f_middle
            if side == 1:
                f_low *= 0.5
            side = 1
        if high - low < TOLERANCE_V:
            return middle
    raise BiasError(f"{what}: no convergence within {ITERATIONS} steps")


def terminals(kind, d, g, s, b):
    # vgs, vds and vsb, magnitudes for a pmos
    if kind == "nmos":
        return g - s, d - s, s - b
    return s - g, s - d, b - s


def bounds(design, mapping=None):
    # for every net, each terminal voltage of a device on it that the tables bound, as its
    # coefficient on the net (one or minus one), the other net with its sign, and the table's range
    mapping = mapping or {}
    found = {}
    limits = {"vgs": tables.VGS_RANGE, "vds": (MARGIN_V, tables.VDS[-1]), "vsb": (tables.VSB[0], tables.VSB[-1])}
    for device in design.devices:
        if device.kind not in tables.MODELS:
            continue
        pins = {pin: mapping.get(device.pins[pin], device.pins[pin]) for pin in ("d", "g", "s", "b")}
        sign = 1 if device.kind == "nmos" else -1
        for net in dict.fromkeys(pins.values()):
            for quantity, (plus, minus) in {"vgs": ("g", "s"), "vds": ("d", "s"), "vsb": ("s", "b")}.items():
                if quantity == "vsb":
                    plus, minus = ("s", "b") if sign > 0 else ("b", "s")
                elif sign < 0:
                    plus, minus = minus, plus
                coefficient = (pins[plus] == net) - (pins[minus] == net)
                if coefficient == 0:
                    continue
                other, factor = (pins[minus], -1) if pins[plus] == net else (pins[plus], 1)
                found.setdefault(net, []).append((coefficient, other, factor, *limits[quantity]))
    return found


def span(design, net, volts, inner=(), mapping=None, found=None):
    # the voltages of net that keep every device on it inside the tables, other nets held
    found = bounds(design, mapping) if found is None else found
    low, high = -math.inf, math.inf
    for coefficient, other, factor, bottom, top in found.get(net, ()):
        if other in inner or other not in volts:
            continue
        offset = volts[other] * factor
        # coefficient x net + offset within bottom and top
        edges = ((bottom - offset) / coefficient, (top - offset) / coefficient)
        if coefficient < 0:
            edges = edges[::-1]
        low, high = max(low, edges[0]), min(high, edges[1])
    return low, high


class Circuit:
    def __init__(self, design, corner, lookup, vdd, vcm, ibias, shifts=None):
        self.design = design
        self.corner = corner
        self.vdd = vdd
        self.ibias = ibias
        self.volts = {"VDD": vdd, "VSS": 0.0, "VCM": vcm}
        self.models = {}
        self.devices = {}
        for device in design.devices:
            if device.kind in tables.MODELS:
                model = lookup.device(device.kind, corner, device.l, device.w / device.ng, device.ng)
                self.models[device.name] = model
                pins = tuple(SYMMETRIC.get(device.pins[pin], device.pins[pin]) for pin in ("d", "g", "s", "b"))
                self.devices[device.name] = (device, pins, device.w * device.count, model, device.kind == "nmos")
        self.bounds = bounds(design, SYMMETRIC)
        self.unmapped = bounds(design)
        resistors = [device for device in design.devices if device.kind == "rppd"]
        if len(resistors) != 1:
            raise BiasError(f"{design.path}: the bias reference needs exactly one rppd, not {len(resistors)}")
        self.resistor = resistors[0]
        self.lookup = lookup
        self.depth = 0
        self.final = False
        # thresholds of some devices raised, in volts, as a mismatch sample would
        self.shifts = dict(shifts or {})
        unknown = sorted(set(self.shifts) - set(self.devices))
        if unknown:
            raise BiasError(f"no MOS device named {', '.join(unknown)} to shift")

    def voltage(self, net):
        net = SYMMETRIC.get(net, net)
        if net not in self.volts:
            raise BiasError(f"net {net} has no voltage yet")
        return self.volts[net]

    def terminals(self, name):
        device, pins, *_ = self.devices[name]
        try:
            return terminals(device.kind, *(self.volts[net] for net in pins))
        except KeyError as error:
            raise BiasError(f"net {error.args[0]} has no voltage yet") from None

    def current(self, name):
        # drain current of every instance together, positive in the conducting sense; the terminals
        # are those of terminals(), written out because the bias solution spends its time here
        _, (d, g, s, b), width, model, nmos = self.devices[name]
        volts = self.volts
        try:
            d, g, s, b = volts[d], volts[g], volts[s], volts[b]
        except KeyError as error:
            raise BiasError(f"net {error.args[0]} has no voltage yet") from None
        vgs = g - s if nmos else s - g
        shift = self.shifts.get(name)
        if shift:
            # a root search can ask near VGS = 0, where the shift would leave the table, and the
            # current there is that of cut-off either way
            vgs = min(max(vgs - shift, tables.VGS_RANGE[0]), tables.VGS_RANGE[1])
        try:
            if nmos:
                return model.at("ids", vgs, d - s, s - b) * width
            return model.at("ids", vgs, s - d, b - s) * width
        except tables.TableError as error:
            raise BiasError(f"{name}: {error}") from None

    def span(self, net, inner):
        return span(self.design, net, self.volts, inner, found=self.bounds)

    def solve(self, net, residual, inner=(), low=-math.inf, high=math.inf, guess=None):
        span_low, span_high = self.span(net, set(inner))
        low, high = max(low, span_low), min(high, span_high)
        if not (math.isfinite(low) and math.isfinite(high)) or low >= high:
            raise BiasError(f"node {net} at {self.corner.name}: no voltage keeps its devices inside the tables ({low:.4g} V to {high:.4g} V)")

        def function(value):
            self.volts[net] = value
            return residual()

        # an inner node may rest at an end of its span while an outer node is still searching,
        # but never in the solution, where each node is evaluated once more at its outer nodes' values
        entry = self.final
        final = entry or self.depth == 0
        what = f"node {net} at {self.corner.name}"
        self.depth += 1
        self.final = False
        try:
            value = root(function, low, high, what, clamp=not final, guess=self.volts.get(net, guess))
        except Clamped as end:
            value = end.value
        finally:
            self.depth -= 1
            self.final = entry
        self.volts[net] = value
        self.final = final
        try:
            residual()
        finally:
            self.final = entry
        return value

    def resistance(self, volts):
        device = self.resistor
        return self.lookup.resistance(self.corner, device.w, device.l, volts)


def _diode(circuit, net, source, load):
    # a diode-connected device on net against the current of source
    return circuit.solve(net, lambda: circuit.current(source) - circuit.current(load))


def _reference(circuit):
    circuit.solve("IBIAS", lambda: circuit.current("MB1") - circuit.ibias)

    # constant-gm loop: MB2 and RB against the MB3 diode
    def residual():
        current = circuit.volts["RW"] / circuit.resistance(circuit.volts["RW"])
        circuit.solve("PB", lambda: circuit.current("MB3") - current)
        return circuit.current("MB2") - current

    volts = tables.rppd_volts()
    circuit.solve("RW", residual, inner=("PB",), low=volts[0], high=volts[-1])

    _diode(circuit, "NB", "MB4", "MB5")
    _diode(circuit, "VCN", "MB6", "MB7")
    _diode(circuit, "VBX", "MB10", "MB11")
    _diode(circuit, "VCP", "MB8", "MB9")


def _detector(circuit, sense, cascode, load, node, supply):
    # triode sensing pair under a cascode into a pmos diode
    def residual():
        current = sum(circuit.current(name) for name in sense)
        circuit.solve(supply, lambda: circuit.current(load) - current)
        return circuit.current(cascode) - current

    circuit.solve(node, residual, inner=(supply,))


def _preamplifier(circuit):
    def residual():
        circuit.solve("P1", lambda: circuit.current("M1") - circuit.current("M3") - circuit.current("M3B"))
        return circuit.current("M0") - circuit.current("M1") - circuit.current("M2")

    circuit.solve("TAIL", residual, inner=("P1",))
    _diode(circuit, "G7_1", "M5_1", "M7_1")


def _output(circuit):
    # pmos path: sources into Q, cascode to the output
    circuit.solve("Q1", lambda: circuit.current("M8_1") + circuit.current("M10_1") - circuit.current("M8C_1"))
    up = circuit.current("M8C_1")

    # detector, CMG, and the nmos path under its cascode
    _detector(circuit, ("MC3", "MC4"), "MC2", "MC1", "XS", "CP1")
    circuit.solve(
        "CMG",
        lambda: circuit.current("MC9") + circuit.current("MC14") - circuit.current("MC10") - circuit.current("MC13"),
    )
    circuit.solve("N1", lambda: circuit.current("M6C_1") - circuit.current("M6_1") - circuit.current("M9_1"))
    return up - circuit.current("M6C_1")


# the devices of each preamplifier side and of the output that its M6 sinks from, whose M8 is
# mirrored from the opposite side's diode
SIDES = {
    side: {
        "p": f"P{side}", "load": load, "bleed": f"{load}B", "feed": f"M5_{side}", "diode": f"M7_{side}",
        "mirror": f"G7_{side}", "sink": f"M6_{side}", "cm_sink": f"M9_{side}", "cascode_n": f"M6C_{side}",
        "n": f"N{side}", "source": f"M8_{side}", "fixed": f"M10_{side}", "cascode_p": f"M8C_{side}",
        "q": f"Q{side}",
    }
    for side, load in ((1, "M3"), (2, "M4"))
}
REST_NETS = ("VDD", "VSS", "NB", "PB", "VCN", "VCP", "CMG")


class Step:
    # both sides of the op-amp at one instant, the bias nets held at rest
    def __init__(self, circuit, volts):
        self.circuit = circuit
        self.volts = dict(volts)

    def terminals(self, name):
        device = self.circuit.devices[name][0]
        return terminals(device.kind, *(self.volts[device.pins[pin]] for pin in ("d", "g", "s", "b")))

    def at(self, name, quantity):
        try:
            return self.circuit.models[name].at(quantity, *self.terminals(name))
        except tables.TableError as error:
            raise BiasError(f"{name} in a slewing step: {error}") from None

    def current(self, name):
        return self.at(name, "ids") * self.circuit.devices[name][2]

    def solve(self, net, residual):
        low, high = span(self.circuit.design, net, self.volts, found=self.circuit.unmapped)
        what = f"node {net} of a slewing step at {self.circuit.corner.name}"
        if not low < high:
            raise BiasError(f"{what}: no voltage keeps its devices inside the tables ({low:.4g} V to {high:.4g} V)")

        def function(value):
            self.volts[net] = value
            return residual()

        self.volts[net] = root(function, low, high, what)


def slewing_step(circuit, side, tail):
    # the whole tail in the input device of one side, both outputs at their common mode at rest, the
    # middle of the slew bench's 20 % to 80 % window
    driven = SIDES[side]
    starved = SIDES[3 - side]
    volts = {net: circuit.voltage(net) for net in REST_NETS}
    volts["OUTP"] = volts["OUTN"] = circuit.voltage("OUTP")
    step = Step(circuit, volts)
    step.solve(driven["p"], lambda: step.current(driven["load"]) + step.current(driven["bleed"]) - tail)
    step.solve(driven["mirror"], lambda: step.current(driven["feed"]) - step.current(driven["diode"]))

    # the bleed pulls the starved P node to VSS, and the starved mirror diode carries nothing, so the
    # gate that it drives rises to VDD
    step.volts[starved["p"]] = step.volts["VSS"]
    step.volts[starved["mirror"]] = step.volts["VDD"]

    for half in (driven, starved):
        step.solve(half["n"], lambda: step.current(half["sink"]) + step.current(half["cm_sink"]) - step.current(half["cascode_n"]))
        step.solve(half["q"], lambda: step.current(half["source"]) + step.current(half["fixed"]) - step.current(half["cascode_p"]))

    sink, idle_source = step.current(driven["cascode_n"]), step.current(driven["cascode_p"])
    source, idle_sink = step.current(starved["cascode_p"]), step.current(starved["cascode_n"])
    return {
        # the driven side's output falls and the other one rises, so both currents add to the difference
        "current": sink - idle_source + source - idle_sink,
        "sink": sink,
        "source": source,
        "idle_sink": idle_sink,
        "idle_source": idle_source,
        "m6": step.current(driven["sink"]),
        "m8": step.current(starved["source"]),
        "m6_margin": step.terminals(driven["sink"])[1] - float(step.at(driven["sink"], "vdss")),
        "m8_margin": step.terminals(starved["source"])[1] - float(step.at(starved["source"], "vdss")),
        "nodes": {net: value for net, value in step.volts.items() if net not in REST_NETS},
    }


def large_signal(circuit):
    tail = circuit.current("M0")
    return {f"P{side}": slewing_step(circuit, side, tail) for side in SIDES}


def solve(design, corner, lookup, vdd, vcm, ibias, shifts=None):
    circuit = Circuit(design, corner, lookup, vdd, vcm, ibias, shifts)
    _reference(circuit)
    _detector(circuit, ("MC7", "MC8"), "MC6", "MC5", "XR", "CP2")
    _diode(circuit, "CR", "MC11", "MC12")

    # the common-mode loop's rest point: the output voltage, within half a volt of VCM, where the
    # sourced and sunk output currents meet
    def residual():
        _preamplifier(circuit)
        return _output(circuit)

    window = 0.5
    inner = ("TAIL", "P1", "G7_1", "Q1", "XS", "CP1", "CMG", "N1")
    circuit.solve("OUTP", residual, inner=inner, low=vcm - window, high=vcm + window, guess=vcm)
    return circuit


def operating_point(design, corner, lookup, vdd, vcm, ibias, nodes):
    circuit = solve(design, corner, lookup, vdd, vcm, ibias)
    devices = {}
    idd = ibias
    for device in design.devices:
        if device.kind not in tables.MODELS:
            continue
        vgs, vds, vsb = circuit.terminals(device.name)
        model = circuit.models[device.name]
        try:
            values = {quantity: model.at(quantity, vgs, vds, vsb) * device.w for quantity in QUANTITIES}
        except tables.TableError as error:
            raise BiasError(f"{device.name}: {error}") from None
        values["vth"] = model.threshold(vgs, vds, vsb)
        values["vdss"] = model.at("vdss", vgs, vds, vsb)
        values["vgs"] = vgs
        values["vds"] = vds
        devices[device.name] = values
        if device.kind == "pmos" and device.pins["s"] == "VDD":
            idd += values["ids"] * device.count
    volts = {node: circuit.voltage(node) for node in nodes}
    return {"idd": idd, "nodes": volts, "devices": devices, "large_signal": large_signal(circuit)}
