import re
import shutil
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from frame_sizer import cli, design, equations, figures, runs, tables

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / tables.DEFAULT_FOLDER
LIMITS = tuple(ROOT / path for path in tables.DEFAULT_LIMITS)
CASES = ROOT / "tests" / "cases"
SPOT_HZ = 1e4
# the direct .noise runs one point a decade over these decades
NOISE_START_HZ = 1.0
NOISE_DECADES = 5
BOUNDS = {"id_w": 0.02, "gm_id": 0.02, "gds": 0.02, "thermal": 0.05, "flicker": 0.05}
# largest relative residual of the fitted noise spectrum, beyond which a direct run is not of the fitted form
FIT_RESIDUAL = 1e-3


def corner(name):
    for entry in runs.corners(LIMITS[0]):
        if entry.name == name:
            return tables.MosCorner(entry.process, entry.temp)
    raise KeyError(name)


@dataclass(frozen=True)
class Point:
    name: str
    kind: str
    length: float
    width: float
    fingers: int
    vgs: float
    vds: float
    vsb: float
    switch: bool = False


# pmos voltages are magnitudes, no VGS lies on a swept value, and VDS = 0.25 V and 1.25 V are swept values
POINTS = (
    Point("weak", "nmos", 1.0, 10.0, 10, 0.455, 0.85, 0.25),
    Point("strong", "nmos", 2.0, 8.0, 1, 1.205, 1.25, 0.75),
    Point("triode", "nmos", 10.0, 2.0, 1, 1.655, 0.25, 0.0),
    Point("narrow", "nmos", 10.0, 1.1, 1, 0.705, 0.62, 0.0),
    Point("long", "nmos", 10.0, 10.0, 1, 0.955, 1.75, 1.25),
    Point("weak", "pmos", 1.0, 10.0, 10, 0.525, 0.85, 0.25),
    Point("strong", "pmos", 2.0, 8.0, 1, 1.305, 1.25, 0.75),
    Point("triode", "pmos", 10.0, 2.0, 1, 1.655, 0.25, 0.0),
    Point("narrow", "pmos", 10.0, 1.1, 1, 0.805, 0.62, 0.0),
    Point("long", "pmos", 10.0, 10.0, 1, 1.055, 1.75, 1.25),
)
# off every axis of the grid at once: L and W between swept values, VDS and VSB between planes, and
# the new ends of the range, the kit's narrowest finger, the knee of a long device, and switch tables
# at 2.5 V and 3.3 V of body bias near VDS = 0
OFF_GRID = (
    Point("between", "nmos", 1.25, 3.0, 1, 0.79, 0.55, 0.35),
    Point("short", "nmos", 0.55, 1.5, 1, 1.11, 1.1, 0.8),
    Point("finest", "nmos", 3.5, 0.3, 1, 0.83, 0.65, 0.25),
    Point("knee", "nmos", 9.0, 6.0, 1, 0.77, 0.16, 0.7),
    Point("body", "nmos", 0.55, 4.5, 1, 0.81, 0.018, 2.5, True),
    Point("rail", "nmos", 0.75, 3.0, 1, 1.99, 0.018, 3.3, True),
    Point("between", "pmos", 1.25, 3.0, 1, 0.89, 0.55, 0.35),
    Point("short", "pmos", 0.55, 1.5, 1, 1.21, 1.1, 0.8),
    Point("finest", "pmos", 3.5, 0.3, 1, 0.93, 0.65, 0.25),
    Point("knee", "pmos", 9.0, 6.0, 1, 0.87, 0.16, 0.7),
    Point("body", "pmos", 0.55, 4.5, 1, 1.01, 0.018, 2.5, True),
    Point("rail", "pmos", 0.75, 3.0, 1, 2.19, 0.018, 3.3, True),
)
CORNERS = ("tt", "fast_cold")
# cases that miss their bound, kept as listed misses
MISSES = {
    "flicker-pmos-body-fast_cold": (
        "15 fA per um, far below threshold at 2.5 V of body bias, between the switch table's 2.4 V and 2.7 V planes: "
        "the table reads 23 % high, the direct spectrum falls as f^-1.18 there and not as the kit's f^-1.152, "
        "and on the 2.4 V plane the look-up agrees within 1.7 %"
    ),
}


def cases():
    found = []
    for figure in BOUNDS:
        for point in (*POINTS, *OFF_GRID):
            for corner_name in CORNERS:
                name = f"{figure}-{point.kind}-{point.name}-{corner_name}"
                marks = [pytest.mark.xfail(strict=True, reason=MISSES[name])] if name in MISSES else []
                found.append(pytest.param(figure, point, corner_name, id=name, marks=marks))
    return found


@pytest.fixture(scope="session")
def lookup():
    key, _ = tables.sweep(LIMITS, TABLES)
    return tables.Lookup(TABLES, key)


