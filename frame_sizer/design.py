import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KINDS = {
    "nmos": ("d", "g", "s", "b"),
    "pmos": ("d", "g", "s", "b"),
    "rppd": ("a", "b", "bn"),
}
KIT_MODELS = {
    "nmos": "sg13_hv_nmos",
    "pmos": "sg13_hv_pmos",
    "rppd": "rppd",
}


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    group: str
    w: float
    l: float
    ng: int
    count: int
    pins: dict

    @property
    def model(self):
        return KIT_MODELS[self.kind]

    @property
    def nets(self):
        return tuple(self.pins[pin] for pin in KINDS[self.kind])

    def instance_names(self):
        if self.count == 1:
            return [f"X{self.name}"]
        return [f"X{self.name}_{k}" for k in range(self.count)]


@dataclass
class Design:
    name: str
    ports: list
    method: str
    devices: list
    path: Path
    tables: dict = field(default_factory=dict)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise DesignError(f"{self.path}: no device {name}")

    def nets(self):
        found = []
        for device in self.devices:
            for net in device.nets:
                if net not in found:
                    found.append(net)
        return found


def _positive(where, key, value, kinds):
    if not isinstance(value, kinds) or isinstance(value, bool) or value <= 0:
        raise DesignError(f"{where}: {key} must be a positive number, not {value!r}")
    return value


def _device(where, entry):
    missing = [key for key in ("name", "kind", "w", "l", "ng", "count", "pins") if key not in entry]
    if missing:
        raise DesignError(f"{where}: missing {', '.join(missing)}")
    kind = entry["kind"]
    if kind not in KINDS:
        raise DesignError(f"{where}: unknown kind {kind!r} (known: {', '.join(KINDS)})")
    pins = entry["pins"]
    if not isinstance(pins, dict) or set(pins) != set(KINDS[kind]):
        raise DesignError(f"{where}: pins of a {kind} are {', '.join(KINDS[kind])}, not {pins!r}")
    if not all(isinstance(net, str) and net for net in pins.values()):
        raise DesignError(f"{where}: every pin needs a net name")
    return Device(
        name=entry["name"],
        kind=kind,
        group=entry.get("group", ""),
        w=float(_positive(where, "w", entry["w"], (int, float))),
        l=float(_positive(where, "l", entry["l"], (int, float))),
        ng=_positive(where, "ng", entry["ng"], int),
        count=_positive(where, "count", entry["count"], int),
        pins=dict(pins),
    )


def load(path, required=()):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such design point")
    return parse(path.read_text(), path, required)


def parse(text, path, required=()):
    # path names the design point in messages, and need not exist
    path = Path(path)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not readable as TOML ({error})") from None
    block = data.get("block")
    if not isinstance(block, dict) or "name" not in block or "ports" not in block:
        raise DesignError(f"{path}: needs a [block] table with name and ports")
    entries = data.get("device")
    if not isinstance(entries, list) or not entries:
        raise DesignError(f"{path}: holds no [[device]] entries")

    devices = []
    for index, entry in enumerate(entries):
        where = f"{path}: device {entry.get('name', index)!s}"
        devices.append(_device(where, entry))
    names = [device.name for device in devices]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise DesignError(f"{path}: devices named twice: {', '.join(doubled)}")
    absent = [name for name in required if name not in names]
    if absent:
        raise DesignError(f"{path}: missing devices {', '.join(absent)}")

    design = Design(
        name=block["name"],
        ports=list(block["ports"]),
        method=block.get("method", ""),
        devices=devices,
        path=path,
        tables={key: value for key, value in data.items() if key not in ("block", "device")},
    )
    unused = [port for port in design.ports if port not in design.nets()]
    if unused:
        raise DesignError(f"{path}: ports {', '.join(unused)} reach no device")

    # kit.py imports DesignError from this module, so it is imported here on first use
    from . import kit

    kit.check(devices, path)
    return design
