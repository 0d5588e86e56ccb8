import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .design import DesignError
from .runs import KIT, kit_root

# the technology file that the kit's KLayout PCells load
TECHNOLOGY = {KIT: ("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")}
PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV", "rppd": "rppd"}
FINGERED = ("nmos", "pmos")

LENGTH = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([munp]?)$")
MICROMETRES = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


@dataclass(frozen=True)
class Limits:
    pcell: str
    min_l: float
    max_l: float
    min_w: float
    max_w: float
    max_ng: int | None


def technology_file(kit=KIT):
    if kit not in TECHNOLOGY:
        raise DesignError(f"kit {kit!r} is not on this machine (known: {', '.join(TECHNOLOGY)})")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set, so the kit's device limits cannot be read")
    path = Path(root, kit, *TECHNOLOGY[kit])
    if not path.is_file():
        raise DesignError(f"{path}: no PCell technology file, so the kit's device limits cannot be read")
    return path


def parameters(kit=KIT):
    path = technology_file(kit)
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DesignError(f"{path}: not readable as JSON ({error})") from None
    found = data.get("techParams") if isinstance(data, dict) else None
    if not isinstance(found, dict):
        raise DesignError(f"{path}: holds no techParams table")
    return path, found


def micrometres(text):
    match = LENGTH.match(text.strip()) if isinstance(text, str) else None
    if not match:
        raise ValueError(f"{text!r} is not a length")
    return float(match.group(1)) * MICROMETRES[match.group(2)]


def _value(path, table, key, convert):
    if key not in table:
        raise DesignError(f"{path}: techParams has no {key}")
    try:
        return convert(table[key])
    except (TypeError, ValueError):
        raise DesignError(f"{path}: techParams {key} = {table[key]!r} is not readable") from None


def _count(text):
    if not isinstance(text, str) or not text.strip().isdigit():
        raise ValueError(f"{text!r} is not a count")
    return int(text)


def _limits(path, table, kind):
    if kind not in PCELLS:
        raise DesignError(f"kind {kind!r} has no limits in the kit (known: {', '.join(PCELLS)})")
    pcell = PCELLS[kind]

    def length(name):
        return _value(path, table, f"{pcell}_{name}", micrometres)

    max_ng = _value(path, table, f"{pcell}_maxNG", _count) if kind in FINGERED else None
    return Limits(pcell, length("minL"), length("maxL"), length("minW"), length("maxW"), max_ng)


def limits(kind, kit=KIT):
    return _limits(*parameters(kit), kind)


# w / ng of a size at a limit can differ from it in the last bit, so a value that close counts as at the limit
def _below(value, limit):
    return value < limit and not math.isclose(value, limit, rel_tol=1e-9)


def _above(value, limit):
    return value > limit and not math.isclose(value, limit, rel_tol=1e-9)


def faults(device, found):
    where = f"device {device.name} ({device.kind})"
    lines = []
    if _below(device.l, found.min_l):
        lines.append(f"{where}: L = {device.l:g} um is below {found.pcell}_minL = {found.min_l:g} um")
    if _above(device.l, found.max_l):
        lines.append(f"{where}: L = {device.l:g} um is above {found.pcell}_maxL = {found.max_l:g} um")

    # an rppd takes no fingers, so its netlist and layout use w as the width of the resistor
    if device.kind in FINGERED:
        width = device.w / device.ng
        figure = f"W per finger = {width:g} um (w = {device.w:g} um, ng = {device.ng})"
    else:
        width = device.w
        figure = f"W = {width:g} um"
    if _below(width, found.min_w):
        lines.append(f"{where}: {figure} is below {found.pcell}_minW = {found.min_w:g} um")
    if _above(width, found.max_w):
        lines.append(f"{where}: {figure} is above {found.pcell}_maxW = {found.max_w:g} um")

    if found.max_ng is not None and device.ng > found.max_ng:
        lines.append(f"{where}: ng = {device.ng} is above {found.pcell}_maxNG = {found.max_ng}")
    return lines


def check(devices, where, kit=KIT):
    path, table = parameters(kit)
    found = {}
    lines = []
    for device in devices:
        if device.kind not in found:
            found[device.kind] = _limits(path, table, device.kind)
        lines.extend(faults(device, found[device.kind]))
    if lines:
        raise DesignError(f"{where}: sizes outside the kit's limits ({path})\n" + "\n".join(lines))


# Pelgrom coefficients of the kit's mismatch sections, per square root of gate area in um
MISMATCH_FILE = ("libs.tech", "ngspice", "models", "sg13g2_moshv_mismatch.lib")
MISMATCH_MODELS = {"nmos": "sg13g2_hv_nmos", "pmos": "sg13g2_hv_pmos"}
PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)


@dataclass(frozen=True)
class Mismatch:
    threshold_v_um: float
    current_factor_um: float


def mismatch(kit=KIT):
    path = kit_root(kit).joinpath(*MISMATCH_FILE)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not readable ({error})") from None
    values = {}
    for line in lines:
        match = PARAMETER.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise DesignError(f"{path}: {match.group(1)} = {match.group(2)} is not a number") from None
    found = {}
    for kind, model in MISMATCH_MODELS.items():
        names = (f"{model}_delvto_mm", f"{model}_factuo_mm")
        absent = [name for name in names if name not in values]
        if absent:
            raise DesignError(f"{path}: no {', '.join(absent)}")
        if not all(values[name] > 0 for name in names):
            raise DesignError(f"{path}: {', '.join(f'{name} = {values[name]:g}' for name in names)} are not all positive")
        found[kind] = Mismatch(*(values[name] for name in names))
    return found