def direct_deck(point, corner):
    model = tables.MODELS[point.kind]
    sign = -1 if point.kind == "pmos" else 1
    size = f"w={point.width * point.fingers:g}u l={point.length:g}u ng={point.fingers}"
    # xm carries the gate signal and the noise, xm2 the drain signal, so one .ac gives gm and gds
    lines = [
        f"{model} direct operating point and noise, {corner.name}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f"vg g 0 dc {sign * point.vgs:g} ac 1",
        f"vd d 0 dc {sign * point.vds:g}",
        f"vb b 0 dc {-sign * point.vsb:g}",
        f"xm d g 0 b {model} {size}",
        f"vg2 g2 0 dc {sign * point.vgs:g}",
        f"vd2 d2 0 dc {sign * point.vds:g} ac 1",
        f"xm2 d2 g2 0 b {model} {size}",
        "hsense out 0 vd 1",
        f".temp {corner.temp:g}",
        ".control",
        "set num_threads=1",
        "op",
        "let drain = i(vd)",
        "print drain",
        "ac lin 1 1 1",
        "let gm = -real(i(vd))",
        "let gds = -real(i(vd2))",
        "print gm",
        "print gds",
        f"noise v(out) vg dec 1 {NOISE_START_HZ:g} {NOISE_START_HZ * 10**NOISE_DECADES:g}",
        "setplot noise1",
    ]
    for index in range(NOISE_DECADES + 1):
        lines += [
            f"let noise{index} = onoise_spectrum[{index}]",
            f"let frequency{index} = frequency[{index}]",
            f"print noise{index}",
            f"print frequency{index}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_noise(frequencies, densities):
    # S(f) = A + B / f^e, with A and B by least squares of the relative error at each e, and e by golden section
    frequencies = np.asarray(frequencies, dtype=float)
    densities = np.asarray(densities, dtype=float)

    def solve(exponent):
        basis = np.stack([np.ones_like(frequencies), frequencies**-exponent], axis=1) / densities[:, None]
        (thermal, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(densities), rcond=None)
        error = (thermal + flicker * frequencies**-exponent) / densities - 1
        return float(np.sum(error**2)), float(np.max(np.abs(error))), thermal, flicker

    ratio = (np.sqrt(5) - 1) / 2
    low, high = 0.5, 2.0
    for _ in range(80):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if solve(first)[0] < solve(second)[0]:
            high = second
        else:
            low = first
    exponent = (low + high) / 2
    _, residual, thermal, flicker = solve(exponent)
    return thermal, flicker, exponent, residual


def measure(point, corner, folder):
    names = [f"{name}{index}" for index in range(NOISE_DECADES + 1) for name in ("noise", "frequency")]
    figures_printed = runs.run_deck(direct_deck(point, corner), folder, expect=("drain", "gm", "gds", *names))
    total = point.width * point.fingers
    sign = -1 if point.kind == "pmos" else 1
    drain = -sign * figures_printed["drain"] / total
    frequencies, densities = [], []
    for index in range(NOISE_DECADES + 1):
        frequencies.append(figures_printed[f"frequency{index}"])
        densities.append(figures_printed[f"noise{index}"] ** 2 / total)
    thermal, flicker, exponent, residual = fit_noise(frequencies, densities)
    return {
        "id_w": drain,
        "gm_id": figures_printed["gm"] / total / drain,
        "gds": figures_printed["gds"] / total,
        "thermal": thermal,
        "flicker": flicker / SPOT_HZ**exponent,
        "exponent": exponent,
        "residual": residual,
    }


def looked_up(lookup, point, corner):
    common = (point.kind, corner, point.length, point.width, point.fingers, point.vds, point.vsb)
    device = lookup.device(point.kind, corner, point.length, point.width, point.fingers, point.switch)
    at = (point.vgs, point.vds, point.vsb)
    return {
        "id_w": lookup.look_up("ID_W", *common, vgs=point.vgs, switch=point.switch),
        "gm_id": lookup.look_up("GM_ID", *common, vgs=point.vgs, switch=point.switch),
        "gds": device.at("gds", *at),
        "thermal": device.at("sid", *at),
        "flicker": device.at("sfl", *at) / SPOT_HZ ** equations.FLICKER_EXPONENT[point.kind],
    }


@pytest.fixture(scope="session")
def direct(tmp_path_factory):
    measured = {}

    def run(point, corner):
        if (point, corner) not in measured:
            folder = tmp_path_factory.mktemp(f"{point.kind}_{point.name}_{corner.name}")
            measured[(point, corner)] = measure(point, corner, folder)
        return measured[(point, corner)]

    return run


def agrees(value, reference, bound):
    return abs(value - reference) <= bound * abs(reference)


@pytest.mark.parametrize("figure, point, corner_name", cases())
def test_table_agrees_with_a_direct_run(lookup, direct, figure, point, corner_name):
    mos_corner = corner(corner_name)
    reference = direct(point, mos_corner)
    value = looked_up(lookup, point, mos_corner)[figure]
    measured = reference[figure]
    bound = BOUNDS[figure]
    note = f", fitted exponent {reference['exponent']:.4f}, residual {reference['residual']:.1e}" if figure == "flicker" else ""
    print(f"{point.kind} {point.name} {corner_name} {figure}: table {value:.4e}, direct {measured:.4e}, {100 * (value / measured - 1):+.2f} %{note}")

    assert measured > 0
    if figure in ("thermal", "flicker"):
        assert reference["residual"] < FIT_RESIDUAL
    for wrong in (2 * value, value / 2, -value):
        assert not agrees(wrong, measured, bound)
    assert agrees(value, measured, bound), f"{figure}: table {value:.4e} against direct {measured:.4e}"


def test_the_noise_fit_recovers_a_known_spectrum():
    frequencies = 10.0 ** np.arange(6)
    thermal, flicker, exponent, residual = fit_noise(frequencies, 2e-25 + 3e-21 / frequencies**1.152)
    assert thermal == pytest.approx(2e-25, rel=1e-6)
    assert flicker == pytest.approx(3e-21, rel=1e-6)
    assert exponent == pytest.approx(1.152, abs=1e-6)
    assert residual < 1e-9


def test_a_spectrum_of_another_form_leaves_a_residual():
    frequencies = 10.0 ** np.arange(6)
    # thermal noise rising by 5 % at 100 kHz
    rising = 2e-25 * (1 + 5 * (frequencies / 1e6) ** 2) + 3e-21 / frequencies
    assert fit_noise(frequencies, rising)[3] > FIT_RESIDUAL


def test_flicker_exponents_are_the_kits_efo():
    text = (runs.kit_root() / Path(*runs.MODEL_DIR) / "models" / "sg13g2_moshv_parm.lib").read_text()
    found = {}
    for card in re.split(r"^\.model\s+", text, flags=re.MULTILINE)[1:]:
        name = card.split()[0]
        match = re.search(r"\befo\s*=\s*([-+0-9.eE]+)", card)
        assert match, f"model card {name} has no efo"
        found[name] = float(match.group(1))
    assert set(found) == {"sg13g2_hv_nmos_psp", "sg13g2_hv_nmos_psp_rf", "sg13g2_hv_pmos_psp", "sg13g2_hv_pmos_psp_rf"}
    for name, value in found.items():
        kind = "nmos" if "_nmos_" in name else "pmos"
        assert equations.FLICKER_EXPONENT[kind] == value, name


# requests outside the grid

TT = tables.MosCorner("tt", 27.0)


@pytest.mark.parametrize(
    "inside, outside, message",
    [
        ({"vgs": 3.3}, {"vgs": 3.301}, "VGS = 3.301 V is outside the table's 0 V to 3.3 V (VSB = 0 V)"),
        ({"vgs": 0.0}, {"vgs": -0.001}, "VGS = -0.001 V is outside the table's 0 V to 3.3 V (VSB = 0 V)"),
        ({"vgs": 3.3, "vsb": 1.5}, {"vgs": 3.301, "vsb": 1.5}, "VGS = 3.301 V is outside the table's 0 V to 3.3 V (VSB = 1.5 V)"),
        ({"vds": 3.0}, {"vds": 3.001}, "VDS = 3.001 V is outside"),
        ({"vds": 0.05}, {"vds": 0.049}, "VDS = 0.049 V is outside"),
        ({"vsb": 1.5}, {"vsb": 1.501}, "VSB = 1.501 V is outside"),
        ({"vsb": 0.0}, {"vsb": -0.001}, "VSB = -0.001 V is outside"),
        ({"length": 10.0}, {"length": 10.01}, "L = 10.01 um is outside"),
        ({"length": 0.45}, {"length": 0.44}, "L = 0.44 um is outside"),
        ({"width": 10.0}, {"width": 10.01}, "W per finger = 10.01 um is outside the table's 0.3 um to 10 um"),
        ({"width": 0.3}, {"width": 0.299}, "W per finger = 0.299 um is outside the table's 0.3 um to 10 um"),
        ({"length": 1.7, "width": 0.3}, {"length": 1.7, "width": 0.299}, "W per finger = 0.299 um is outside"),
        ({"switch": True, "vds": 0.05}, {"switch": True, "vds": 0.051}, "VDS = 0.051 V is outside the table's 0.01 V to 0.05 V"),
        ({"switch": True, "vds": 0.01}, {"switch": True, "vds": 0.0099}, "VDS = 0.0099 V is outside"),
        ({"switch": True, "vsb": 3.3}, {"switch": True, "vsb": 3.301}, "VSB = 3.301 V is outside the table's 0 V to 3.3 V"),
        ({"switch": True, "length": 1.0}, {"switch": True, "length": 1.01}, "L = 1.01 um is outside the table's 0.45 um to 1 um"),
        ({"switch": True, "width": 0.3}, {"switch": True, "width": 0.299}, "W per finger = 0.299 um is outside the table's 0.3 um to 10 um"),
        ({"switch": True, "vsb": 3.3, "length": 0.75}, {"switch": True, "vsb": 3.301, "length": 0.75}, "VSB = 3.301 V is outside"),
    ],
)
def test_a_request_past_the_grid_raises(lookup, inside, outside, message):
    def request(changes):
        values = {"length": 1.0, "width": 10.0, "vgs": 0.8, "vds": 0.75, "vsb": 0.0, "switch": False, **changes}
        if values["switch"] and "vds" not in changes:
            values["vds"] = 0.02
        if values["switch"]:
            values["vgs"] = 2.0
        return lookup.look_up(
            "ID_W", "nmos", TT, values["length"], values["width"], 1, values["vds"], values["vsb"], vgs=values["vgs"], switch=values["switch"]
        )

    value = request(inside)
    assert np.isfinite(value) and value > 0
    with pytest.raises(tables.TableError, match=re.escape(message)):
        request(outside)


def cut_table(lookup, folder, low, high):
    # the nmos tt table at L = 1 um over a shorter VGS sweep
    index = tables.lengths("nmos").index(1.0)
    source = tables.table_path(TABLES, "nmos", TT)
    with np.load(source) as stored:
        vgs = stored["vgs"]
        kept = (vgs >= low - 1e-9) & (vgs <= high + 1e-9)
        members = {name: stored[name] for name in ("key", "settings", "kind", "corner", "grid", "lengths", "widths", "vsb", "vds")}
        members["vgs"] = vgs[kept]
        for member in stored.files:
            name, _, length = member.partition("@")
            if length == str(index):
                members[member] = stored[member] if name in tables.FLAT else stored[member][..., kept]
    folder.mkdir(exist_ok=True)
    np.savez(folder / source.name, **members)
    return tables.Lookup(folder, lookup.key)


def test_a_vsb_plane_beyond_the_vgs_sweep_raises(lookup, tmp_path):
    # VSB = 1.25 V at VGS = 0.01 V is read at equal overdrive on the 1.0 V plane at a VGS below 0 V
    def request(source, vsb):
        return source.look_up("ID_W", "nmos", TT, 1.0, 10.0, 1, 0.75, vsb, vgs=0.01)

    cut = cut_table(lookup, tmp_path / "tables", *tables.VGS_RANGE)
    assert np.isfinite(request(lookup, 1.25)) and request(lookup, 1.25) > 0
    assert np.isfinite(request(cut, 1.0)) and request(cut, 1.0) > 0
    with pytest.raises(tables.TableError, match=re.escape("ids at VSB = 1.25 V needs the table beyond its VGS sweep of 0 V to 3.3 V")):
        request(cut, 1.25)


TOP = tuple(Point("top", kind, 1.0, 10.0, 1, 3.3, 0.85, 1.0) for kind in tables.MODELS)


@pytest.mark.parametrize("point", TOP, ids=[point.kind for point in TOP])
@pytest.mark.parametrize("corner_name", CORNERS)
def test_the_top_of_the_vgs_range_on_a_raised_source_agrees_with_a_direct_run(lookup, direct, point, corner_name):
    # the 1.5 V plane is read at equal overdrive, above 3.3 V, and the request returns a value
    mos_corner = corner(corner_name)
    reference = direct(point, mos_corner)
    value = looked_up(lookup, point, mos_corner)
    for figure in ("id_w", "gm_id", "gds"):
        print(f"{point.kind} {point.name} {corner_name} {figure}: table {value[figure]:.4e}, direct {reference[figure]:.4e}, "
              f"{100 * (value[figure] / reference[figure] - 1):+.2f} %")
        assert reference[figure] > 0
        assert agrees(value[figure], reference[figure], BOUNDS[figure]), figure


def gm_id_range(lookup, kind):
    device = lookup.device(kind, TT, 1.0, 10.0, 1)
    ids = device.curve("ids", 0.75, 0)
    inside = (device.vgs_axis >= tables.VGS_RANGE[0]) & (device.vgs_axis <= tables.VGS_RANGE[1] + 1e-9)
    ratio = np.where(inside, device.curve("gm", 0.75, 0) / np.where(ids > 0, ids, np.nan), np.nan)
    start, stop = tables._falling_branch(ratio, ids)
    return ratio[stop - 1], ratio[start]


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_a_gm_id_past_its_range_raises(lookup, kind):
    low, high = gm_id_range(lookup, kind)
    assert 0 < low < high
    for inside in (low * 1.001, high * 0.999):
        assert np.isfinite(lookup.look_up("VGS", kind, TT, 1.0, 10.0, 1, 0.75, 0.0, gm_id=inside))
    for outside in (low * 0.999, high * 1.001):
        with pytest.raises(tables.TableError, match="GM_ID = .* is outside the table"):
            lookup.look_up("VGS", kind, TT, 1.0, 10.0, 1, 0.75, 0.0, gm_id=outside)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_a_gm_id_that_needs_a_vgs_past_the_range_raises(lookup, kind):
    device = lookup.device(kind, TT, 1.0, 10.0, 1)
    index = int(np.flatnonzero(np.isclose(device.vgs_axis, 3.36))[0])
    gm_id = float(device.curve("gm", 0.75, 0)[index] / device.curve("ids", 0.75, 0)[index])
    with pytest.raises(tables.TableError, match="GM_ID = .* is outside the table"):
        lookup.look_up("VGS", kind, TT, 1.0, 10.0, 1, 0.75, 0.0, gm_id=gm_id)


# the inverse look-up
INVERSE = (("nmos", 1.0, 10.0), ("pmos", 2.0, 4.0), ("nmos", 1.7, 0.7), ("pmos", 0.55, 0.35))
INVERSE_BOUND = 1e-3


@pytest.mark.parametrize("kind, length, width", INVERSE, ids=[f"{kind}-{length:g}-{width:g}" for kind, length, width in INVERSE])
def test_a_vgs_looked_up_at_a_gm_id_gives_it_back(lookup, kind, length, width):
    common = (kind, TT, length, width, 1, 0.75, 0.3)
    for gm_id in (4.0, 8.0, 12.0, 16.0, 20.0):
        vgs = lookup.look_up("VGS", *common, gm_id=gm_id)
        back = lookup.look_up("GM_ID", *common, vgs=vgs)
        print(f"{kind} L = {length:g} um, W = {width:g} um: GM_ID {gm_id:g} gives VGS = {vgs:.6f} V and back {back:.6f}")
        assert abs(back / gm_id - 1) <= INVERSE_BOUND
        assert lookup.look_up("ID_W", *common, gm_id=gm_id) == pytest.approx(lookup.look_up("ID_W", *common, vgs=vgs), rel=1e-12)


def test_the_inverse_bound_catches_a_vgs_one_step_off(lookup):
    # the landed look-up answered up to 2.2 % high; one 20 mV step of VGS moves gm/ID by more than the bound
    common = ("nmos", TT, 1.0, 10.0, 1, 0.75, 0.3)
    vgs = lookup.look_up("VGS", *common, gm_id=12.0)
    for wrong in (vgs - tables.VGS_STEP, vgs + tables.VGS_STEP):
        assert abs(lookup.look_up("GM_ID", *common, vgs=wrong) / 12.0 - 1) > INVERSE_BOUND


def test_a_look_up_needs_one_of_vgs_and_gm_id(lookup):
    with pytest.raises(tables.TableError, match="exactly one of VGS and GM_ID"):
        lookup.look_up("ID_W", "nmos", TT, 1.0)
    with pytest.raises(tables.TableError, match="exactly one of VGS and GM_ID"):
        lookup.look_up("ID_W", "nmos", TT, 1.0, vgs=0.8, gm_id=10.0)


def test_an_unknown_expression_raises(lookup):
    with pytest.raises(tables.TableError, match="GM_IDS is not a table expression"):
        lookup.look_up("GM_IDS", "nmos", TT, 1.0, vgs=0.8)



# rppd tables

RESISTOR = {"width": 1.5, "length": 30.0, "volts": 0.555}
RESISTOR_BOUND = 0.01


def limits_corner(name):
    for entry in runs.corners(LIMITS[0]):
        if entry.name == name:
            return entry
    raise KeyError(name)


def resistor_deck(corner, width, length, volts):
    return "\n".join([
        f"rppd direct operating point, {corner.res} {corner.temp:g} C",
        f".lib cornerRES.lib res_{corner.res}",
        f"va a 0 dc {volts:g}",
        f"xr a 0 0 rppd w={width:g}u l={length:g}u",
        f".temp {corner.temp:g}",
        ".control",
        "set num_threads=1",
        "op",
        "let current = -i(va)",
        "print current",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.mark.parametrize("corner_name", ["tt", "slow_hot", "fast_cold"])
def test_the_rppd_table_agrees_with_a_direct_run(lookup, tmp_path, corner_name):
    entry = limits_corner(corner_name)
    printed = runs.run_deck(resistor_deck(entry, **RESISTOR), tmp_path / "run", expect=("current",))
    measured = RESISTOR["volts"] / printed["current"]
    value = lookup.resistance(entry, RESISTOR["width"], RESISTOR["length"], RESISTOR["volts"])
    print(f"rppd {entry.res} {entry.temp:g} C: table {value:.6g} ohm, direct {measured:.6g} ohm, {100 * (value / measured - 1):+.3f} %")

    assert measured > 0
    for wrong in (2 * value, value / 2, -value):
        assert not agrees(wrong, measured, RESISTOR_BOUND)
    for other in ("tt", "slow_hot", "fast_cold"):
        if limits_corner(other).res != entry.res:
            assert not agrees(lookup.resistance(limits_corner(other), *RESISTOR.values()), measured, RESISTOR_BOUND), other
    assert agrees(value, measured, RESISTOR_BOUND)


@pytest.mark.parametrize(
    "inside, outside, message",
    [
        ({"width": 4.0}, {"width": 4.01}, "rppd W = 4.01 um is outside the table's 0.5 um to 4 um"),
        ({"width": 0.5}, {"width": 0.49}, "rppd W = 0.49 um is outside the table's 0.5 um to 4 um"),
        ({"length": 80.0}, {"length": 80.1}, "rppd L = 80.1 um is outside the table's 5 um to 80 um"),
        ({"length": 5.0}, {"length": 4.9}, "rppd L = 4.9 um is outside the table's 5 um to 80 um"),
        ({"volts": 1.0}, {"volts": 1.001}, "rppd voltage = 1.001 V is outside the table's 0.01 V to 1 V"),
        ({"volts": 0.01}, {"volts": 0.009}, "rppd voltage = 0.009 V is outside the table's 0.01 V to 1 V"),
    ],
)
def test_a_resistor_request_past_the_grid_raises(lookup, inside, outside, message):
    def request(changes):
        values = {**RESISTOR, **changes}
        return lookup.resistance(limits_corner("tt"), values["width"], values["length"], values["volts"])

    value = request(inside)
    assert np.isfinite(value) and value > 0
    with pytest.raises(tables.TableError, match=re.escape(message)):
        request(outside)


def copy_resistor_table(tmp_path, corner_name="tt", name=None):
    entry = limits_corner(corner_name)
    source = tables.resistor_path(TABLES, tables.ResistorCorner(entry.res, entry.temp))
    folder = tmp_path / "tables"
    folder.mkdir(exist_ok=True)
    target = folder / (name or source.name)
    shutil.copy(source, target)
    return folder, target


def test_a_missing_rppd_table_raises(lookup, tmp_path):
    copy_table(tmp_path)
    with pytest.raises(tables.TableError, match=re.escape("rppd_typ_27C.npz: no rppd table at typ_27C; run frame-sizer tables")):
        tables.Lookup(tmp_path / "tables", lookup.key).resistance(limits_corner("tt"), *RESISTOR.values())


def test_a_truncated_rppd_table_raises(lookup, tmp_path):
    folder, path = copy_resistor_table(tmp_path)
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.Lookup(folder, lookup.key).resistance(limits_corner("tt"), *RESISTOR.values())


def test_an_rppd_table_of_another_key_raises(lookup):
    with pytest.raises(tables.TableError, match="swept for key .*, the kit, ngspice and settings here give 0123456789abcdef"):
        tables.Lookup(TABLES, "0123456789abcdef").resistance(limits_corner("tt"), *RESISTOR.values())


def test_an_rppd_table_of_another_corner_under_this_name_raises(lookup, tmp_path):
    folder, _ = copy_resistor_table(tmp_path, "slow_hot", name=tables.resistor_path(TABLES, tables.ResistorCorner("typ", 27.0)).name)
    with pytest.raises(tables.TableError, match="wcs_85C"):
        tables.Lookup(folder, lookup.key).resistance(limits_corner("tt"), *RESISTOR.values())


# damaged, foreign and missing tables

def copy_table(tmp_path, kind="nmos", corner=TT, name=None):
    source = tables.table_path(TABLES, kind, corner)
    folder = tmp_path / "tables"
    folder.mkdir(exist_ok=True)
    target = folder / (name or source.name)
    shutil.copy(source, target)
    return folder, target


def test_a_truncated_table_raises(lookup, tmp_path):
    folder, path = copy_table(tmp_path)
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.Lookup(folder, lookup.key).device("nmos", TT, 1.0)


def test_a_table_garbled_at_its_start_raises(lookup, tmp_path):
    folder, path = copy_table(tmp_path)
    with path.open("r+b") as handle:
        handle.write(b"\x55" * 64)
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.Lookup(folder, lookup.key).device("nmos", TT, 1.0)


def test_a_table_garbled_inside_a_quantity_raises(lookup, tmp_path):
    folder, path = copy_table(tmp_path)
    member = f"ids@{tables.lengths('nmos').index(1.0)}"
    with zipfile.ZipFile(path) as archive:
        member_info = archive.getinfo(f"{member}.npy")
    with path.open("r+b") as handle:
        handle.seek(member_info.header_offset + 4096)
        handle.write(b"\x55" * 4096)
    device = tables.Lookup(folder, lookup.key).device("nmos", TT, 1.0)
    with pytest.raises(tables.TableError, match=f"{member} is not readable"):
        device.at("ids", 0.8, 0.75, 0.0)


def test_the_figures_command_fails_on_a_truncated_table(lookup, tmp_path, capsys):
    folder, path = copy_table(tmp_path)
    path.write_bytes(path.read_bytes()[:100000])
    assert cli.main(["figures", "--tables", str(folder), "--out", str(tmp_path / "figures")]) == 1
    assert "not a readable table" in capsys.readouterr().err
    assert not list((tmp_path / "figures").glob("*.png"))


def test_a_table_of_another_key_raises(lookup):
    with pytest.raises(tables.TableError, match="swept for key .*, the kit, ngspice and settings here give 0123456789abcdef"):
        tables.Lookup(TABLES, "0123456789abcdef").device("nmos", TT, 1.0)


def test_a_table_of_another_corner_under_this_name_raises(lookup, tmp_path):
    fast_cold = corner("fast_cold")
    folder, _ = copy_table(tmp_path, name=tables.table_path(TABLES, "nmos", fast_cold).name)
    with pytest.raises(tables.TableError, match="holds nmos at tt_27C, not nmos at ff_-40C"):
        tables.Lookup(folder, lookup.key).device("nmos", fast_cold, 1.0)


def test_a_corner_the_tables_do_not_hold_raises(lookup):
    with pytest.raises(tables.TableError, match="no table for sg13_hv_nmos at ss_27C; run frame-sizer tables"):
        lookup.device("nmos", tables.MosCorner("ss", 27.0), 1.0)


def test_a_device_type_without_tables_raises(lookup):
    with pytest.raises(tables.TableError, match="device type 'rppd' has no tables"):
        lookup.device("rppd", TT, 1.0)


def test_odd_finger_counts_have_no_junctions(lookup):
    assert lookup.device("nmos", TT, 1.0, 10.0, 2).at("cjd", 0.8, 0.75, 0.0) > 0
    with pytest.raises(tables.TableError, match="ng = 3: the tables hold junctions of one finger and of even counts only"):
        lookup.device("nmos", TT, 1.0, 10.0, 3).at("cjd", 0.8, 0.75, 0.0)


# gate capacitance against .ac

GATE_BOUND = 0.02
GATE_POINTS = (
    Point("one", "nmos", 1.0, 2.0, 1, 1.0, 1.0, 0.3),
    Point("odd", "nmos", 1.25, 1.5, 3, 1.0, 1.0, 0.3),
    Point("many", "nmos", 2.0, 1.0, 10, 0.9, 0.6, 0.0),
    Point("two", "pmos", 0.8, 3.0, 2, 1.1, 1.0, 0.3),
)


def gate_deck(point, corner):
    model = tables.MODELS[point.kind]
    sign = -1 if point.kind == "pmos" else 1
    return "\n".join([
        f"{model} gate capacitance, {corner.name}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f"vg g 0 dc {sign * point.vgs:g} ac 1",
        f"vd d 0 dc {sign * point.vds:g}",
        f"vb b 0 dc {-sign * point.vsb:g}",
        f"xm d g 0 b {model} w={point.width * point.fingers:g}u l={point.length:g}u ng={point.fingers}",
        f".temp {corner.temp:g}",
        ".control",
        "set num_threads=1",
        "ac lin 1 1e6 1e6",
        "let cgate = -imag(i(vg)) / (2 * pi * 1e6)",
        "print cgate",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.mark.parametrize("point", GATE_POINTS, ids=[f"{point.kind}-{point.name}" for point in GATE_POINTS])
def test_the_gate_capacitance_with_its_overlaps_agrees_with_ac(lookup, tmp_path, point):
    measured = runs.run_deck(gate_deck(point, TT), tmp_path, expect=("cgate",))["cgate"]
    device = lookup.device(point.kind, TT, point.length, point.width, point.fingers)
    at = (point.vgs, point.vds, point.vsb)
    total = point.width * point.fingers
    intrinsic = device.at("cgg", *at) * total
    overlaps = sum(device.at(quantity, *at) for quantity in ("cgsol", "cgdol", "cgbol")) * total
    print(f"{point.kind} {point.name}: cgg {intrinsic:.4e} F, with overlaps {intrinsic + overlaps:.4e} F, .ac {measured:.4e} F")
    assert measured > 0
    assert agrees(intrinsic + overlaps, measured, GATE_BOUND)
    assert not agrees(intrinsic, measured, GATE_BOUND)
    for wrong in (2 * (intrinsic + overlaps), (intrinsic + overlaps) / 2):
        assert not agrees(wrong, measured, GATE_BOUND)


def test_only_the_nmos_has_a_gate_bulk_overlap(lookup):
    assert lookup.device("nmos", TT, 1.0, 2.0, 1).at("cgbol", 1.0, 1.0, 0.0) > 0
    assert lookup.device("pmos", TT, 1.0, 2.0, 1).at("cgbol", 1.0, 1.0, 0.0) == 0


# lengths between swept lengths

def test_a_length_between_swept_lengths_lies_between_them(lookup):
    # the design point's M3B at 7 um instead of 10 um, between the swept 6 um and 8 um
    point = design.load(ROOT / "designs" / "opamp.toml")
    device = point.device("M3B")
    bias = (0.9, 1.0, 0.0)

    def read(length, quantity):
        return lookup.device(device.kind, TT, length, device.w / device.ng, device.ng).at(quantity, *bias)

    for quantity in ("ids", "gm", "gds", "cgg", "sfl"):
        shorter, between, longer = (read(length, quantity) for length in (6.0, 7.0, 8.0))
        assert min(shorter, longer) < between < max(shorter, longer), quantity


def test_a_look_up_on_a_swept_length_reads_that_length_alone(lookup):
    device = lookup.device("nmos", TT, 2.0, 4.0, 1)
    assert isinstance(device, tables.Device)
    assert isinstance(lookup.device("nmos", TT, 2.0 + 1e-3, 4.0, 1), tables.Between)
    assert isinstance(lookup.device("nmos", TT, 2.0, 4.0 + 1e-3, 1), tables.Device)
    near = lookup.device("nmos", TT, 2.0 * (1 + 1e-12), 4.0, 1)
    assert near.at("ids", 0.9, 1.0, 0.3) == device.at("ids", 0.9, 1.0, 0.3)


# the tables command

def test_a_made_up_kit_stops_the_tables_command(tmp_path, capsys):
    status = cli.main(["tables", "--limits", str(CASES / "nokit.limits.toml"), "--out", str(tmp_path / "tables")])
    assert status == 1
    assert "kit 'nokit' is not on this machine" in capsys.readouterr().err
    assert not (tmp_path / "tables").exists()


def test_the_tables_command_sweeps_only_stale_tables(tmp_path, monkeypatch, capsys):
    small = (tables.Grid("", (0.0,), (0.1, 1.0), (1.0,), (1.0,)), tables.Grid("switch", (0.0, 3.3), (0.01, 0.05), (1.0,), (1.0,)))
    monkeypatch.setattr(tables, "GRIDS", small)
    swept = []
    sweep_length = tables.sweep_length

    def counted(kind, corner, length, folder, grid):
        swept.append((kind, length, grid.name))
        return sweep_length(kind, corner, length, folder, grid)

    monkeypatch.setattr(tables, "sweep_length", counted)
    command = ["tables", "--limits", str(CASES / "tables_tt.limits.toml"), "--out", str(tmp_path), "--workers", "2"]

    assert cli.main(command) == 0
    assert "5 table(s) swept" in capsys.readouterr().out
    assert len(swept) == 8
    first_key = tables.table_key()

    assert cli.main(command) == 0
    assert "0 table(s) swept" in capsys.readouterr().out
    assert len(swept) == 8

    monkeypatch.setattr(tables, "GRIDS", (tables.Grid("", (0.0, 1.0), (0.1, 1.0), (1.0,), (1.0,)), small[1]))
    assert cli.main(command) == 0
    assert "5 table(s) swept" in capsys.readouterr().out
    assert len(swept) == 16
    key = tables.table_key()
    assert key != first_key
    for kind in tables.MODELS:
        with np.load(tables.table_path(tmp_path, kind, TT, tables.GRIDS[0])) as stored:
            assert str(stored["key"]) == key
            assert list(stored["vsb"]) == [0.0, 1.0]
        with np.load(tables.table_path(tmp_path, kind, TT, tables.GRIDS[1])) as stored:
            assert str(stored["key"]) == key
            assert str(stored["grid"]) == "switch"
            assert list(stored["vsb"]) == [0.0, 3.3]
            assert stored["cjd@0"].shape[-1] == 1 and stored["ids@0"].shape[-1] == len(tables.vgs_axis())
    with np.load(tables.resistor_path(tmp_path, tables.ResistorCorner("typ", 27.0))) as stored:
        assert str(stored["key"]) == key


# raw files

@pytest.fixture
def raw_file(tmp_path):
    deck = "\n".join([
        "raw file of two sweeps",
        "v1 a 0 0",
        "r1 a b 1k",
        "r2 b 0 1k",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "set appendwrite",
        "foreach level 1 2",
        "dc v1 0 $level 0.5",
        "write sweep.raw v(a) v(b)",
        "end",
        ".endc",
        ".end",
    ]) + "\n"
    runs.run_deck(deck, tmp_path / "run")
    return tmp_path / "run" / "sweep.raw"


def test_read_raw_reads_every_sweep(raw_file):
    plots = tables.read_raw(raw_file)
    assert [len(plot["v(b)"]) for plot in plots] == [3, 5]
    assert np.allclose(plots[1]["v(b)"], plots[1]["v(a)"] / 2)


def test_a_truncated_raw_file_raises(raw_file):
    raw_file.write_bytes(raw_file.read_bytes()[:-8])
    with pytest.raises(tables.TableError, match="is truncated"):
        tables.read_raw(raw_file)


def test_a_raw_file_with_a_garbled_header_raises(raw_file):
    data = raw_file.read_bytes()
    raw_file.write_bytes(data.replace(b"No. Points:", b"No. Pixels:", 1))
    with pytest.raises(tables.TableError, match="has no variable or point count"):
        tables.read_raw(raw_file)


def test_a_raw_file_without_its_binary_section_raises(raw_file):
    data = raw_file.read_bytes()
    raw_file.write_bytes(data[: data.find(b"Binary:")])
    with pytest.raises(tables.TableError, match="no binary section"):
        tables.read_raw(raw_file)


# figures

def test_the_figures_command_writes_small_pngs_that_name_their_generator(lookup, tmp_path):
    assert cli.main(["figures", "--tables", str(TABLES), "--out", str(tmp_path)]) == 0
    written = sorted(path.name for path in tmp_path.glob("*.png"))
    assert written == sorted(f"{model}_gm_id.png" for model in tables.MODELS.values())
    for name in written:
        path = tmp_path / name
        assert path.stat().st_size < 100_000
        with Image.open(path) as image:
            assert image.text["Software"] == figures.GENERATOR
            assert f"key {lookup.key}" in image.text["Description"]


def test_the_committed_figures_name_their_generator():
    committed = sorted((ROOT / "doc" / "figures").glob("*.png"))
    assert [path.name for path in committed] == sorted(f"{model}_gm_id.png" for model in tables.MODELS.values())
    for path in committed:
        assert path.stat().st_size < 100_000
        with Image.open(path) as image:
            assert image.text["Software"] == figures.GENERATOR
    assert "generated by ``frame-sizer figures``" in (ROOT / "doc" / "sizer.rst").read_text()


def test_an_inverse_look_up_that_reads_nothing_raises_the_error_of_the_read(lookup, monkeypatch):
    def unreadable(self, quantity, vgs, vds, vsb):
        raise tables.TableError("ids@5 is not readable (stand-in)")

    monkeypatch.setattr(tables.Device, "at", unreadable)
    with pytest.raises(tables.TableError, match=re.escape("ids@5 is not readable (stand-in)")):
        lookup.look_up("VGS", "nmos", TT, 1.0, 10.0, 1, 0.75, 0.3, gm_id=12.0)
