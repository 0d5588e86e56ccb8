#!/usr/bin/env python3

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(HERE), str(ROOT)]

import probe
from frame_sizer import runs
from bench_copies import StudyError, body_span, folder_name, kit_setup, number, run_all, simulate

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
MISMATCH = "sg13g2_moshv_mismatch.lib"
FORMULAS = "sg13g2_moshv_mod_mismatch.lib"
SHIFT_MV = 1
DELVTO = re.compile(r"(?i)\bdelvto\s*=\s*'([^']*)'")
AGAUSS = re.compile(r"(?i)^agauss\(\s*0\s*,\s*(\w+)\s*/\s*sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*1e12\s*\)\s*,")


@dataclass(frozen=True)
class Device:
    name: str
    line: int
    model: str
    width: float
    length: float
    multiplier: float

    def area_um2(self):
        return self.multiplier * self.length * self.width * 1e12


def subcircuit_text(text, name, path):
    found = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b", text)
    if not found:
        raise StudyError(f"{path} defines no subcircuit {name}")
    return found.group(0)


def threshold_coefficients(models):
    """The coefficient (V um) of each kit model's threshold mismatch. The model's delvto is an agauss whose sigma
    is a parameter divided by sqrt(m*l*w*1e12), and the parameter's value is set in the kit's mismatch library."""
    formulas = (models / FORMULAS).read_text()
    values = {name.lower(): value for name, value in
              re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=\s*(\S+)", (models / MISMATCH).read_text())}
    coefficients = {}
    for model in MODELS:
        expressions = DELVTO.findall(subcircuit_text(formulas, model, models / FORMULAS))
        if not expressions:
            raise StudyError(f"{FORMULAS} gives {model} no delvto")
        names = set()
        for expression in expressions:
            form = AGAUSS.match(expression)
            if not form:
                raise StudyError(f"{FORMULAS} gives {model} the delvto '{expression}', not agauss(0, "
                                 "COEFFICIENT/sqrt(m*l*w*1e12), ...)")
            names.add(form.group(1).lower())
        if len(names) != 1:
            raise StudyError(f"{FORMULAS} gives {model} delvto coefficients {', '.join(sorted(names))}, not one")
        name = names.pop()
        if name not in values:
            raise StudyError(f"{MISMATCH} sets no {name}")
        coefficient = number(values[name])
        if coefficient is None or coefficient <= 0:
            raise StudyError(f"{MISMATCH} sets {name} = {values[name]}, not a positive number")
        coefficients[model] = coefficient
    return coefficients


def instance(words, index):
    line = " ".join(words)
    device = probe.mos(words)
    if device is None or device[1].lower() not in MODELS:
        raise StudyError(f"cannot read the instance line '{line}'")
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not key or not equals:
            raise StudyError(f"cannot read the parameter '{word}' of '{line}'")
        parameters[key.lower()] = number(value.strip("'\""))
    sizes = [parameters.get(key) for key in ("w", "l")] + [parameters.get("m", 1)]
    if None in sizes or min(sizes) <= 0:
        raise StudyError(f"cannot read w, l and m of '{line}'")
    return Device(words[0], index, device[1].lower(), *sizes)


def kit_devices(lines, cell):
    start, end = body_span(lines, cell)
    devices = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0].lower() != "x" or not {word.lower() for word in words} & set(MODELS):
            continue
        if not start <= index < end:
            raise StudyError(f"the kit device {words[0]} is outside {cell}, so a shift would move every copy of it")
        devices.append(instance(words, index))
    if not devices:
        raise StudyError(f"{cell} holds no instance of {' or '.join(MODELS)}")
    names = [device.name.lower() for device in devices]
    if repeated := sorted({name for name in names if names.count(name) > 1}):
        raise StudyError(f"the instance names {', '.join(repeated)} are repeated in {cell}")
    return devices


def shifted(lines, device, head):
    """The netlist with device replaced by a subcircuit of its own, which places the shift source between the
    instance's gate net and the device's gate. The instance keeps its name and nets, so probe.py still finds it."""
    wrapper = f"{device.model}_gate_shift"
    words = lines[device.line].split()
    definition = [f".subckt {wrapper} d g s b", f"vshift shifted g {SHIFT_MV}m",
                  " ".join(["xdevice", "d", "shifted", "s", "b", *words[5:]]), f".ends {wrapper}"]
    copy = [*lines[:device.line], " ".join([*words[:5], wrapper]), *lines[device.line + 1:]]
    return "\n".join([*copy[:head], *definition, *copy[head:]]) + "\n"


