import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .design import DesignError


@dataclass(frozen=True)
class Number:
    unit: str = ""
    low: object = None
    high: object = None
    above: bool = False
    below: bool = False
    integer: bool = False


# a percentage margin of 100 or more would put the target of a maximum at or below zero
PERCENT_MARGIN = Number("%", 0, 100, below=True)

# A bound given as a string names another key ("section.key"). The upper bounds lie far past any block of
# the kit, so that a value written in a smaller unit fails.
SCHEMA = {
    "modulator": {
        "bandwidth_rad_s": Number("rad/s", 0, 1e9, above=True),
        "oversampling_ratio": Number(low=0, above=True, integer=True),
        "unity_gain_factor": Number(low=0, high=1000, above=True),
    },
    "supply": {
        "vdd": Number("V", 0, 10, above=True),
        "vdd_low": Number("V", 0, "supply.vdd", above=True),
        "vdd_high": Number("V", "supply.vdd", 10),
        "temp_min": Number("C", -273.15, 200, above=True),
        "temp_max": Number("C", "supply.temp_min", 200),
    },
    "opamp": {
        "load_pf": Number("pF", 0, 1000, above=True),
        "common_mode_v": Number("V", 0, "supply.vdd"),
        "bias_current_ua": Number("uA", 0, 1000, above=True),
    },
    "mux": {
        "load_pf": Number("pF", 0, 1000, above=True),
        "switch_s1_ohm": Number("ohm", 0, 1e6, above=True),
        "source_ohm": Number("ohm", 0, 1e9),
        "resolution_bits": Number("bits", 0, 32, above=True, integer=True),
    },
    "margins": {
        "noise_pct": PERCENT_MARGIN,
        "phase_margin_deg": Number("deg", 0),
        "dc_gain_db": Number("dB", 0),
        "supply_current_pct": PERCENT_MARGIN,
        "ugb_pct": PERCENT_MARGIN,
        "offset_pct": PERCENT_MARGIN,
        "area_pct": PERCENT_MARGIN,
    },
    "sizing": {
        "candidates": Number(low=0, above=True, integer=True),
        "pair_area_um2_per_ua": Number("um2/uA", 0, 1e6, above=True),
    },
}


def read(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: {error}") from None
    check(data, path)
    return data


def check(data, source="design basis"):
    problems = []
    for name in data:
        if name not in SCHEMA:
            problems.append(f"{name} is not a section of the design basis (known: {', '.join(SCHEMA)})")
    for section, keys in SCHEMA.items():
        values = data.get(section)
        if values is None:
            problems.append(f"no [{section}]")
            continue
        if not isinstance(values, dict):
            problems.append(f"[{section}] is not a table")
            continue
        for key in values:
            if key not in keys:
                problems.append(f"[{section}] {key} is not a key of the design basis (known: {', '.join(keys)})")
        for key, number in keys.items():
            if key not in values:
                problems.append(f"[{section}] has no {key}")
                continue
            low, high = _bound(data, number.low), _bound(data, number.high)
            if not _holds(values[key], number, low, high):
                problems.append(f"[{section}] {key} = {values[key]!r} is not {expected(number, low, high)}")
    if problems:
        raise DesignError("\n".join(f"{source}: {problem}" for problem in problems))


def _bound(data, bound):
    # a bound on another key applies only once that key is a number itself
    if not isinstance(bound, str):
        return bound
    section, key = bound.split(".")
    values = data.get(section)
    value = values.get(key) if isinstance(values, dict) else None
    if not _holds(value, SCHEMA[section][key], None, None):
        return None
    return (f"[{section}] {key}", value)


def _value(bound):
    return bound[1] if isinstance(bound, tuple) else bound


def _holds(value, number, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return False
    if number.integer and not isinstance(value, int):
        return False
    if isinstance(value, float) and not math.isfinite(value):
        return False
    if low is not None and (value <= _value(low) if number.above else value < _value(low)):
        return False
    if high is not None and (value >= _value(high) if number.below else value > _value(high)):
        return False
    return True


def _text(bound):
    if isinstance(bound, tuple):
        return f"{bound[0]} ({bound[1]:g})"
    return f"{bound:g}"


def expected(number, low, high):
    words = "an integer" if number.integer else "a number"
    if number.integer and low == 0 and number.above:
        words, low = "a positive integer", None
    if number.unit:
        words += f" in {number.unit}"
    bounds = []
    if low is not None:
        bounds.append(f"{'above' if number.above else 'at least'} {_text(low)}")
    if high is not None:
        bounds.append(f"{'below' if number.below else 'at most'} {_text(high)}")
    return words + (", " + " and ".join(bounds) if bounds else "")
