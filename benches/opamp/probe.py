#!/usr/bin/env python3
# An extracted netlist keeps the net names but renumbers the devices, so the M9 sinks are found by their nets (an
# nmos with its gate on CMG and its drain or source on N1 or N2). The deck then runs on a copy, opamp_probe, with
# the sinks' own ends of N1 and N2 (M9D1, M9D2) and their gate (M9G) brought out as ports.

import math
import os
import re
import subprocess
import sys
from pathlib import Path

CELL, PROBE = "opamp", "opamp_probe"
SINKS = {"n1": "M9D1", "n2": "M9D2"}
GATE, GATE_PORT = "cmg", "M9G"
ADDED_PORTS = ["N1", "N2", "M9D1", "M9D2", "CMG", "M9G"]
TROUBLE = re.compile(r"(?i)^\s*error\b|error:|fatal|failed!|timestep too small|aborted|interrupted|no such|"
                     r"is not available|undefined parameter|too (few|many) parameters|unable to open|"
                     r"^warning: (upper|lower) limit|ic on non-existent node")


class BenchError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def base(net):
    """The net a piece belongs to: with resistance extraction the pieces of NET are NET__1, NET__2 and so on."""
    return re.sub(r"__\w+$", "", net).lower()


def mos(words):
    """The terminals (d, g, s, b) and model of an instance line, or None for anything but a 4-terminal device."""
    if not words or words[0][0].lower() not in "xm":
        return None
    values = [i for i, word in enumerate(words) if "=" in word]
    model_at = (values[0] if values else len(words)) - 1
    if model_at != 5:
        return None
    return words[1:5], words[5]


def probe(text):
    lines = logical_lines(text)
    heads = [i for i, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{CELL}\s", line)]
    if len(heads) != 1:
        raise BenchError(f"the netlist holds {len(heads)} subcircuits {CELL}, not one")
    start = heads[0]
    ends = [i for i in range(start + 1, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[i])]
    if not ends:
        raise BenchError(f"the subcircuit {CELL} has no .ends")
    body = lines[start + 1:ends[0]]

    found = {side: 0 for side in SINKS}
    for i, line in enumerate(body):
        device = mos(line.split())
        if device is None:
            continue
        (drain, gate, source, _), model = device
        sides = [net for net in (drain, source) if base(net) in SINKS]
        if base(gate) != GATE or "nmos" not in model.lower() or len(sides) != 1:
            continue
        side = base(sides[0])
        found[side] += 1
        words = line.split()
        for at in (1, 3):
            if base(words[at]) == side:
                words[at] = SINKS[side]
        words[2] = GATE_PORT
        body[i] = " ".join(words)

    for side, count in found.items():
        if not count:
            raise BenchError(f"no nmos in {CELL} has its gate on {GATE.upper()} and its drain on {side.upper()}, "
                             "so M9 is not found")
    nets = {word.lower() for line in lines[start + 1:ends[0]] for word in line.split()[1:]}
    if missing := [net.upper() for net in (*SINKS, GATE) if net not in nets]:
        raise BenchError(f"the nets {', '.join(missing)} are not in {CELL}")
    if taken := [port for port in (*SINKS.values(), GATE_PORT) if port.lower() in nets]:
        raise BenchError(f"the nets {', '.join(taken)} already exist in {CELL}")

    words = lines[start].split()
    head = " ".join([words[0], PROBE, *words[2:], *ADDED_PORTS])
    return "\n".join([*lines[:start], head, *body, *lines[ends[0]:]]) + "\n"


def compose(deck, header):
    """The deck with its own model lines and .end replaced by the corner's header, whose .param lines then win."""
    kept = [line for line in deck.splitlines() if not re.match(r"(?i)\s*(\.lib\s|\.end\s*$)", line)]
    return "\n".join([*kept, f'.include "{header}"', ".end"]) + "\n"


def errors(log):
    return [line.strip() for line in log.splitlines() if TROUBLE.search(line)]


def figures(log, names):
    values = {}
    for name in names:
        printed = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if len(printed) != 1:
            raise BenchError(f"the deck printed {name} {len(printed)} times, not once")
        try:
            value = float(printed[0])
        except ValueError:
            raise BenchError(f"{name} = {printed[0]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} = {printed[0]} is not a finite number")
        values[name] = value
    return values


def setting(name):
    if not os.environ.get(name):
        raise BenchError(f"{name} is not set; signoff sets it for a bench command")
    return os.environ[name]


def run(deck, names):
    folder = Path(setting("SIGNOFF_DIR"))
    netlist = Path(setting("SIGNOFF_NETLIST")).read_text()
    (folder / f"{PROBE}.spice").write_text(probe(netlist))
    (folder / "run.sp").write_text(compose(Path(deck).read_text(), setting("SIGNOFF_HEADER")))

    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    if problems := errors(log):
        raise BenchError(f"ngspice: {problems[0]}; see {folder / 'run.log'}")
    return figures(log, names)


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: probe.py DECK FIGURE...")
    try:
        values = run(sys.argv[1], sys.argv[2:])
    except (BenchError, OSError) as error:
        sys.exit(f"probe.py: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.10g}")


if __name__ == "__main__":
    main()