def study(netlist_path, header, deck, figure, work, cell, jobs):
    lines = probe.logical_lines(Path(netlist_path).read_text())
    devices = kit_devices(lines, cell)
    head = body_span(lines, cell)[0] - 1
    if taken := [model for model in MODELS if re.search(rf"(?i)\b{model}_gate_shift\b", "\n".join(lines))]:
        raise StudyError(f"the netlist already names {taken[0]}_gate_shift")
    spiceinit = kit_setup()
    coefficients = threshold_coefficients(spiceinit.parent / "models")
    by_name = {device.name: device for device in devices}

    def one(key):
        if key is None:
            return simulate(Path(work) / "nominal", "\n".join(lines) + "\n", header, deck, figure, spiceinit)
        return simulate(Path(work) / folder_name("shift", key), shifted(lines, by_name[key], head), header, deck,
                        figure, spiceinit)

    values = run_all([None, *by_name], one, jobs)
    return devices, coefficients, values


def ranking(devices, coefficients, values):
    """Rows of instance, model, figure change per mV of gate shift, threshold sigma (mV) and their product, the
    greatest product first, with the root sum of squares of the products."""
    rows = []
    for device in devices:
        change = (values[device.name] - values[None]) / SHIFT_MV
        sigma = coefficients[device.model] / math.sqrt(device.area_um2()) * 1e3
        rows.append((device.name, device.model, change, sigma, change * sigma))
    rows.sort(key=lambda row: (-abs(row[4]), row[0]))
    return rows, math.sqrt(sum(row[4] ** 2 for row in rows))


def report(devices, coefficients, values, figure, header):
    rows, total = ranking(devices, coefficients, values)
    lines = [f"{figure} {values[None]:+.6g} with no shift, corner header {header.name}, {SHIFT_MV} mV in series with "
             "one gate at a time",
             f"{'instance':<24} {'model':<13} {'per mV':>10} {'sigma mV':>9} {'contribution':>12}"]
    for name, model, change, sigma, contribution in rows:
        lines.append(f"{name:<24} {model:<13} {change:>+10.5f} {sigma:>9.4f} {contribution:>+12.4f}")
    lines.append(f"root sum of squares {total:.4f}")
    return "\n".join(lines)


def corner_header(limits, name, folder):
    """A header of the corner's model lines, temperature and supply, written into folder."""
    try:
        found = {corner.name: corner for corner in runs.corners(limits)}
    except runs.RunError as error:
        raise StudyError(str(error)) from None
    if name not in found:
        raise StudyError(f"{limits} has no corner {name} (known: {', '.join(found)})")
    corner = found[name]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text("\n".join([f"* {name}", *corner.library_lines(), f".temp {corner.temp:g}",
                               f".param vdd={corner.vdd:g}"]) + "\n")
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Ranks the kit MOS instances of a schematic netlist by the "
                                     "spread of a bench figure that their threshold mismatch causes: a 1 mV source "
                                     "is placed in series with each gate in turn, and the change of the figure is "
                                     "multiplied by the instance's threshold sigma from the kit's mismatch library.")
    where = parser.add_mutually_exclusive_group(required=True)
    where.add_argument("--corner", help="a corner of --limits, whose header is written into the run folder")
    where.add_argument("--header", help="a corner header, such as the header.spice of a signoff run")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "opamp.limits.toml"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "cells" / "opamp.spice"))
    parser.add_argument("--deck", default=str(HERE / "op.sp"))
    parser.add_argument("--figure", default="vocm_err_mv")
    parser.add_argument("--cell", default="opamp")
    parser.add_argument("--work", help="run folders (default build/threshold_sensitivity/HEADER)")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        name = options.corner or Path(options.header).stem
        work = Path(options.work or ROOT / "build" / "threshold_sensitivity" / name).resolve()
        if options.corner:
            header = corner_header(options.limits, options.corner, work)
        else:
            header = Path(options.header).resolve()
        deck = Path(options.deck).resolve()
        for path in (header, deck):
            if not path.is_file():
                raise StudyError(f"{path} is not a file")
        devices, coefficients, values = study(options.netlist, header, deck, options.figure, work, options.cell,
                                              options.jobs)
    except (StudyError, OSError) as error:
        sys.exit(f"threshold_sensitivity.py: {error}")
    print(report(devices, coefficients, values, options.figure, header))


if __name__ == "__main__":
    main()
